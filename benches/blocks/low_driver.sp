low_driver block bench, one slice's low side into its segment's loads
.param vmid_pct=0 freq=500e6 en_level=1

* SUPPLIES
vvmid vmid_src 0 dc {vddh/2*(1+vmid_pct/100)}
rvmid vmid_src vmid 1
vvddh vddh 0 dc {vddh}

* STIMULUS
* q and qb come from a buffered pair, as out of the level shifter
vin in_src 0 pulse(0 {vddh/2*(1+vmid_pct/100)} 0.2n 60p 60p {0.5/freq-60p} {1/freq})
rin in_src in 50
xin1n qb in 0 0 sg13_hv_nmos w=4u l=0.45u
xin1p qb in vmid vmid sg13_hv_pmos w=8u l=0.4u
xin2n q qb 0 0 sg13_hv_nmos w=4u l=0.45u
xin2p q qb vmid vmid sg13_hv_pmos w=8u l=0.4u
ven en 0 dc {en_level*vddh/2*(1+vmid_pct/100)}

xdut q en gn sp ucx dcx vmid 0 low_driver
xcl ucx dcx pg cn st cx cy vmid vddh 0 clamp_lines

* LOADS
* one segment's mn1, the high-side shifter with one mp1 on gp, and half of the eight x clamps, with
* wire estimates
xmn1 0 gn 0 0 sg13_hv_nmos w=80u l=0.45u ng=16
xhigh sp gp pg cn st vmid vddh 0 high_shifter
xgpload vddh gp vddh vddh sg13_hv_pmos w=260u l=0.4u ng=52
xwgp gp 0 cparasitic c=20f
xwcy cy 0 cparasitic c=1.2p
xclamp x cx vmid vmid sg13_hv_pmos w=640u l=0.4u ng=128
vx x 0 dc 1
xwgn gn 0 cparasitic c=20f
xwcx cx 0 cparasitic c=30f

* The shifter's keeper is bistable and an operating point may settle it either way. Start it
* high, the state that power-up gives with sp at VMID.
.ic v(xhigh.x)={vddh}

.tran 2p 7.5n
.save v(q) v(gn) v(sp) v(cx) v(gp) v(cy) v(vmid) v(vddh) v(xdut.sb) v(xdut.sd) v(xdut.ub) v(xdut.nu) v(xdut.nd)
.control
set num_threads=1
run
write tran.raw
let half = v(vmid)[0]/2
let hh = (v(vddh)[0] + v(vmid)[0])/2
let low10 = 0.1*v(vmid)[0]
let low30 = 0.3*v(vmid)[0]
let high90 = 0.9*v(vmid)[0]
meas tran q_rise_t when v(q)=$&half rise=1 from=4.2n
meas tran q_fall_t when v(q)=$&half fall=1 from=4.2n
meas tran sp_fall_t when v(sp)=$&half fall=1 from=$&q_rise_t
meas tran sp_rise_t when v(sp)=$&half rise=1 from=$&q_fall_t
meas tran gn_fall_t when v(gn)=$&half fall=1 from=$&q_rise_t
meas tran cx_fall_t when v(cx)=$&half fall=1 from=$&q_rise_t
meas tran gp_fall_t when v(gp)=$&hh fall=1 from=$&q_rise_t
meas tran gn_rise_t when v(gn)=$&half rise=1 from=$&q_fall_t
meas tran cx_rise_t when v(cx)=$&half rise=1 from=$&q_fall_t
meas tran gp_rise_t when v(gp)=$&hh rise=1 from=$&q_fall_t
meas tran gn_10_t when v(gn)=$&low10 rise=1 from=$&q_fall_t
meas tran gn_ramp trig v(gn) val=$&low30 rise=1 from=$&q_fall_t targ v(gn) val=$&high90 rise=1 from=$&q_fall_t
meas tran gn_tf trig v(gn) val=$&high90 fall=1 from=$&q_rise_t targ v(gn) val=$&low10 fall=1 from=$&q_rise_t
let gn_on_ps = (gn_rise_t - sp_rise_t)*1e12
let gn_off_ps = (gn_fall_t - sp_fall_t)*1e12
let gp_off_ps = (gp_rise_t - sp_rise_t)*1e12
let gp_on_ps = (gp_fall_t - sp_fall_t)*1e12
let sp_rise_ps = (sp_rise_t - q_fall_t)*1e12
let sp_fall_ps = (sp_fall_t - q_rise_t)*1e12
let dead_fall_ps = (gn_rise_t - gp_rise_t)*1e12
let dead_rise_ps = (gp_fall_t - gn_fall_t)*1e12
let cx_lead_ps = (gn_fall_t - cx_fall_t)*1e12
let cx_release = (cx_rise_t - gn_10_t)/(gn_rise_t - gn_10_t)
let gn_ramp_ps = gn_ramp*1e12
let gn_fall_ps = gn_tf*1e12
echo "gn_on_ps = $&gn_on_ps"
echo "gn_off_ps = $&gn_off_ps"
echo "gp_off_ps = $&gp_off_ps"
echo "gp_on_ps = $&gp_on_ps"
echo "sp_rise_ps = $&sp_rise_ps"
echo "sp_fall_ps = $&sp_fall_ps"
echo "dead_fall_ps = $&dead_fall_ps"
echo "dead_rise_ps = $&dead_rise_ps"
echo "cx_lead_ps = $&cx_lead_ps"
echo "cx_release = $&cx_release"
echo "gn_ramp_ps = $&gn_ramp_ps"
echo "gn_fall_ps = $&gn_fall_ps"
.endc
.end
