# High-side shifter layout

The high-side shifter is drawn by `layout/high_shifter.tcl` from the kit's Magic generators, in
the same way as the output stack. Each device is one line of sizes at the top of the script,
taken from `cells/high_shifter.sp`, and one line of connections that also says towards which
channel each terminal leaves. `make layout` writes `build/layout/high_shifter.gds`, and
`layout/finish_gds.py` adds the resistor layers that Magic leaves out. Nothing that the script
writes is committed.

![high_shifter](layout-high_shifter.png)

The picture comes from `$PYTHON_EXE layout/picture.py build/layout/high_shifter.gds high_shifter
doc/layout-high_shifter.png` after `make layout`. It shows wells, active, poly and metal1 to
metal5, so the TopMetal1 plates and the x tab are not visible.

## Floorplan

The coupling capacitor xcb stands on the left, four 30 um x 45 um cap_cmim in two columns. Its
bottom plates (metal5) are joined along the lower edge and form sp, so their plate capacitance
loads the low side. The top plates (TopMetal1) are joined along the upper edge and form x.

Right of the capacitor the devices stand in three rows, each device in its own guard ring, and
neighbouring MOS devices share the ring edge between them.

- **Top row.** The rhigh divider, the start-up resistor xrst, the latch capacitors xcsd, xcsa and
  xcst, and the start-up gate xpge. The divider's halves are cut into 10 bars of 18.5 um each,
  and the bars of xrtop and xrbot alternate, so that a gradient along the block moves both halves
  alike. All four chain ends lie at the bottom, and both x ends face the channel below.
- **PMOS row.** The keeper's PMOS devices (xkcp, xkfp, xkip), then xsup, xpgp, xp4, xp5 and xgps,
  then the latch PMOS devices (xsap, xsbp, xsep). One n-well covers the row's devices. The
  capacitor xcgd (gd to vddh) closes the row, and its tabs drop into the channel where gd runs.
- **NMOS row.** The keeper's NMOS devices (xkcn, xkfn, xkin) directly below their PMOS partners,
  the release stack xsrn and xsro, then each pull-down on x with its start-up clamp beside it
  (xpgs and xpgn on pg, xcns and xcnn on cn, xngs and xngn on ng). The rppd resistors xrc and xrn
  follow, then the switch xn4 and xrg, and the latch NMOS devices (xsen, xsan, xsbn) close the row.

The RC nodes are short in this order. ng joins xngn, xrn, xn4 and, one row up, xp5. cn joins
xcnn, xcns and xrc. gd joins xn4 and xrg, which stand side by side, and xcgd one row up.

| Device | W / L (um) | Fingers x rows | Outline (um) | Row |
|---|---|---|---|---|
| xcb | 4 x cap_cmim 30 x 45 | 2 columns x 2 | 63.0 x 93.6 | left |
| xpge | 1000 / 0.40 | 40 x 5 | 33.8 x 31.5 | top |
| xcst | cap_cmim 20 x 20 | | 21.2 x 21.2 | top |
| xcsa, xcsd | cap_cmim 6 x 6 | | 7.2 x 7.2 | top |
| xcgd | cap_cmim 4 x 4 | | 5.2 x 5.2 | PMOS |
| xrtop, xrbot | rhigh 0.5 / 185 | 10 bars each | 31.4 x 19.4 | top |
| xrst | rhigh 0.5 / 1.85 | | 0.5 x 2.75 | top |
| xsup | 200 / 0.40 | 20 x 2 | 18.2 x 13.7 | PMOS |
| xpgp | 350 / 0.40 | 35 x 2 | 29.9 x 13.7 | PMOS |
| xp4 | 150 / 0.40 | 15 x 2 | 14.3 x 13.7 | PMOS |
| xp5 | 40 / 0.40 | 8 x 1 | 8.8 x 7.7 | PMOS |
| xgps | 20 / 0.40 | 4 x 1 | 5.7 x 7.7 | PMOS |
| xpgn | 120 / 0.45 | 12 x 2 | 11.9 x 13.0 | NMOS |
| xngn, xcnn | 60 / 0.45 | 6 x 2 | 6.9 x 13.0 | NMOS |
| xn4 | 300 / 0.45 | 30 x 2 | 26.8 x 13.0 | NMOS |
| xsen | 20 / 0.45 | 4 x 1 | 5.3 x 7.1 | NMOS |
| xrn, xrc, xrg | rppd 10 / 9, 6, 3.5 | | 10.0 wide | NMOS |
| keeper, latch and clamp devices | as in the schematic | 1 | 2.8 to 4.9 wide | PMOS, NMOS |

Fingers are 5 um wide. The block is 188.7 um x 93.6 um, 17,663 um2 by signoff's count. The
capacitor sets the height, and the rows leave room on the right of the PMOS row and the top row.

## Wiring

Each metal keeps one job.

- Metal1 and metal2 are the devices' own. Devices of more than one finger carry the output
  stack's straps and three metal3 spines (gate, source, drain) over their fingers. Devices of
  one finger bring their contact columns out through the ring on metal2 on one side and their
  gate on the other.
- Metal3 runs vertically from each terminal to its track, in a column that no other terminal
  uses.
- Metal4 tracks run horizontally in the channels between the rows. In each channel the tracks
  of the row above lie above those of the row below, and tracks that do not overlap share a
  line. Each track runs only between its outermost vias.
- Metal5 risers join the tracks of one net in different channels, or on both sides of one
  channel. Each net has one riser near the middle of its terminals.
- TopMetal1 carries x from the capacitor's lower right plate over the PMOS row to the x riser,
  which is wider than the others to take the TopVia1.

Every MOS terminal's side is chosen so that its net needs few tracks. All of pg, ng, cn, gd and
gp lie in the channel between the PMOS and NMOS rows, each on at most one track a side. x has a
track in each side of that channel and one under the divider.

The rings of each run of abutted devices are tied at the run's left end: the top row's and the
PMOS row's to vddh, the NMOS row's three runs to vss.

## Ports

Every port is labelled in the top cell, on metal4 at the right end of its track, and sp on the
capacitor's bottom plates. Places are from the block's lower left corner.

| Port | Layer | Place (um) |
|---|---|---|
| sp | metal5 | 1.0, 1.7 |
| gp | metal4 | 168.5, 32.3 |
| pg | metal4 | 125.6, 32.3 |
| cn | metal4 | 112.7, 29.3 |
| st | metal4 | 146.7, 55.5 |
| vmid | metal4 | 128.5, 54.5 |
| vddh | metal4 | 168.5, 56.5 |
| vss | metal4 | 178.8, 10.6 |

## Checks and extraction

| Figure | Value |
|---|---|
| DRC (kit KLayout deck, antenna and density rules not run) | no violation |
| LVS (Magic and netgen through signoff) | 38 devices and 8 ports match |
| Area | 17,663 um2 |
| Extracted wiring capacitance | 1,203 fF |

Wiring capacitance by net, from `signoff extract signoff/high_shifter.toml high_shifter`:

| Net | x | sp | pg | ng | cn | gp | gd | pe | se | st |
|---|---|---|---|---|---|---|---|---|---|---|
| fF | 236 | 65 | 137 | 107 | 23 | 52 | 59 | 234 | 230 | 84 |

Most of it lies inside the devices. Magic counts the gate poly and gate bars of every finger
against the contact strips beside them as wiring, 1.3 to 1.5 fF a finger. A copy of the layout
without tracks, drops, risers and the x tab gives 1,002 fF in all. On x the gates of xpgp, xpgn,
xngn and xcnn and the drain of xsup carry about 200 fF of it, so the routing on x adds about
30 fF. On ng xn4 and xp5 carry about 97 fF, and the routing adds about 10 fF. sp's 65 fF is
mostly the bottom plates' own capacitance to the substrate, which the low driver carries.

x carries about 1.3 pF of gates against 8.1 pF of coupling capacitance. With 236 fF more, x moves
84 % of sp's swing instead of 86 %.

## Simulation of the drawn block

`signoff/high_shifter.toml` runs the block bench `hs` on the joined extraction of the shifter
(`build/extracted/high_shifter.merged.spice`, see below), with the joined extraction of one stack
segment on gp, at the models configuration's reltol of 1e-3. The clamp line driver clamp_lines is
not drawn and comes in from its schematic as part of the fixture. Its rows are hs_errors,
hs_stress (VDDH 5.5 V), hs_dead, hs_dead_max, hs_x_high and hs_x_low, and all of them are met.

| Corner | errors | D_off mean | dead, least / most | ramp | gp rise | cy lead | cy release after 10 % / before 50 % | x - rail (V) | peak at 5.5 V |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 164 | 133 / 145 | 150-160 | 120 | 20 | 30 / 40 | -0.05 / +0.09 | 3.04 |
| slow | 0 | 231 | 169 / 189 | 186-190 | 160 | 33 | 48 / 42 | -0.06 / +0.12 | 3.11 |
| slow_cold | 0 | 188 | 154 / 182 | 168-171 | 130 | 20 | 30 / 49 | -0.05 / +0.11 | 3.15 |
| fast | 0 | 115 | 114 / 120 | 130-140 | 90 | 9 | 20 / 40 | -0.03 / +0.07 | 2.96 |
| fast_hot | 0 | 147 | 119 / 133 | 150-160 | 110 | 10 | 32 / 30 | -0.04 / +0.08 | 2.94 |

Times in ps, from `signoff run signoff/high_shifter.toml -j 1`, which ends SIGNOFF PASS. hs_dead_max
keeps 11 ps at slow. `signoff sim signoff/ocostack.toml hs` gives the same figures, since the top
level simulates the same netlist at the same reltol.

Until this change the configuration simulated Magic's own netlist, one device a finger, at reltol
1e-4. On the drawing without xcgd that gave dead times of 133 / 149 ps at typical, 170 / 194 ps at
slow, 152 / 183 ps at slow_cold, 109 / 117 ps at fast and 115 / 123 ps at fast_hot, and peaks of
2.95 to 3.16 V, against 130 / 142, 168 / 188, 152 / 176, 112 / 118 and 117 / 124 ps and 2.94 to
3.16 V on the joined netlist at 1e-3 (`signoff sim signoff/ocostack.toml hs`, same drawing). The
two agree within 7 ps and 0.03 V.

The schematic (`signoff sim signoff/ocostack.toml hs hs_startup --corner
typical,slow,slow_cold,fast,fast_hot --schematic -j 1 --samples 0`) gives a dead time of 146 /
165 ps at slow, 133 / 154 ps at slow_cold and 119 / 132 ps at typical, so the drawn block adds 13
to 28 ps at these corners and 8 to 15 ps at the fast ones. The extraction puts 107 fF on ng, most
of it inside xn4, and 137 fF on pg, both of which lengthen the RC from pg. Its ramp is 20 to 30 ps
shorter than the schematic's (130 to 190 ps against 160 to 210 ps), so hs_ramp_max holds on the
drawing where the schematic misses it at slow (210 ps), and hs_ramp misses at fast (130 ps). Short
pulses leave mp1 partly on at the slow corners (overlap_gp_min_pct 9.5 % at slow, 59 % at
slow_cold), as on the schematic.

gp's rise reads 160 ps at slow against 150 ps for hs_gp_rise, as on the schematic. xcgd adds
about 5 ps to it (see the note on power-up).

## Extracted netlists for the top level

`make extract` also writes `build/extracted/high_shifter.merged.spice`, with the 480 extracted
fingers joined into the 27 MOS devices of `cells/high_shifter.sp` under their schematic names
and every wiring capacitor kept (see the note on joined fingers). `signoff/ocostack.toml` and
`signoff/high_shifter.toml` name it as `extracted` for high_shifter, so every row simulates the
drawn shifter. signoff checks a named netlist against the schematic when it extracts, and the
joined netlist is made from that extraction, so `make extract` runs `signoff extract` on
`signoff/high_shifter.toml` with `-D joined=`, which leaves the key empty for that step.

The hs bench's no-overlap windows are now read at full resolution (see the note on the overlap
window), so the slow run on the joined netlist is measured. In the start-up bench hs_startup the
drawn shifter gave mp1 0.551 V of source-gate voltage at slow_cold in a 10 ns ramp, against
0.55 V for hs_powerup, and xcgd brings it to 0.520 V (see the note on power-up).

## Slice and low driver benches on the drawn shifter

`signoff sim signoff/ocostack.toml slice low --corner typical,slow,slow_cold,fast,fast_hot -j 2
--samples 0` on the joined netlist with xcgd gives the figures below, the worst over each row's
settings. Times in ps.

| Row | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| slice_dead_fall, least / most | 104 / 165 | 187 / 219 | 140 / 189 | 95 / 126 | 104 / 146 |
| slice_dead_rise, least / most | 125 / 145 | 154 / 170 | 148 / 166 | 104 / 113 | 108 / 120 |
| slice_ramp_gn, least / most | 166 / 170 | no figure | 175 / 176 | 160 / 161 | 157 / 160 |
| slice_ramp_gp, least / most | 150 / 152 | no figure | 165 / 167 | 131 / 132 | 142 / 143 |
| slice_cx_lead / slice_cy_lead | 56 / 13 | 115 / 27 | 83 / 21 | 28 / 4.9 | 45 / 7.2 |
| slice_rise / slice_fall | 311 / 268 | no figure | 376 / 314 | 235 / 200 | 264 / 233 |
| slice_stress (V) | 3.19 | 3.15 | 3.18 | 3.23 | 3.17 |
| low_dead_fall / low_dead_rise | 137 / 149 | 186 / 183 | 159 / 175 | 110 / 121 | 122 / 130 |
| low_cx_lead | 57 | 106 | 78 | 28 | 43 |

At slow the 80 % and 50 % runs give no figure, and at slow_cold the 80 % runs, so the dead times
and leads there come from the other duties. At 50 % duty the load's first measured fall reaches
its 10 % point about 2.42 ns after the input edge, just past the bench's window of 2.45 ns. The
cell without xcgd in the same deck (a scratch copy, the shifter's schematic put in) misses the same
crossing, so the drawing does not cause it. The 80 % runs at slow and slow_cold drop the 400 ps
low pulse, as on the schematic.

Before xcgd, with the previous slice bench, the drawn shifter gave 184 / 232 and 162 / 179 ps of
dead time at slow and 96 / 127 and 103 / 112 ps at fast, against 179 / 228, 165 / 181, 95 / 126
and 105 / 114 ps with xcgd in the same bench. The low driver's dead times move by 4 ps or less.
At VDDH 5.5 V and VMID -3 % (fast_hot, 20 % duty, a stress setting) cy's rise lags gp's by 1.4 ps
on the drawn shifter (1.2 ps in the previous bench, 1.7 ps there before xcgd), where the
schematic led by 2.4 ps in the previous bench. No row holds the lead at that setting.

## Run time

| Run | Time |
|---|---|
| `make layout extract`, both blocks, from an empty build/layout and build/extracted | 27 to 34 s |
| one hs run on Magic's extraction (480 fingers), reltol 1e-4 | 5 to 9 min of CPU |
| one hs run on the joined netlist, reltol 1e-3 | 18 to 25 s of CPU |
| `signoff run signoff/high_shifter.toml`, Magic's extraction at 1e-4, `-j 2` | 63.5 CPU-min, 32 min, 6 of them DRC |
| `signoff run signoff/high_shifter.toml`, joined netlist at 1e-3, `-j 1` | 3.5 to 4.2 CPU-min, 3.6 to 4.5 min, 0.8 to 1.6 of them DRC |

CPU time is user and system time of the whole command (`/usr/bin/time`), on a machine shared
with other simulations, which also set how long DRC took (25 s on a quiet machine, 49 to 415 s
under load).

## Changing sizes

A change of size is a change of the device's line at the top, and a change of connection a change
of its `pins` line. A device of one finger needs its drain and source on the side opposite its
gate, and a strapped device needs at least four fingers in a row for its three spines. The rows
and their order are one list each. The script recomputes outlines, channels, tracks and risers,
and it stops with a message when a one-finger device's sides disagree or a capacitor's tabs are
asked to go up.
