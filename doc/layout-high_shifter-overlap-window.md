# Layout: the hs bench voids its slow run on the joined netlist

With high_shifter's layout key in `signoff/ocostack.toml`, `signoff sim signoff/ocostack.toml hs
--corner slow` gave no figure at slow (VDDH 4.5 V): "the measure gp_low is exactly 0, as ngspice
gives for a window outside the run". The run itself finished, with errors 0 and a dead time of 168
/ 188 ps, and the run at VDDH 5.5 V was measured.

## Cause

The no-overlap loop of `benches/blocks/high_shifter.sp` measures the lowest gp from the longest
D_off plus 75 ps after sp rises to the shortest D_off after sp falls again. After the 200 ps low
pulse at 1242.3 ns that window runs from 320 ps + 75 ps after one sp edge to 210 ps after the next,
200 ps later, so it is about 15 ps wide at slow. ngspice substitutes `$&ta` and `$&tz` with six
significant digits, so the window became 1.24285e-06 to 1.24286e-06 s (a copy of the run's deck
with an echo of both), and no time step fell inside it. `meas ... min` then returns 0 at t = 0,
which the bench reads as gp at 0 V (overlap_gp_min_pct -94 %), and signoff voids the run. The
schematic and Magic's netlist happened to place a time step inside the window.

## Fix

The loop no longer passes the window through `$&`. Its ends stay full-precision vectors, and gp
is read on the time vector itself. Between time steps gp is taken as a straight line, as `meas`
takes it, so the lowest gp in a window is the lowest of gp interpolated at both ends and of every
time step inside. That holds for a window of any width, so a short window needs no rule of its
own. The rules are written in the bench:

- Every window that opens before it closes is measured, and a low pulse whose window closes
  first (the 100 ps pulse, for one) has none, as before.
- A window that reaches past the run cannot be measured. It is counted in `overlap_unmeasured`
  and in `missed` (and so in `errors`), and `overlap_gp_min_pct` is then not printed at all, so
  hs_no_overlap fails as a missing figure.
- `overlap_windows` prints how many windows were measured.

A first version took the lowest time step inside the window and counted a window with fewer
than two steps as unmeasured. At slow the 15 ps window then held fewer than two on the joined
netlist, so the run failed hs_errors instead of reading 0, which is why the ends are
interpolated.

`signoff sim signoff/ocostack.toml hs --corner slow -j 1 --samples 0` on the joined netlist now
measures 26 windows at VDDH 4.5 V and 25 at 5.5 V, and gives 11.0 % and 86.8 %. hs_no_overlap
already misses at slow on the schematic (9.3 %, short pulse note), so the row stays open there.

The other `$&` times in the bench are edge times with six digits or fewer, or lie 50 ps before a
data edge, where rounding after 10 us moves them onto the edge itself, before gp can answer.
Measured times keep seven digits, which is 10 ps after 10 us, so figures that take edges after
the holds (hs_gp_rise at slow, for one) move in 10 ps steps.
