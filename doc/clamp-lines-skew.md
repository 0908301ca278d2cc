# Clamp line drivers: skew between slices

- **Seen:** with the clamp line drivers in slices 0 and 1 only, a plain slice turned its mp1 off
  33 ps before a clamp-owning slice at typical, so cy rose 15 ps after the first mp1 turned off,
  and the falling edge's dead time, counted from the last turn-off, lost 33 ps.
- **Cause:** the y clamp line's pull-up and pull-down hang on pg and cn, 300 um and 250 um of
  gate, which made pg slower in the owners.
- **Fix:** slices 2 to 7 carry clamp_load, the same two gates with nothing on their drains. cy
  then leads every mp1's turn-off by 10 to 20 ps at typical. The x clamp line needs no such load,
  because its buffers ucx and dcx stay in every low driver and only the last stage moved.
- **Also met:** the first attempt kept the drivers in every slice behind an `.if` on a subcircuit
  parameter. signoff moves dot lines of a cell file to the top of the subcircuit, so the `.if`
  lost its body, and the clamp line drivers became a block of their own (clamp_lines).
