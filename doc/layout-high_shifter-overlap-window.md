# Layout: the hs bench voids its slow run on the joined netlist

With high_shifter's layout key in `signoff/ocostack.toml`, `signoff sim signoff/ocostack.toml hs
--corner slow` gave no figure at slow (VDDH 4.5 V): "the measure gp_low is exactly 0, as ngspice
gives for a window outside the run". The run itself finished, with errors 0 and a dead time of 168
/ 188 ps, and the run at VDDH 5.5 V was measured.

The no-overlap loop of `benches/blocks/high_shifter.sp` measures the lowest gp from the longest
D_off plus 75 ps after sp rises to the shortest D_off after sp falls again. After the 200 ps low
pulse at 1242.3 ns that window runs from 320 ps + 75 ps after one sp edge to 210 ps after the next,
200 ps later, so it is about 15 ps wide at slow. ngspice substitutes `$&ta` and `$&tz` with six
significant digits, so the window became 1.24285e-06 to 1.24286e-06 s (a copy of the run's deck
with an echo of both), and no time step fell inside it. `meas ... min` then returns 0 at t = 0,
which the bench reads as gp at 0 V (overlap_gp_min_pct -94 %), and signoff voids the run. The
schematic and Magic's netlist happened to place a time step inside the window.

This is not fixed here, since the bench is not part of the layout. The bench needs to skip or widen
windows shorter than a few tens of ps, or check the measure's time, and every `$&` time after 10 us
has only 100 ps of resolution.
