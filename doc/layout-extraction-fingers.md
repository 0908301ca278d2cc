# Extracted fingers: joined again for the top level

Magic extracts every finger of a drawn transistor as a device of its own, so the drawn output
stack comes out as 1952 devices against 48 in the schematic. Simulated as it is, the one-segment
bench takes 36 s against 2 s, and tran_fast at typical takes 10 min 53 s against about 2 min,
which the 50 mismatch samples and the corner runs cannot afford in CI.

We therefore join the fingers again. `make extract` runs `signoff extract` on the analog
configuration of the block and then `scripts/merge_fingers.py`, which merges the fingers that
share model, gate, body, length and diffusion nets into one device with the summed width, finger
count, junction areas and perimeters, and keeps every wiring capacitor. Each merged device takes
the name of its schematic device. signoff/ocostack.toml names these netlists as `extracted`, so
every row there simulates them. The analog configuration of the block (signoff/output_stack.toml)
keeps Magic's own netlist, so the block's own row is judged on that.

The two netlists are not equal in the kit's model. For one 80 um NMOS with 16 fingers held off at
2 V, the model gives 29 fF of drain capacitance and 79 fF of gate capacitance with `ng=16`,
against 38 fF and 97 fF as sixteen devices of one finger, for the same drain current (27.7 mA at
2.5 V). On the one-segment bench at slow, 20 % duty, VMID -3 %, VDDH 5.5 V
(`signoff sim signoff/ocostack.toml stack_segment --corner slow --at duty=20 --at vmid_pct=-3`):

| Netlist | peak_v | rise_ps | fall_ps | assist_fall_v |
|---|---|---|---|---|
| Magic, one device a finger | 2.966 | 220 | 219 | 0.364 |
| fingers joined | 3.020 | 247 | 235 | 0.505 |

At fast with the same settings the two give 2.929 and 2.919 V. The joined netlist is the slower and
the more stressed of the two on this bench, so the rows of the top level are judged on the less
favourable one for edges and stress. It carries less gate capacitance, so the power figure of the
top level reads lower than Magic's netlist would give.
