# Layout: mp1's source-gate voltage in a 10 ns ramp on the drawn shifter

With the drawn shifter (fingers joined) in `signoff/ocostack.toml`, hs_powerup gives 0.551 V at
slow_cold with a 10 ns supply ramp, against 0.55 V. The schematic gives 0.531 V (`signoff sim
signoff/ocostack.toml hs_startup --corner slow_cold`, with and without `--schematic`). The other
start-up rows hold: start-up 1.42 to 1.81 ns and x at the first edge 94 to 99 % at slow,
slow_cold and fast_hot.

The peak comes 3.8 ns into the ramp, at VDDH 1.8 V, before xgps conducts, so gp follows VDDH only
through the capacitance around it. gd hangs on gp through xrg and carries 57 fF of extracted
capacitance, mostly inside xn4 to its source (vmid) and gate (ng), and pg carries 135 fF. Both
hold gp back towards VMID. In a scratch copy of the run's deck, with the joined netlist edited:

| Change | powerup_vsg_v (V) |
|---|---|
| none | 0.551 |
| gd's wiring capacitors removed | 0.506 |
| pg's wiring capacitors removed | 0.534 |
| gp's wiring capacitors removed | 0.565 |
| xgps 40 um instead of 20 um | 0.546 |
| cap_cmim 3 um x 3 um from gd to vddh | 0.534 |
| cap_cmim 3 um x 3 um from gp to vddh | 0.534 |

The routing on gd is about 9 fF of its 57 fF, so the drawing cannot win the margin back by
itself. It is left open for the cell, where a small capacitor from gd to vddh is the candidate.
Its effect on the turn-on ramp and on gp's rise (150 ps at slow against 150 ps) is not checked.
