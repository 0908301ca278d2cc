input_buffer block bench, into the nine level shifters that it drives
.param vmid_pct=0 freq=500e6

* SUPPLIES
vvdd vdd 0 dc {vdd}
vvmid vmid_src 0 dc {vddh/2*(1+vmid_pct/100)}
rvmid vmid_src vmid 1

* STIMULUS
vin in_src 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/freq-50p} {1/freq})
rin in_src in 50
vrun run 0 dc {vdd}
vfast fast 0 dc {vdd}

xdut in run fast a ab f fb vdd 0 input_buffer

* LOADS
* the eight slice shifters on a and ab, the enable shifter on f and fb
xls0 a ab q0 qb0 vmid 0 level_shifter
xls1 a ab q1 qb1 vmid 0 level_shifter
xls2 a ab q2 qb2 vmid 0 level_shifter
xls3 a ab q3 qb3 vmid 0 level_shifter
xls4 a ab q4 qb4 vmid 0 level_shifter
xls5 a ab q5 qb5 vmid 0 level_shifter
xls6 a ab q6 qb6 vmid 0 level_shifter
xls7 a ab q7 qb7 vmid 0 level_shifter
xlsf f fb en enb vmid 0 level_shifter
xwa a 0 cparasitic c=50f
xwab ab 0 cparasitic c=50f

.tran 2p 4.2n
.save v(in) v(a) v(ab) v(vdd)
.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran in_rise_t when v(in)=$&half rise=2
meas tran in_fall_t when v(in)=$&half fall=2
meas tran a_rise_t when v(a)=$&half rise=2
meas tran a_fall_t when v(a)=$&half fall=2
meas tran ab_rise_t when v(ab)=$&half rise=2
meas tran ab_fall_t when v(ab)=$&half fall=2
let tpd_rise_ps = (a_rise_t - in_rise_t)*1e12
let tpd_fall_ps = (a_fall_t - in_fall_t)*1e12
let skew_rise_ps = (ab_fall_t - a_rise_t)*1e12
let skew_fall_ps = (ab_rise_t - a_fall_t)*1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
.endc
.end
