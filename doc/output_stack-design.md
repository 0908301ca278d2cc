# Output stack

The output stack is eight identical segments whose drains are joined and reach OUT through one
rppd damping resistor. Each segment is a two-high stack of sg13_hv devices in each half, with a
clamp on each mid node that holds it at VMID while its half is off. Both subcircuits are in
`cells/output_stack.sp`, the segment first.

```
 vddh ── mp1 (gp) ── y ── mp2 (vbp) ──┐
                     │                ├── drain ── (joined drains) ── rppd 12 ohm ── out
          vmid ── y clamp (cy)        │
 vss ─── mn1 (gn) ── x ── mn2 (vbn) ──┘
                     │
          vmid ── x clamp (cx)
```

## Devices

Sizes are for one segment. Every length is the layout minimum (Gat.a3 for NMOS, Gat.a4 for
PMOS), which is shorter than the 0.6 um and 0.5 um for which the process specification states
the 3.3 V VGS rating at 27 C. At VDDH 5.5 V no device sees more than 2.95 V of |Vgs| (2.93 V on
the cascodes at the slow corner), and the bench holds |Vgs|, |Vds| and |Vgd| of all six to
3.3 V. If the rating is to be taken only where it is stated, mn2 and mp2 are the devices to
lengthen first, since they carry the largest Vds while they conduct.

| Device | Kind | W (um) | L (um) | Fingers | Gate | Body |
|---|---|---|---|---|---|---|
| mn1 | sg13_hv_nmos | 80 | 0.45 | 16 | gn | vss |
| mn2 | sg13_hv_nmos | 200 | 0.45 | 40 | vbn | vss |
| mp2 | sg13_hv_pmos | 400 | 0.40 | 80 | vbp | vddh |
| mp1 | sg13_hv_pmos | 260 | 0.40 | 52 | gp | vddh |
| x clamp | sg13_hv_pmos | 160 | 0.40 | 32 | cx | vmid |
| y clamp | sg13_hv_nmos | 120 | 0.45 | 24 | cy | vss |

The damping resistor is eight rppd bars of 20 um by 7.1 um in parallel, 12.0 ohm typical and 10.7
to 13.2 ohm over the corners. The segment bench uses one bar for its eighth of the load. The
RMS current in the resistor is 40 mA at typical and 49 mA at fast, which is about 0.3 mA per um
of bar width.

The x clamp sits in an n-well of its own tied to VMID, its source. It then has no body effect,
and its drain junction to x stays reverse biased while x swings from 0 to VMID. The y clamp has
its body at vss, because the kit has no isolated NMOS, and so it carries the body effect of a
source at VMID. Its drive per um is still 190 to 380 uA at Vgs = VDDH - VMID, more than the x
clamp's 90 to 175 uA.

Fingers are 5 um wide. Wider fingers raise the junction capacitance of x, y and the drains, and
10 um fingers put about 0.04 V more on the worst stress.

Wire loads are estimated at 8 fF on each segment's drain, 4 fF on x and on y, 20 fF on the
joined drains and 10 fF on OUT. They go away once the block is extracted.

## How the stack expects to be driven

The stack relies on break before make with the clamps timed from the data.

- At a falling output edge, gp rises and cy rises together. The y clamp pulls y toward VMID and
  mp2 pulls the drains down with it. gn rises one dead time later, and cx rises with it.
- At a rising output edge, gn falls and cx falls together. The x clamp pulls x toward VMID and
  mn2 lifts the drains with it. gp falls one dead time later, and cy falls with it.

A clamp therefore turns on with the turn-off edge of its own half and turns off with the
turn-on edge. Releasing a clamp earlier than the turn-on edge lets the mid node float while it
is kicked by the clamp's gate, and 40 to 80 ps of lead raised the worst stress by up to 0.13 V
in the sizing runs.

The turn-on edges of gn and gp should be slow and the turn-off edges fast. With the dead time at
100 ps between the 50 % points of the drivers' ramps, the worst stress over every corner, both
VMID errors and 20, 50 and 80 % duty is as follows.

| Turn-on ramp, 10-90 % | Turn-off ramp, 10-90 % | At the pins, on / off (ps) | Worst peak (V) |
|---|---|---|---|
| 100 ps | 60 ps | 180-197 / 100-131 | 3.18 |
| 100 ps | 100 ps | 180-197 / 123-152 | 3.22 |
| 100 ps | 140 ps | 180-196 / 151-176 | 3.27 |
| 150 ps | 60 ps | 217-235 / 100-131 | 3.11 |
| 150 ps | 100 ps | 217-234 / 123-152 | 3.14 |
| 150 ps | 140 ps | 217-234 / 152-177 | 3.19 |
| 200 ps | 60 ps | 257-276 / 101-131 | 3.03 |
| 200 ps | 100 ps | 257-275 / 124-152 | 3.06 |
| 250 ps | 100 ps | 299-318 / 126-152 | 3.01 |

The ramps come through 100 ohm into gn and gp, so the edges at the pins are slower than the
ramps. Slower turn-on edges cost output edge time. At the slow corner (VDDH 4.5 V) the load rises
in 285 ps with 100 ps turn-on ramps, 292 ps with 150 ps and 301 ps with 200 ps.

The dead time sets how far the clamps move the drains before the other half turns on. With
150 ps turn-on and 100 ps turn-off ramps, the worst stress is as follows. The dead time at the
pins is shorter at the falling edge than between the ramps, because gp's turn-off edge is slowed
by its larger gate.

| Dead time between ramps | At the pins, falling / rising edge (ps) | Worst peak (V) | Rise at slow (ps) |
|---|---|---|---|
| 75 ps | 46-51 / 92-96 | 3.30 | 278 |
| 100 ps | 71-76 / 117-120 | 3.14 | 292 |
| 110 ps | 81-86 / 127-130 | 3.09 | 298 |
| 125 ps | 96-101 / 142-145 | 3.05 | 307 |
| 150 ps | 121-126 / 167-170 | 3.04 | 324 |
| 200 ps | 171-178 / 217-220 | 2.97 | 360 |

So the peak stays under 3.1 V for a dead time of 110 ps or more between the ramps, which is
about 85 ps at the pins for the falling edge and 130 ps for the rising edge. No upper end was
found up to 200 ps, but each 25 ps of dead time adds about 15 to 18 ps to the rise at slow and
17 to 20 ps to the delay.

## Gate loads

Charge drawn over one turn-on edge, Miller charge included, divided by the swing.

| Pin | Load | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| gn | one segment | 173 fF | 160 fF | 159 fF | 186 fF | 186 fF |
| gp | one segment | 481 fF | 454 fF | 446 fF | 509 fF | 515 fF |
| cx | eight segments | 2.37 pF | 2.22 pF | 2.17 pF | 2.53 pF | 2.56 pF |
| cy | eight segments | 1.80 pF | 1.68 pF | 1.68 pF | 1.94 pF | 1.93 pF |

At typical this is 4.3 mW for gn and 12.0 mW for gp over eight segments, and 7.4 mW for cx and
5.6 mW for cy, as C V^2 f without the drivers' own chains.

## Segment bench

`benches/blocks/stack_segment.sp` runs one segment with an eighth of the load network: one bar of
the damping resistor, 10 fF of pad, 8 nH with 1.26 ohm and 0.5 pF. The cascode taps come from
sources through 1 kohm with an eighth of the ladder's decoupling, 18.9 pF on vbn and 28.4 pF on
vbp, so that they ripple as they do under eight segments. VMID comes through 1 ohm. gn and gp are
driven through 100 ohm and cx and cy through 300 ohm, from linear ramps at 500 MHz. The run is two
settling and two measured periods and takes 1.2 s.

| Parameter | Default | Meaning |
|---|---|---|
| dead | 100p | from the 50 % point of the turn-off ramp to that of the turn-on ramp |
| duty | 50 | output high time, % of the period |
| ton, toff, tclamp | 150p, 100p, 100p | 10-90 % times of the turn-on, turn-off and clamp ramps |
| release | 0 | how much earlier than the turn-on edge a clamp turns off |
| rdrive, rclamp | 100, 300 | source resistance of the gn and gp drivers, and of the cx and cy drivers |

| Figure | Meaning |
|---|---|
| peak_v | largest \|Vgs\|, \|Vds\| or \|Vgd\| of the six devices over the whole run |
| peak_vds_mn2, peak_vds_mp2 | largest \|Vds\| of the cascodes |
| peak_mn1_v ... peak_clamp_y_v | the same as peak_v, device by device |
| drain_over_v, drain_under_v | how far the drain goes above VDDH and below 0 |
| vbn_ripple_mv, vbp_ripple_mv | largest departure of the taps from 0.52 and 0.48 VDDH |
| x_hold_mv, y_hold_mv | largest \|x - VMID\| in the last fifth of the high phase, and of y in the low phase |
| assist_fall_v, assist_rise_v | drain movement toward VMID between the 50 % points of the turn-off and turn-on gates |
| dead_fall_ps, dead_rise_ps | dead time between those 50 % points at the segment pins |
| gate_on_ps, gate_off_ps | slowest 10-90 % turn-on and turn-off edge of gn and gp at the pins |
| rise_ps, fall_ps, delay_ps | 10-90 % edges at the load, and turn-off gate to 50 % at the load |
| swing_pct | lowest high level less highest low level in the last fifth of each phase |
| overshoot_pct, zeta | load overshoot, and the damping ratio of a second-order step with that overshoot |
| gate_gn_ff, gate_gp_ff, gate_cx8_ff, gate_cy8_ff | gate loads as in the table above |
| stack_power_mw, vmid_current_ma, damping_rms_ma | VDDH and VMID power, VMID's net current and the resistor's RMS current, for eight segments |

Load edges are printed only when each measured edge ran from rail to rail before the next turn-on.
Otherwise the bench prints unfinished_edges, as it does at 20 % duty at the slow corner.
A gate crossing that is missing voids the run.

## Results

### Stress at VDDH 5.5 V

Worst over VMID -3 % and +3 %, with the default drive.

| Corner | 20 % duty | 50 % duty | 80 % duty | peak_vds_mn2 | peak_vds_mp2 | Drain over / under (V) |
|---|---|---|---|---|---|---|
| typical | 2.98 | 2.97 | 2.98 | 2.90 | 2.98 | 0.080 / 0.055 |
| slow | 3.14 | 3.14 | 3.14 | 3.05 | 3.14 | 0.098 / 0.066 |
| slow_cold | 3.05 | 3.05 | 3.06 | 2.91 | 3.06 | 0.086 / 0.053 |
| fast | 2.92 | 2.92 | 2.90 | 2.89 | 2.90 | 0.064 / 0.068 |
| fast_hot | 2.92 | 2.92 | 2.92 | 2.90 | 2.90 | 0.075 / 0.056 |

The worst case is mp2 at the rising edge at the slow corner with VMID 3 % low. There the hot
PMOS needs the most source-gate voltage to carry the edge current, so y rises furthest above
vbp while the drains are still near 1 V. The falling edge is worst for mn2 with VMID 3 % high.

The clamps move the drains by 0.41 to 0.86 V at falling edges and 0.67 to 1.45 V at rising edges
at 5.5 V. The falling-edge movement is under the 0.6 V that the architecture notes budget at the
slow corner, and at typical, slow_cold and fast_hot with VMID high, while the stress stays under
3.3 V there. The drain movement is a means, and the stress is what the row judges.

The taps ripple by up to 49 mV at the slow corners, 56 mV at typical and 66 mV at the fast corners,
against the ±50 mV in the budgets. The ladder's decoupling would have to grow by about a third to
meet it.

### Edges and power at each corner's own supply

Segment bench, 50 % duty.

| Corner | VDDH | Rise (ps) | Fall (ps) | Delay (ps) | Swing (%) | Overshoot (%) | zeta | Stack and load (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 5.0 | 230 | 175 | 301 | 98.1 | 7.3 | 0.64 | 104 |
| slow | 4.5 | 292 | 238 | 352 | 98.6 | 0.5 | 0.86 | 82 |
| slow_cold | 4.5 | 253 | 183 | 330 | 98.4 | 5.7 | 0.67 | 80 |
| fast | 5.5 | 204 | 155 | 267 | 97.5 | 14.9 | 0.52 | 135 |
| fast_hot | 5.5 | 218 | 171 | 281 | 97.8 | 8.9 | 0.61 | 134 |

We also ran the whole output_stack, eight segments into 80 fF, 1 nH with 0.157 ohm and 4 pF, from
a deck outside the project. It used the same ramps, 100 ohm on each gn and gp, 37.5 ohm on the
shared cx and cy, the ladder's whole decoupling and 160 pF on VMID.
It agreed with the segment bench within 2 ps and 1 mW (typical 231 / 176 ps and 104.8 mW, slow
294 / 239 ps, fast 205 / 156 ps).

The rise at the slow corner is 292 ps against the 300 ps limit, well above the 230 ps we aimed at.
It is set by mp1 and mp2 at 2.3 V of gate drive and 85 C. A wider mp1 speeds it up (in one
sizing run 400 um instead of 250 um took it from 295 to 249 ps), but costs power and stress. The
delay from the turn-off gate to 50 % at the load is 301 ps at typical and 330 ps at slow_cold,
against 250 ps and 350 ps in the timing budget.

## Open issues

These were found while sizing the stack, and none can be closed inside this block.

- **Economy range.** With segments 0 and 1 switching into 1 pF at 250 MHz and the six parked
  segments' clamps following cx and cy, the whole-stack deck gives rise and fall of 585 / 413 ps
  at typical, 810 / 615 ps at slow, 669 / 453 ps at slow_cold, 421 / 341 ps at fast and
  538 / 397 ps at fast_hot, against 450 ps. Each parked segment's y is charged from OUT through
  its own mp2 at the top of every rise, and its x is discharged into OUT at the bottom of every
  fall. The parked mp2 and mn2 have little gate drive there, so the last 20 % of each edge is
  slow. Smaller segments do not help, because the parked load and the active drive scale
  together (segments of half and of about a third the width gave 914 and 1033 ps at slow).
  Four switching segments give 441 / 354 ps at slow and eight give 197 / 158 ps. Parking saves
  little power, 23.8 against 26.8 mW for the stack at slow, since the parked mid nodes swing
  anyway.
- **Parked segments' stress.** In the same economy runs at VDDH 5.5 V, a parked segment reaches
  3.30 V (mn1 at slow_cold with VMID high, mp1 at slow and fast_hot with VMID low). When cx or cy
  turns a parked clamp off, nothing holds its mid node, and the clamp's gate kicks x about 0.45 V
  above VMID or y below it. An active segment does not see this, because its switching device
  turns on at the same moment. The segment bench does not cover parked segments.
- **Dead time budget.** The architecture notes allow 50 to 200 ps of dead time. At 75 ps between
  the ramps (about 50 ps at the pins) the stress reaches 3.30 V, and at 50 ps it was 3.57 V in the
  sizing runs. The stack needs at least 100 ps between the ramps for 3.3 V with margin, and 110 ps
  for 3.1 V.
- **Clamp drive.** cx and cy take 13 mW at typical, against the 10 mW budgeted. Smaller clamps
  raise the stress (3.20 V worst in a run with 140 um and 90 um clamps and a 160 um mn2).
- **Configuration.** The segment bench instantiates stack_segment, which is not a listed cell,
  so signoff finds no cell in it. It runs when stack_segment is given as a cell whose schematic
  is `cells/output_stack.sp`.

## What was run

All runs are on the schematic, with the kit's models, no mismatch and no layout.

- The segment bench through `signoff sim` at all five corners, VDDH 5.5 V, VMID -3 % and +3 %, and
  20, 50 and 80 % duty, then at each corner's own VDDH and VMID at 50 % duty.
- Sweeps of the dead time and of the turn-on and turn-off ramps through the same bench.
- The whole output_stack in both ranges at all five corners, from a deck outside the project.
- The device sizes came from about 4,000 runs of a parametrised copy of the segment bench, scored
  on the worst stress, the rise and fall at slow and the power at typical.

Not run: mismatch, the extracted layout, the stack with the real drivers and ladder, and the
crossings of the corners outside the five named ones.
