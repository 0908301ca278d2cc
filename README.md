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

Figures are from `signoff run` in a clean-clone `bash .ci/run` of commit 3cdd85b on 2026-12-21
(run CI-11), whose closing sign-off lines were `SIGNOFF PASS high_shifter`, `SIGNOFF OPEN ocostack`
and `SIGNOFF PASS output_stack`. The output stack and the high-side shifter are simulated from
their extracted layouts (Magic's extraction with the fingers joined again, see the note on
extracted fingers), and every other block from its schematic with junction areas and estimated
wire loads. signoff labels these rows as schematic, because not every cell in them is drawn.
Rows shown as open are on signoff/pending with their reasons.

| Row | Limit | Typical | Worst corner | State |
|---|---|---|---|---|
| fast_rise | <= 300 ps | 310 ps | 475 ps at slow | open |
| fast_fall | <= 300 ps | 281 ps | 424 ps at slow | open |
| fast_swing | >= 95 % | 99.2 % | 98.4 % at slow | met |
| econ_rise | <= 450 ps | 653 ps | 978 ps at slow | open |
| econ_fall | <= 450 ps | 514 ps | 796 ps at slow | open |
| stress | <= 3.3 V | 3.24 V | 3.28 V at fast, VMID +3 %, on a parked segment's mn1 | met |
| stress_mismatch (project) | <= 3.3 V | | 3.28 V over 12 samples at slow_cold | met |
| mc_swing | >= 95 % | | 98.8 % least over 50 samples at slow_cold | met |
| mc_duty | +-8 % | | -0.4 % to +1.1 % over 50 samples at slow_cold, 14 ns after the supplies settle; near +5 % once the high side has settled (note on high-side settling) | met |
| power | <= 200 mW | 368 mW | typical only | open |
| function_typical | 0 errors | 0 of 11 pulses | typical only | met |
| function | 0 errors | 0 | At slow a 700 ps low pulse comes out as a runt and high pulses of 600 ps or less can be lost. At slow_cold low pulses of 500 ps or less are lost or come out as runts. The function bench's shortest pulse is 550 ps. | open |
| startup_time (project) | <= 10 ns | 2.1 ns | 4.9 ns at slow | met |
| startup, hold, no_overlap | <= 5 %, 5 %, 0.3 V | 0.004 %, 0.0002 %, 30 uV | 0.006 %, 0.52 %, 40 uV at slow | met |
| powerup_stress (project) | <= 3.3 V | 2.85 V | 2.85 V at fast | met |
| iq_vddh (stretch) | <= 150 uA | 118 uA | 156 uA at fast_hot | printed only |
| fast750_rise, fast750_fall (stretch) | <= 250 ps | 320 / 294 ps | 435 / 372 ps at slow_cold, no figure at slow, where the last pulse is lost | printed only |
| model_delay, model_bench, logic_*, flow_* | | | | not built |

The fast-range figures are taken 14 ns after the supplies settle, as the decks measure them. The
edges are still moving then, because the high-side shifter's coupled node relaxes to its level
over many periods. At typical and slow_cold they shorten, and at slow they lengthen and the duty
error grows more negative, so the figures at slow are those of the first periods. In probe runs to
200 ns (scratch copies of the deck, not CI) the rise and fall at typical settle at 284 and 246 ps,
and the rise at slow_cold near 320 ps (note on high-side settling).

The drawn blocks have their own configurations. signoff/output_stack.toml (DRC, LVS, extraction
and the one-segment bench on Magic's netlist) and signoff/high_shifter.toml (the same, with the
high-side shifter's bench on the joined extraction) both ended SIGNOFF PASS. The planted faults are
caught: the x clamp line driven from gn fails low_cx_lead at every corner, and a missing via in the
output stack fails LVS.

## Use

```
make tran RANGE=fast CORNER=slow VDDH=4.5 TEMP=-40    # one top-level transient, figures printed
make tran RANGE=econ NETLIST=pex                      # the same on the extracted stack
make mc RANGE=fast VDD=1.08                           # 50 fixed-seed mismatch samples at slow_cold
make block BENCH=slice CORNER=fast                    # one block bench
make power CORNER=typical                             # power by block and item at the tran_fast stimulus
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
| Python 3 with NumPy, pytest | the measurement script (scripts/measure.py), the finger merge (scripts/merge_fingers.py), the power deck's opened top level (scripts/flatten_top.py) and their tests |
| GNU make | drives everything |

## CI time

From run CI-11 (clean clone of 3cdd85b, 8 cores). `make test` took 41.5 minutes (2486 s), of
which the sign-off of ocostack took 37.5 minutes. The per-bench times are the sum of each run's
wall time while eight shared the machine, so they are close to CPU time.

| Part | Runs | Minutes |
|---|---|---|
| tran_fast (5 corners and 50 mismatch samples) | 55 | 126 |
| hold | 10 | 34 |
| stress | 10 | 26 |
| stress_mc | 12 | 22 |
| func | 5 | 22 |
| slice | 35 | 21 |
| tran_econ, tran_750 | 10 | 24 |
| every other ocostack bench | 110 | 22 |
| signoff/output_stack.toml, its bench | 20 | 16 |
| signoff/high_shifter.toml, its bench | 10 | 4 |

The whole run is over the 30 minutes that the plan aims at. The machine's speed moves the total
by half again from run to run: the same tests took 28.5 minutes in CI-9 (with a trial keeper,
note on high-side settling), 38.5 in CI-10 and 41.5 in CI-11, and tran_fast, whose deck did not
change between CI-10 and CI-11, took 100 CPU-minutes in one and 126 in the other. The benches
that hold no high-side shifter (the level shifter's, the input buffer's and the output stack's)
took 1.4 to 2 times as long in CI-10 as in CI-9. The 50 mismatch samples of tran_fast take about
a third of the total, since each one passes the supply ramp and the driver's start-up with all
eight slices in the netlist, and its window cannot move earlier while the edges are still
settling. The decks' steps and tolerances, and the solver of six of the whole-driver decks, were
chosen for time (see the note on simulation time).
