Ocostack power-up and hold in both ranges
.param vmid_pct=0 vdd_delay=0 ramp=1u in_start=0 run=0 run_at=11.2u fast=0 fast_at=31.6u cload=4p
.include $ROOT/benches/include/driver.inc

* STIMULUS
* IN sits at in_start through the ramp and 10 us after it. Once run is up, a burst at 250 MHz
* ends high, then one ends low, each followed by 10 us of hold. The range then rises while
* IN is low and the same follows at 500 MHz.
vin in_src 0 pwl(0 {vdd*in_start} 11u {vdd*in_start} 11.05u 0
+ 11.5u 0 11.50005u {vdd} 11.502u {vdd} 11.50205u 0 11.504u 0 11.50405u {vdd} 11.508u {vdd} 11.50805u {vdd}
+ 21.508u {vdd} 21.50805u 0 21.512u 0 21.51205u {vdd} 21.514u {vdd} 21.51405u 0
+ 21.516u 0 21.51605u {vdd} 21.518u {vdd} 21.51805u 0
+ 31.7u 0 31.70005u {vdd} 31.701u {vdd} 31.70105u 0 31.702u 0 31.70205u {vdd}
+ 41.704u {vdd} 41.70405u 0 41.705u 0 41.70505u {vdd} 41.706u {vdd} 41.70605u 0
+ 41.707u 0 41.70705u {vdd} 41.708u {vdd} 41.70805u 0)
rin in_src in 50

* A 50 ns largest step lets the quiet spans go by quickly, and the source breakpoints
* bring the step back down at every edge.
* The default reltol of 1e-3 stops with "timestep too small" during the 1 us supply ramp at fast
* and slow_cold, so the ramp runs at 1e-4 and the run goes on at 1e-3 from 0.1 us after the
* ramp, once the supplies have settled. At fast with IN low the figures stay within 0.001 % of
* VDDH of a run at 1e-4 throughout, with 2.2 times fewer time points.
.option reltol=1e-4
.csparam tolerance_at={ramp + 0.1u}
.tran 50p 51.72u 0 50n uic
.save v(in) v(load) v(vddh) i(vvddh)
+ v(xdut.gn0) v(xdut.gn1) v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5) v(xdut.gn6) v(xdut.gn7)
+ v(xdut.gp0) v(xdut.gp1) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4) v(xdut.gp5) v(xdut.gp6) v(xdut.gp7)
.control
set num_threads=1
stop when time > $&tolerance_at
run
delete all
option reltol=1e-3
resume
write tran.raw
.endc
* KLU gives the same figures to four digits in 12 % less time here
* (note "Top-level decks: simulation time")
.option klu
.end
