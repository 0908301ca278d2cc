# VDD-last power-up: slice level shifters came up with q high

- **Seen:** the power-up deck (VMID and VDDH ramp over 1 us with VDD still off, VDD 1 us later)
  stopped with "timestep too small" at 0.55 to 0.59 us at 7 of its 10 settings in the clean-clone
  run of 219f7cc. At slow_cold, 5.5 V, VMID -3 % it stopped at 0.590 us with trouble at node in
  (`signoff sim signoff/ocostack.toml powerup --corner slow_cold --at vddh=5.5 --at vmid_pct=-3`).
  Tolerances, gmin, rshunt, a 2 ns maximum step, trapezoidal integration, maxord 2, more
  iterations per point, a pad on IN and a buffer on the enable did not move the stop.
- **Cause:** a real circuit fault. The eight slice level shifters powered up with q high, which
  turned the high side of slices 0 and 1 on with VDD off, and then all flipped back together.
  The solver stopped inside that flip.
- **Fix:** a VDD-off pull-down on q in the level shifter (xua, xub, xuc, xuq). All ten settings
  now run through, and the output stays below 0.35 V during the ramp.

## What the waveforms show

Every node of the driver was saved in the failing run above and read up to the stop. With VDD
off, a and ab are undriven (a near 0.03 V, ab up to 0.2 V), and below a VMID of about 0.8 V every device of the
level shifter is in weak inversion, so q and qb sit where their capacitances put them. Since the
low driver's input gate was rebuilt (the pulse-shrink fix), q carries the gate of xsp1, a 16 um
PMOS whose channel and well are at VMID. q rose at 0.52 of VMID, while qb, which has only the
shifter's own drains, sat at 0.25 of VMID. xkn, the keeper meant to set q low, has qb as its
gate and stayed off. When the PMOS devices woke, xkq (gate qb) lifted q and the latch settled
with q high.

q high with en high gives sp = 0 in slices 0 and 1, so x fell, gp went to VMID, mp1 turned on
and OUT followed VDDH. This state is not stable with VDD off. Nothing pulls qb down while a is
low, and xpqb, whose gate gqb sat only 0.6 V below VMID, lifted it, as xpq did to q before xkn
was added (level shifter power-up note). qb crept up until xzqb turned on, which closes a loop through xcqb, gqb and
xpqb, and all eight latches flipped at once.

| Time (us) | VMID (V) | q (V) | qb (V) | sp, slice 0 (V) | gp0 (V) | OUT (V) |
|---|---|---|---|---|---|---|
| 0.300 | 0.80 | 0.40 | 0.19 | 1.00 | 1.38 | 0.32 |
| 0.400 | 1.07 | 0.64 | 0.29 | 1.16 | 2.20 | 0.43 |
| 0.450 | 1.20 | 0.98 | 0.33 | 0.00 | 1.20 | 2.47 |
| 0.500 | 1.33 | 1.33 | 0.38 | 0.00 | 1.33 | 2.75 |
| 0.587 | 1.57 | 1.56 | 0.60 | 0.00 | 1.57 | 3.23 |
| 0.590, stop | 1.57 | 1.54 | 0.75 | 0.00 | 1.57 | 3.24 |

Scratch copies of the same deck placed the fault:

| Change in the copy | Result |
|---|---|
| 1 ns maximum step, run to 0.7 us | runs through the flip: q falls from 1.59 to 0 V between 0.602 and 0.612 us, OUT from 3.31 to 0.64 V in 2 ns |
| input buffer replaced by 10 kohm from a, ab, f and fb to ground | the same power-up with q high, stop at 0.559 us (trouble at vmid) |
| 200 kohm from q to ground in every level shifter, as a probe only | q stays at 0, OUT stays low, runs to 1.2 us |

The stop belongs to the flip, which a finer step only carries through, and not to the floating
inputs. Once q powers up low nothing else in the driver stops the run.

## Fix

The fix must not load q or qb. At slow q's fall leans on xkn, whose gate is qb, because xnq's
gate sees only VDD, so a later qb delays q as well. The slice bench at slow finds the load's 10 %
crossing of a falling output 2.428 ns after the input edge, and its search window ends at
2.45 ns. Every fix that added capacitance or a resistor to q or qb moved that crossing out of the
window (see Attempts).

The level shifter now detects that neither input is driven. The node undriven is coupled to VMID
by xuc (24 fF) and pulled to ground by xua and xub, whose gates are a and ab. With VDD off it
follows VMID at about 0.9 of VMID, and xuq holds q low. At wake-up xuq has close to the full VMID
on its gate, where xkq has VMID less qb, so q settles low and xkn then holds it. Once VDD is up,
a or ab is always high, undriven stays at 0 and xuq is off. The capacitor makes the state
independent of the ramp time, and the only loads added in operation are xuq's drain on q and
0.5 um gates on a and ab.

## Attempts

Power-up on a scratch copy of the failing setting (slow_cold, 5.5 V, VMID -3 %) unless a row says
every setting, and the slice bench at slow, 50 % duty.

| Change | Power-up | Slice bench at slow |
|---|---|---|
| cap_cmim from qb to VMID, 37 fF | q low from 0.25 to 0.39 us at every setting | q's fall 46 ps and qb's fall 290 ps later, load crossings lost at 20 and 50 % duty |
| the same, 24 fF | q low from 0.42 us | q's fall 37 ps later, the load's 10 % crossing lost |
| the same, 9 fF | q low only from 0.52 us, at a VMID of 1.39 V | not run |
| a copy of the low driver's input gate on qb | q and qb together at 0.66 V, q low only from 0.57 us | not run |
| 600 kohm rhigh from q to ground in the slice | q low from 0.35 us | q's fall 30 ps later, the load's 10 % crossing lost |
| 6 fF cap_cmim from gqb to ground | the latches flipped at 0.45 us and OUT reached 2.5 V | not run |
| undriven and xuq, kept | q low from 0.22 to 0.33 us at every setting | every event found, delays 4 to 7 ps later |

The resistor would also lose to the coupling current of a much faster ramp, where the capacitor
of the kept fix does not.

## Results

`signoff sim signoff/ocostack.toml powerup --corner CORNER -j 2`, which runs both VMID settings
at VDDH 5.5 V. The peak is the end of the run at every setting, mn2 of segment 0 gate to source,
which is vbn against x at 0 with mn1 on. The latch time is when every q is below 10 % and every
qb above 90 % of VMID.

| Corner | VMID | Peak (V) | Latched (us) | VMID then (V) | OUT during the ramp, max (V) |
|---|---|---|---|---|---|
| typical | -3 % | 2.853 | 0.283 | 0.76 | 0.30 |
| typical | +3 % | 2.853 | 0.268 | 0.76 | 0.28 |
| slow | -3 % | 2.852 | 0.297 | 0.79 | 0.32 |
| slow | +3 % | 2.852 | 0.281 | 0.80 | 0.30 |
| slow_cold | -3 % | 2.853 | 0.334 | 0.89 | 0.34 |
| slow_cold | +3 % | 2.853 | 0.316 | 0.90 | 0.32 |
| fast | -3 % | 2.854 | 0.269 | 0.72 | 0.28 |
| fast | +3 % | 2.855 | 0.254 | 0.72 | 0.26 |
| fast_hot | -3 % | 2.853 | 0.231 | 0.62 | 0.25 |
| fast_hot | +3 % | 2.854 | 0.219 | 0.62 | 0.25 |

At slow_cold and fast_hot, 5.5 V, VMID -3 %, VMID and VDDH ramps of 10 and 100 ns
(`--at ramp=1e-8,1e-7`) latch q low 6 to 43 ns into the ramp, with OUT at most 0.64 V during the
10 ns ramps and a peak of 2.855 V. Four mismatch samples at slow_cold, 5.5 V, VMID -3 %
(`--samples 4`) latch at 0.338 to 0.341 us and peak at 2.849 to 2.856 V.

The other settings were not run with mismatch, and neither were ramps longer than 1 us.

## Other rows

Before is commit ec3f95f and after is the fix, each with the drawn stack extracted where the
bench uses it. The low bench has no level shifter and gave identical figures at every corner.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| slice, slow, 50 % | delay_fall_ps, delay_rise_ps | 2279, 2250 | 2285, 2255 |
| slice, slow, 50 % | rise_ps, fall_ps, ramp_gn_ps, ramp_gp_ps | 416.9, 403.1, 188.2, 173.6 | 416.9, 403.0, 188.2, 173.6 |
| slice, slow | dead times, clamp leads, ramps, edges, every run with figures | | within 4.8 ps (dead_rise_max_ps at 80 %, 5.5 V, -3 %: 186.2 to 181.4) |
| slice, slow, 80 % | measured edges | 6 lacking, no figures | 12 lacking, no figures |
| slice, slow | slice_stress | 3.167 V | 3.167 V |
| slice, fast | every figure | | within 0.2 ps, delays 2 ps later |
| slice, fast | slice_stress | 3.228 V | 3.227 V |
| low, every corner | dead_fall, dead_rise, cx_lead | 191.6, 152.8, 106.4 ps at slow | identical |
| tran_fast, typical | rise_ps, fall_ps | 320.6, 306.2 | 321.3, 307.5 |
| tran_fast, typical | startup_ns, power_mw | 2.32, 362.58 | 2.39, 362.61 |
| tran_fast, slow | rise_ps, fall_ps, swing_pct | 522.9, 478.2, 98.18 | 521.8, 484.1, 97.98 |
| tran_fast, slow | startup_ns, delay_ps | 11.10, 2319 | 11.11, 2330 |
| hold, fast, in_start 0 and 1 | powerup_dev_pct, hold_dev_pct, overlap_v, iq_vddh_ua | not run | 0.0028, 0.000055, 21 uV, 145.1 |
| ls, slow | tpd_max_ps, skew_ps, skewb_ps | 308.3, -17.5, -31.3 | 309.3, -19.2, -31.3 |
| ls, fast_hot | tpd_max_ps, skew_ps, skewb_ps | 143.1, 28.2, 23.9 | 144.3, 27.7, 24.0 |
| ls, slow and fast_hot | powerup_q_v, imid_ua | 0.55 mV, 0.058 uA at slow | 0.27 mV, 0.058 uA at slow |

The commands were `signoff sim signoff/ocostack.toml BENCH --corner CORNER` with -j 1 or -j 2
(slice, ls, low, hold) and `signoff sim signoff/ocostack.toml tran_fast --corner CORNER --samples 0`.
