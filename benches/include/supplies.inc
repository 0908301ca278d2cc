* supplies, control sources, pad, bond wire and load around the whole driver, on the nodes of its
* ports: in, run, fast, out, vdd, vmid and vddh. driver.inc places the driver as one instance,
* the power deck as its opened top level.
* SUPPLIES
* All three rise from 0 over ramp, VDD after a further vdd_delay. Every bench starts from zero
* (uic), because the latches and keepers have no defined operating point and the full circuit's
* operating point does not converge with VMID behind 1 ohm.
vvdd vdd 0 pwl(0 0 {vdd_delay+1p} 0 {vdd_delay+ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvmid vmid_src 0 pwl(0 0 {ramp} {vddh/2*(1+vmid_pct/100)})
rvmid vmid_src vmid 1

* CONTROLS
* run and fast come through 1 kohm, as from the segment_control flops. Each starts at its
* parameter and flips once at run_at or fast_at, which a bench places while IN is low.
vrun run_src 0 pwl(0 {vdd*run} {run_at} {vdd*run} {run_at+50p} {vdd*(1-run)})
rrun run_src run 1k
vfast fast_src 0 pwl(0 {vdd*fast} {fast_at} {vdd*fast} {fast_at+50p} {vdd*(1-fast)})
rfast fast_src fast 1k

* LOAD
* pad, 1 nH with Q = 20 at 500 MHz, GaN gate
cpad out 0 80f
lbond out bond 1n
rbond bond load 0.157
cload load 0 {cload}
