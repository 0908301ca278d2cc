Ocostack device stress at 20, 50 and 80 % duty in both ranges
.param vmid_pct=0 vdd_delay=0 ramp=10n run=1 run_at=1 fast=1 fast_at=33.6n cload=4p
.include $ROOT/benches/include/driver.inc

* STIMULUS
* The supplies come up in 10 ns and the pulses start 11 ns later, past the start-up bound. Two
* periods at each duty in the fast range at 500 MHz, then the range drops while IN is low and one
* period at each duty follows at 250 MHz. The load stays at 4 pF, the heavier ringing.
vin in_src 0 pwl(
+ 0 0 0.2n 0 0.25n {vdd} 0.6n {vdd} 0.65n 0
+ 2.2n 0 2.25n {vdd} 2.6n {vdd} 2.65n 0
+ 4.2n 0 4.25n {vdd} 5.2n {vdd} 5.25n 0
+ 6.2n 0 6.25n {vdd} 7.2n {vdd} 7.25n 0
+ 8.2n 0 8.25n {vdd} 9.8n {vdd} 9.85n 0
+ 10.2n 0 10.25n {vdd} 11.8n {vdd} 11.85n 0
+ 14.2n 0 14.25n {vdd} 15n {vdd} 15.05n 0
+ 18.2n 0 18.25n {vdd} 20.2n {vdd} 20.25n 0
+ 22.2n 0 22.25n {vdd} 25.4n {vdd} 25.45n 0) td=21n
rin in_src in 50

* Only circuit nodes are kept, not the models' internal ones, which are over nine tenths of the
* vectors and are not needed by the device scan.
.save nointernals
.tran 5p 48n 0 20p uic
.control
set num_threads=1
listing e > listing.txt
run
write tran.raw
.endc
* KLU gives the same figures in 13 % less time here (note "Top-level decks: simulation time")
.option klu
.end
