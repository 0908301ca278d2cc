* supplies up in ramp, then a 50 ohm source with 50 ps edges and 50 % duty at the 50 % points from
* 0.5 ns after the ramp, and 2 measured periods from settle, which lies past the 10 ns start-up bound
.include $ROOT/benches/include/driver.inc
vin in_src 0 pulse(0 {vdd} {ramp + 0.5n} 50p 50p {0.5/freq-50p} {1/freq})
rin in_src in 50

* A 50 ps largest step moves rise, fall and power by under 0.5 % against 20 ps at typical and
* takes 15 % fewer time points.
.tran 5p {settle + 2/freq + 0.8n} 0 50p uic
.save v(in) v(load) v(vdd) v(vddh) v(vmid_src) i(vvdd) i(vvddh) i(vvmid)
.control
set num_threads=1
run
write tran.raw
.endc
