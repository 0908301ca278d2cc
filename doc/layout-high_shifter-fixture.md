# Layout: the shifter's rows judged on the schematic because clamp_lines is not drawn

The first `signoff run signoff/high_shifter.toml` measured every row, and every row failed with
"clamp_lines has no layout yet; met on the schematic". The hs bench instantiates clamp_lines, and
the configuration listed it as a cell with `layout = ""`. signoff judges a row on the schematic
as soon as any listed cell in its bench has no layout, whatever the other cells are.

clamp_lines is now no cell of `signoff/high_shifter.toml`. Its schematic comes in through
`[spice] include`, in the same way as the bench's other loads, so the rows judge the drawn
shifter with the schematic clamp line driver on pg, cn and st. Note that hs_errors, hs_stress
and the cy figures still cover clamp_lines' devices on their schematic sizes, and that the cell
should return to the configuration's cells once it is drawn.
