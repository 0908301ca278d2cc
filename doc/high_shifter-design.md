# High-side shifter

The high-side shifter moves the low driver's 0 to VMID signal sp into the VMID to VDDH domain and
drives one segment's top PMOS gate gp and the clamp line cy. It is a passive AC-coupled level
shifter: a cap_cmim carries sp's edges to a node x, and an rhigh divider with a keeper holds x's
DC level, so no static current crosses between the halves of the supply. The idea is the one
described in the doctoral dissertation on efficiency enhancement for CMOS handset power
amplifiers, chapter 5, section "House of Cards (HoC) analysis and design" (Fig. 5-10 to 5-12),
where a large series capacitor feeds a buffer whose DC input level a resistor divider sets.

Behind x the block turns mp1 off fast and on late. Both paths start at one inverter, pg. The
turn-off path is pg into the pull-up xp4. The turn-on path is pg through an rppd resistor into the
gate of a wide NMOS switch, so the dead time is an RC and not a chain of gates, and the switch
pulls gp down through a second rppd resistor, which sets the turn-on ramp. A third RC from pg
releases the clamp line with the first half of that ramp. A capacitor-set latch holds the outputs
in their safe state through the supply ramp and lets go once x is high. The cell is
`cells/high_shifter.sp`, and eight copies sit in the slices. The y clamp line's driver (xcyp,
xcyn, xcys), drawn below as part of the path, has since moved to the block clamp_lines, so that
only slices 0 and 1 carry it, and slices 2 to 7 carry clamp_load, the same gates with nothing on
their drains.

```
 sp ─┤├─ x ─┬─ xpgp/xpgn ─ pg ─┬─ xp4, xcyp ───────────── gp (up), cy (up)
     xcb    │                  ├─ xrn ─ ng ─ xn4 ─ xrg ── gp (down), xp5 holds gp
            │                  └─ xrc ─ cn ─ xcyn ─────── cy (down)
            ├─ xngn, xcnn: empty ng and cn as x rises
            └─ start-up: xsrn/xsro release the latch sa/sd, st holds xsup on, se gates pg
 x also: xrtop/xrbot divider, keeper xkin/xkip + xkfn/xkfp
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| sp | in | 0 to VMID | from low_driver, inverse of the data, VMID while the slice is reset |
| gp | out | VMID to VDDH | gate of the segment's mp1, high means mp1 off |
| pg, cn | out | VMID to VDDH | gates of the y clamp line's pull-up and pull-down, which sit in clamp_lines in slices 0 and 1 and as clamp_load elsewhere |
| st | out | VMID to VDDH | start-up hold, low until the latch releases, for the y clamp line's start-up pull-up |
| vmid | supply | VMID | 2.18 to 2.83 V |
| vddh | supply | VDDH | 4.5 to 5.5 V |
| vss | supply | 0 | NMOS bodies and resistor wells |

## Operation

- **Coupling.** xcb is 8.1 pF with sp on its bottom plate. x carries about 1.3 pF, so x moves
  86 % of sp's swing, and the keeper makes up the rest over a few ns.
- **Divider and keeper.** As in the first build: xrtop and xrbot (600 kohm each at typical) set
  x's DC level when nothing else does, and the keeper holds x at either rail against them.
- **Turn-off.** x rises, xpgn pulls pg down, xp4 lifts gp and xcyp lifts cy. At the same time
  xngn and xcnn empty ng and cn, so the switch xn4 and the clamp driver xcyn are off before xp4
  and xcyp conduct, and xp5 (gate ng) already helps gp up.
- **Dead time.** x falls and pg rises. xp4 and xcyp turn off at once, and ng follows pg through
  xrn (240 ohm) into the gates of xn4 and xp5 (about 0.75 pF). xn4 conducts once ng is a threshold, raised by the
  body effect, above VMID. Until then xp5 holds gp at VDDH. Both paths share pg, so its own
  delay largely cancels in D_on - D_off.
- **Turn-on ramp.** xn4 is wide (300 um), so once on it pulls gd close to VMID and gp falls
  through xrg (100 ohm) with the time constant of xrg and mp1's gate, Miller charge included. The
  fall is steepest at its start, which takes gp quickly to mp1's threshold, and then it ramps.
- **Clamp line.** cy rises with xp4 through xcyp, a little ahead of gp. It falls through xcyn,
  whose gate cn follows pg through xrc (160 ohm), so cy's 50 % point lands between gp's 10 % and
  50 % points of its fall.
- **Start-up.** The latch sa/sd powers up with sa at VMID and sd at VDDH, because xcsa and xcsd
  outweigh the device capacitance on those nodes. While sa is low, st keeps xsup on, which pulls x
  to VDDH, xgps and xcys keep gp and cy high, and se cuts pg's pull-up (xpge) and holds pg, ng and
  cn low. The stack xsrn/xsro pulls sd down once x is high and the domain has passed about
  1 V (0.97 V at typical in a 1 us ramp), sa rises and the latch holds. st follows sa through
  xrst (the shortest rhigh, 1.4 kohm) and xcst, so xsup pulls x up until sa has risen. Through
  the 5 kohm of the first drawing st lagged sa by some 20 ns and held x's levels off their
  settled values in the measured window (high-side settling note).
  Below about 1.7 V of VDDH xgps does not conduct yet, and gp sits on the capacitance around
  it. xcgd (24 fF from gd to VDDH) lifts gd and gp with VDDH there, so that mp1's source-gate
  voltage stays under 0.55 V in a 10 ns ramp on the drawn block (see the layout note on
  power-up).

Every device stays within VDDH - VMID plus the kicks on its nodes, 3.19 V at most at VDDH 5.5 V.
Lengths are the layout minimum except in the latch (0.5 to 2 um, so that each latch device has at
least 2 um2 of gate) and the keeper's capacitors.

## Main sizes

| Device | Size | Sets |
|---|---|---|
| xcb | 8.1 pF cap_cmim | x's swing, 86 % of sp |
| xpgp / xpgn | 350 / 120 um | pg's rise (source of both RC delays) and fall (D_off) |
| xrn | rppd 10 um x 9 um, 240 ohm | dead time |
| xrc | rppd 10 um x 6 um, 160 ohm | cy's release in gp's ramp |
| xn4 | 300 um NMOS | switch, small against xrg once on |
| xrg | rppd 10 um x 3.5 um, 100 ohm | turn-on ramp |
| xp4 / xp5 | 150 / 40 um PMOS | gp's rise, and gp held through the dead time |
| xcyp / xcyn | 300 / 250 um | cy into four y clamps (about 1.45 pF) |
| xngn / xcnn | 60 um NMOS each | empty ng and cn as x rises |
| xsup | 200 um PMOS | x pulled up through a 10 ns supply ramp |
| xpge | 1000 um PMOS | start-up gate in series with xpgp |
| xcgd | 24 fF cap_cmim | gp's level in a fast supply ramp, before xgps conducts |

## Testbenches

`benches/blocks/high_shifter.sp` (bench hs) loads the block as a clamp-owning slice does. gp drives
one stack segment with an eighth of the load, as in the stack bench, so that mp1's Miller charge
comes from its real drain swing, plus 20 fF of wire. cy drives the segment's y clamp and three
more clamps with their drains at VMID, plus 30 fF of wire. gn and cx follow the data by a delay
that stands for the low driver at each supply corner (280 ps at VDD 1.08 V, 225 ps at 1.2 V,
190 ps at 1.32 V), with 100 ps turn-off and 150 ps turn-on ramps and gn's turn-on 100 ps after
gp's turn-off. sp comes from an hv inverter of 80 um / 240 um, driven from 50 ohm, which stands for
the low driver's last sp stage. The supplies ramp in 1 us. From 1.2 us the data runs eight
periods at 500 MHz, runs of two and three bits, three 400 ps high and three 400 ps low pulses,
low and high pulses of 300, 200 and 100 ps, 10 us high, 10 us low and four more periods. A run
takes about 25 s of CPU.

`benches/blocks/high_shifter_startup.sp` (bench hs_startup) has the same loads. VMID and VDDH ramp
together in the time `ramp` (rows at 10 ns and 1 us), the data starts 1 ns after they settle and
runs eight periods at 500 MHz, and gn stays at 0 until then. A run takes 3 to 8 s.

Delays are taken from sp's 50 % crossing to gp's 50 % crossing.

| Figure | Meaning |
|---|---|
| doff_ps, doff_min_ps, doff_max_ps | D_off, sp rise to gp rise, mean, least and most over the edges where gp had settled low |
| don_min_ps, don_max_ps | D_on, sp fall to gp fall, over pulses of 400 ps or more on both sides |
| dead_ps, dead_max_ps | least and most D_on less the mean D_off |
| ramp_ps, ramp_max_ps | gp's fall from 30 % to 90 % of its swing (70 % to 10 % level), least and most |
| gp_rise_ps | gp 10-90 % rise, slowest |
| cy_lead_ps | cy's 50 % ahead of gp's 50 % as mp1 turns off, least |
| cy_release_ps, cy_release_margin_ps | cy's 50 % after gp's 10 % point, and before gp's 50 % point, as mp1 turns on, least of each |
| overlap_gp_min_pct | lowest gp, as a share of its swing, from the longest D_off plus 75 ps after sp rises until the shortest D_off after sp falls, every low interval |
| overlap_windows, overlap_unmeasured | windows of the overlap figure measured, and those that reach past the run (overlap_gp_min_pct is then not printed) |
| x_min_v, x_max_v | x - VMID least and x - VDDH most, after the ramp |
| peak_v | largest \|Vgs\|, \|Vds\| or \|Vgd\| of the block's hv devices |
| burst_vddh_ma, burst_vmid_ma, burst_power_mw | each supply's average current into the block over eight periods at 500 MHz (negative where it returns current), and the power they deliver |
| iq_vddh_ua | VDDH current in the last 2 us of either hold |
| errors | gp or cy not within 10 % of the rail that the data selects 50 ps before each edge, plus every measure that found no crossing |
| startup_ns | (hs_startup) supplies settled to the first gp edge that follows the data, every later edge correct |
| powerup_vsg_v | (hs_startup) mp1's largest source-gate voltage during the ramp |
| powerup_x_pct | (hs_startup) x 0.9 ns after the supplies settle, as a share of its domain |

## Results

Schematic, nominal parameters of each corner. hs figures from `signoff sim
signoff/ocostack.toml hs --corner typical,slow,slow_cold,fast,fast_hot --schematic --samples 0 -j 2`,
peaks from the same command's runs at VDDH 5.5 V (row hs_stress), start-up from `signoff sim
signoff/ocostack.toml hs_startup` with the same corners.

| Corner | D_off mean (least-most) | D_on | dead | ramp | gp rise | cy lead | cy release after 10 % / before 50 % | x - rail (V) | peak at 5.5 V |
|---|---|---|---|---|---|---|---|---|---|
| typical | 169 (158-210) | 283-300 | 114-131 | 166-170 | 111 | 20 | 40 / 30 | -0.05 / +0.10 | 3.08 |
| slow | 235 (220-330) | 377-396 | 142-161 | 190-200 | 150 | 30 | 63 / 20 | -0.07 / +0.13 | 3.17 |
| slow_cold | 192 (175-260) | 322-343 | 130-151 | 170-180 | 120 | 29 | 40 / 30 | -0.05 / +0.12 | 3.19 |
| fast | 120 (110-133) | 220-230 | 100-110 | 148-150 | 90 | 10 | 29 / 30 | -0.04 / +0.07 | 3.00 |
| fast_hot | 153 (140-180) | 257-264 | 104-111 | 160-165 | 120 | 10 | 40 / 29 | -0.04 / +0.09 | 2.97 |

All times in ps. errors is 0 in every run. Over 20 fixed-seed mismatch samples at slow_cold (the
slow_cold run deck of the hs bench with the kit's mismatch libraries and seeds 1 to 20, run with
ngspice outside signoff, since no hs row has samples) the dead time spans 127 to 133 ps at its
least and 148 to 154 ps at its most, one sigma 1.3 ps, and D_off has a sigma of 0.8 ps. The longest D_off at each corner is the first rising
edge after the 10 us low hold, where the keeper has pulled x down to VMID and the coupled edge
leaves x 14 % short of VDDH. Without that edge D_off spreads by 20 to 40 ps.

| Corner | start-up, 10 ns / 1 us ramp (ns) | mp1 Vsg in the ramp, 10 ns / 1 us (V) | x at the first edge, 10 ns / 1 us | overlap, lowest gp | burst VDDH / VMID (mA) | power (mW) | Iq (uA) |
|---|---|---|---|---|---|---|---|
| typical | 1.51 / 1.44 | 0.43 / 0.27 | 98 / 98 % | 93 % | 5.58 / -5.62 | 13.9 | 4.2 |
| slow | 2.24 / 1.57 | 0.42 / 0.24 | 93 / 97 % | 9 % | 4.80 / -4.82 | 11.1 | 3.5 |
| slow_cold | 1.65 / 1.50 | 0.53 / 0.40 | 95 / 98 % | 53 % | 4.76 / -4.80 | 11.0 | 2.7 |
| fast | 1.39 / 1.36 | 0.44 / 0.31 | 100 / 99 % | 89.6 % | 6.42 / -6.46 | 17.0 | 5.1 |
| fast_hot | 1.45 / 1.41 | 0.33 / 0.16 | 99 / 98 % | 97 % | 6.46 / -6.49 | 17.2 | 6.8 |

At 0.53 V (slow_cold) mp1 carries under 0.1 uA. The highest Vsg at the leaky fast_hot corner is
0.33 V, where it carries about 5 uA with no current path through the stack, since gn is 0 through
the ramp.

The start-up over fixed-seed mismatch is in the table below, from `signoff sim
signoff/ocostack.toml hs_startup --corner slow,slow_cold,fast_hot --schematic --samples 20 -j 2`.

| Corner | Ramp | Start-up, least to most (ns) | Samples that missed early edges | mp1 Vsg in the ramp (V) | x at the first edge |
|---|---|---|---|---|---|
| slow | 10 ns | 2.22 to 4.24 | 20 of 20, one to three edges | 0.42 | 92 to 93 % |
| slow | 1 us | 1.56 to 1.57 | none | 0.24 | 97 % |
| slow_cold | 10 ns | 1.64 to 1.66 | none | 0.53 to 0.54 | 94 to 95 % |
| slow_cold | 1 us | 1.49 to 1.50 | none | 0.40 | 98 % |
| fast_hot | 10 ns | 1.45 | none | 0.33 to 0.34 | 99 % |
| fast_hot | 1 us | 1.41 to 1.42 | none | 0.15 to 0.16 | 98 % |

At slow with a 10 ns ramp x is still 7 % short of VDDH when the data starts, and one to three
edges are lost while xsup, whose gate st is still rising, pulls x back up. The spread comes from
how many edges that takes. The latch released in every sample, since every run ends with its
edges correct.

An edge counts as correct in hs_startup when gp crosses 50 % in the direction that the data sets
within 900 ps and reaches 20 % of its rail within 950 ps. The delays are not yet their settled
values by then. After a 10 ns ramp at slow (scratch copy of the start-up bench), xsup keeps
pushing x up for about 6 ns after the supplies settle, so x's DC level sits high and relaxes
over some 20 ns: the turn-on delay from the data edge falls from 957 ps to 623 ps over the first
eight periods (566 ps settled) and the turn-off delay rises from 246 ps to 344 ps (395 ps
settled). Both errors lengthen the dead time and shorten the output pulse, so the halves never
overlap, but a start-up time counted to settled delays would be over 16 ns at slow. At the other
corners and with the 1 us ramp the delays are settled from the first edge.
That paragraph describes the first drawing, with xrst at 5 kohm. With 1.4 kohm st no longer holds
xsup on for long after release; the whole driver's edges and their settling are in the high-side
settling note.

## What the rows hold

hs_errors, hs_stress, hs_x_high, hs_x_low and hs_gp_rise are kept. The rows that the new timing
contract replaces are:

- hs_gp_fall held gp's 10-90 % fall to 150 ps. The turn-on is now a ramp, held by hs_ramp
  (at least 150 ps) and hs_ramp_max (at most 190 ps) on its 30 % to 90 % part.
- hs_dead and hs_dead_max measured gp's fall behind cy's fall (50 to 200 ps). cy now falls with
  gp, and the dead time that the stack needs is D_on - D_off, so the two rows now hold that
  figure to 75 and 200 ps.
- hs_cy_order held cy's rise behind gp's. The contract wants the clamp on no later than mp1 off,
  so hs_cy_lead holds the opposite order, and hs_cy_release and hs_cy_release_late hold cy's fall
  inside gp's 10 % to 50 % window.
- hs_powerup held gp's lowest share of its swing once VDDH passes 1.5 V in a 1 us ramp. In a
  10 ns ramp the domain is still under 1 V at that point and the share only shows how gp's
  capacitance divides, so the row now holds mp1's source-gate voltage through both ramps to
  0.55 V, and hs_powerup_x holds x at the first data edge. The old figure is still printed
  (ramp_gp_min_pct): 98.6 % or more at four corners and 51 % at slow_cold, where mp1 sees 0.38 V.

New rows are hs_no_overlap, hs_startup (at most 10 ns, both ramps, every corner) and
hs_startup_mc (20 samples at slow, slow_cold and fast_hot).

## Interface notes

- sp carries 1.07 to 1.15 pF (cin_sp_ff), twice the first build's. The bench's 80 um / 240 um
  stand-in gives sp edges of about 100 ps, and the low driver's last sp stage must be about that
  strong.
- gn's turn-off should follow sp's fall by the mean D_off above (120 ps at fast to 235 ps at
  slow), so that the dead time at the rising output is D_on - D_off.
- A clamp-owning slice takes 5.6 mA from VDDH at 500 MHz and typical, and returns 5.6 mA into
  VMID, 13.9 mW in all. With cy open, as in slices 2 to 7, it takes 4.3 mA (10.7 mW), and with
  the cy driver (xcyp, xcyn, xrc, xcnn, xcns, xcys) removed 2.6 mA (6.4 mW). Eight slices of this
  cell take about 92 mW, and 66 mW if slices 2 to 7 used a copy without the cy driver. These
  three figures are from a scratch copy of the hs bench at typical, 500 MHz.
- Start-up ends 1.4 to 2.3 ns after the supplies settle, so a top-level deck with a 20 ns ramp may
  measure from 25 ns on.

## Open items

- hs_ramp and hs_ramp_max: 148 ps at fast and 200 ps at slow against 150 to 190 ps. The ramp
  spans 200 to 148 over the corners and the window 190 to 150 (see the ramp note).
- hs_no_overlap: a 200 ps low pulse at slow, slow_cold and fast is shorter than the turn-off path,
  so mp1 turns only partly off (see the short-pulse note). Pulses of 300 ps and longer hold.
- Start-up to settled delays after a 10 ns ramp at slow, above.
- Power, above the budget that the plan gives the gate drive.
