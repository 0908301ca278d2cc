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

The runs below were made with the commands of `make crossings` on the tree of the commit that adds
this note, on 2026-12-21, with the high-side shifter as a schematic. The hs rows and ls rows were
run again later, on the drawn shifter with its bench's full-resolution windows and on the level
shifter bench with the driver's loads. Every figure is the worst over the bench's settings at
that corner.

| Row | Limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| bias_vbn | 0.51 to 0.53 | 0.521 | 0.521 | 0.521 |
| buffer_skew | <= 20 ps | 12.9 ps | 15.2 ps | 11.9 ps |
| ls_delay | <= 350 ps | 182 ps | 344 ps | 129 ps |
| ls_skew | -40 to 40 ps | **51.5 ps** | -29.0 ps | 20.2 ps |
| ls_skewb | -40 to 40 ps | **64.8 ps** | 21.1 ps | 37.3 ps |
| low_dead_fall | 50 to 200 ps | 126 ps | 167 ps | 137 ps |
| low_dead_rise | 50 to 200 ps | 132 ps | 128 ps | 132 ps |
| low_cx_lead | >= 0 ps | 65 ps | 117 ps | 26 ps |
| hs_no_overlap | >= 90 % | **84 %** | **7.8 %** | 95.8 % |
| hs_gp_rise | <= 150 ps | 130 ps | **160 ps** | 90 ps |
| other hs rows | | met | met | met |
| hs_startup | <= 10 ns | 1.52 ns | 1.82 ns | 1.43 ns |
| hs_powerup | <= 0.55 V | 0.343 V | 0.450 V | 0.466 V |
| segment_stress | <= 3.3 V | 2.91 V | 3.06 V | 2.90 V |
| slice_stress | <= 3.3 V | 3.17 V | 3.15 V | 3.27 V |
| slice_dead_fall | >= 75 ps | 107 ps, **no figure** at 20 % | 147 ps, **no figure** at 80 % | 143 ps |
| slice_dead_fall_max | <= 200 ps | 136 ps | **203 ps** | 179 ps |
| slice_dead_rise | >= 75 ps | 107 ps | 98 ps | 123 ps |
| slice_dead_rise_max | <= 200 ps | 121 ps | 120 ps | 163 ps |
| slice_ramp_gn, _max | 150 to 190 ps | 158 to 159 ps | 165 ps | **192 to 194 ps** |
| slice_ramp_gp, _max | 150 to 190 ps | **146** to 147 ps | 154 to 155 ps | 155 to 160 ps |
| slice_cx_lead | >= 0 ps | 68 ps | 125 ps | 25 ps |
| slice_cy_lead | >= 0 ps | 21.7 ps | 21.6 ps | 0.4 ps |
| slice_rise | <= 300 ps | **306 ps** | **368 ps** | 268 ps |
| slice_fall | <= 300 ps | 259 ps | **340 ps** | 257 ps |

The slice's dead-time and clamp-lead rows read its runs at the corner's own VDDH and 20, 50 and
80 % duty, its ramp and edge rows 50 % duty alone, and slice_stress the runs at 5.5 V with both VMID
errors. Bold figures miss their row, and each is listed in signoff/pending under the key
crossings:spec:ROW.

## What the misses show

- **A 400 ps pulse is lost at fast_hot_low.** At 20 % duty the first 400 ps high pulse gives only a
  runt at the load (1.85 V of 4.5 V). gn falls about 1.2 ns after the input edge and gp starts to
  fall about 100 ps later, but gp's turn-off for the next low phase comes before gp has reached
  VMID (it turns back at 3.25 V), so the slice bench reports that the first pulse was not
  reproduced. The same bench drops the 400 ps low pulse at 80 % duty at slow_fast_passives, as it
  does at slow and slow_cold. The sequence is meant to hold for every pulse of 400 ps or more, so
  both cases are misses of the switching sequence, not of the bench.
- **The level shifter's skew at fast_hot_low.** With fast devices at 85 C and VMID at 2.32 V the
  shifter's rising output lags its falling output by 52 ps. At fast_slow_passives, with VMID at 2.83 V,
  it holds 20 ps. The ls rows here come from the bench with q loaded by the low driver's input and
  qb by its wire alone, as in the driver (the power-up analysis found the bench's old inverter on qb).
- **Dead time and ramp spread with passives opposite to the devices.** The turn-on delays and ramps
  are made from rppd and cap_cmim. With slow passives and fast devices gn's ramp lengthens to
  194 ps, and with fast passives and slow devices the longest falling dead time reaches 203 ps. In
  the stress runs at 5.5 V the margins shrink further: the falling and rising dead
  times reach 208 and 206 ps at fast_slow_passives, the shortest falling dead time is 70 ps at
  slow_fast_passives, and the y clamp comes 1 to 5 ps after gp at fast_hot_low and
  fast_slow_passives. Those runs are not the dead-time rows' settings, so they are not listed.
- **Edges.** The slice's 10-90 % edges into its quarter load miss 300 ps at fast_hot_low (306 ps
  rise) and at slow_fast_passives (368 / 340 ps), in line with the fast_rise and fast_fall misses
  at slow.
- **The high-side shifter after short pulses.** The hs rows were run again on the drawn shifter
  once the bench read its no-overlap windows at full resolution (the first run gave no figure at
  slow_fast_passives). After a 200 ps low pulse mp1 is still partly on (gp 7.8 % of its swing
  from VMID at slow_fast_passives, 84 % at fast_hot_low), and gp rises in 160 ps at
  slow_fast_passives, as at the locked slow corner.

Nothing was mended at the crossings in this run. Stress holds at every crossing.
