# Economy range: stress on mp2 at the first rising edge

The stress bench (benches/stress.sp) runs the driver at VDDH 5.5 V in the fast range, drops the
range at 33.6 ns while IN is low, and then runs one period at each of 20, 50 and 80 % duty at
250 MHz. The row stress holds every hv device to 3.3 V over the whole run. Before the enable
buffer (cells/enable_buffer.sp, commit b5532e4) the economy part of that run peaked at 3.97 V at
slow_cold, on mp2 of segment 0, drain to source, at 36.79 ns. With the buffer the row is met at
every corner and VMID error that was run.

## Cause

The peak came at the first economy rising edge only, 3.2 ns after the range dropped. The later
economy edges of the same run stayed at 3.05 and 3.06 V on the same device, and the fast-range
edges at 3.08 V. Without the buffer the range enable (en) fell from 2.57 V at 34.0 ns to 0.82 V at
36.5 ns and 0.11 V at 38.0 ns, because the enable level shifter drove the enable gates of six
low drivers, about 0.55 pF, by itself (doc/top-enable-creep.md). With en still near 1 V the low drivers of
slices 2 to 7 had not parked, so gn2 to gn7 stayed at VMID through the edge and mn1 of the six
"parked" segments held the joined drains low through their mn2.

Time line of the rising edge that peaked, slow_cold, VDDH 5.5 V, VMID -3 %, commit b730aec:

| Time (ns) | gn0 | gp0 | x0 | y0 | gn2 | x2 | drains | cx | cy | load | mp2 of segment 0, \|Vds\| |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 36.50 | 2.65 | 5.58 | 0.00 | 2.65 | 2.65 | 0.00 | 0.00 | 2.33 | 5.57 | 0.00 | 2.66 |
| 36.60 | 1.30 | 5.72 | 0.39 | 2.61 | 2.71 | 0.33 | 0.32 | 0.20 | 5.58 | 0.03 | 2.29 |
| 36.70 | 0.12 | 4.53 | 0.74 | 2.50 | 2.66 | 0.55 | 0.57 | 0.01 | 3.97 | 0.37 | 1.93 |
| 36.75 | 0.01 | 3.65 | 0.83 | 3.54 | 2.64 | 0.63 | 0.66 | 0.00 | 2.70 | 0.57 | 2.89 |
| 36.79 | 0.01 | 3.19 | 0.95 | 4.74 | 2.63 | 0.72 | 0.77 | 0.00 | 2.60 | 0.68 | 3.97 |

- gn0 and gn1 turn off between 36.50 and 36.70 ns, and cx falls with them, so every x clamp
  turns on. In segments 2 to 7 the clamp fights its own mn1, whose gate is still at VMID, and x2
  reaches only 0.6 V. The drains follow to 0.66 V by the time mp1 turns on.
- gp0 and gp1 fall from 36.60 ns, cy falls with the first half of that ramp, and y0 goes from
  2.5 V to 4.74 V between 36.70 and 36.79 ns.
- The two active mp2 then carry the load and drive current into six segments that are still
  pulling down, so the drains rise at about 3 V/ns and mp2 takes 3.97 V across drain and source.
- gn2 falls to 1.36 V at 37.5 ns and to 0 by 38.0 ns, after which the segments are parked.

The earlier reading of this miss, that the two active segments and the x clamps could not move
the joined drains past 0.7 V in the dead time, did not hold. It was the crowbar with six segments
whose pull-down was still on. The same edge with the buffer, below, reaches 1.52 V on the drains
before mp1 turns on (y0 passing VMID + 0.5 V), and so did the later edges of the run without
the buffer (1.54 V at 40.74 ns), against 0.64 V at the edge that peaked.

## Fix

The enable buffer (commit b5532e4, made for the enable creep) squares up en with two inverters,
and ens falls through VMID/2 within 1.4 ns of the range change. The run at b5532e4 gives
3.20 V at slow_cold, VMID -3 %, and the head of main (db6f4ca, with a41162e on top) gives the
figures below.

| Corner, VMID | Peak, whole run (V) | Fast range peak (V) | Economy peak (V) | Economy peak at | mp2 of segment 0, economy (V) |
|---|---|---|---|---|---|
| slow_cold, -3 % | 3.21 | 3.20 | 3.21 | mp1 of segment 2, y2 below VMID, 44.75 ns | 3.09 |
| slow_cold, +3 % | 3.25 | 3.16 | 3.25 | mn1 of segment 5, x5 above VMID, 42.82 ns | 3.02 |
| slow, -3 % | 3.21 | 3.15 | 3.21 | mp1 of segment 2, y2 below VMID, 37.03 ns | 3.02 |
| slow, +3 % | 3.19 | 3.12 | 3.19 | mn1 of segment 5, x5 above VMID, 43.08 ns | 2.96 |
| typical, -3 % | 3.24 | 3.17 | 3.24 | mp1 of segment 2, y2 below VMID, 36.55 ns | 3.03 |
| typical, +3 % | 3.24 | 3.13 | 3.24 | mn1 of segment 5, x5 above VMID, 42.53 ns | 2.97 |
| fast, -3 % | 3.27 | 3.20 | 3.27 | mp1 of segment 2, y2 below VMID, 44.22 ns | 3.02 |
| fast, +3 % | 3.28 | 3.17 | 3.28 | mn1 of segment 5, x5 above VMID, 47.38 ns | 2.97 |
| fast_hot, -3 % | 3.26 | 3.16 | 3.26 | mp1 of segment 2, y2 below VMID, 36.49 ns | 2.97 |
| fast_hot, +3 % | 3.21 | 3.12 | 3.21 | mn1 of segment 5, x5 above VMID, 47.60 ns | 2.92 |

Every run is at VDDH 5.5 V. The fast-range peaks are on the high-side shifter's xn4 and the low
driver's input NAND, and the economy peaks on the parked segments. The closest is 3.28 V at fast
with VMID 3 % high.

The same rising edge at slow_cold, VMID -3 %, with the buffer:

| Time (ns) | gn0 | gp0 | x0 | y0 | gn2 | x2 | drains | cx | cy | load | mp2 of segment 0, \|Vds\| |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 36.50 | 2.66 | 5.60 | -0.01 | 2.65 | 0.00 | -0.01 | -0.01 | 2.43 | 5.58 | 0.00 | 2.66 |
| 36.60 | 1.40 | 5.71 | 0.77 | 2.62 | 0.08 | 0.85 | 0.76 | 0.23 | 5.50 | 0.04 | 1.86 |
| 36.70 | 0.14 | 4.31 | 2.21 | 2.51 | 0.08 | 2.22 | 1.51 | 0.02 | 3.67 | 0.99 | 0.99 |
| 36.75 | 0.02 | 3.50 | 2.37 | 4.14 | 0.04 | 2.37 | 1.55 | 0.01 | 2.66 | 1.53 | 2.59 |
| 36.80 | 0.01 | 3.05 | 2.53 | 4.82 | 0.03 | 2.53 | 1.83 | 0.01 | 2.62 | 1.83 | 2.99 |

The x clamps now take x of every segment to 2.2 V and the drains to 1.5 V in the dead time, and
y0 still jumps from 2.5 V to 4.8 V within 100 ps. mp2 peaks at 3.08 V on this edge and at 3.09 V
at 44.77 ns, against 3.05 V in the fast range of the same run. The economy peak of the run is now
on the parked segments. At VMID -3 % the fall of cy turns their y clamps off and couples y2 down
to 2.29 V, which puts 3.21 V across mp1's gate and y. At VMID +3 % the rise of cx does the same to
x of a parked segment at a falling edge, which lifts it to 3.25 V across mn1.

## Parking margin

The row now rests on the parked segments' gn reaching 0 before the active gn turns off at the
first economy edge. The table gives the time from gn2 falling through 10 % of VMID to gn0 falling
through 50 %, with the range dropped 3.0 to 3.3 ns ahead of that edge as in the stress bench.
gn2 is parked by xgh alone, a 4 um device in the low driver, which takes 1.0 to 1.7 ns after
ens has passed VMID/2.

| Corner, VMID | ens at 50 % (ns) | gn2 at 10 % (ns) | gn0 turn-off (ns) | Margin (ps) |
|---|---|---|---|---|
| slow_cold, -3 % | 34.74 | 36.05 | 36.60 | 554 |
| slow_cold, +3 % | 34.72 | 35.97 | 36.56 | 589 |
| slow, -3 % | 34.95 | 36.61 | 36.87 | 259 |
| slow, +3 % | 34.92 | 36.50 | 36.81 | 311 |
| typical, -3 % | 34.56 | 35.89 | 36.41 | 517 |
| typical, +3 % | 34.54 | 35.81 | 36.36 | 556 |
| fast, -3 % | 34.32 | 35.37 | 36.11 | 733 |
| fast, +3 % | 34.30 | 35.31 | 36.07 | 759 |
| fast_hot, -3 % | 34.48 | 35.85 | 36.35 | 495 |
| fast_hot, +3 % | 34.45 | 35.76 | 36.29 | 534 |
| slow_cold, -3 %, without the buffer (b730aec) | 35.61 | 37.71 | 36.60 | -1110 |

A range change less than about 3 ns before the active gn turns off, at the start of a rising
output edge, brings back the crowbar of the first table at slow. RANGE is static in the
specification, so this is a condition on its use and on the stress bench's placement of the
change, not a row.

## What a further margin would cost

At the edge that peaks, the margin on mp2 is set by how far the drains have moved when mp1
turns on (1.5 V at slow_cold) and by how fast y rises after it (2.3 V in 100 ps). Each of the
ways below costs the fast range as well, unless the range reaches the high domain, which no block
carries yet.

- A slower mp1 turn-on (larger xrg) slows y, so the drains keep up through mp2. In the fast range
  it delays the rise by the added ramp.
- A longer dead time (larger xrn) lets the x clamps take the drains further before mp1 turns on.
  In the fast range the clamps' assist already lifts the load past 10 % before mp1 turns on, so
  the rise grows by the added delay.
- Holding the y clamps on longer delays y's rise but makes each active mp1 work against its own
  clamp, and the parked segments' peak at the fall of cy stays.
- More active segments in the economy range share the drains and the load, but cost the power
  that the economy range exists to save.

## Trials

The row is met, so these are margin trials, not attempts towards an out-of-reach listing. Each
ran from a scratch copy of the driver's netlist (high_shifter, slice and ocostack, with a copy
of the stress deck pointed at it) that changes slices 0 and 1, or the enables of slices 2 and
3, and leaves cells/ as it is. The copies came with this note in commit a670cd0 and were
removed after 3d7e8ba, since they had fallen behind the cells (they lack xcgd, added later).
The exact changes are listed here, so a trial is made again by applying its change to a copy
of the tree.

- **ramp**: xrg in the high-side shifters of slices 0 and 1 goes from 3.5 um
  to 8.75 um, about 250 ohm instead of 100 ohm, for a slower turn-on of mp1 in both ranges.
- **dead**: xrn in slices 0 and 1 goes from 9 um to 18 um, about 480 ohm
  instead of 240 ohm, for a longer dead time before mp1 turns on in both ranges.
- **four**: slices 2 and 3 get VMID on their enable in place of ens, so four
  segments run in the economy range.

| Corner, VMID | Trial | Fast range peak (V) | Economy peak (V) | mp2 of segment 0, economy (V) | Fast rise / fall (ps) | Economy rise / fall (ps) |
|---|---|---|---|---|---|---|
| slow_cold, -3 % | none | 3.20, xn4 of slice 0 | 3.21, mp1 of segment 2 | 3.09 | 288 / 296 | 846 / 709 |
| slow_cold, -3 % | ramp | 3.28, xn4 of slice 0 | 3.25, xn4 of slice 0 | 2.90 | 300 / 296 | 900 / 710 |
| slow_cold, -3 % | dead | 3.36, mp1 of segment 0 | 3.32, mp1 of segment 0 | 2.83 | 309 / 296 | 930 / 710 |
| slow_cold, -3 % | four | 3.20, xn4 of slice 0 | 3.23, mp1 of segment 4 | 3.07 | 288 / 296 | 464 / 402 |
| slow_cold, +3 % | none | 3.16, xun1 of slice 1 | 3.25, mn1 of segment 5 | 3.02 | 297 / 253 | 867 / 662 |
| slow_cold, +3 % | ramp | 3.16, xun1 of slice 1 | 3.25, mn1 of segment 5 | 2.86 | 309 / 254 | 927 / 662 |
| slow_cold, +3 % | dead | 3.21, mp1 of segment 0 | 3.25, mn1 of segment 5 | 2.86 | 319 / 255 | 964 / 663 |
| slow_cold, +3 % | four | 3.16, xun1 of slice 1 | 3.23, mn1 of segment 6 | 3.00 | 297 / 253 | 488 / 361 |
| typical, -3 % | none | 3.17, xn4 of slice 0 | 3.24, mp1 of segment 2 | 3.03 | 276 / 294 | 774 / 713 |
| typical, -3 % | ramp | 3.25, xn4 of slice 0 | 3.24, mp1 of segment 2 | 2.83 | 287 / 295 | 825 / 713 |
| typical, -3 % | dead | 3.35, mp1 of segment 0 | 3.33, mp1 of segment 0 | 2.77 | 294 / 295 | 845 / 714 |
| typical, -3 % | four | 3.17, xn4 of slice 0 | 3.25, mp1 of segment 4 | 3.01 | 276 / 295 | 404 / 401 |
| typical, +3 % | none | 3.13, xgu of slice 1 | 3.24, mn1 of segment 5 | 2.97 | 284 / 255 | 793 / 669 |
| typical, +3 % | ramp | 3.13, xgu of slice 1 | 3.24, mn1 of segment 5 | 2.86 | 295 / 255 | 849 / 669 |
| typical, +3 % | dead | 3.22, mp1 of segment 0 | 3.24, mn1 of segment 5 | 2.86 | 304 / 255 | 875 / 669 |
| typical, +3 % | four | 3.13, xgu of slice 1 | 3.22, mn1 of segment 6 | 2.95 | 285 / 255 | 422 / 363 |
| fast, -3 % | none | 3.20, xn4 of slice 0 | 3.27, mp1 of segment 2 | 3.02 | 221 / 238 | 605 / 569 |
| fast, -3 % | four | 3.20, xn4 of slice 0 | 3.28, mp1 of segment 4 | 2.99 | 221 / 238 | 300 / 310 |

All at VDDH 5.5 V. The fast edges are the worst of the run, and the economy edges are the rise
near 40.5 ns and the fall near 42.5 ns, all 10-90 % at the load of this bench (4 pF in both
ranges). With ramp and dead the 800 ps pulse at 20 % duty no longer reaches 90 % of VDDH at
slow_cold.

- **ramp** takes mp2 down by 0.11 to 0.20 V, to 2.90 V at slow_cold. As ng rises, xn4's own gate
  overlap kicks its drain gd above VDDH before it conducts, and the larger resistor ties gd less
  to gp, which xp5 still holds. gd reaches 5.86 V against 5.78 V, so xn4 carries 3.28 V at
  slow_cold with VMID 3 % low. The fast rise grows by 11 to 12 ps, to 300 and 309 ps at
  slow_cold even at 5.5 V.
- **dead** takes mp2 down by 0.11 to 0.26 V. y0 passes VMID + 0.5 V 90 ps later, with the drains
  at 1.70 V instead of 1.52 V. cy still falls with pg's old timing, so the y clamps let go before
  mp1 turns on, and cy's fall couples y0 down to 2.23 V in the economy range and 2.14 V in the
  fast range, which puts 3.36 V across mp1 of the active segments (3.21 V with VMID 3 % high).
  The fast rise grows by 18 to 22 ps. A longer dead time would have to delay cy with it, which
  is a change to the y clamp's timing in clamp_lines and the high-side shifter's cn.
- **four** leaves mp2 within 0.03 V of where it was, because the drains still stand at 1.5 V when
  mp1 turns on and y still jumps. The economy edges at 4 pF come close to halving (464 / 402 ps
  and 488 / 361 ps at slow_cold), at the cost of about twice the economy range's switching
  power, which was not run here. The parked segments' peak stays, 3.28 V at fast. The fast range
  is unchanged.

None of the three is needed for the row. ramp and dead move the peak from mp2 to another device
and cost the fast rise, and four leaves mp2 where it was. At the head of main the active mp2
sits at 3.0 to 3.1 V in both ranges, since the drains reach the same 1.5 V in the dead time, and
the row's closest figures are on the parked segments' mid nodes (3.27 and 3.28 V at fast).

## Runs

| Figures | Command |
|---|---|
| the miss and its time line | `signoff sim signoff/ocostack.toml stress --corner slow_cold --at vddh=5.5 --at vmid_pct=-3 -j 1` on a clean tree of b730aec (also ad9d3f0, same 3.97 V) |
| the fix alone | the same on a clean tree of b5532e4 |
| the figures with the buffer | the same at db6f4ca, for each corner and VMID error in the tables |
| trials | at commit a670cd0, `signoff sim benches/scratch/estress.toml stress_ramp --corner slow_cold --at vddh=5.5 --at vmid_pct=-3 -j 1`, and stress_dead, stress_four, typical, +3 % |
| split peaks, edges, margin | `python3 scripts/stress_split.py RUN` and `python3 scripts/stress_timeline.py RUN --around 36.6e-9`, RUN being the run's folder under spec/ |

Every run used the extracted output stack (`make layout extract`) and the schematics of the
other blocks.
