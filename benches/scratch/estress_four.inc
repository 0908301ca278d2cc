.subckt ocostack_four in run fast out vdd vmid vddh vss
xbuffer in run fast a ab f fb vdd vss input_buffer
xenable f fb en enb vmid vss level_shifter
xens en ens vmid vss enable_buffer

* SLICES
* Slices 0 and 1 always run and drive the clamp lines, each through its own clamp_lines, so a
* parked segment's clamps still follow the data. The others carry only the gate load of those
* drivers, so that every slice switches at the same time.
xs0 a ab vmid gn0 gp0 ucx0 dcx0 pg0 cn0 st0 vmid vddh vss slice
xs1 a ab vmid gn1 gp1 ucx1 dcx1 pg1 cn1 st1 vmid vddh vss slice
xs2 a ab vmid gn2 gp2 ucx2 dcx2 pg2 cn2 st2 vmid vddh vss slice
xs3 a ab vmid gn3 gp3 ucx3 dcx3 pg3 cn3 st3 vmid vddh vss slice
xs4 a ab ens gn4 gp4 ucx4 dcx4 pg4 cn4 st4 vmid vddh vss slice
xs5 a ab ens gn5 gp5 ucx5 dcx5 pg5 cn5 st5 vmid vddh vss slice
xs6 a ab ens gn6 gp6 ucx6 dcx6 pg6 cn6 st6 vmid vddh vss slice
xs7 a ab ens gn7 gp7 ucx7 dcx7 pg7 cn7 st7 vmid vddh vss slice
xc0 ucx0 dcx0 pg0 cn0 st0 cx cy vmid vddh vss clamp_lines
xc1 ucx1 dcx1 pg1 cn1 st1 cx cy vmid vddh vss clamp_lines
xl2 pg2 cn2 vmid vddh vss clamp_load
xl3 pg3 cn3 vmid vddh vss clamp_load
xl4 pg4 cn4 vmid vddh vss clamp_load
xl5 pg5 cn5 vmid vddh vss clamp_load
xl6 pg6 cn6 vmid vddh vss clamp_load
xl7 pg7 cn7 vmid vddh vss clamp_load

* STACK AND BIAS
xbias vddh vbn vbp vss cascode_bias
xstack gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 cx cy vbn vbp out vmid vddh vss output_stack

* DECOUPLING
* about 190 pF on each half of the supply, for 0.1 V of VMID ripple at 500 MHz
xdmid vmid vss cap_cmim w=30u l=30u m=141
xdhigh vddh vmid cap_cmim w=30u l=30u m=141
xdvdd vdd vss cap_cmim w=30u l=30u m=15

* WIRE LOADS
* distribution across the eight slices and the stack's gate lines
xwa a vss cparasitic c=50f
xwab ab vss cparasitic c=50f
xwen ens vss cparasitic c=40f
xwcx cx vss cparasitic c=60f
xwcy cy vss cparasitic c=60f
xwgn0 gn0 vss cparasitic c=20f
xwgn1 gn1 vss cparasitic c=20f
xwgn2 gn2 vss cparasitic c=20f
xwgn3 gn3 vss cparasitic c=20f
xwgn4 gn4 vss cparasitic c=20f
xwgn5 gn5 vss cparasitic c=20f
xwgn6 gn6 vss cparasitic c=20f
xwgn7 gn7 vss cparasitic c=20f
xwgp0 gp0 vss cparasitic c=20f
xwgp1 gp1 vss cparasitic c=20f
xwgp2 gp2 vss cparasitic c=20f
xwgp3 gp3 vss cparasitic c=20f
xwgp4 gp4 vss cparasitic c=20f
xwgp5 gp5 vss cparasitic c=20f
xwgp6 gp6 vss cparasitic c=20f
xwgp7 gp7 vss cparasitic c=20f
xwout out vss cparasitic c=30f
.ends ocostack_four

* shared testbench around the whole driver: supplies, source, pad, bond wire and load
.include $ROOT/cells/slice.sp
.include $ROOT/cells/ocostack.sp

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

* DUT
xdut in run fast out vdd vmid vddh 0 ocostack_four

* LOAD
* pad, 1 nH with Q = 20 at 500 MHz, GaN gate
cpad out 0 80f
lbond out bond 1n
rbond bond load 0.157
cload load 0 {cload}
