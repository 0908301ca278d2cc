# Economy range: parked segments load the edges

In the economy range segments 0 and 1 switch into 1 pF at 250 MHz. Segments 2 to 7 are parked
with mn1 and mp1 off, but their cascode gates stay on the taps, their clamps follow cx and cy,
and their drains stay on the joined node. The rows econ_rise and econ_fall ask for 450 ps at every
corner. They are not met, and the three attempts below show why no change inside output_stack
and cascode_bias meets them with the drive sequence of the budget.

## Seen

Economy stack bench (output_stack-economy-bench.md), schematic, each corner at its own supply.
The figures agree within a few ps with the whole-stack deck of the first sizing.

| Corner | Rise (ps) | Fall (ps) | Swing (%) | Peak at 5.5 V, VMID -3 / +3 % (V) | Parked current, peak | c_rise_ff / c_fall_ff (fF) | Stack power (mW) |
|---|---|---|---|---|---|---|---|
| typical | 585 | 414 | 99.5 | 3.27 / 3.22 | 8.6 mA | 2018 / 1631 | 29.8 |
| slow | 810 | 615 | 97.9 | 3.29 / 3.23 | 6.1 mA | 2020 / 1625 | 23.8 |
| slow_cold | 669 | 454 | 99.1 | 3.27 / 3.28 | 7.1 mA | 1995 / 1623 | 23.5 |
| fast | 420 | 340 | 99.9 | 3.24 / 3.13 | 11.7 mA | 1994 / 1619 | 37.0 |
| fast_hot | 536 | 397 | 99.7 | 3.27 / 3.15 | 9.9 mA | 2036 / 1645 | 37.4 |

Commands: `signoff sim signoff/ocostack.toml stack_econ --corner CORNER --schematic`, and for the
peak `--at vddh=5.5 --at vmid_pct=-3,3`. The peak at 5.5 V is on a parked segment everywhere.

## Cause

- **Parked channel and mid-node charge.** A parked mp2 keeps its gate at vbp. Near the top of a
  rising edge it turns on, and its floating y node, left at VMID by its clamp, is charged from the
  drains to VDDH. At the bottom of a falling edge a parked mn2 does the same to its x node. This is
  the slow last 20 % of each edge, and it costs 3.4 to 4.9 pC per period and parked segment.
- **Drain capacitance.** Even without that charge, an active segment drives a quarter of the
  joined drains. The floor that this sets at slow is 490 ps with the process specification's
  overlap and 360 ps with the model's (output_stack-economy-floor.md).
- **The parked segments also do most of the assist.** In the dead time the off-going half's
  clamp moves the drains towards VMID through its cascode. The parked segments' clamps do the same
  through their conducting cascodes, so as built the six parked segments move their own drains.
  Once they stop conducting, the active segment's clamp alone must move about three times the
  drain capacitance of the fast range, the drains have barely moved when the on-going switch
  turns on, and its cascode takes the difference: mp2 at the rising edge, with y near VDDH while
  the drains are still below 1 V.

The first and third causes pull in opposite directions. A parked cascode that never conducts
gives no assist, and one that conducts in the dead time also conducts in the edge, since a
static gate cannot tell the top of a rising edge from the start of a falling one.

## Attempts

Each attempt keeps the previous ones. Figures are from the economy bench, schematic, first at
slow and slow_cold (edges at VDDH 4.5 V) and at fast and fast_hot (stress at 5.5 V, VMID -3 %
and +3 %), then at every corner. Each was run at its own commit on this branch with the commands
above. None reached the stage of the fast-range checks.

### 1. Parked cascode gates on compensated dividers

Commit 1962055. The cascode gates of segments 2 to 7 move from the taps to two nets made by
park_bias: gnp = drains / 2 from rhigh (2 x 184 um of 0.5 um) and a cap_cmim top capacitor from
the joined drains, and gpp = (VDDH + drains) / 2 from the same between VDDH and the drains. In
the fast range a PMOS (gate enb, well at vbn) ties gnp to vbn and an NMOS (gate enh, a VMID to
VDDH enable) ties gpp to vbp. Both stay within the window of their cascode in both output states,
so a parked mn2 and mp2 stay off. The top capacitors had to outweigh the parked cascodes'
gate-to-bulk charge and the switches' own capacitance (150 fF and 250 fF for three segments)
to hold the divider near one half. The fast-range switches were sized by estimate (150 um PMOS
and 100 um NMOS for six segments) and were not checked in the fast range, and no shifter for
enh was built.

| Corner | Rise / fall at own supply (ps) | Peak at 5.5 V, VMID -3 / +3 % (V) | Parked current, peak | Stack power (mW) |
|---|---|---|---|---|
| typical | 371 / 298 | 3.69 / 3.52 | 93 uA | 21.5 |
| slow | 504 / 457 | 3.83 / 3.68 | 33 uA | 17.7 |
| slow_cold | 428 / 337 | 3.77 / 3.60 | 0.4 uA | 17.3 |
| fast | 265 / 210 | 3.49 / 3.31 | 258 uA | 26.3 |
| fast_hot | 317 / 284 | 3.60 / 3.44 | 588 uA | 27.2 |

The parked charge falls from about 3.4 pC to under 0.3 pC per period, but the edge at slow is
still 504 ps, because the drains now carry the dividers. The peak is on the active segment at
every corner, and at slow it reaches 3.32 V even at 4.5 V.

### 2. Taps at 0.55 and 0.45 of VDDH

Commit 7e50a61. The ladder in cascode_bias moves to 0.45 / 0.10 / 0.45 of its length, for more
cascode overdrive at 4.5 V (vbn 2.48 V instead of 2.34 V) and an earlier turn-on of the on-going
cascode. The bench's taps follow (tap_n = 0.55, tap_p = 0.45). This misses the project's bias_vbn
row (0.51 to 0.53 of VDDH).

| Corner | Rise / fall at own supply (ps) | Peak at 5.5 V, VMID -3 / +3 % (V) | Parked current, peak | Stack power (mW) |
|---|---|---|---|---|
| typical | 352 / 291 | 3.59 / 3.42 | 93 uA | 21.7 |
| slow | 475 / 444 | 3.73 / 3.59 | 33 uA | 17.8 |
| slow_cold | 405 / 332 | 3.67 / 3.50 | 0.4 uA | 17.4 |
| fast | 255 / 207 | 3.39 / 3.21 | 259 uA | 26.5 |
| fast_hot | 306 / 278 | 3.47 / 3.33 | 589 uA | 27.5 |

### 3. Cascodes at 0.7 of their width

Commit 151265e. mn2 goes to 140 um (ng 28) and mp2 to 280 um (ng 56) against unchanged switches,
which cuts the drain capacitance and the parked gate load faster than the active drive. The
dividers' top capacitors and the fast-range switches shrink with the gates that they carry.

| Corner | Rise / fall at own supply (ps) | Peak at 5.5 V, VMID -3 / +3 % (V) | Parked current, peak | Stack power (mW) |
|---|---|---|---|---|
| typical | 334 / 261 | 3.54 / 3.36 | 12 uA | 17.8 |
| slow | 454 / 395 | 3.70 / 3.54 | 4.1 uA | 14.7 |
| slow_cold | 389 / 292 | 3.61 / 3.43 | 0.01 uA | 14.3 |
| fast | 243 / 186 | 3.31 / 3.12 | 50 uA | 21.8 |
| fast_hot | 292 / 246 | 3.44 / 3.28 | 216 uA | 22.5 |

This is the best edge, 454 ps at slow against 450 ps, but the stress is still 3.70 V, on the
active mp2 at the rising edge (y at 4.56 V with the drains at 0.86 V, slow, VMID 3 % low).

### What the drive sequence would have to give

With attempt 3 and 150 ps instead of 100 ps between the gate ramps (`--at dead=150p`) the peak
falls to 3.34 V at slow and 3.21 V or less at the other corners, but the rise at slow grows to
488 ps.

| dead = 150p | Rise / fall at own supply (ps) | Peak at 5.5 V, VMID -3 / +3 % (V) |
|---|---|---|
| typical | 366 / 299 | 3.13 / 3.11 |
| slow | 488 / 425 | 3.34 / 3.16 |
| slow_cold | 420 / 325 | 3.21 / 3.13 |
| fast | 275 / 216 | 3.11 / 3.11 |
| fast_hot | 332 / 282 | 3.08 / 3.11 |

So the stack with parked cascodes that never conduct needs a longer dead time in the economy
range than the budget gives, and the longer dead time then costs the edge at slow. The plan's
dead time ended by sensed drain movement would stretch by itself where the drains are heavier,
which is the case here, but the economy edge at slow would still carry it.

## Earlier attempts

The first sizing scaled whole segments (810 ps at slow as planned, 914 ps at half width, 1033 ps
at about a third), on a deck outside the project. Those scaled the parked load and the active
drive together. They are kept here for the record and are not counted among the three attempts.

## Status

econ_rise and econ_fall stay open. The best figures are 454 / 395 ps at slow with attempt 3,
which breaks the stress row at 5.5 V (3.70 V), and 810 / 615 ps at slow as built, which keeps it
(3.29 V). The cells are as built, and the attempts are in the branch history at the commits
named above.

Two further ways were tried on scratch decks that are not kept, and not taken as attempts.
Parked gates switched back to the taps by cx and cy for the dead time keep the assist and the
stress, but the parked segments then carry current, and at slow the assist lifts the load past
10 % long before the on-going switch turns on, which made the rise much slower. A capacitive
kick on the drains from inverted clamp lines moved the drains too little to change the peak.
