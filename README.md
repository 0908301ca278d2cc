# Ocostack

Ocostack is a stacked-cascode gate driver for the off-chip GaN switch of a fully digital
transmitter, on IHP SG13G2. It takes a 1.2 V bit stream and drives a 0 to VDDH swing (4.5 to
5.5 V) into 4 pF through a 1 nH bond wire. Every hv device carries about half of VDDH: the low
half of the stack switches between 0 and VMID, the high half between VMID and VDDH, and the
high-side drive crosses into its domain through a cap_cmim coupling capacitor (a passive
AC-coupled level shifter with an rhigh divider and a keeper), so no static current flows between
the halves of the supply. Each edge turns one half off with its mid-node clamp, lets the clamp
move the stack drains, and then turns the other half on with an rppd-limited ramp, after a dead
time made from an rppd and cap_cmim RC. The design is hand-written SPICE on the kit's devices,
and the output stack and the high-side shifter are drawn in Magic.

```
            VDD  |  0..VMID                              |  VMID..VDDH
 IN ──►┐         |                                       |
 run ─►│ input_  |a,ab  level_   q     low_    gn[i] ────┼──────────────────► output_ ─ drains ─ rppd ─► OUT
 fast ►│ buffer  |────► shifter ─────► driver  sp[i] ─cap_cmim─► high_shifter ─gp[i]─► stack
       └──f,fb───┼──► level_shifter ──en──► (slices 2..7)        |  (x, keeper, divider)  ▲ vbn vbp ▲ cx cy
                 |                           ucx, dcx ─► clamp_lines ◄─ pg, cn, st        cascode_bias   slices 0, 1
```

| Block | File | Function |
|---|---|---|
| input_buffer | cells/input_buffer.sp | gates IN with run, skew-matched a and ab for nine shifters, f and fb from fast |
| level_shifter | cells/level_shifter.sp | 0..VDD to 0..VMID, pulsed pull-ups, holds q low while VMID ramps with VDD off |
| enable_buffer | cells/enable_buffer.sp | squares up the range enable of slices 2 to 7 |
| low_driver | cells/low_driver.sp | enable gating, sp, gn with an RC turn-on delay and an rppd-limited ramp, the x clamp line's enables |
| high_shifter | cells/high_shifter.sp, layout/high_shifter.tcl | coupling capacitor, divider, keeper, start-up latch, gp with an RC dead time and an rppd-limited ramp |
| clamp_lines, clamp_load | cells/clamp_lines.sp | the drivers of the clamp lines cx and cy in slices 0 and 1, and their gate load in the other slices |
| cascode_bias | cells/cascode_bias.sp | rppd ladder at 0.52 and 0.48 VDDH with compensated cap_cmim decoupling |
| output_stack | cells/output_stack.sp, layout/output_stack.tcl | eight segments of mn1, mn2, mp2, mp1 with data-driven clamps, one shared rppd damping resistor, drawn |
| slice, ocostack | cells/slice.sp, cells/ocostack.sp | one slice of the three drivers, and the top with supply decoupling |

## Results

Figures are from `signoff run signoff/ocostack.toml` in a clean-clone `bash .ci/run` of commit
219f7cc on 2026-12-21, whose closing line was `SIGNOFF FAIL`, because signoff/pending had not yet
been brought up to date; the items that failed are the ones now listed there. The output stack is
simulated extracted (Magic's extraction with the fingers joined again, see the note on extracted
fingers), and everything else from the schematic with junction areas and estimated wire loads.
Rows shown as open are on signoff/pending with their reasons.

| Row | Limit | Typical | Worst corner | State |
|---|---|---|---|---|
| fast_rise | <= 300 ps | 333 ps | 549 ps at slow | open |
| fast_fall | <= 300 ps | 304 ps | 476 ps at slow | open |
| fast_swing | >= 95 % | 99.0 % | 97.8 % at slow | met |
| econ_rise | <= 450 ps | 652 ps | 978 ps at slow | open |
| econ_fall | <= 450 ps | 529 ps | 829 ps at slow | open |
| stress | <= 3.3 V | 3.65 V | 3.96 V at slow_cold, in the economy range; the fast-range part of the same runs holds 3.10 to 3.20 V at every corner | open |
| stress_mismatch (project) | <= 3.3 V | | 3.22 V over 12 samples at slow_cold, 5.5 V, fast range | met |
| mc_swing | >= 95 % | | 96.4 % least over 50 samples at slow_cold | met |
| mc_duty | +-8 % | | -1.6 % to -0.2 % over 48 of the 50 samples; 2 samples read 98 % through an edge-pairing fault of the measurement, mended since (see below) | open in that run |
| power | <= 200 mW | 362 mW | typical only | open |
| function_typical | 0 errors | 0 of 11 pulses | typical only | met |
| function | 0 errors | 0 | at slow the driver starts too late for the window | open |
| startup_time (project) | <= 10 ns | 2.3 ns | 11.1 ns at slow | open |
| startup, hold, no_overlap | <= 5 %, 5 %, 0.3 V | 0.004 %, 0.0002 %, 0 V | 0.51 % hold at slow; fast and slow_cold stopped with "timestep too small", mended since | see below |
| powerup_stress (project) | <= 3.3 V | | the VDD-last power-up deck stops with "timestep too small" near 0.55 us at 7 of 10 settings | open, not yet analysed |
| iq_vddh (stretch) | <= 150 uA | 118 uA | 157 uA at fast_hot | printed only |
| model_delay, model_bench, logic_*, flow_* | | | | not built |

The rows that the mends after that run touch are these. The hold, power-up and level-shifter
decks stopped with "timestep too small" at fast and slow_cold under the models configuration's
reltol of 1e-3, and now keep 1e-4 (hold at fast then gives 0.003 % after power-up, 0.0001 % in
hold and 21 uV of overlap, `make hold CORNER=fast`). The edge measure now pairs input and output
edges in order from the first correct edge, since at slow_cold the delay comes within 40 ps of a
period. The low driver's turn-off enable was halved, which brought low_dead_rise from 215 to
153 ps at slow (`make block BENCH=low CORNER=slow`).

The fast-range figure under stress is read from the same run folders, with the device scan of
scripts/measure.py limited to the time before the range changes (33.6 ns). The one-segment stack
bench (segment_stress) holds 3.05 V at most, and the economy stack bench
3.09 V, both on the drawn stack. The slice bench (a clamp-owning slice and a plain one into their
segments) holds 3.23 V at most where it runs.

## Use

```
make tran RANGE=fast CORNER=slow VDDH=4.5 TEMP=-40    # one top-level transient, figures printed
make tran RANGE=econ NETLIST=pex                      # the same on the extracted stack
make mc RANGE=fast VDD=1.08                           # 50 fixed-seed mismatch samples at slow_cold
make block BENCH=slice CORNER=fast                    # one block bench
make crossings                                        # block benches at the crossings, outside CI
make layout drc lvs pex                               # draw, check and extract the output stack and the high-side shifter
make test                                             # the project's tests, then signoff on every configuration
```

`make test` is the test command and is what `.ci/run` runs. It draws the layouts and extracts them
(`make layout extract`) before the sign-off, since nothing drawn is committed. `make model-check`
and `make datasheet` stop with an error, because those parts are not built yet.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 under $PDK_ROOT | devices, corners, Magic technology and device generators |
| Magic | draws the output stack and the high-side shifter from the kit's generators |
| KLayout's Python module ($PYTHON_EXE) | adds the resistor layers that Magic leaves out, and draws the layout pictures |
| signoff | the project's sign-off: runs the benches at every corner, checks the drawn blocks (DRC, LVS with Magic and Netgen, extraction) and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on signoff/pending |
| Python 3 with NumPy, pytest | the measurement script (scripts/measure.py), the finger merge (scripts/merge_fingers.py) and their tests |
| GNU make | drives everything |

## CI time

| Run | Wall time | CPU time |
|---|---|---|
| tran_fast, one run, 8 runs sharing the machine | 100 to 140 s | the same |
| stress, one run | about 4 min | the same |
| hold, one run at reltol 1e-4 | about 9 min | the same |
| `signoff run signoff/ocostack.toml` in the clean-clone run of 219f7cc, 8 cores | 51 min | about 6.7 CPU-hours |

The whole CI run is over the 30 minutes that the plan aims at. The 50 mismatch samples of
tran_fast, the ten hold runs and the stress runs take most of it, and the decks now carry the
switching sequence's RC nodes and sharp gate steps (see the note on simulation time).
