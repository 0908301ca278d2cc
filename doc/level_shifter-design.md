# Level shifter

The level shifter takes the complementary 0 to VDD signals a and ab from the input buffer and
gives q and qb, which swing from 0 to VMID. Each output is pulled down directly by an hv NMOS on
the opposite input and pulled up by a wide hv PMOS whose gate is pulled down from the input in
step with the edge. A weak pair of keepers holds the state between edges. There is no inverter
after the latch: q and qb drive the low driver's first stage themselves. The cell is
`cells/level_shifter.sp`. Nine copies share one input buffer, eight in the slices and one for the
segment enable.

```
 vmid ─┬─ xlq (diode) ─┐
       ├─ xrq (qn) ────┴─ gq ── xcq (qn) ── eq ── xdq (a) ── vss
       │                                    └─── xzq (q) ── vss
       ├─ xpq (gq) ─────────── q ── xnq (ab) ── vss
       └─ xkq (qb) ────────────┘ └── xkn (qb) ── vss
```

qb has the same circuit with a and ab exchanged, except for xkn. qn and qbn are the outputs of
two small inverters on q and qb.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| a | in | 0 to VDD | data, from input_buffer |
| ab | in | 0 to VDD | complement of a, arriving with it |
| q | out | 0 to VMID | follows a |
| qb | out | 0 to VMID | follows ab |
| vmid | supply | VMID | 2.18 to 2.83 V |
| vss | supply | 0 | |

The cell has no VDD pin. With VDD off, a and ab sit at 0, every input device is off, and the
cell still settles with q low (see Power-up).

## Operation

- **Falling edge of q.** ab rises and xnq pulls q down at once. xpq is off at that time, since xrq
  has held gq at VMID since the last rising edge, so nothing fights xnq except the keeper xkq.
- **Rising edge of q.** a rises and xdq pulls gq down through xcq, which qn holds on while q is
  low. xpq turns on and lifts q, while xnq turns off with ab. Once q is high, qn falls, xcq cuts
  the path through xdq and xrq returns gq to VMID. xpq is therefore on for a pulse of a few
  hundred ps, and no static current flows in either state.
- **Between edges.** xkq and xkqb hold the high output. The low output is held by its input
  NMOS, which is on.
- **Clamps.** xlq is a diode that keeps gq within a threshold of VMID against leakage while xrq
  is off. xzq holds eq at 0 while a falls, because xdq then dumps its channel charge into eq with
  xcq still off.

The classic cross-coupled latch with an output inverter was the plan. It was 2 to 3 times too
slow in this kit and its two edges did not match. The notes level_shifter-latch-speed.md and
level_shifter-corner-skew.md give the reasons.

Both edges of each output are set by an NMOS gated at VDD, so their delays scale alike with the
input devices' current. The rising edge has one extra node, gq, whose swing is fixed at about a
PMOS threshold because xrq resets it to VMID. This is what keeps the skew within 35 ps from slow
to fast_hot.

## Devices

Every length is the layout minimum (Gat.a3 for NMOS, Gat.a4 for PMOS), which is shorter than
the 0.6 um and 0.5 um for which the process specification states the 3.3 V VGS rating at 27 C.
No device sees more than 3.09 V of |Vgs|, |Vds| or |Vgd| at fast_hot (VMID 2.83 V), and 3.04 V
at fast.

| Device | Kind | W (um) | L (um) | Fingers | Gate | Role |
|---|---|---|---|---|---|---|
| xnq, xnqb | hv NMOS | 7.8 | 0.45 | 2 | ab, a | pull-down of q, qb |
| xdq, xdqb | hv NMOS | 10.5 | 0.45 | 2 | a, ab | pulls gq, gqb down |
| xcq, xcqb | hv NMOS | 3 | 0.45 | 1 | qn, qbn | cuts the path once the output is up |
| xpq, xpqb | hv PMOS | 9 | 0.40 | 2 | gq, gqb | pull-up of q, qb |
| xrq, xrqb | hv PMOS | 0.4 | 0.40 | 1 | qn, qbn | resets gq, gqb to VMID |
| xlq, xlqb | hv PMOS | 0.4 | 0.40 | 1 | diode | clamps gq, gqb |
| xzq, xzqb | hv NMOS | 1.5 | 0.45 | 1 | q, qb | holds eq, eqb at 0 |
| xkq, xkqb | hv PMOS | 0.4 | 0.40 | 1 | qb, q | keepers of the high output |
| xkn | hv NMOS | 0.6 | 0.45 | 1 | qb | holds q low, power-up skew |
| inverters | hv NMOS, PMOS | 1, 1 | 0.45, 0.40 | 1 | q, qb | give qn, qbn |

## Results

From `signoff sim signoff/ocostack.toml ls --corner NAME`. Delays run from the 50 % point of the
input to the 50 % point of VMID at the output, with the output loaded by an hv inverter of 4 um
and 8 um and the inputs by eight more shifters. The inputs rise in 45 to 65 ps (10 to 90 %).

| Corner | a to q rise | a to q fall | ab to qb rise | ab to qb fall | q skew | qb skew |
|---|---|---|---|---|---|---|
| typical | 175 ps | 153 ps | 175 ps | 157 ps | +22 ps | +17 ps |
| slow | 278 ps | 296 ps | 277 ps | 308 ps | -18 ps | -31 ps |
| slow_cold | 250 ps | 243 ps | 251 ps | 250 ps | +7 ps | +1 ps |
| fast | 113 ps | 85 ps | 113 ps | 87 ps | +28 ps | +26 ps |
| fast_hot | 143 ps | 115 ps | 142 ps | 118 ps | +28 ps | +24 ps |

The slowest corner is slow, not slow_cold. At 85 C the input NMOS carries about 22 uA/um at
1.08 V against 30 uA/um at -40 C. The plan's budget of 120 ps at typical is not met, and 350 ps
holds with 12 % to spare at slow.

| Figure | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| input load of a | 39.3 fF | 35.8 fF | 34.7 fF | 43.2 fF | 43.1 fF |
| input load of ab | 38.7 fF | 34.8 fF | 33.8 fF | 42.6 fF | 43.0 fF |
| VMID current, static | 37 nA | 58 nA | 51 nA | 21 nA | 33 nA |
| q after power-up | 0.3 mV | 0.6 mV | 0.3 mV | 0.1 mV | 0.2 mV |

The input load is the charge drawn over a full swing divided by VDD, with the other input
switching the other way and the outputs loaded. It is above 40 fF only at the fast corners, where
the input buffer is strongest.

## Mismatch

Delay change for an input lowered by 10 mV, which raises the threshold of every device on that
input by 10 mV. Each input drives the pull-down of one output and the gate pull-down of the other,
so each change falls on one edge.

| Device shifted | Edge | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| xnq (ab) | q fall | 4.5 ps | 11.1 ps | 11.5 ps | 1.9 ps | 2.6 ps |
| xdq (a) | q rise | 2.6 ps | 5.9 ps | 7.5 ps | 1.1 ps | 1.3 ps |
| xnqb (a) | qb fall | 4.8 ps | 12.9 ps | 12.4 ps | 2.0 ps | 2.7 ps |
| xdqb (ab) | qb rise | 2.4 ps | 5.6 ps | 7.1 ps | 1.0 ps | 1.2 ps |

The direct pull-downs are the sensitive devices, since the output slews at their current alone.
The gate pull-downs only have to move gq by a threshold, and xpq then sets the rest of the edge.

## Power-up

With a = ab = 0 both outputs float on leakage, so the latch needs a preferred state. xkn holds q
low once qb is up, and it is the only pull-down keeper, so the race during the VMID ramp ends with
q = 0 and qb = VMID. The bench ramps VMID over 1 us with VDD at 0 and reads q at every corner.
One of the nine shifters has a raised by 20 mV during the ramp, which makes xnqb and xdq leak
harder and pushes toward q high. A separate run put 20 mV against the skew on all nine devices
that take part at once (xpq, xkq, xkn, xpqb, xkqb, xnq, xnqb, xdq, xdqb), and q still came up at
0 at every corner. The same run with 40 mV also passed at typical and fast_hot.

In the driver that was not enough. The low driver's input PMOS holds q near half of VMID while
VMID ramps with VDD off, and qb, which carries only its wire, stays near a quarter, so xkn stays
off and the latch came up with q high. The node undriven now follows VMID through a 24 fF
cap_cmim while neither a nor ab is high, and xuq holds q low through it. Once VDD is up, a or ab
is always high and holds undriven at 0 through xua or xub. The bench loads q with the low
driver's input stage and qb with 5 fF of wire, as the driver does.

## Limits

- An input pulse shorter than the delay can leave gq part of the way down with q still low. xpq
  then fights xnq until xlq restores gq. At slow, a 150 ps pulse draws up to 170 uA from VMID for
  a few ns, and q rises by no more than 0.25 V. The input buffer and segment_control never make
  such pulses, and the function bench's shortest pulse is 600 ps.
- The static VMID current is mostly leakage through xpq and xpqb, whose gates sit a threshold
  below VMID on the diodes while the resets are off. After a rising edge of a it decays slowly,
  from 1.5 uA at 15 ns to 0.1 uA at 100 ns and 37 nA at 280 ns (typical), so the bench reads it
  270 ns after the last edge.

## Bench

`benches/blocks/level_shifter.sp` (bench ls) drives two lv inverters of 24 um and 48 um from
complementary pulse sources through 50 ohm, so that a and ab arrive together as they do from
input_buffer. The device under test and eight more shifters load them. Each q carries the low
driver's input stage and the device under test's qb carries 5 fF of wire. Copies 1 and 2 have a and ab lowered by vt_shift (default 10 mV) for the mismatch
figures. Copy 3 has imbalance (default 20 mV) on a during power-up, and copy 4 stands for the
remaining five with m=5. A run takes about 10 s.

| Figure | Meaning |
|---|---|
| tpd_rise_ps, tpd_fall_ps | a to q, rising and falling |
| tpdb_rise_ps, tpdb_fall_ps | ab to qb, rising and falling |
| tpd_max_ps | the largest of the four (row ls_delay) |
| skew_ps, skewb_ps | rise minus fall, for q and for qb |
| dtpd_rise_a_ps and the like | delay change of copy 1 (a) or copy 2 (ab) against the device under test |
| a_rise_ps | 10 to 90 % rise of a |
| powerup_q_v, powerup_qb_v | highest q and lowest qb of all copies after the VMID ramp |
| idd_ua, imid_ua | static VDD current of the bench, and VMID current of the device under test |
