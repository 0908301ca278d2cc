Ocostack power-up with VDD last, device stress
.param vmid_pct=0 vdd_delay=2u ramp=1u in_start=0 run=0 run_at=1 fast=0 fast_at=1 cload=4p

* IN follows VDD, as from a logic gate on the same supply
vin in_src 0 pwl(0 0 {vdd_delay+1p} 0 {vdd_delay+ramp} {vdd*in_start})
rin in_src in 50
.include $ROOT/benches/include/driver.inc

* The default reltol of 1e-3 stops with "timestep too small" in the microsecond supply ramps, so
* this deck keeps the first build's 1e-4.
.option reltol=1e-4
.save nointernals
.tran 1n 4u 0 20n uic
.control
set num_threads=1
listing e > listing.txt
run
write tran.raw
.endc
.end
