stack_econ_floor block bench
.param vmid_v={vddh/2*(1+vmid_pct/100)}
.param c_econ=1.85p c_fast=0.84p                 ; per switching segment, joined drains and load counted at slow
.csparam vddh_v={vddh}
.csparam c_econ={c_econ}
.csparam c_fast={c_fast}

* SUPPLIES AND TAPS
vvddh vddh 0 dc {vddh}
vvmid vmid 0 dc {vmid_v}
vvbn vbn 0 dc {0.52*vddh}
vvbp vbp 0 dc {0.48*vddh}

* PULL-UP STATE
* mp1 on and the x clamp on, as through a rising edge after the turn-on
vgn_up gn_up 0 dc 0
vgp_up gp_up 0 dc {vmid_v}
vcx_up cx_up 0 dc 0
vcy_up cy_up 0 dc {vmid_v}
vdrain_up drain_up 0 dc 0
xup gn_up gp_up cx_up cy_up vbn vbp drain_up vmid vddh 0 stack_segment

* PULL-DOWN STATE
vgn_down gn_down 0 dc {vmid_v}
vgp_down gp_down 0 dc {vddh}
vcx_down cx_down 0 dc {vmid_v}
vcy_down cy_down 0 dc {vddh}
vdrain_down drain_down 0 dc 0
xdown gn_down gp_down cx_down cy_down vbn vbp drain_down vmid vddh 0 stack_segment

* OFF CASCODES
* One segment's cascodes with their mid nodes at VMID, for the gate charge that a drain swing
* draws where each is off
vgate_n gate_n 0 dc {0.52*vddh}
vgate_p gate_p 0 dc {0.48*vddh}
vdrain_n drain_n 0 pwl(0 {vmid_v} 0.1n {vmid_v} 1.1n {vddh})
vdrain_p drain_p 0 pwl(0 {vmid_v} 0.1n {vmid_v} 1.1n 0)
xmn2 drain_n gate_n vmid 0 sg13_hv_nmos w=200u l=0.45u ng=40
xmp2 drain_p gate_p vmid vddh sg13_hv_pmos w=400u l=0.40u ng=80

.control
set num_threads=1
let v_10 = 0.1*vddh_v
let v_50 = 0.5*vddh_v
let v_90 = 0.9*vddh_v
set v_10 = $&v_10
set v_50 = $&v_50
set v_90 = $&v_90
set failed = 0

* DRIVE OF ONE SEGMENT AGAINST ITS OUTPUT
* Each analysis opens its own plot, so every result is kept as a variable.
dc vdrain_up 0 $&vddh_v 0.01
let i_drive = i(vdrain_up)
let t_econ = c_econ/i_drive
let t_fast = c_fast/i_drive
let i_10 = -1
let i_50 = -1
let i_90 = -1
let t_floor_econ = -1
let t_floor_fast = -1
meas dc i_10 find i_drive at=$v_10
meas dc i_50 find i_drive at=$v_50
meas dc i_90 find i_drive at=$v_90
meas dc t_floor_econ integ t_econ from=$v_10 to=$v_90
meas dc t_floor_fast integ t_fast from=$v_10 to=$v_90
if i_10 <= 0 or i_90 <= 0 or t_floor_econ <= 0 or t_floor_fast <= 0
  set failed = 1
end
let i_10 = i_10*1e3
let i_50 = i_50*1e3
let i_90 = i_90*1e3
let t_floor_econ = t_floor_econ*1e12
let t_floor_fast = t_floor_fast*1e12
set i_rise_10_ma = $&i_10
set i_rise_50_ma = $&i_50
set i_rise_90_ma = $&i_90
set floor_rise_econ_ps = $&t_floor_econ
set floor_rise_fast_ps = $&t_floor_fast

dc vdrain_down 0 $&vddh_v 0.01
let i_drive = -i(vdrain_down)
let t_econ = c_econ/i_drive
let t_fast = c_fast/i_drive
let i_10 = -1
let i_50 = -1
let i_90 = -1
let t_floor_econ = -1
let t_floor_fast = -1
meas dc i_10 find i_drive at=$v_10
meas dc i_50 find i_drive at=$v_50
meas dc i_90 find i_drive at=$v_90
meas dc t_floor_econ integ t_econ from=$v_10 to=$v_90
meas dc t_floor_fast integ t_fast from=$v_10 to=$v_90
if i_10 <= 0 or i_90 <= 0 or t_floor_econ <= 0 or t_floor_fast <= 0
  set failed = 1
end
let i_10 = i_10*1e3
let i_50 = i_50*1e3
let i_90 = i_90*1e3
let t_floor_econ = t_floor_econ*1e12
let t_floor_fast = t_floor_fast*1e12
set i_fall_10_ma = $&i_10
set i_fall_50_ma = $&i_50
set i_fall_90_ma = $&i_90
set floor_fall_econ_ps = $&t_floor_econ
set floor_fall_fast_ps = $&t_floor_fast

* CASCODE GATE CHARGE
tran 1p 1.1n
let q_n = -1
let q_p = -1
meas tran q_n integ i(vgate_n) from=0.1n to=1.1n
meas tran q_p integ i(vgate_p) from=0.1n to=1.1n
if q_n = -1 or q_p = -1
  set failed = 1
end
let vmid_level = v(vmid)[0]
let cgd_mn2_ff = abs(q_n)/(vddh_v - vmid_level)*1e15
let cgd_mp2_ff = abs(q_p)/vmid_level*1e15

if $failed = 1
  echo "error: a drive or charge measure failed"
else
  echo "i_rise_10_ma = $i_rise_10_ma"
  echo "i_rise_50_ma = $i_rise_50_ma"
  echo "i_rise_90_ma = $i_rise_90_ma"
  echo "i_fall_10_ma = $i_fall_10_ma"
  echo "i_fall_50_ma = $i_fall_50_ma"
  echo "i_fall_90_ma = $i_fall_90_ma"
  echo "floor_rise_econ_ps = $floor_rise_econ_ps"
  echo "floor_fall_econ_ps = $floor_fall_econ_ps"
  echo "floor_rise_fast_ps = $floor_rise_fast_ps"
  echo "floor_fall_fast_ps = $floor_fall_fast_ps"
  echo "cgd_mn2_ff = $&cgd_mn2_ff"
  echo "cgd_mp2_ff = $&cgd_mp2_ff"
end
.endc
.end
