* supplies up in 20 ns, then a 50 ohm source with 50 ps edges and 50 % duty at the 50 % points,
* 2 settling and 2 measured periods
.include $ROOT/benches/include/driver.inc
vin in_src 0 pulse(0 {vdd} {start} 50p 50p {0.5/freq-50p} {1/freq})
rin in_src in 50

.tran 5p {start + 4/freq + 0.8n} 0 20p uic
.save v(in) v(load) v(vdd) v(vddh) v(vmid_src) i(vvdd) i(vvddh) i(vvmid)
.control
set num_threads=1
run
write tran.raw
.endc
