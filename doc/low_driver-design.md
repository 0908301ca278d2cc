# Low driver

The low driver takes q from its slice's level shifter and drives three things in the 0 to VMID
domain: sp, which reaches the high side through the coupling capacitor, gn, the gate of the
segment's mn1, and the two buffered enables of the x clamp line's driver (ucx, dcx), which only
slices 0 and 1 connect to clamp_lines. The cell is `cells/low_driver.sp`.

```
 q ─ NAND(q, en) ─ s0 ─ sb ─┬─ s1 ─ sp ─────────────── coupling capacitor, x (high side)
                            │        └─ nd ─ xgd (gn pull-down), dcx
                            └─ RC (rppd, cap_cmim) ─ sd
                               NAND(sb, sd, en) ─ u1 ─ nu ─ xgu + rppd (gn pull-up), ucx
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| q | in | 0 to VMID | data from the level shifter, high for a high output |
| en | in | 0 to VMID | segment enable, VMID in slices 0 and 1 |
| gn | out | 0 to VMID | gate of mn1 |
| sp | out | 0 to VMID | inverse of the data, to the coupling capacitor |
| ucx, dcx | out | 0 to VMID | gates of the x clamp line's pull-up and pull-down in clamp_lines |
| vmid, vss | supply | | |

## Operation

- **Turn-off.** gn falls through nd, which is sp inverted. gp's turn-off follows sp too, through
  x, pg and the gp driver, so both halves turn off at nearly the same time after sp moves.
- **Turn-on.** The pull-up enable nu falls only once sb has stayed high through an rppd and
  cap_cmim RC (sd), so mn1 turns on a fixed RC delay after its turn-off path would have acted.
  A pulse shorter than that delay never turns mn1 on.
- **Ramp.** gn charges through a 260 ohm rppd from a wide PMOS, so it steps to near mn1's
  threshold and ramps above it. xgh holds gn low through the dead time and in a parked slice.
- **Input stage.** The first NAND is small, because q comes from the level shifter's slow
  pull-down and must fall through a 400 ps pulse. Two inverters give sb its drive.

## Figures

From the slice bench (one clamp-owning slice and one plain slice into their segments),
`signoff sim signoff/ocostack.toml slice --corner C --at duty=20,50,80`, on the extracted stack,
at the corner's own supplies and at VDDH 5.5 V with VMID -3 and +3 %:

| Corner | dead, falling (ps) | dead, rising (ps) | gn ramp 30-90 % (ps) | cx lead (ps) | peak, 5.5 V (V) |
|---|---|---|---|---|---|
| typical | 35 to 118 | 154 to 192 | 164 to 180 | -0.2 to 6.7 | 3.25 |
| slow_cold | 52 to 148 | 171 to 313 | 180 to 192 | 4.5 to 12.6 | 3.26 |
| fast | 32 to 119 | 119 to 160 | 155 to 170 | -2.2 to 0.4 | 3.29 |

The falling dead time misses its 75 ps floor at VMID +3 % and at 80 % duty, and the rising one
its 200 ps ceiling at slow_cold. Both follow from delays that the two halves do not share: see
the note on the dead time across the halves.
