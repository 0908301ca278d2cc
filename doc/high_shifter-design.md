# High-side shifter

The high-side shifter moves the low driver's 0 to VMID signal sp into the VMID to VDDH domain and
drives one segment's top PMOS gate gp and the clamp line cy. It is a passive AC-coupled level
shifter: a cap_cmim carries sp's edges to a node x, and an rhigh divider with a keeper holds x's
DC level, so no static current crosses between the halves of the supply. The idea is the one
described in the doctoral dissertation on efficiency enhancement for CMOS handset power
amplifiers, chapter 5, section "House of Cards (HoC) analysis and design" (Fig. 5-10 to 5-12),
where a large series capacitor feeds a buffer whose DC input level a resistor divider sets. We
add a keeper for long runs of equal bits, a start-up latch, and a split output stage that gives
gp its dead time. The cell is `cells/high_shifter.sp`, and eight copies sit in the slices.

```
 sp ─┤├─ x ─┬─ xpgn/xpgp ── pg ─┬─ xp4 ──────────────┐
     xcb    │                   └─ xcyn/xcyp ── cy    ├── gp
            ├─ xngn/xngp ─┐                          │
            └─ xrd ── xd ─┴─ xngq/xngd ── ng ─┬─ xn4 ┘
                                              └─ xp5 ┘
 x also: xrtop/xrbot divider, keeper xkin/xkip + xkfn/xkfp, start-up xsup (gate st)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| sp | in | 0 to VMID | from low_driver, inverse of the data, VMID while the slice is reset |
| gp | out | VMID to VDDH | gate of the segment's mp1, high means mp1 off |
| cy | out | VMID to VDDH | clamp line, same sense as gp without its dead time |
| vmid | supply | VMID | 2.18 to 2.83 V |
| vddh | supply | VDDH | 4.5 to 5.5 V |
| vss | supply | 0 | NMOS bodies and resistor wells |

## Operation

- **Coupling.** xcb is 5.4 pF with sp on its bottom plate. x carries about 0.6 pF of gates, so x
  moves 89 % of sp's swing. The rest, 0.15 to 0.4 V, is made up slowly by the keeper.
- **Divider and keeper.** xrtop and xrbot, 600 kohm each at typical, set x's DC level when
  nothing else does and draw at most 7 uA. The keeper (xkin, xkip, xkfn, xkfp) holds x at either
  rail with at least 28 times the divider's current at 10 % from the rail, at every corner. It
  is weak only against xcb: restoring 0.3 V on x takes several ns, so a coupled edge never has
  to fight it for long. xkcn and xkcp are MOS capacitors on the keeper node.
- **Turn-off path.** x rises, xpgn pulls pg down, and xp4 lifts gp. xngn pulls ng down on the
  same edge, and it is sized so that xn4 is off before xp4 is fully on.
- **Turn-on path and dead time.** x falls, xpgp lifts pg, and xp4 turns off at once. ng can only
  rise once xd, which follows x through xrd (0.5 kohm) and the gates of xngq and xngd, has
  fallen too. That RC is the dead time. During it xngd holds ng at VMID and xp5 holds gp at
  VDDH, so neither floats. xp5 also helps the turn-off edge, since ng falls before pg.
- **Clamp line.** cy is pg inverted, so it rises with gp and falls ahead of gp by the dead time.
  Its two edges differ by less than 70 ps.
- **Start-up.** The latch st/sd powers up with st at VMID whatever the ramp, because xsan is the
  strongest of its four devices and no large capacitance hangs on st or sd. While st is low,
  xsup pulls x to VDDH against the current that xcb draws while VMID and VDDH ramp, and sd
  keeps xnge off, so ng cannot rise and gp stays high through the ramp. The stack xsrn/xsro
  releases the latch once x is high and VDDH - VMID has passed 0.9 to 1.3 V, after which st sits
  at VDDH and the start-up devices draw nothing. x then agrees with sp = VMID in reset.

All lengths are the layout minimum (Gat.a3, Gat.a4) except the weak and capacitor devices. Every
device stays within VDDH - VMID plus the coupling kicks on its nodes, at most 3.09 V at VDDH
5.5 V.

## Testbench

`benches/blocks/high_shifter.sp` (bench hs) drives sp from a 0/VMID data source through 50 ohm
into an hv inverter of 40 um / 120 um, which stands in for the low driver's last sp stage. gp
carries one mp1 (sg13_hv_pmos 240 um) and 0.15 pF for its drain's Miller charge, and cy carries
one 60 um clamp NMOS and 0.15 pF. VMID and VDDH ramp together from 0 in 1 us with the data low,
hold to 4 us, and then the bench runs a 24-bit burst at 500 MHz that ends high, holds 10 us
high, 10 us low, and runs the burst again. The quiet spans take a 20 ns maximum step. A run
takes 6 to 10 s. Each figure is the worst over all edges or over the whole run.

| Figure | Meaning |
|---|---|
| errors | gp or cy not within 10 % of the rail that the data selects, 1 ns after each edge, at the end of each bit and hold, and after power-up, plus any edge measure that found no crossing (missed) |
| tpd_rise_ps, tpd_fall_ps | sp to gp, 50 % points |
| cy_tpd_rise_ps, cy_tpd_fall_ps | sp to cy, 50 % points |
| gp_rise_ps, gp_fall_ps | gp 10-90 % |
| dead_ps, dead_max_ps | gp's fall after cy's fall, least and most |
| cy_lag_ps | cy's rise after gp's rise, least |
| sp_rise_ps, sp_fall_ps | the stand-in's edges, 10-90 % |
| cin_sp_ff | charge into sp over a rising edge divided by its swing |
| x_min_v, x_max_v | x - VMID least, x - VDDH most |
| peak_v | largest \|Vgs\|, \|Vds\| or \|Vgd\| of the block's hv devices |
| ramp_gp_min_pct | lowest gp during the ramp once VDDH passes 1.5 V, as a share of its swing |
| iq_vddh_ua | VDDH current in the last 2 us of either hold |
| burst_vddh_ma | VDDH current over eight bits at 500 MHz |

## Results

Schematic, nominal parameters of each corner:

| Corner | tpd rise / fall (ps) | cy rise / fall (ps) | gp rise / fall (ps) | dead (ps) | cy lag (ps) | Cin (fF) | x - rail (V) | peak (V) | Iq (uA) | burst (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 228 / 340 | 263 / 235 | 110 / 134 | 101 to 104 | 33 | 560 | -0.07 / +0.12 | 2.77 | 4.2 | 2.57 |
| slow | 365 / 487 | 421 / 356 | 159 / 189 | 126 to 131 | 51 | 534 | -0.09 / +0.15 | 2.62 | 3.5 | 2.29 |
| slow_cold | 296 / 417 | 340 / 291 | 123 / 148 | 119 to 126 | 41 | 534 | -0.08 / +0.14 | 2.68 | 2.7 | 2.27 |
| fast | 149 / 243 | 171 / 158 | 79 / 97 | 84 to 86 | 22 | 577 | -0.05 / +0.09 | 2.93 | 5.1 | 2.84 |
| fast_hot | 190 / 292 | 218 / 200 | 103 / 126 | 90 to 92 | 28 | 583 | -0.06 / +0.10 | 2.96 | 6.8 | 2.88 |

With VDDH at 5.5 V, typical, slow and slow_cold give peaks of 3.02, 3.09 and 3.09 V, and no
other figure is worse than above. errors is 0 in every run. Twenty mismatch samples at slow_cold
and at fast move the dead time by 2.1 and 1.3 ps (one sigma) and the delays by at most 2.4 ps.

The start-up was also run with ramps of 0.3, 3, 10, 100 and 1000 us at the five corners, with the
data held low. x came up high every time, and gp stayed above 90 % of its swing once VDDH passed
1.5 V.

The delays depend on the data history, because x's DC level wanders while the keeper makes up
the 11 % that xcb loses. At typical the rising delay is 191 ps after a single bit and 206 ps
after a run of three, and the first rising edge after a 10 us hold takes 228 ps. At slow_cold
the same cases give 220, 247 and 296 ps. The falling delay varies by 20 ps at typical and 38 ps
at slow_cold.

## Interface notes

- sp carries 0.53 to 0.58 pF. The bench's 40/120 um stand-in gives 75 to 170 ps edges with it,
  which is what the delays above assume.
- The delays are over the 180 ps (typical) and 300 ps (slow_cold) budget for the turn-off edge.
  The turn-on edge comes 95 to 125 ps after the turn-off edge.
- gp's edges meet 150 ps at every corner except slow, where they take 159 and 189 ps.
- cy's driver is sized for 0.25 pF. The y clamps in output_stack are 120 um each, which puts
  about 1 pF on each of the two driving slices. With that load cy falls only 28 to 39 ps ahead
  of gp, and one cy edge misses its level at slow_cold.
- Eight slices take 18 to 23 mA from VDDH at 500 MHz, most of which returns through VMID.
