# Economy range: parked segments load the edges

- **Seen:** with two switching segments into 1 pF, the whole-stack deck gave rise and fall of
  585 / 413 ps at typical, 810 / 615 ps at slow, 669 / 453 ps at slow_cold, 421 / 341 ps at fast
  and 538 / 397 ps at fast_hot, against 450 ps.
- **Cause:** a parked segment's x node is held at VMID by its clamp while the output is high, and
  must be, or mn2 would see 3.8 V. When the output falls, mn2 is on (its gate sits at vbn) and x
  follows the drains to 0, so six x nodes of about 0.45 pF each dump their charge into OUT late in
  the edge. The y nodes do the same on rising edges. That charge is larger than the load's own.
- **Attempts, with their figures (slow corner, segment bench scaled to the whole stack):**
  1. Segments at the planned size: 810 / 615 ps.
  2. Segments at half width, so less mid-node capacitance: 914 ps, because the switching pair
     shrinks with the parked load.
  3. Segments at about a third of the width: 1033 ps.
- **Not a fix within the specification:** four switching segments give 441 / 354 ps at slow and
  eight give 197 / 158 ps, but the specification sets two segments for the economy range.
  Parking saves little stack power (23.8 against 26.8 mW at slow).
- **Status:** econ_rise and econ_fall stay open, with these attempts recorded.
