# Economy stack bench

`benches/blocks/stack_econ.sp` runs the economy range at the level of the stack, in the style of
the segment bench. It holds one active segment and three parked ones, which is one of the two
switching segments with its share of the six parked ones, and half of the economy load: four of
the eight damping bars, 40 fF of pad, 2 nH with 0.314 ohm and 0.5 pF, plus half of the stack's
wire estimate on the joined drains and OUT. All four drains are joined. The bench runs in about
9 s.

The active segment's gn and gp come through 100 ohm from linear ramps in the switching sequence
of the segment bench (150 ps turn-on, 100 ps turn-off, 100 ps between the 50 % points, clamps with
the turn-off). cx and cy are shared by all four segments and come through 75 ohm, a quarter of
the segment bench's 300 ohm, so the clamp lines see the same RC per segment as in the stack. Each
parked segment has gn held at 0 and gp at VDDH through its own 100 ohm. The taps come from sources
through 1 kohm with half of the ladder's decoupling (75.6 pF on vbn, 116 pF on vbp), VMID through
1 ohm, and the period is 4 ns.

The run is two settling and two measured periods. Every figure is taken in both measured periods
from levels read off the supplies over those periods, and the run prints an error instead of its
edges when the two periods differ by more than 1 % in an edge or 0.5 % of VDDH in a level. A
missing crossing voids the run.

| Parameter | Default | Meaning |
|---|---|---|
| dead, duty | 100p, 50 | as in the segment bench |
| ton, toff, tclamp | 150p, 100p, 100p | 10-90 % times of the turn-on, turn-off and clamp ramps |
| rdrive, rclamp | 100, 75 | source resistance of the gate drivers and of the shared clamp lines |
| tap_n, tap_p | 0.52, 0.48 | vbn and vbp as shares of VDDH |

| Figure | Meaning |
|---|---|
| rise_ps, fall_ps | worst 10-90 % edge at the load over the measured periods |
| delay_ps | turn-off gate to 50 % at the load |
| swing_pct, overshoot_pct | as in the segment bench |
| peak_v | largest \|Vgs\|, \|Vds\| or \|Vgd\| of all 24 hv devices over the whole run |
| peak_active_v, peak_parked_v | the same for the active segment, and for the parked ones |
| parked_ua | largest channel current of any parked mn1, mn2, mp2 or mp1 over the measured periods |
| parked_charge_fc | charge through a parked segment's cascodes per period, the worst of the three |
| c_rise_ff, c_fall_ff | charge that the active segment delivers over each phase, divided by VDDH |
| stack_power_mw | VDDH and VMID power of the stack and load, doubled for both switching segments |
| vbn_ripple_mv, vbp_ripple_mv | largest departure of the taps from tap_n and tap_p of VDDH |
| settle_ps, settle_mv | difference between the two measured periods |

The row econ_stack_stress holds peak_v to 3.3 V at VDDH 5.5 V and VMID -3 % and +3 % at every
corner. As built the worst is 3.29 V, on a parked segment at slow with VMID 3 % low.

`benches/blocks/stack_econ_floor.sp` is the bench behind the drain-capacitance note
(output_stack-economy-floor.md). It sweeps one segment's output with a source in both drive
states and integrates C / I(v) for the capacitance given as c_econ and c_fast.
