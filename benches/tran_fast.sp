Ocostack fast range, 500 MHz into 4 pF
.param vmid_pct=0 vdd_delay=0 ramp=10n run=1 run_at=1 fast_at=1 fast=1 freq=500e6 cload=4p settle=24.5n
.include $ROOT/benches/include/periodic.inc
* KLU gives the same figures in 18 % less time here (note "Top-level decks: simulation time")
.option klu
.end
