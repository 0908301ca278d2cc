Ocostack device stress over mismatch, 20 and 80 % pulses in the fast range
.param vmid_pct=0 vdd_delay=0 ramp=10n run=1 run_at=1 fast=1 fast_at=1 cload=4p
.include $ROOT/benches/include/driver.inc

* STIMULUS
* Two periods at 20 % and two at 80 % duty at 500 MHz, from 11 ns after the ramp, past the start-up
* bound. Slice-to-slice skew shows only with all eight slices and the clamp lines loaded as in the
* driver, so this runs on the whole driver.
vin in_src 0 pwl(
+ 0 0 0.2n 0 0.25n {vdd} 0.6n {vdd} 0.65n 0
+ 2.2n 0 2.25n {vdd} 2.6n {vdd} 2.65n 0
+ 4.2n 0 4.25n {vdd} 5.8n {vdd} 5.85n 0
+ 6.2n 0 6.25n {vdd} 7.8n {vdd} 7.85n 0) td=21n
rin in_src in 50

.save nointernals
.tran 5p 33n 0 20p uic
.control
set num_threads=1
listing e > listing.txt
run
write tran.raw
.endc
* KLU gives the same figures in 8 % less time here (note "Top-level decks: simulation time")
.option klu
.end
