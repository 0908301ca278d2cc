# High-side shifter: bounded start-up

- **Seen:** with the top level's 20 ns supply ramp at slow, the start-up latch released 30 to
  50 ns into the run, and the decks measured a dead high side.
- **Cause:** xsup (16 um) gives a few hundred uA at slow while the domain is under 2 V, and a
  20 ns ramp drags x down with about 1 mA through xcb, so x was still low at the end of the ramp
  and took tens of ns to come up. The latch itself was set by a ratio of devices under 1 um2.
- **Fix:** the latch sa/sd now powers up through two 54 fF cap_cmim and has 2 um2 or more in every
  device. xsup is 200 um, and its gate st follows the latch through about 10 ns, so it keeps
  pulling x up to the end of a fast ramp. The start-up signal se cuts pg's pull-up, which keeps
  the switch, the clamp driver and pg itself low until release. hs_startup gives 1.4 to 2.3 ns
  after the supplies settle, at every corner, for ramps of 10 ns and 1 us, and at most 4.2 ns
  over 20 mismatch samples at slow, slow_cold and fast_hot.
- **Still open:** after a 10 ns ramp at slow, xsup lets go about 6 ns after the supplies settle,
  and the delays take some 20 ns more to settle (design note). A buffer between st and xsup
  with a smaller xcst met settled delays at every corner but slow in a scratch copy of the
  bench, and a release gated by a tap of the domain did not release at all at three corners.
- **Failures on the way** (parametrised copy of the start-up bench):
  1. Holding ng and cn low with NMOS against the RC from pg: below 1 V of domain those NMOS do
     not conduct, the 300 um switch pulled gp to VMID and mp1 saw 0.9 V in a 1 us ramp.
  2. A PMOS between pg and the RC resistors, gated by the latch: its source is pg, so it only
     conducts once pg is a threshold above VMID, and D_on - D_off grew to 199 to 343 ps.
  3. The latch node sd driving the gating devices directly (0.2 pF of gates): the latch powered
     up halfway, sa and sd both near mid-domain, in a 10 ns ramp at slow. se now buffers it.
  4. A transmission gate in place of 2: no threshold, but its 400 um of gates on the latch slowed
     the release to 11.9 ns at slow.
- **Late release at slow, 10 ns ramp:** the whole driver's start-up at slow was 11.1 ns against
  10 ns (tran_fast). There the latch releases only at the end of the ramp, and st then followed
  through 10 kohm and about 1 pF, so xsup held x near VDDH for some 10 ns more. The first falling
  edges of sp took x only to 3.0 to 3.3 V, and gp switched partly until x came free. xrst is now
  5 kohm: start-up at slow falls to 3.06 ns, and the edges there move from 523 / 472 ps to
  482 / 447 ps, because x has settled by the window (`signoff sim signoff/ocostack.toml tran_fast
  --corner slow --samples 0`, scratch copy with the enable buffer). At typical start-up is
  2.17 ns and the edges 314 / 299 ps against 319 / 305 ps. hs_startup at every corner gives
  1.36 to 2.21 ns, 1.38 to 3.73 ns over its mismatch samples, and x at the first edge 93 % or more
  of the domain. hs_powerup stays at 0.564 V at slow_cold, as before.
- **Later:** xrst went on to 1.4 kohm, the shortest rhigh, because st still held xsup partly on
  for some 20 ns after release and the edges were still settling in the measured window
  (high-side settling note). Start-up at slow is now 4.9 ns and hs_startup 3.7 ns at most.
