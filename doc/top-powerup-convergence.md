# VDD-last power-up deck: no convergence

- **Seen:** the power-up deck (VMID and VDDH ramp over 1 us with VDD still off, VDD 1 us later)
  stops with "timestep too small" at 0.55 to 0.59 us at 7 of its 10 settings in the clean-clone
  run of 219f7cc, and at slow_cold, VDDH 5.5 V, VMID -3 % with reltol 1e-4 as well. The first
  build's deck ran through.
- **Read so far:** the stop comes as VDDH - VMID passes about 1.5 V, where the high-side start-up
  latches release. The nodes moving fastest then are ng, xk and cn of slices 2 to 7, at about
  0.1 V/ns, which is not fast. The hold deck, whose VDD ramps with the other supplies, runs through
  the same release.
- **Tried, none moved the stop:** reltol 1e-4, abstol 1e-10 with vntol 10 uV, gmin 1e-11, rshunt
  1 Tohm, a 2 ns maximum step, trapezoidal integration, maxord 2, more iterations per point, a
  100 fF pad on IN, and a buffer between the enable level shifter and the six slices' enable gates.
- **Status:** not yet analysed. The row powerup_stress is listed until it is.
