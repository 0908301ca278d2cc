# Layout: mp1's source-gate voltage in a 10 ns ramp on the drawn shifter

With the drawn shifter (fingers joined) in `signoff/ocostack.toml`, hs_powerup gave 0.551 V at
slow_cold with a 10 ns supply ramp, against 0.55 V. The schematic gives 0.531 V (`signoff sim
signoff/ocostack.toml hs_startup --corner slow_cold`, with and without `--schematic`). The other
start-up rows held: start-up 1.42 to 1.81 ns and x at the first edge 94 to 99 % at every corner.

## Cause

We wrote the waveforms out from a scratch copy of the slow_cold run deck (10 ns ramp) on the
joined netlist. Until xgps conducts, nothing drives gp, so gp and gd (which follows gp within
5 mV) sit on a capacitive divider between VDDH, VMID and ground, at about two thirds of VDDH.
mp1's source-gate voltage therefore grows with VDDH: 0.34 V at 2 ns, 0.49 V at 3 ns and 0.551 V at
3.77 ns, where VDDH is 1.70 V and VMID 0.82 V. At that point VDDH - st reaches 0.75 V, xgps
turns on and pulls gp up, and the voltage falls to 0.25 V by 5 ns and under 15 mV by 6 ns. At
the peak st stands 0.15 V above VMID, so xgps needs VDDH at about 1.7 V before it conducts.

gd hangs on gp through xrg and carries 57 fF of extracted capacitance, mostly inside xn4 to its
source (vmid) and gate (ng), on top of xn4's drain junction to the substrate. pg carries 135 fF.
All of it holds gp back towards VMID and ground. In the scratch deck, with the joined netlist
edited:

| Change | powerup_vsg_v (V) |
|---|---|
| none | 0.551 |
| gd's wiring capacitors removed | 0.506 |
| pg's wiring capacitors removed | 0.534 |
| gp's wiring capacitors removed | 0.565 |
| xgps 40 um instead of 20 um | 0.546 |
| cap_cmim 3 um x 3 um from gd to vddh | 0.534 |
| cap_cmim 3 um x 3 um from gp to vddh | 0.534 |
| cap_cmim 4 um x 4 um from gd to vddh, drawn and extracted | 0.520 |

The routing on gd is about 9 fF of its 57 fF, so the drawing cannot win the margin back by
itself.

## Fix

The cell gets xcgd, a 4 um x 4 um cap_cmim (24 fF) from gd to vddh, with its bottom plate on
vddh. It stands at the right end of the PMOS row, and its gd tab reaches gd's track in the
channel below, which adds 2.4 fF of wiring to gd. A 3 um x 3 um capacitor would do, but the
script's two plate tabs meet on metal5 under about 3.5 um, and the script now stops with a
message there.

Figures on the joined netlist, from `signoff sim signoff/ocostack.toml hs_startup --corner
typical,slow,slow_cold,fast,fast_hot -j 1 --samples 0`, with the schematic of the cell without
xcgd from the same command with `--schematic`. The schematic and "before" columns were run while
xrst was still 10 kohm, and the last column has xrst at 5 kohm as well as xcgd. xrst moves the
start-up time at slow by 30 ps and mp1's source-gate voltage by under 1 mV.

| Corner | mp1 Vsg, 10 ns / 1 us ramp (V), schematic | drawn, before | drawn, with xcgd | start-up, 10 ns ramp (ns), before / with xcgd |
|---|---|---|---|---|
| typical | 0.431 / 0.271 | 0.448 / 0.290 | 0.425 / 0.276 | 1.53 / 1.50 |
| slow | 0.421 / 0.238 | 0.441 / 0.256 | 0.418 / 0.242 | 1.81 / 1.78 |
| slow_cold | 0.531 / 0.395 | 0.551 / 0.420 | 0.520 / 0.398 | 1.65 / 1.61 |
| fast | 0.438 / 0.303 | 0.452 / 0.321 | 0.431 / 0.307 | 1.40 / 1.39 |
| fast_hot | 0.333 / 0.152 | 0.347 / 0.164 | 0.331 / 0.157 | 1.46 / 1.44 |

x at the first edge stays at 93 to 99 %, and no run has a bad edge. Over the 10 fixed-seed
mismatch samples of hs_startup_mc (`signoff sim signoff/ocostack.toml hs_startup --corner
slow,slow_cold,fast_hot --samples 10 --at ramp=1e-8 -j 1`) the drawn shifter with xcgd starts in
1.44 to 1.79 ns, and mp1's source-gate voltage reaches 0.517 to 0.523 V at slow_cold.

## Cost in the switching

xcgd is charged through xrg whenever gp rises, so gp's rise into the segment grows by about 5 ps.
At slow (hs bench, VDDH 4.5 V) the edges of the first burst go from 137 to 144 ps to 142 to
149 ps. hs_gp_rise reads the slowest edge, the first turn-off after gp has been held low for
10 us (at 11.26 us), and ngspice keeps a measured time to seven digits, which is 10 ps there.
That reading goes from 150 ps to 160 ps, against 150 ps. The schematic of the cell without xcgd
reads 160 ps at slow as well. The other times of the hs bench move by 9 ps or less (see the
layout note).

Two wider pull-ups were tried for the rise in a scratch copy of the slow hs deck with the joined
netlist edited. They were not taken, because the shorter D_off lengthens the dead time towards
the 200 ps of hs_dead_max:

| xp4 | gp rise, first burst (ps) | hs_gp_rise reading (ps) | hs_dead / hs_dead_max (ps) |
|---|---|---|---|
| 150 um (the cell) | 142 to 149 | 160 | 169 / 189 |
| 160 um | 138 to 146 | 150 | 175 / 196 |
| 170 um | 134 to 143 | 160 | 180 / 200 |
