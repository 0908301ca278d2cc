Ocostack function, pulse-width and phase-modulated stream in the fast range
.param vmid_pct=0 vdd_delay=0 ramp=10n run=1 run_at=1 fast_at=1 fast=1 cload=4p
.include $ROOT/benches/include/driver.inc

* STIMULUS
* Seven 50 % pulses at 500 MHz from 0.5 ns after the ramp let the driver start and show that it has.
* From 24.5 ns the stream follows, with pulses of 30 to 70 % of a 2 ns period and phase steps of
* -0.7 to +0.2 ns.
vin in_src 0 pwl(
+ 0n 0 10.5n 0 10.55n {vdd} 11.5n {vdd} 11.55n 0 12.5n 0 12.55n {vdd} 13.5n {vdd}
+ 13.55n 0 14.5n 0 14.55n {vdd} 15.5n {vdd} 15.55n 0 16.5n 0 16.55n {vdd} 17.5n {vdd}
+ 17.55n 0 18.5n 0 18.55n {vdd} 19.5n {vdd} 19.55n 0 20.5n 0 20.55n {vdd} 21.5n {vdd}
+ 21.55n 0 22.5n 0 22.55n {vdd} 23.5n {vdd} 23.55n 0 25.5n 0 25.55n {vdd} 26.5n {vdd}
+ 26.55n 0 27.5n 0 27.55n {vdd} 28.5n {vdd} 28.55n 0 29.5n 0 29.55n {vdd} 30.1n {vdd}
+ 30.15n 0 31.5n 0 31.55n {vdd} 32.9n {vdd} 32.95n 0 33.7n 0 33.75n {vdd} 34.7n {vdd}
+ 34.75n 0 35.7n 0 35.75n {vdd} 36.5n {vdd} 36.55n 0 37.4n 0 37.45n {vdd} 38.6n {vdd}
+ 38.65n 0 39.5n 0 39.55n {vdd} 40.1n {vdd} 40.15n 0 40.8n 0 40.85n {vdd} 42.2n {vdd}
+ 42.25n 0 42.9n 0 42.95n {vdd} 43.5n {vdd} 43.55n 0 44.5n 0 44.55n {vdd} 45.5n {vdd}
+ 45.55n 0)
rin in_src in 50

.tran 5p 49n 0 20p uic
.save v(in) v(load) v(vdd) v(vddh)
.control
set num_threads=1
run
write tran.raw
.endc
* KLU gives the same figures in 17 % less time here (note "Top-level decks: simulation time")
.option klu
.end
