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

## Cutting the clean-clone run

The clean-clone run of 219f7cc spent about 400 CPU-minutes in the models configuration. By bench:
tran_fast 175 (55 runs, 50 of them mismatch samples), slice 60, stress 40, hold about 85 at
reltol 1e-4, func 25, stress_mc 24, tran_750 15, tran_econ 11, the rest under 10 each. ngspice
spends three quarters of a run loading the devices' models (`rusage all` on a hold run), so the
time follows the number of time points and iterations, and little else.

| Change | Deck | Time points | Figures |
|---|---|---|---|
| largest step 5 ps to 20 ps | slice, typical, 50 % duty | 6753 to 2144 | dead times within 0.4 ps, ramps within 0.3 ps, rise 309.2 to 311.9 ps, stress 3.197 to 3.188 V |
| largest step 20 ps to 50 ps | tran_fast, typical, schematic | 2219 to 1894 | rise 332.8 to 334.3 ps, fall 290.4 to 291.2 ps, swing 98.91 to 98.77 %, power 364.7 to 364.4 mW |
| reltol 1e-3 after the supply ramp, largest step 20 ns to 50 ns | hold, fast, IN low, schematic | 9192 to 4076 | start-up 0.0028 to 0.0026 %, hold 5.5e-5 to 1.8e-5 %, overlap 21 to 22 uV |

The slice bench was bound by its largest step everywhere (200 points a nanosecond, quiet or not).
The hold deck changes its tolerance with ngspice's `stop when`, `delete all`, `option` and `resume`,
and the run at slow_cold with IN high goes through as well (start-up 0.0034 %, hold 0.0008 %). The
hold figures before the change come from a run of an earlier netlist (the low driver's turn-off
enable was halved since), so they show the size of the change, not a controlled comparison.

The 50 mismatch samples of tran_fast remain the largest item, at about 150 CPU-minutes, and keep the
whole run above the 30 minutes that the plan aims at. Each sample must pass the supply ramp and the
driver's start-up before its window, and every one of the eight slices is simulated.

## Run time of the clean-clone run of 3d7e8ba (CI-6)

Each run's time from its deck's start to its log's end, with eight runs sharing the eight cores,
summed by bench (models configuration, 22 440 s in all, 2 838 s of wall time):

| Bench | Runs | CPU s | Longest run (s) |
|---|---|---|---|
| tran_fast | 55 | 9 876 | 219 |
| hold | 10 | 2 902 | 311 |
| stress | 10 | 1 953 | 201 |
| stress_mc | 12 | 1 746 | 150 |
| func | 5 | 1 719 | 407 |
| slice | 35 | 1 194 | 42 |
| tran_750 | 5 | 917 | 217 |
| tran_econ | 5 | 808 | 189 |
| powerup | 10 | 539 | 61 |
| the other nine | 115 | 766 | 36 |

make test took 3 103 s. To reach 30 minutes the models configuration would have to fall to
about 11 000 CPU seconds, half of what it takes, with every locked row and its corners kept.

Tried on tran_fast without a change to the product (block schematics and the drawn blocks'
extractions of 3d7e8ba, `signoff sim signoff/ocostack.toml tran_fast --samples 0` on scratch
copies whose configuration differs in its options alone). The first two rows ran side by side at
typical; the trtol and abstol rows ran at typical and slow_cold with KLU, eight runs sharing the
eight cores, and their CPU is against the KLU row of that batch:

| Change | Time points at typical | CPU | Figures at typical |
|---|---|---|---|
| none (Sparse 1.3, trtol 7) | 1908 | 162 s | rise 329.68 ps, fall 296.07 ps, swing 98.957 % |
| KLU solver | 1908 | 133 s | the same to every printed digit |
| KLU, trtol 10 | 1643 | 0.88 of KLU's | rise 330.90 ps, fall 297.11 ps, swing 98.794 % |
| KLU, trtol 14 and chgtol 1e-13 | 975 | 0.52 of KLU's | rise 340.97 ps, fall 300.88 ps, swing 97.618 % |
| KLU, abstol 1e-10 | 1912 | 1.00 of KLU's | rise 329.78 ps, fall 296.11 ps |

KLU does not help everywhere: the hs bench on the joined extraction of the high-side shifter took
277 s at typical with KLU, in a whole configuration run sharing the cores, against 43 s without
it alone, and its ten runs went from 39 s of wall time to over five minutes. At typical, side by
side with a whole configuration run, tran_econ took 175 s with KLU against 214 s (1891 time points
and the same figures either way) and tran_750 215 s against 209 s. So KLU is set in the two decks
where it was measured to help, tran_fast and tran_econ, and not for the configuration.
trtol trades accuracy for time and is not taken. A shorter window would be the largest cut (the
driver switches from 10.5 ns to the end of the deck, about 95 time points a nanosecond), but the
edges are still settling when the window starts (high-side settling note), so the decks keep it.

## KLU in the other whole-driver decks

The four other decks with the whole driver were run at slow_cold with and without `.option klu`
on two scratch clones of 788274c side by side (`signoff sim signoff/ocostack.toml BENCH --corner
slow_cold --samples 0`, four benches to a clone, eight runs sharing the eight cores; wall time of
each bench's command):

| Bench | Runs | Sparse 1.3 | KLU | Figures |
|---|---|---|---|---|
| func | 1 | 281 s | 235 s | the same |
| hold | 2 | 418 s | 367 s | startup, no_overlap the same; hold 0.00182134 against 0.00182128 %, iq_vddh 91.1558 against 91.1556 uA |
| stress | 2 | 380 s | 330 s | the same (3.2091 and 3.2481 V, peak at 42.817 ns) |
| stress_mc | 1 | 128 s | 117 s | the same |

The four decks now set KLU too. Over a clean-clone run's counts of these benches (CI-10: 10 hold,
10 stress, 12 stress_mc and 5 func runs, 119 CPU-minutes) that is about 15 CPU-minutes, some two
minutes of wall time on eight cores.
