# Fast-range edges at the slow corner

At the slow corner (ss, VDDH 4.5 V, VMID -3 %, 85 C) the fast-range edges take 400 to 520 ps
against the specification's 300 ps, while typical is close and fast meets it. At slow most of
each edge is spent after the on-going gate has passed its threshold, in the gate's ramp, in the
wait for the on-going mid node, and in the stack's RC into the load. The dead time adds to it,
and at the top level an unsettled high side adds more.

## How an edge is spent

Each edge was split at four instants: the later turn-off of the off-going gate (50 %), the load's
10 % point, the first on-going gate crossing the threshold of its device, and the last on-going
gate reaching 90 % of its swing. The thresholds are from a DC sweep of the kit's hv models at
0.1 uA per square (mn1 0.61 V and mp1 0.62 V at slow, 0.59 V and 0.62 V at typical, 0.56 V and
0.62 V at fast). The columns are:

- **Dead:** turn-off to turn-on at the 50 % points, later off to earlier on, as in the slice rows.
- **Off to 10 %:** turn-off to the load's 10 % point, set by the assist.
- **Shelf:** the load's 10 % point to the on-going gate's threshold. It is negative where the gate
  gets there first.
- **Ramp:** that threshold to the gate's 90 % point.
- **Tail:** the gate's 90 % point to the load's 90 % point.

Shelf, ramp and tail add up to the 10-90 % edge. Times are in ps, from the worst edge of the
measured periods, and the last column gives the load's level (as a share of VDDH travelled) when
the on-going gate reaches its threshold.

| Bench, corner | Edge | Dead | Off to 10 % | Shelf | Ramp | Tail | 10-90 % | Load at threshold |
|---|---|---|---|---|---|---|---|---|
| slice, slow | rise | 150 | 68 | 35 | 187 | 195 | 417 | 16 % |
| slice, slow | fall | 198 | 141 | 25 | 200 | 179 | 403 | 15 % |
| slice, typical | rise | 117 | 76 | 0 | 159 | 138 | 296 | 10 % |
| slice, typical | fall | 139 | 120 | -13 | 181 | 106 | 274 | 7 % |
| slice, fast | rise | 98 | 78 | -16 | 141 | 98 | 223 | 6 % |
| slice, fast | fall | 107 | 106 | -29 | 169 | 61 | 201 | 4 % |
| tran_fast, slow | rise | 218 | 43 | 122 | 215 | 186 | 523 | 26 % |
| tran_fast, slow | fall | 264 | 146 | 86 | 208 | 185 | 478 | 24 % |
| tran_fast, typical | rise | 127 | 71 | 15 | 165 | 140 | 321 | 13 % |
| tran_fast, typical | fall | 169 | 125 | 11 | 182 | 113 | 306 | 13 % |
| tran_fast, fast | rise | 102 | 77 | -12 | 137 | 106 | 231 | 7 % |
| tran_fast, fast | fall | 123 | 110 | -18 | 171 | 66 | 219 | 6 % |
| tran_fast, slow, window at 60.5 ns | rise | 175 | 66 | 60 | 185 | 198 | 443 | 19 % |
| tran_fast, slow, window at 60.5 ns | fall | 222 | 147 | 43 | 195 | 189 | 428 | 18 % |

The slice rows are from `signoff sim signoff/ocostack.toml slice --corner C --at duty=50` on
commit ec3f95f (the slice_rise and slice_fall figures of those runs). The tran_fast rows are from
`signoff sim signoff/ocostack.toml tran_fast --corner C --samples 0` on the same commit (523/478 ps
at slow, 321/306 ps at typical, 231/219 ps at fast), with the gates read from a copy of each run's
deck that also saves gn, gp, the clamp lines, the drains and x. The last two rows come from the
same copy at slow with its window moved to 60.5 ns.

### What the waveforms show

At slow the shelf is small in the slice. The edge is spent after the on-going gate has reached its
threshold, in about 380 ps of ramp and tail. On a rising edge (slice, slow):

- The assist carries the drains to about 1.15 V, where mn2 runs out of gate drive (vbn is 2.34 V
  at 4.5 V), and the bond wire carries the load on to about 1.3 V (29 %). The load passes 10 %
  during the assist, whatever the dead time.
- mp1 crosses its threshold about 255 ps before the load's 50 % point, but the y clamp is still
  on, since cy falls to VMID plus the clamp's threshold only 50 ps later. y then climbs from VMID
  to about 4 V in 100 ps, and only then does mp2 carry current into the drains. The load stands
  still at 1.2 to 1.4 V for about 100 ps.
- The drains then rise from 1.2 V to 3.4 V in about 120 ps, and the load follows through the
  bond wire. The last part is an RC: the stack's on-resistance at 4.5 V (about 13 ohm for eight
  segments, from the drop across a segment at 8 mA) plus the damping resistor (13 ohm at slow)
  into the 4.1 pF load.

The falling edge is the mirror image. mn1 fights the x clamp for about 70 ps after its threshold,
then x falls from VMID to 0.9 V in 75 ps, and the drains follow.

### The top level against the slice

tran_fast at slow is 106 ps and 75 ps slower than the slice, and its dead times are 68 ps and
66 ps longer. Its window (24.5 ns) falls inside the high-side start-up. st has only risen to
1.63 V above VMID of its 2.35 V domain by then, so xsup still pulls x up. x's high level sits
0.31 V above VDDH against the 0.2 V that the budget allows, and its low level sits 0.80 V above
VMID against 0.46 to 0.54 V in the slice. x is still drifting at 60 ns (0.25 V and 0.59 V), and
there the edges are 443/428 ps. The first correct edge at 11.1 ns (startup_ns) does not show this,
because the delays are not yet settled when the edges are already correct.

## What 300 ps leaves at slow

An edge is the dead time, plus the time from the on-going gate's 50 % point to the load's 90 %
point, less the time from the turn-off to the load's 10 % point. In the slice at slow the middle
term is 335 ps rising and 346 ps falling, and the last 68 ps and 141 ps.

| Part at slow | Rise | Fall | Held by |
|---|---|---|---|
| Dead time | 150 | 198 | slice_dead_* 75 to 200 ps at every corner and duty |
| Gate 50 % to load 90 % | 335 | 346 | slice_ramp_* 150 to 190 ps, mid-node clamp release, stack strength |
| Turn-off to load 10 % | -68 | -141 | assist, which stress at 5.5 V needs |
| Edge | 417 | 403 | 300 ps |

- With the dead time at the rows' floor of 75 ps and everything else unchanged, the rising edge
  would be 342 ps and the falling edge 280 ps.
- The gp and gn ramps run at 175 to 200 ps (30-90 %) at slow. At 150 ps, the rows' floor, the
  middle term would lose about 20 to 30 ps.
- The dead time cannot sit at 75 ps at slow. Both halves' delays are hv gate chains, and the dead
  time between them runs 1.5 to 2 times longer at slow than at fast, where it must still be 75 ps
  or more.
- With ideal linear gate ramps of 150 ps (30-90 %) and 75 ps of dead time, the one-segment stack
  bench reaches 282 ps rising and 238 ps falling at slow (`signoff sim signoff/ocostack.toml
  stack_segment --corner slow --at dead=75e-12 --at ton=200e-12 --at vddh=4.5 --at vmid_pct=-3
  --at duty=50`), so the stack itself can meet 300 ps. What the real drivers add is the
  exponential ramp, the mid-node clamp release and the dead time's tracking.

The falling edge can reach 300 ps at slow if its dead time there comes down to about 95 ps. The
rising edge cannot, with the sequence as planned: at the rows' limits (75 ps of dead time, a
150 ps ramp) it still comes to about 320 ps, and with the dead time tracking as it does it misses
by 80 to 100 ps. Closing it needs the on-going mid node to be released as the gate reaches its
threshold, and a stack that is stronger at 4.5 V.

## Attempts

Each attempt ran first on the slice bench at duty 50 with the corner's own supplies (slow 4.5 V
and VMID -3 %, typical 5.0 V, fast 5.5 V and +3 %), as `signoff sim signoff/ocostack.toml slice
--corner C --at duty=50 --at vddh=V --at vmid_pct=P`, from a copy of the tree under /tmp. At fast
that run is also the slice stress condition at VMID +3 %, and its peak is given below. The most
promising combination then ran the slice rows at every corner (`signoff sim
signoff/ocostack.toml slice --corner C`), and tran_fast and stress at the top level.

### 1. A falling dead time that tracks the corner less (low driver)

The falling edge's dead time (gp off to gn on) is set by gates, not by the RC. sd crosses its
50 % point 80 to 90 ps after sb at every corner, but ub, u1 and nu then take 555 ps at slow and
250 ps at fast. ub to u1 alone takes 241 ps at slow, because u1 drives 310 um of gate (the ucx
buffer and nu) from a 60 um PMOS. We widened that path and gave the RC more of the delay. The
rising edge's dead time (gn off to gp on) was shortened at slow by a weaker nd pull-up.

| Variant | Change | Dead fall, fast / slow (ps) | Dead rise, fast / slow (ps) | Rise, fall at slow (ps) | Peak at fast (V) |
|---|---|---|---|---|---|
| ec3f95f | | 102-116 / 194-222 | 95-102 / 145-158 | 417, 403 | 3.23 |
| 1a | xun1-3 24 to 36 um, xubp1 60 to 120 um, xnun 30 to 60 um, xndp 15 to 12 um | 55-66 / 83-106 | 84-91 / 121-135 | 405, 314 | 3.35 |
| 1b | 1a with xnun at 30 um | 70-82 / 111-134 | 84-91 / 121-134 | 405, 331 | 3.29 |
| 1c | 1b with xrd 1.65 kohm and xnun 26 um | 83-95 / 133-155 | 84-91 / 121-135 | 405, 348 | 3.28 |
| 1d | 1c with xrd 1.8 kohm | 90-103 / 144-168 | 86-92 / 121-134 | see below | 3.28 |

- 1a took the dead time under 75 ps at fast. The faster fall of nu also kicked gr to 0.52 V
  below ground through xgu's gate-drain capacitance while gn floated between its drivers, which
  put 3.35 V on xgu. gn moved ahead of cx, so cx released after gn's 50 % point (1.17 at fast).
- 1c gave 74.8 ps at fast and duty 20, under the 75 ps row. At duty 20 the output is high for
  only 400 ps, sd is not fully emptied through xrd by the next falling edge, and the RC starts
  part way up. A longer RC buys little there (1d: 76.0 ps at duty 20 for 8 ps more at duty 50).
- Emptying sd while the data is high removes that dependence, but it costs the gain. An NMOS on
  s0 fought the RC while s0 fell (115, 101 and 95 ps at fast for duty 20, 50 and 80, as on
  ec3f95f). Two NMOS in series on q and en gave 111 ps and 98 ps at duty 20 and 50, and the 400 ps
  low pulse at duty 80 was lost at fast, because q, which already falls slowly, carried their gate.
- The wider xubp1 loads ub, which the 12 um xup1 pulls up when the output rises, so nu rises
  later and xgu stays on while xgd pulls gn down. The overlap was already there on ec3f95f (nd
  rises 158 ps before nu at typical and 202 ps at slow) and 1d makes it 279 ps and 374 ps. Part of
  the later turn-off of gn at slow is this fight, not the weaker xndp, and it costs power (below).
- With xup1 and xubn1 at 48 um on top of 1d (1f), nu rises 21 ps ahead of nd at slow and the
  fight is gone. gn then turns off sooner, the rising dead time at slow grows to 168 to 181 ps,
  and the rising edge to 444 ps. The falling dead time went back to 197 to 219 ps, because ub now
  carries the larger gates. The rising dead time of ec3f95f at slow leans on the same fight.

### 2. Cascode gates above their ratiometric taps at 4.5 V (bench only)

The cascode taps are 0.52 and 0.48 VDDH, so at 4.5 V vbn is 2.34 V, although the stress rows
would allow 2.86 V there. A copy of the slice bench set vbn to max(0.52 VDDH, 2.86 V) and vbp to
min(0.48 VDDH, VDDH - 2.86 V) and fed them through 10 ohm. At 5.5 V the taps are unchanged, so the
stress rows are not touched. cascode_bias is ratiometric today and would need a reference to do
this. At slow the edges came to 380/388 ps against 417/403 ps, and the tail shrank from 195 ps and
179 ps to 166 ps and 168 ps. Most of the edge is still spent before mp2 and mn2 conduct. At
typical, where vbn becomes 2.86 V in place of 2.60 V, the edges came to 283/270 ps against
296/274 ps. At 5.5 V, and so at fast and in every stress row, the bench is the same as before, and
it was not rerun there. A first
run through the bench's 1 kohm feed left vbn at 2.54 V in the window, because the tap's
decoupling settles with about 40 ns, and is not counted.

### 3. Clamp line timing (clamp_lines), on top of 1c

The aim was to release the on-going mid node as its gate reaches threshold, instead of 50 to
70 ps later.

| Variant | Change | Rise, fall at slow (ps) | Rise, fall at fast (ps) | cy lead at fast (ps) | cx release slow / fast | cy release slow / fast |
|---|---|---|---|---|---|---|
| 1c | | 405, 348 | 217, 179 | 8.9 | 0.68 / 0.41 | 0.76 / 0.45 |
| 3a | xcyn and xlyn 250 to 375 um, xcxu 260 to 390 um | 386, 337 | 200, 166 | -3.4 | 0.56 / 0.40 | 0.88 / 0.62 |
| 3b | xcxu 260 to 390 um only | 380, 348 | 198, 179 | 8.9 | 0.56 / 0.40 | 0.76 / 0.45 |

- 3a released y later, not earlier. The wider xcyn loads cn, which rises through the high-side
  shifter's 160 ohm xrc, and its drain slowed cy's rise, so the y clamp came on 3.4 ps after mp1
  turned off at fast, which breaks slice_cy_lead. It was dropped.
- 3b gains 25 ps on the rising edge, but not through the release. The wider xcxu adds drain
  capacitance to the cx line, so cx falls later and the x clamp pulls x up more slowly. The assist
  then reaches the load's 10 % point later (58 ps after gn's turn-off, 87 ps with 3b), closer to
  mp1's turn-on. cx still leads gn by 119 ps at slow and 25 ps at fast.

### 1d with 3b, every row

1d and 3b together (the low driver of 1d and xcxu at 390 um) ran every slice row at every
corner, the low driver's bench at every corner, tran_fast at slow and
typical, and stress at fast, 5.5 V and VMID +3 %. The table gives the worst value over the runs of
each row, ec3f95f first:

| Row | Limit | slow | typical | fast |
|---|---|---|---|---|
| slice_dead_fall | >= 75 ps | 194, then 101 | 118, then 67 | 96, then 76 |
| slice_dead_fall_max | <= 200 ps | 241, then 168 | 170, then 126 | 127, then 103 |
| slice_dead_rise | >= 75 ps | 140, then 116 | 115, then 99 | 95, then 85 |
| slice_dead_rise_max | <= 200 ps | 158, then 134 | 136, then 118 | 105, then 95 |
| slice_ramp_gn | 150 to 190 ps | 188-189, then 186 | 168-172, then 164-167 | 160-161, then 158-159 |
| slice_ramp_gp | 150 to 190 ps | 174-176, then 165-168 | 143-145, then 134-135 | 124-125, then 112-113 |
| slice_cx_lead | >= 0 ps | 115, then 119 | 56, then 53 | 28, then 22 |
| slice_cy_lead | >= 0 ps | 20, then 19 | 10, then 10 | 3.8, then 3.6 |
| slice_cx_release | 0 to 1 | 0.83, then 0.56 | 0.67, then 0.50 | 0.50, then 0.40 |
| slice_cy_release | 0 to 1 | 0.76, then 0.76 | 0.58, then 0.58 | 0.45, then 0.45 |
| slice_rise | <= 300 ps | 417, then 380 | 296, then 269 | 223, then 198 |
| slice_fall | <= 300 ps | 403, then 358 | 274, then 250 | 200, then 187 |
| slice_stress | <= 3.3 V | 3.17, then 3.22 | 3.19, then 3.25 | 3.23, then 3.28 |

At slow and slow_cold the duty 80 run has no value on either tree, because the 400 ps low pulse
is dropped (on the pending list), so the dead-time and lead rows have no figure there. At
slow_cold the edges went from 369/337 ps to 342/311 ps, the falling dead time from 170 to 210 ps
to 118 to 163 ps, slice_stress held 3.17 V where it ran (3.20 V before), and slice_ramp_gp fell
from 157.5 ps to 149.4 ps, under its row. At fast_hot and duty 20 the falling dead time fell to
18 ps (107 ps before). In the 400 ps high phase sd only came down to 0.59 V, and ub, which the
12 um xup1 now lifts against 144 um of gate, reached 2.36 V of 2.80 V, so nu never rose above
2.15 V and xgu stayed partly on until the next falling edge.
The low driver's bench (`signoff sim signoff/ocostack.toml low --corner
typical,slow,slow_cold,fast,fast_hot`) met its rows on both trees: low_dead_fall 111 to 192 ps,
then 98 to 133 ps, low_dead_rise 111 to 153 ps, then 98 to 126 ps, low_cx_lead 28 ps, then 23 ps
at least.

| Top level | ec3f95f | 1d and 3b | 1d alone |
|---|---|---|---|
| tran_fast, slow: rise, fall | 523, 478 ps | 480, 435 ps | not run |
| tran_fast, slow: duty error | -2.7 % | -5.5 % | not run |
| tran_fast, typical: rise, fall | 321, 306 ps | 295, 287 ps | 315, 285 ps |
| tran_fast, typical: duty error | -1.4 % | -2.9 % | -2.9 % |
| tran_fast, typical: power | 363 mW | 401 mW | 388 mW |
| stress, fast, 5.5 V, VMID +3 % | 3.284 V | 3.324 V | 3.283 V |

The tran_fast figures are from `signoff sim signoff/ocostack.toml tran_fast --corner C --samples
0` and the stress figures from `signoff sim signoff/ocostack.toml stress --corner fast --at
vddh=5.5 --at vmid_pct=3`, each from a copy of the tree. The stress peak of 1d and 3b is the Vds
of a parked segment's mn1 (xseg5) at 42.16 ns, in the economy range, so it comes from 3b, since 1d
alone holds 3.283 V there.

The combination therefore breaks figures that ec3f95f meets: slice_dead_fall at typical (67 ps)
and fast_hot (18 ps), both at duty 20, slice_ramp_gp at slow_cold, and stress at fast (3b). It
also adds 38 mW at typical (25 mW from 1d, mostly the longer overlap of xgu and xgd) and moves the
duty error by about -3 % at slow. Neither attempt went into the cells.

## Status

The cells are unchanged. The best slice figures at slow were 380/358 ps (1d with 3b) against
417/403 ps, and the best tran_fast figures 480/435 ps at slow and 295/287 ps at typical, on a
tree that misses other rows. Neither edge reaches 300 ps at slow in any attempt, and the analysis
above shows that the rising edge cannot with the sequence as planned. What the attempts point to:

- The falling dead time needs its RC node emptied between edges by a signal that leaves the RC
  alone once sb rises, so that it stops depending on duty, and the RC then set for 80 ps at fast.
  The turn-off of the pull-up enable must lead nd, or gn's turn-off is a fight between xgu and xgd,
  as it already is on ec3f95f. Once it leads, gn's turn-off needs a delay of its own to keep the
  rising dead time at slow where it is.
- Releasing the mid-node clamps at the on-going gate's threshold needs cn's RC in the high-side
  shifter to scale with the y clamp driver, and a cx line whose extra drain does not upset the
  parked segments in the economy range.
- More cascode overdrive at 4.5 V (attempt 2) is worth about 15 to 35 ps at slow.
- The top-level window at slow must wait for the high-side start-up (st and x), which costs
  75 to 105 ps there today.
