Ocostack function, pulse-width and phase-modulated stream in the fast range
.param vmid_pct=0 vdd_delay=0 ramp=20n run=1 run_at=1 fast_at=1 fast=1 cload=4p
.include $ROOT/benches/include/driver.inc

* STIMULUS
* supplies up in 20 ns, then pulses of 30 to 70 % of a 2 ns period with phase steps of -0.7 to
* +0.2 ns
vin in_src 0 pwl(
+ 0 0 1n 0 1.05n {vdd} 2n {vdd}
+ 2.05n 0 3n 0 3.05n {vdd} 4n {vdd}
+ 4.05n 0 5n 0 5.05n {vdd} 5.6n {vdd}
+ 5.65n 0 7n 0 7.05n {vdd} 8.4n {vdd}
+ 8.45n 0 9.2n 0 9.25n {vdd} 10.2n {vdd}
+ 10.25n 0 11.2n 0 11.25n {vdd} 12n {vdd}
+ 12.05n 0 12.9n 0 12.95n {vdd} 14.1n {vdd}
+ 14.15n 0 15n 0 15.05n {vdd} 15.6n {vdd}
+ 15.65n 0 16.3n 0 16.35n {vdd} 17.7n {vdd}
+ 17.75n 0 18.4n 0 18.45n {vdd} 19n {vdd}
+ 19.05n 0 20n 0 20.05n {vdd} 21n {vdd}
+ 21.05n 0) td=30n
rin in_src in 50

.tran 5p 54n 0 20p uic
.save v(in) v(load) v(vdd) v(vddh)
.control
set num_threads=1
run
write tran.raw
.endc
.end
