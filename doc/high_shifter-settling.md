# High-side shifter: edges still settling in the measured window

- **Seen:** the fast-range edges of the whole driver kept shortening through the measured window.
  Measured from the same tran_fast runs (clean-clone run CI-6 of 3d7e8ba) with the window moved
  and nothing else changed:

  | Window from (ns) | slow_cold rise / fall (ps) | typical rise / fall (ps) | fast rise / fall (ps) |
  |---|---|---|---|
  | 12.5 | 520 / 417 | 353 / 335 | 250 / 239 |
  | 16.5 | 493 / 388 | 341 / 309 | 246 / 222 |
  | 20.5 | 442 / 361 | 334 / 300 | 240 / 217 |
  | 24.5 (the deck's) | 430 / 356 | 330 / 296 | 236 / 212 |

  The supplies settle at 10 ns and the first correct output edge comes 2.2 to 3.0 ns later, so
  startup_time is met, but the edges take more than 15 ns more to settle. A probe run of the same
  deck to 40.5 ns (all nodes saved, typical and slow_cold) showed the typical rise at 326 ps at
  28.5 ns and 322 ps at 32.5 ns, still shortening by about 1 ps a nanosecond. The duty error moved
  from -7.4 % to -1.4 % at slow_cold over the same windows. The 50 mismatch samples at slow_cold
  moved alike (rise 486 to 509 ps from 16.5 ns against 426 to 434 ps from 24.5 ns).
- **Cause:** st, the gate of the 200 um start-up pull-up xsup, is still 0.3 to 1.2 V below VDDH
  for some 20 ns after the latch releases. It follows sa through xrst (5 kohm) into about 1.5 pF
  (xcst and xsup's gate), and sa itself rises slowly, since the 4 um xsap that lifts it must
  charge st through xrst. At typical st was at 4.22 V at 15 ns, 4.70 V at 24 ns and 4.92 V at
  40 ns (VDDH 5 V). While xsup conducts it pushes x up, so x's low level stays high (3.12 V at
  16 ns, 2.90 V at 40 ns, VMID 2.44 V), xpgp has less overdrive, pg rises later and gp turns mp1
  on later. The design note's start-up section had seen the same at slow (delays settling over
  about 20 ns after a 10 ns ramp).
- **Fix:** xrst is the shortest rhigh (0.5 um, about 1.4 kohm) in place of 5 kohm, so st follows
  sa about four times sooner. A probe with 1 kohm (extracted netlist edited in a scratch copy,
  the same deck to 40.5 ns) gave (rise / fall, ps):

  | Window from (ns) | slow_cold, 5 kohm | slow_cold, 1 kohm | typical, 5 kohm | typical, 1 kohm |
  |---|---|---|---|---|
  | 14.5 | 520 / 412 | 397 / 340 | 347 / 323 | 314 / 283 |
  | 24.5 | 430 / 356 | 387 / 334 | 330 / 296 | 307 / 278 |
  | 32.5 | 420 / 351 | 379 / 328 | 322 / 291 | 304 / 273 |

  With 1.4 kohm drawn (make layout extract, then make signoff, on a scratch clone of b162c76
  with the change; high_shifter signed off, ocostack open on the same 29 items as before), the
  tran_fast rows at the deck's window, against CI-6:

  | Corner | rise (ps) | fall (ps) | duty error (%) |
  |---|---|---|---|
  | fast | 236 to 223 | 212 to 196 | -1.7 to -1.1 |
  | fast_hot | 273 to 257 | 255 to 239 | -2.8 to -2.0 |
  | typical | 330 to 310 | 296 to 281 | -2.0 to -0.9 |
  | slow | 510 to 475 | 441 to 424 | -3.3 to -1.5 |
  | slow_cold | 430 to 394 | 356 to 338 | -1.4 to +0.5 |

  The economy edges at slow went from 995 / 808 ps to 978 / 796 ps, mc_duty from -2.0 to -0.5 %
  to -0.4 to +1.1 %, mc_swing from 98.6 % to 98.8 % at least, and power at typical from 365.7 to
  367.5 mW. Stress stays at 3.28 V. The cost is at start-up after a late release: xsup now lets
  go sooner, so x needs more edges to come up. startup_time at slow went from 3.0 to 4.9 ns
  (limit 10 ns), hs_startup's longest from 1.8 to 3.7 ns (slow, 10 ns ramp, limit 10 ns), and x
  at the first edge from 92.9 % to 91.8 % of the domain at least (limit 80 %).
- **Still open:** the edges still shorten by 0.6 to 1 ps a nanosecond through the window (394 ps
  at 24.5 ns against 404 ps at 14.5 ns at slow_cold, 310 against 318 ps at typical). Two slow
  parts remain. sa is lifted by xsap alone, and at slow_cold in the 1 kohm probe it is at 4.0 V
  4 ns after the supplies settle and 4.39 V after 10 ns (VDDH 4.5 V), so st and xsup follow it.
  And x is coupled: xcb moves x by 86 % of sp's swing, about 2.1 V of the 2.5 V domain, and the
  keeper (about 0.1 mA) restores the rest over tens of ns, so x's levels relax towards the
  keeper's balance over many periods after any change of the data's pattern. The decks keep
  their windows, so every figure is taken 14 ns after the supplies settle, as before.

## Trial: a faster latch pull-up

xsap lifts sa after release, and st follows sa, so a wider xsap lets xsup go sooner. With xsap at
12 um instead of 4 um (xrst at 1.4 kohm, extracted netlist and schematic edited alike in a scratch
copy of 10f39ea; probe deck to 40.5 ns and the hs_startup bench):

| Window from (ns) | slow_cold, 4 um | slow_cold, 12 um | typical, 4 um | typical, 12 um |
|---|---|---|---|---|
| 14.5 | 404 / 346 | 341 / 278 | 318 / 286 | 266 / 194 |
| 24.5 | 394 / 338 | 337 / 274 | 310 / 281 | 269 / 205 |
| 32.5 | 386 / 333 | 335 / 270 | 306 / 276 | 271 / 212 |

The edges move by 40 to 75 ps, far more than st alone explains, since st is within 0.1 V of the
4 um run's from 24 ns on. What differs is x's DC level: at slow_cold x swings 2.29 to 4.21 V with
12 um and 2.66 to 4.57 V with 4 um at 30 ns (VMID 2.14 V, VDDH 4.5 V). xsup pushes x up for as long
as it conducts after the data has started, and the keeper takes x's level back down over many
periods. With 12 um the fall at typical now lengthens with time (194 to 212 ps), so neither run
shows the settled edges yet.

The trial breaks the power-up hold: x reaches only 61 % of the domain at the first edge at fast_hot
with a 10 ns ramp (hs_powerup_x, limit 80 %), because the latch releases halfway through a fast
ramp and xsup then lets go before the ramp ends. hs_startup fell to 1.6 ns at most. It is not
applied. What it shows is that the driver's fast-range edges depend on x's DC level by tens of
picoseconds, and that level is set by xsup's last nanoseconds and restored only by the keeper.

## Long runs

The same probe deck run to 200.5 ns, with xsap at 4 um (the drawn block) and at 12 um (the trial),
gives the rise / fall (ps) and duty error (%) of two periods from each time:

| From (ns) | typical, 4 um | typical, 12 um | slow_cold, 4 um | slow_cold, 12 um |
|---|---|---|---|---|
| 24.5 | 310 / 281, -0.9 | 269 / 205, 2.2 | 394 / 338, 0.5 | 337 / 274, 4.1 |
| 60.5 | 295 / 264, 0.1 | 276 / 229, 1.4 | 363 / 315, 2.2 | 329 / 261, 4.7 |
| 100.5 | 289 / 254, 0.6 | 282 / 239, 1.1 | 343 / 289, 3.6 | 325 / 252, 5.0 |
| 190.5 | 284 / 246, 0.8 | 283 / 244, 0.9 | 325 / 254, 5.0 | 321 / 243, 5.3 |

Both runs end at the same edges, so that is the periodic steady state, and x's levels end alike
(2.55 and 4.80 V at typical with 4 um, 2.54 and 4.78 V with 12 um). The drawn block gets there with
a time constant of some 50 ns at typical and more at slow_cold. Power over the same windows moves
by under 5 mW. In the steady state the fast-range rise and fall at typical are 284 and 246 ps,
inside the 300 ps limit, while the decks' window, 14 ns after the supplies settle, gives 310 and
281 ps. At slow_cold the rise settles near 320 ps and the duty error grows to about +5 %.

The rows keep their decks' windows, since a deck of 200 ns would take seven times as long. Their
figures are the driver's edges 14 ns after the supplies settle, and start-up is counted to the
first correct output edge, as the rows define it. The steady state is reached only through x's
keeper, so a design that put x at its settled level when the data starts, or restored it within
a few periods, would make the decks' figures the settled ones.

## Trial: a keeper four times as strong

The mean level of x relaxes through the keeper's conductance alone: x carries about 9.4 pF (xcb
and its own load), and xkfn and xkfp in triode give some 0.2 mS, so the time constant is near
50 ns, as the long runs show. Four times the keeper (xkfn 6 um, xkfp 12 um, and the keeper
inverter xkin 4 um, xkip 8 um so that xk still follows x) should bring it near 12 ns. Probe runs
of tran_fast to 61.3 ns on a scratch copy of 89785fe, the extracted netlist and the schematic
edited alike, gave (rise / fall in ps, power in mW over the same two periods):

| From (ns) | typical, keeper as drawn | typical, twice | typical, four times | slow_cold, as drawn | slow_cold, four times |
|---|---|---|---|---|---|
| 14.5 | 318 / 286, 367.7 | 317 / 284, 369.4 | 314 / 273, 371.4 | 404 / 346 | 400 / 330 |
| 20.5 | 313 / 282, 367.0 | 310 / 277, 369.1 | 300 / 257, 373.3 | 399 / 341 | 371 / 306 |
| 24.5 | 310 / 281, 367.0 | 306 / 272, 369.6 | 295 / 249, 374.6 | 394 / 338 | 357 / 292 |
| 40.5 | 302 / 272, 368.0 | 295 / 259, 371.4 | 287 / 235, 376.9 | 379 / 328 | 333 / 252 |
| 52.5 | 298 / 267, 368.6 | 290 / 251, 372.2 | 286 / 233, 377.3 | 369 / 320 | 327 / 239 |

With four times the keeper the typical edges are within 10 ps of their settled values by the
decks' window, and the slow_cold ones within about 30 ps. The duty error at slow_cold grows with
the settling, as in the long runs: +2.5 % at 24.5 ns and +4.6 % at 52.5 ns, against +0.5 % and
+1.9 % with the keeper as drawn. The cost is the keeper's share of xcb's loss on every edge,
7.6 mW more at typical at the window (eight slices), as the keeper speed note estimated.

The keeper's inner node xk is kicked further outside the domain by the wider devices' overlap
capacitance. In the high_shifter bench at VDDH 5.5 V it goes 0.13 V above VDDH and 0.12 V below
VMID at fast_hot (0.09 and 0.08 V before), and x itself 0.10 V above VDDH and 0.06 V below VMID
at slow_cold. The drawn block with the new keeper (layout script sizes changed, nothing else)
passes its configuration: DRC, LVS, extraction and hs, with hs_stress at most 3.15 V
(slow_cold, VDDH 5.5 V), on a scratch clone outside /work, so the lock was not compared there.

The trial was committed on a branch (keeper4, e208cd3, schematic and layout script) and run in a
clean-clone `.ci/run` of that branch (run CI-9, 2026-12-21; closing lines `SIGNOFF PASS
high_shifter`, `SIGNOFF OPEN ocostack` with 44 of 73 items, `SIGNOFF PASS output_stack`; `make
test took 1712 s`). Against CI-7 (the keeper as drawn):

| Row | CI-7 | CI-9, four times the keeper |
|---|---|---|
| fast_rise | 310 ps typical, 475 slow, 394 slow_cold | 295 ps typical, 458 slow, 360 slow_cold |
| fast_fall | 281 ps typical, 424 slow, 338 slow_cold | 249 ps typical, 392 slow, 294 slow_cold |
| econ_rise, econ_fall at slow | 978 / 796 ps | 939 / 736 ps |
| power at typical | 367.5 mW | 375.0 mW |
| mc_duty | -0.4 to +1.1 % | +1.4 to +3.0 % |
| stress, stress_mismatch | 3.28 V, 3.28 V | 3.28 V, 3.26 V |
| hs_no_overlap (limit at least 90 %) | 93.6 % typical, 9.6 % slow, 59 % slow_cold (hs bench alone on a scratch copy of 89785fe, the same circuit) | 62.5 % typical, 0.7 % slow, 2.1 % slow_cold |
| hs_gp_rise at slow | 160 ps | 170 ps |

The same 29 items stayed open, and hs_no_overlap, open before at slow and slow_cold, now fails at
typical too. The hs bench at typical (waveforms of sp, x, xk, pg, ng and gp around the 200 ps
pulse at 1242.4 ns, keeper as drawn against four times with an inverter of four times as well)
shows why: with the stronger keeper x rests at 2.54 V before the pulse instead of 2.65 V (VMID
2.50 V), so the coupled pulse takes it only to 4.40 V instead of 4.58 V, pg falls to 2.94 V
instead of 2.75 V, and gp peaks at 4.67 V instead of 5.00 V. The keeper as drawn leaves x's
resting level some 0.1 V into the domain, and a short pulse gains that margin; a keeper that
restores x fully removes it. Wider keeper inverters (8 and 16 um, or 4 and 8 um with half-size
MOS capacitors) left hs_no_overlap at 69 to 70 % at typical, so the fight while xk turns is not
the cause.

Whether the keeper as drawn loses the same margin once x has settled was probed with the hs
bench's data replaced by 100 periods at 500 MHz, 2 ns high and then a 200 ps low pulse (scratch
copy of 788274c, typical and slow_cold; gp's peak during the pulse, not the row's window). At
typical x rests at 2.63 V before the pulse (2.58 V at the end of the stream) and gp reaches its
full swing, so the margin holds there. At slow_cold x rests at 2.29 V, 0.11 V above VMID
(2.18 V), and gp peaks at 41 % of its swing; the bench's own pattern gives 59 % there by the
row's measure, so the overlap after a short pulse at slow_cold also depends on the data before
it, and not through x's resting level alone.

The trial is not applied: it would trade the overlap row, which guards the stack against both
halves conducting on a short pulse, for 15 ps of rise at typical, while fast_rise stays open at
slow. A larger share of sp's swing on x (more xcb against x's own load) would raise x's short-pulse
peak and its settled levels together, and is the change to study next.
