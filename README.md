# Ocostack

Ocostack is a stacked-cascode gate driver for the off-chip GaN switch of a fully digital
transmitter, on IHP SG13G2. It takes a 1.2 V bit stream and drives a 0 to VDDH swing (4.5 to
5.5 V) into 4 pF through a 1 nH bond wire. Every hv device carries about half of VDDH: the low
half of the stack switches between 0 and VMID, the high half between VMID and VDDH, and the
high-side drive crosses into its domain through a cap_cmim coupling capacitor (a passive
AC-coupled level shifter with an rhigh divider and a keeper), so no static current flows between
the halves of the supply. The design is hand-written SPICE on the kit's devices.

```
            VDD  |  0..VMID                              |  VMID..VDDH
 IN ──►┐         |                                       |
 run ─►│ input_  |a,ab  level_   q,qb  low_    gn[i] ────┼──────────────────► output_ ─ drains ─ rppd ─► OUT
 fast ►│ buffer  |────► shifter ─────► driver  sp[i] ─cap_cmim─► high_shifter ─gp[i]─► stack
       └──f,fb───┼──► level_shifter ──en──► (slices 2..7)        |  (x, keeper, divider)  ▲ vbn vbp ▲ cx cy
                 |                                                |              cascode_bias    slices 0, 1
```

| Block | File | Function |
|---|---|---|
| input_buffer | cells/input_buffer.sp | gates IN with run, skew-matched a and ab for nine shifters, f and fb from fast |
| level_shifter | cells/level_shifter.sp | 0..VDD to 0..VMID, pulsed pull-ups, powers up with q low |
| low_driver | cells/low_driver.sp | enable gating, gn with a late turn-on, sp, clamp line cx |
| high_shifter | cells/high_shifter.sp | coupling capacitor, divider, keeper, start-up latch, gp with a late turn-on, cy |
| cascode_bias | cells/cascode_bias.sp | rppd ladder at 0.52 and 0.48 VDDH with compensated cap_cmim decoupling |
| output_stack | cells/output_stack.sp | eight segments of mn1, mn2, mp2, mp1 with data-driven clamps, one shared rppd damping resistor |
| slice, ocostack | cells/slice.sp, cells/ocostack.sp | one slice of the three drivers, and the top with supply decoupling |

## Results

Figures are from `signoff run signoff/ocostack.toml`, schematic netlists with junction areas and
estimated wire loads. No block is drawn yet, so nothing here is extracted. The table is filled
from the run's spec/table.md, and a row shown as open is not met.

Run: the first CI run, `bash .ci/run` in a clean clone on 2026-12-20, read from its run folders
before the run finished (rows marked "not in that read" come from `make` runs at typical on the
same tree). Schematic, every figure.

| Row | Limit | Typical | Worst corner | State |
|---|---|---|---|---|
| fast_rise | <= 300 ps | 157 ps | 323 ps at slow_cold, none at slow | open |
| fast_fall | <= 300 ps | 126 ps | none at slow | open |
| fast_swing | >= 95 % | 115 % | none at slow | open |
| econ_rise | <= 450 ps | 249 ps | 823 ps at slow | open |
| econ_fall | <= 450 ps | 386 ps | 636 ps at slow | open |
| stress | <= 3.3 V | 4.18 V | 4.78 V at slow_cold | open |
| mc_swing, mc_duty | >= 95 %, +-8 % | | 50 samples at slow_cold: 110.7 % least swing, -3.5 to +0.2 % duty | met |
| startup | <= 5 % | 0.004 % | 0.006 % at slow (other corners not in that read) | met where read |
| hold | <= 5 % | 5.7 % | 5.3 % at slow (other corners not in that read) | open |
| no_overlap | <= 0.3 V | 0 V | 0 V at slow (other corners not in that read) | met where read |
| power | <= 200 mW | 240 mW | typical only | open |
| function_typical | 0 errors | 0 of 11 pulses | typical only | met |
| function | 0 errors | 0 | fails at slow, where the high side stops switching | open |
| model_delay, model_bench, logic_*, flow_* | | | | not built |
| fast750_rise, fast750_fall, iq_vddh (stretch) | | iq 118 uA | | printed only |

The swing figure exceeds 100 % because the output rings past both rails in the window where it
is read. The duty-cycle error at typical is 6.9 % of the period.

## Use

```
make tran RANGE=fast CORNER=slow VDDH=4.5 TEMP=-40    # one top-level transient, figures printed
make mc RANGE=fast VDD=1.08                           # 50 fixed-seed mismatch samples at slow_cold
make block BENCH=stack_segment CORNER=fast            # one block bench
make test                                             # the project's tests, then signoff on every configuration
```

`make test` is the test command and is what `.ci/run` runs. `NETLIST=pex` simulates the
extracted layout once the blocks are drawn; until then it gives the schematic. `make layout drc
lvs pex`, `make model-check` and `make datasheet` stop with an error, because those parts are not
built yet.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 under $PDK_ROOT | devices and corners |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on signoff/pending |
| Python 3 with NumPy, pytest | the measurement script (scripts/measure.py) and its tests |
| GNU make | drives everything |

## CI time

| Run | Wall time | CPU time |
|---|---|---|
| tran_fast at typical, one run | 1 to 2 min | 1 to 2 min |
| first CI run on 8 cores | see the closing line of `.ci/run` | over the 150 CPU-minutes that the plan allows (design review R4), mostly the 50 mismatch samples of tran_fast at about 2.5 min each |

Every top-level deck ramps the supplies for 20 ns before its measured periods (see the note on
the operating point in doc/), which adds about a third to each run.
