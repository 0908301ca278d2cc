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
  then the latch PMOS devices (xsap, xsbp, xsep). One n-well covers the row.
- **NMOS row.** The keeper's NMOS devices (xkcn, xkfn, xkin) directly below their PMOS partners,
  the release stack xsrn and xsro, then each pull-down on x with its start-up clamp beside it
  (xpgs and xpgn on pg, xcns and xcnn on cn, xngs and xngn on ng). The rppd resistors xrc and xrn
  follow, then the switch xn4 and xrg, and the latch NMOS devices (xsen, xsan, xsbn) close the row.

The RC nodes are short in this order. ng joins xngn, xrn, xn4 and, one row up, xp5. cn joins
xcnn, xcns and xrc. gd joins xn4 and xrg, which stand side by side.

| Device | W / L (um) | Fingers x rows | Outline (um) | Row |
|---|---|---|---|---|
| xcb | 4 x cap_cmim 30 x 45 | 2 columns x 2 | 63.0 x 93.6 | left |
| xpge | 1000 / 0.40 | 40 x 5 | 33.8 x 31.5 | top |
| xcst | cap_cmim 20 x 20 | | 21.2 x 21.2 | top |
| xcsa, xcsd | cap_cmim 6 x 6 | | 7.2 x 7.2 | top |
| xrtop, xrbot | rhigh 0.5 / 185 | 10 bars each | 31.4 x 19.4 | top |
| xrst | rhigh 0.5 / 3.7 | | 0.5 x 4.6 | top |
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
| LVS (Magic and netgen through signoff) | 37 devices and 8 ports match |
| Area | 17,663 um2 |
| Extracted wiring capacitance | 1,188 fF |

Wiring capacitance by net, from `signoff extract signoff/high_shifter.toml high_shifter`:

| Net | x | sp | pg | ng | cn | gp | gd | pe | se | st |
|---|---|---|---|---|---|---|---|---|---|---|
| fF | 233 | 65 | 135 | 107 | 23 | 49 | 57 | 234 | 236 | 84 |

Most of it lies inside the devices. Magic counts the gate poly and gate bars of every finger
against the contact strips beside them as wiring, 1.3 to 1.5 fF a finger. A copy of the layout
without tracks, drops, risers and the x tab gives 1,002 fF in all. On x the gates of xpgp, xpgn,
xngn and xcnn and the drain of xsup carry about 200 fF of it, so the routing on x adds about
30 fF. On ng xn4 and xp5 carry about 97 fF, and the routing adds about 10 fF. sp's 65 fF is
mostly the bottom plates' own capacitance to the substrate, which the low driver carries.

x carries about 1.3 pF of gates against 8.1 pF of coupling capacitance. With 233 fF more, x moves
84 % of sp's swing instead of 86 %.

## Simulation of the drawn block

`signoff/high_shifter.toml` runs the block bench `hs` on Magic's extraction of the shifter, one
device a finger, with the joined extraction of one stack segment on gp. The clamp line driver
clamp_lines is not drawn and comes in from its schematic as part of the fixture. Its rows are
hs_errors, hs_stress (VDDH 5.5 V), hs_dead, hs_dead_max, hs_x_high and hs_x_low, and all of them
are met.

| Corner | errors | D_off mean (least-most) | dead, least / most | ramp | gp rise | cy lead | cy release after 10 % / before 50 % | x - rail (V) | peak at 5.5 V |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 161 (150-190) | 133 / 149 | 149-151 | 110 | 20 | 38 / 20 | -0.05 / +0.09 | 3.05 |
| slow | 0 | 229 (218-310) | 170 / 194 | 175-180 | 150 | 37 | 56 / 20 | -0.07 / +0.12 | 3.09 |
| slow_cold | 0 | 187 (170-240) | 152 / 183 | 158-161 | 110 | 30 | 37 / 30 | -0.05 / +0.11 | 3.16 |
| fast | 0 | 114 (108-130) | 109 / 117 | 130-140 | 80 | 10 | 20 / 29 | -0.03 / +0.07 | 2.96 |
| fast_hot | 0 | 145 (140-160) | 115 / 123 | 140-150 | 100 | 18 | 39 / 20 | -0.04 / +0.08 | 2.95 |

Times in ps, from `signoff run signoff/high_shifter.toml -j 2`. hs_dead_max keeps 6 ps at slow.
The first drawing, of the old design, missed edges at slow (see the note on its slow edges).

The schematic in the same configuration (`signoff sim signoff/high_shifter.toml hs --corner
typical,slow,slow_cold,fast,fast_hot --schematic -j 2`, which also takes the schematic segment)
gives a dead time of 146 / 166 ps at slow, 133 / 155 ps at slow_cold and 119 / 133 ps at typical.
The drawn block adds 15 to 30 ps at these corners and under 10 ps at the fast ones. The
extraction puts 107 fF on ng, most of it inside xn4, and 135 fF on pg, both of which lengthen the
RC from pg. The joined netlist that the
top level simulates gives 168 / 188 ps at slow (`signoff sim signoff/ocostack.toml hs --corner
slow`).

The ramp is 25 to 30 ps shorter than on the schematic (130 to 180 ps against 160 to 210 ps), so
hs_ramp_max would hold and hs_ramp would miss at typical, fast and fast_hot. Short pulses still
leave mp1 partly on at the slow corners (overlap_gp_min_pct 18 % at slow, 80 % at slow_cold), as
on the schematic. Neither row is in this configuration.

## Extracted netlists for the top level

`make extract` also writes `build/extracted/high_shifter.merged.spice`, with the 480 extracted
fingers joined into the 27 MOS devices of `cells/high_shifter.sp` under their schematic names
and every wiring capacitor kept (see the note on joined fingers). `signoff/ocostack.toml` names
it as `extracted` for high_shifter, so every top-level row simulates the drawn shifter.

`signoff sim signoff/ocostack.toml hs --corner slow` runs on it in 46 s for both points. At VDDH
5.5 V it gives errors 0, a dead time of 148 / 164 ps and a peak of 3.12 V. At VDDH 4.5 V the run
finishes with errors 0 and a dead time of 168 / 188 ps, but the bench's no-overlap window after
the 200 ps pulse is too narrow for a time step and signoff voids the run (see the note on the
overlap window).

In the start-up bench hs_startup the drawn shifter gives mp1 0.551 V of source-gate voltage at
slow_cold in a 10 ns ramp, against 0.55 V for hs_powerup (see the note on power-up). Start-up
time and x at the first edge hold at slow, slow_cold and fast_hot.

## Run time

| Run | Time |
|---|---|
| `make layout extract`, both blocks, from an empty build/layout and build/extracted | 27 to 34 s |
| one hs run on Magic's extraction (480 fingers) | 7 to 9 min of CPU |
| one hs run on the joined netlist or the schematic | 20 to 25 s |
| `signoff run signoff/high_shifter.toml -j 2` | 34 to 36 min, 7 of them DRC |

The machine was shared with other simulations during every run. DRC took 25 s on a quiet
machine and about 415 s under load.

## Changing sizes

A change of size is a change of the device's line at the top, and a change of connection a change
of its `pins` line. A device of one finger needs its drain and source on the side opposite its
gate, and a strapped device needs at least four fingers in a row for its three spines. The rows
and their order are one list each. The script recomputes outlines, channels, tracks and risers,
and it stops with a message when a one-finger device's sides disagree or a capacitor's tabs are
asked to go up.
