# Block benches at the crossings

The locked corners move process, temperature and supplies together. The specification's ranges
also allow their crossings, and we run each block's own bench once at three of them, outside CI.
The fourth crossing, the slow process at -40 C, is the locked corner slow_cold and runs in CI.

| Corner | Devices | Temperature | VDD | VDDH | VMID error | Resistors and capacitors |
|---|---|---|---|---|---|---|
| fast_hot_low | ff | 85 C | 1.32 V | 4.5 V | +3 % | bcs |
| slow_fast_passives | ss | 85 C | 1.08 V | 4.5 V | -3 % | bcs |
| fast_slow_passives | ff | -40 C | 1.32 V | 5.5 V | +3 % | wcs |

The corners are added to the sign-off configuration in signoff/crossings/crossings.toml, and
`make crossings` runs the benches bias, buffer, ls, low, hs, hs_startup, stack_segment and slice
at all three, with every `at` setting of their rows. The output stack is simulated extracted and
every other block from its schematic.

## Results

The runs below were made with `make crossings` on a clone of commit d332921 with the drawn
high-side shifter extracted (xrst at 1.4 kohm), on 2026-12-21. Every figure is the worst over the
bench's settings at that corner. The first run of this note (high-side shifter as a schematic,
slice window from 0.55 ns) is in the history of this file.

| Row | Limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| bias_vbn | 0.51 to 0.53 | 0.521 | 0.521 | 0.521 |
| buffer_skew | <= 20 ps | 13.1 ps | 15.5 ps | 12.2 ps |
| ls_delay | <= 350 ps | 182 ps | 344 ps | 129 ps |
| ls_skew | -40 to 40 ps | **51.5 ps** | -29.0 ps | 20.2 ps |
| ls_skewb | -40 to 40 ps | **64.8 ps** | 21.1 ps | 37.3 ps |
| low_dead_fall | 50 to 200 ps | 123 ps | 161 ps | 137 ps |
| low_dead_rise | 50 to 200 ps | 147 ps | 157 ps | 144 ps |
| low_cx_lead | >= 0 ps | 65 ps | 116 ps | 26 ps |
| hs_no_overlap | >= 90 % | **84 %** | **7.8 %** | 95.8 % |
| hs_gp_rise | <= 150 ps | 130 ps | **160 ps** | 90 ps |
| other hs rows | | met | met | met |
| hs_startup | <= 10 ns | 1.53 ns | 3.62 ns | 1.41 ns |
| hs_powerup | <= 0.55 V | 0.322 V | 0.421 V | 0.427 V |
| segment_stress | <= 3.3 V | 2.91 V | 3.06 V | 2.90 V |
| slice_stress | <= 3.3 V | 3.17 V | 3.15 V | 3.23 V |
| slice_dead_fall | >= 75 ps | 96 ps, **no figure** at 20 % | 90 ps | 124 ps |
| slice_dead_fall_max | <= 200 ps | 124 ps | 187 ps | 147 ps |
| slice_dead_rise | >= 75 ps | 115 ps | 115 ps | 129 ps |
| slice_dead_rise_max | <= 200 ps | 131 ps | 165 ps | 138 ps |
| slice_ramp_gn, _max | 150 to 190 ps | 158 to 159 ps | 164 ps | **191 ps** |
| slice_ramp_gp, _max | 150 to 190 ps | 153 to 154 ps | 162 to 163 ps | 159 to 160 ps |
| slice_cx_lead | >= 0 ps | 68 ps | 92 ps | 24 ps |
| slice_cy_lead | >= 0 ps | 28 ps | 29 ps | 2.1 ps |
| slice_rise | <= 300 ps | **317 ps** | **385 ps** | 268 ps |
| slice_fall | <= 300 ps | 254 ps | **331 ps** | 233 ps |

The slice's dead-time and clamp-lead rows read its runs at the corner's own VDDH and 20, 50 and
80 % duty, its ramp and edge rows 50 % duty alone, and slice_stress the runs at 5.5 V with both VMID
errors. Bold figures miss their row, and each is listed in signoff/pending under the key
crossings:spec:ROW.

## What the misses show

- **A 400 ps pulse is lost at fast_hot_low.** At 20 % duty the first 400 ps high pulse gives only a
  runt at the load, so the slice bench reports that the first pulse was not reproduced and that
  run gives no figure. In the first run of this note gn fell about 1.2 ns after the input edge and
  gp's turn-off for the next low phase came before gp had reached VMID. The 400 ps low pulse at
  80 % duty at slow_fast_passives, dropped in the first run, now runs through (dead time 90 ps).
  The sequence is meant to hold for every pulse of 400 ps or more, so the loss at fast_hot_low is
  a miss of the switching sequence, not of the bench.
- **The level shifter's skew at fast_hot_low.** With fast devices at 85 C and VMID at 2.32 V the
  shifter's rising output lags its falling output by 52 ps. At fast_slow_passives, with VMID at 2.83 V,
  it holds 20 ps. The ls rows here come from the bench with q loaded by the low driver's input and
  qb by its wire alone, as in the driver (the power-up analysis found the bench's old inverter on qb).
- **Ramp spread with passives opposite to the devices.** The turn-on delays and ramps are made from
  rppd and cap_cmim. With slow passives and fast devices gn's ramp lengthens to 191 ps. In the
  stress runs at 5.5 V the margins are smaller: the shortest falling dead time is 59 ps at
  slow_fast_passives with 80 % duty and VMID +3 %, and the y clamp comes 2.6 ps after gp at
  fast_slow_passives with 20 % duty and VMID -3 %. Those runs are not the dead-time rows'
  settings, so they are not listed.
- **Edges.** The slice's 10-90 % edges into its quarter load miss 300 ps at fast_hot_low (317 ps
  rise) and at slow_fast_passives (385 / 331 ps), in line with the fast_rise and fast_fall misses
  at slow.
- **The high-side shifter after short pulses.** After a 200 ps low pulse mp1 is still partly on
  (gp 7.8 % of its swing from VMID at slow_fast_passives, 84 % at fast_hot_low), and gp rises in
  160 ps at slow_fast_passives, as at the locked slow corner.

Nothing was mended at the crossings in this run. Stress holds at every crossing.
