# Economy range: drain capacitance and the edge floor

In the economy range two of the eight segments switch, but all eight drains stay on the joined
node. Each active segment therefore drives a quarter of the joined-drain capacitance on top of
half of the load, while in the fast range each segment drives an eighth of both. This note counts
that capacitance, measures one segment's drive at the slow corner and turns the two into a floor
under the economy edge, before any charge that the parked segments' channels and mid nodes add.

## Joined-drain capacitance

Each segment puts the drains of mn2 and mp2 on the joined node. With ng even and as = ad = 0 the
kit's MOS subcircuits give ad = W x 0.19 um (half of z2 = 0.38 um per finger) and
pd = W + 0.38 um x ng. PSP103 is set to swjuncap = 3, which splits the junction into a bottom
area AB = ad, an STI edge LS = pd - W and a gate edge LG = W, each with its own zero-bias
capacitance, built-in voltage and grading (cjorbot, cjorsti, cjorgat, vbir*, p* in the model
card). The junction figures below are the charge over a 0 to 4.5 V swing divided by the swing,
with the slow corner's 8 % on the zero-bias values. The overlap is the process specification's
0.45 fF/um for the NMOS and 0.35 fF/um for the PMOS.

| One segment | AB (um^2) | LS (um) | LG (um) | Junction, 0 V (fF) | Junction, 0 to 4.5 V (fF) | Overlap (fF) |
|---|---|---|---|---|---|---|
| mn2, 200 um, ng 40 | 38 | 15.2 | 200 | 38.6 | 27.9 | 90 |
| mp2, 400 um, ng 80 | 76 | 30.4 | 400 | 81.2 | 53.9 | 140 |

With the 8 fF wire estimate on each drain that is 320 fF a segment, and 2.58 pF for eight
segments with the 20 fF estimate on the joined node. Added to the load (1 pF, 80 fF of pad and
40 fF of wire on OUT) and shared between the switching segments, it gives:

| Range | Switching segments | Capacitance per switching segment |
|---|---|---|
| fast | 8 | (2.58 + 4.12) / 8 = 0.84 pF |
| economy | 2 | (2.58 + 1.12) / 2 = 1.85 pF |

The model's overlap is smaller than the process specification's figure, because the overlap
region is depleted while the drain stands above the gate. The floor bench drives one segment's
mn2 and mp2 drains across the range where each is off, with its gate on the tap and its source
at VMID, and reads the gate charge: 46.6 fF for mn2 and 64.1 fF for mp2 at slow (0.23 and
0.16 fF/um), 47.3 and 66.5 fF at typical. With these in place of the overlap, a segment carries
200 fF and the joined drains 1.62 pF, which gives 0.72 pF per segment in the fast range and
1.37 pF in the economy range.

## Drive at the slow corner

The floor bench holds one segment in its pull-up state (gp at VMID, gn at 0, cx at 0, cy at
VMID) and in its pull-down state (gn at VMID, gp at VDDH, cx at VMID, cy at VDDH), sweeps the
drain from 0 to VDDH with a source and reads the current. Near the start of each edge the
current includes the clamp's assist through the off-going cascode, which is why it peaks there.

| slow, VDDH 4.5 V, VMID -3 % | at 10 % | at 50 % | at 90 % |
|---|---|---|---|
| pull-up current | 25.1 mA | 13.3 mA | 7.5 mA |
| pull-down current | 8.4 mA | 13.6 mA | 29.3 mA |

## Floor

The floor is the time that this current takes to carry the node capacitance from 10 % to 90 %,
the integral of C / I(v) over the output voltage. It leaves out the gate ramps, the damping
resistor and the bond wire, so the real edge is slower.

| slow | Rise floor | Fall floor | Measured |
|---|---|---|---|
| fast range, counted capacitance (0.84 pF) | 222 ps | 219 ps | 292 / 238 ps on the segment bench |
| fast range, model overlap (0.72 pF) | 190 ps | 187 ps | |
| economy range, counted capacitance (1.85 pF) | 488 ps | 481 ps | 810 / 615 ps on the economy bench |
| economy range, model overlap (1.37 pF) | 362 ps | 357 ps | |

Counted with the process specification's overlap, the floor is already above the 450 ps limit.
With the model's overlap it is 362 ps, and the fast range shows that the gate ramps and the load
network add about 70 ps to a floor at slow (292 against 222 ps). An economy edge of 430 to
450 ps is therefore the most that the segments as built can give at slow even when the parked
segments add no charge of their own, and any charge that they do add comes straight on top.

The economy bench prints the same quantity as c_rise_ff and c_fall_ff, the charge that the
active segment delivers over each phase divided by VDDH. As built it is 2.02 pF on the rise and
1.63 pF on the fall at slow, against 1.37 pF from the model's capacitance alone. The difference
is the parked segments' mid-node and channel charge, less what their clamps bring in from VMID.

## Runs

Schematic, no mismatch.

| Figures | Command |
|---|---|
| drive, floors, cascode gate charge with the counted capacitance | `signoff sim signoff/ocostack.toml stack_econ_floor --corner slow --schematic` (also slow_cold and typical) |
| floors with the model overlap | the same with `--at c_econ=1.37p --at c_fast=0.72p` |
| measured fast-range edges | `signoff sim signoff/ocostack.toml stack_segment --corner slow --schematic --at vddh=4.5 --at vmid_pct=-3 --at duty=50` |
| measured economy edges and c_rise_ff | `signoff sim signoff/ocostack.toml stack_econ --corner slow --schematic` |

The junction and overlap counts in the first table are worked by hand from the model card and the
MOS subcircuits' formulas. At slow_cold the floor bench gives 411 / 357 ps for the economy range
and 187 / 162 ps for the fast range with the counted capacitance, and at typical 333 / 310 ps and
151 / 141 ps.
