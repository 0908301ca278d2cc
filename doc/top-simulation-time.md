# Top-level decks: simulation time

- **Seen:** with the switching sequence in place and the stack extracted, tran_fast took 4.5 to
  4.8 minutes a run and stress 8 to 11, so the 50 mismatch samples alone came to about four
  CPU-hours.
- **Cause:** the drivers now hold RC nodes and sharp gate steps that keep the time step short,
  at the reltol of 1e-4 that the first build chose against "timestep too small" stops.
- **Fix:** the models configuration runs at reltol 1e-3, which took tran_fast at typical from
  4 min 48 s to 1 min 36 s. The figures moved by under 1 %: rise 377 against 375 ps, fall 252
  against 250 ps, power 315.6 against 314.2 mW (tran_fast at typical on the extracted stack,
  before the sp driver was doubled). The analog configuration of the stack keeps 1e-4, since its
  bench is short. The planted faults and the mismatch runs share the models configuration's
  setting.
- **Also met:** at 1e-3 the decks with microsecond supply ramps (hold, power-up and the level
  shifter's bench) stopped with "timestep too small" on VMID at fast and slow_cold, in the
  clean-clone run of 219f7cc. Those three decks set reltol back to 1e-4 themselves; hold at fast
  then runs through in about 9 minutes of one core.
