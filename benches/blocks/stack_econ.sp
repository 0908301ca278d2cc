stack_econ block bench
.param dead=100p duty=50
.param ton=150p toff=100p tclamp=100p
.param rdrive=100 rclamp=75
.param tap_n=0.52 tap_p=0.48
.param period=4n tfirst=0.3n
.param vmid_v={vddh/2*(1+vmid_pct/100)}
.param ton_ramp={ton/0.8} toff_ramp={toff/0.8} clamp_ramp={tclamp/0.8}
.param thigh={duty/100*period}
.param gn_on={tfirst + thigh + dead + toff_ramp/2}
.param gp_on={tfirst + dead + toff_ramp/2}
.csparam vddh_v={vddh}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam thigh={thigh}
.csparam dead={dead}
.csparam tap_n={tap_n}
.csparam tap_p={tap_p}

* SUPPLIES
vvddh vddh 0 dc {vddh}
vvmid vmid_source 0 dc {vmid_v}
rvmid vmid_source vmid 1

* CASCODE BIAS
* Half of the ladder's decoupling, for the four segments here
vvbn vbn_source 0 dc {tap_n*vddh}
rvbn vbn_source vbn 1k
xcvbn vbn 0 cap_cmim w=30u l=30u m=56
vvbp vbp_source 0 dc {tap_p*vddh}
rvbp vbp_source vbp 1k
xcvbp vbp 0 cap_cmim w=30u l=30u m=86

* ACTIVE SEGMENT DRIVE
* The same ramps as the segment bench. cx and cy serve the four segments here, so their source
* resistance is a quarter of the segment bench's.
vgn gn_source 0 pulse({vmid_v} 0 {tfirst} {toff_ramp} {ton_ramp} {gn_on - ton_ramp/2 - tfirst - toff_ramp} {period})
rgn gn_source gn0 {rdrive}
vgp gp_source 0 pulse({vddh} {vmid_v} {gp_on - ton_ramp/2} {ton_ramp} {toff_ramp} {tfirst + thigh - gp_on - ton_ramp/2} {period})
rgp gp_source gp0 {rdrive}
vcx cx_source 0 pulse({vmid_v} 0 {tfirst} {toff_ramp} {clamp_ramp} {gn_on - clamp_ramp/2 - tfirst - toff_ramp} {period})
rcx cx_source cx {rclamp}
vcy cy_source 0 pulse({vddh} {vmid_v} {gp_on - clamp_ramp/2} {clamp_ramp} {toff_ramp} {tfirst + thigh - gp_on - clamp_ramp/2} {period})
rcy cy_source cy {rclamp}

* PARKED SEGMENT DRIVE
* Each parked gate is held by its own driver, gn at 0 and gp at VDDH
rgn1 gn1 0 {rdrive}
rgn2 gn2 0 {rdrive}
rgn3 gn3 0 {rdrive}
rgp1 gp1 vddh {rdrive}
rgp2 gp2 vddh {rdrive}
rgp3 gp3 vddh {rdrive}

* SEGMENTS
* The active segment's drain current is read through vsense.
xseg0 gn0 gp0 cx cy vbn vbp drain0 vmid vddh 0 stack_segment
vsense drain0 drains dc 0
xseg1 gn1 gp1 cx cy vbn vbp drains vmid vddh 0 stack_segment
xseg2 gn2 gp2 cx cy vbn vbp drains vmid vddh 0 stack_segment
xseg3 gn3 gp3 cx cy vbn vbp drains vmid vddh 0 stack_segment

* HALF OF THE ECONOMY LOAD
* Four of the eight damping bars, and half of the stack's wire estimate on the joined drains and OUT
xrdamp drains pad 0 rppd w=20u l=7.1u m=4
cwire_drains drains 0 10f
cwire_out pad 0 5f
cpad pad 0 40f
lbond pad bond 2n
rbond bond load 0.314
cload load 0 0.5p

.control
set num_threads=1
save v(gn0) v(gp0) v(gn1) v(gn2) v(gn3) v(gp1) v(gp2) v(gp3) v(cx) v(cy) v(vbn) v(vbp)
save v(drains) v(vmid) v(vddh) v(load) i(vvddh) i(vvmid) i(vsense)
save v(xseg0.x) v(xseg1.x) v(xseg2.x) v(xseg3.x) v(xseg0.y) v(xseg1.y) v(xseg2.y) v(xseg3.y)
save @n.xseg1.xmn1.nsg13_hv_nmos[ids] @n.xseg1.xmn2.nsg13_hv_nmos[ids] @n.xseg1.xmp2.nsg13_hv_pmos[ids] @n.xseg1.xmp1.nsg13_hv_pmos[ids]
save @n.xseg2.xmn1.nsg13_hv_nmos[ids] @n.xseg2.xmn2.nsg13_hv_nmos[ids] @n.xseg2.xmp2.nsg13_hv_pmos[ids] @n.xseg2.xmp1.nsg13_hv_pmos[ids]
save @n.xseg3.xmn1.nsg13_hv_nmos[ids] @n.xseg3.xmn2.nsg13_hv_nmos[ids] @n.xseg3.xmp2.nsg13_hv_pmos[ids] @n.xseg3.xmp1.nsg13_hv_pmos[ids]
let tstop = tfirst + 4*period + dead + 0.2n
tran 1p $&tstop 0 2p

* LEVELS FROM THE SETTLED SUPPLIES
let t_from = tfirst + 2*period
let t_to = tfirst + 4*period
let vddh_level = -1
let vmid_level = -1
meas tran vddh_level avg v(vddh) from=$&t_from to=$&t_to
meas tran vmid_level avg v(vmid) from=$&t_from to=$&t_to
let gn_half = vmid_level/2
let gp_half = (vddh_level + vmid_level)/2
let load_10 = 0.1*vddh_level
let load_50 = 0.5*vddh_level
let load_90 = 0.9*vddh_level
set gn_half = $&gn_half
set gp_half = $&gp_half
set load_10 = $&load_10
set load_50 = $&load_50
set load_90 = $&load_90

* STRESS OVER THE WHOLE RUN, ALL FOUR SEGMENTS
define pair_peak(g, d, s) max(max(vecmax(abs(g - s)), vecmax(abs(d - s))), vecmax(abs(g - d)))
let peak_active_v = 0
let peak_parked_v = 0
foreach seg 0 1 2 3
  let vx = v(xseg{$seg}.x)
  let vy = v(xseg{$seg}.y)
  let p_mn1 = pair_peak(v(gn{$seg}), vx, 0*vx)
  let p_mn2 = pair_peak(v(vbn), v(drains), vx)
  let p_mp2 = pair_peak(v(vbp), v(drains), vy)
  let p_mp1 = pair_peak(v(gp{$seg}), vy, v(vddh))
  let p_cx = pair_peak(v(cx), vx, v(vmid))
  let p_cy = pair_peak(v(cy), vy, v(vmid))
  let p_seg = max(max(max(p_mn1, p_mn2), max(p_mp2, p_mp1)), max(p_cx, p_cy))
  if $seg = 0
    let peak_active_v = p_seg
  else
    let peak_parked_v = max(peak_parked_v, p_seg)
  end
end
let peak_v = max(peak_active_v, peak_parked_v)
let drain_over_v = vecmax(v(drains)) - vddh_v
let drain_under_v = -vecmin(v(drains))

* CURRENT THROUGH THE PARKED SEGMENTS
* Channel current of each parked device over the measured periods, and the charge that its
* cascodes pass per period
let parked_ua = 0
let parked_charge_fc = 0
foreach seg 1 2 3
  let i_mn1 = abs(@n.xseg{$seg}.xmn1.nsg13_hv_nmos[ids])
  let i_mn2 = abs(@n.xseg{$seg}.xmn2.nsg13_hv_nmos[ids])
  let i_mp2 = abs(@n.xseg{$seg}.xmp2.nsg13_hv_pmos[ids])
  let i_mp1 = abs(@n.xseg{$seg}.xmp1.nsg13_hv_pmos[ids])
  let i_peak = -1
  meas tran i_peak max i_mn1 from=$&t_from to=$&t_to
  let parked_ua = max(parked_ua, i_peak*1e6)
  let i_peak = -1
  meas tran i_peak max i_mn2 from=$&t_from to=$&t_to
  let parked_ua = max(parked_ua, i_peak*1e6)
  let i_peak = -1
  meas tran i_peak max i_mp2 from=$&t_from to=$&t_to
  let parked_ua = max(parked_ua, i_peak*1e6)
  let i_peak = -1
  meas tran i_peak max i_mp1 from=$&t_from to=$&t_to
  let parked_ua = max(parked_ua, i_peak*1e6)
  let i_cascode = i_mn2 + i_mp2
  let q_cascode = -1
  meas tran q_cascode integ i_cascode from=$&t_from to=$&t_to
  let parked_charge_fc = max(parked_charge_fc, q_cascode/2*1e15)
end

* MEASURED PERIODS
* Each figure is taken in both measured periods, and the run fails unless they agree, since the
* parked segments' floating mid nodes take some periods to reach their own cycle.
let missing = 0
let unfinished = 0
let rise_ps = 0
let fall_ps = 0
let delay_ps = 0
let swing_pct = 1e3
let overshoot_pct = 0
let c_rise_ff = 0
let c_fall_ff = 0
let rise_first = 0
let fall_first = 0
let high_first = 0
let low_first = 0
let settle_ps = 0
let settle_mv = 0
let k = 2
while k < 4
  let t_up = tfirst + k*period
  let t_down = t_up + thigh
  let t_next = t_up + period
  let t_rise_end = t_down + dead
  let t_fall_end = t_next + dead
  let t_hold_hi = t_down - 0.2*thigh
  let t_hold_lo = t_next - 0.2*(period - thigh)

  * turn-off gate crossings, the reference for the delay
  let t_fall_ref = -1
  let t_rise_ref = -1
  meas tran t_fall_ref when v(gp0)=$gp_half rise=1 td=$&t_down
  meas tran t_rise_ref when v(gn0)=$gn_half fall=1 td=$&t_up
  if t_fall_ref < 0 or t_rise_ref < 0
    let missing = missing + 1
  end

  * load edges, counted where they run from rail to rail before the next turn-on
  let v_a = -99
  let v_b = -99
  let v_c = -99
  let v_d = -99
  meas tran v_a max v(load) from=$&t_up to=$&t_rise_end
  meas tran v_b min v(load) from=$&t_up to=$&t_rise_end
  meas tran v_c max v(load) from=$&t_down to=$&t_fall_end
  meas tran v_d min v(load) from=$&t_down to=$&t_fall_end
  let overshoot_pct = max(overshoot_pct, max(v_a - vddh_level, -v_d)/vddh_level*100)
  let rise_this = -1
  let fall_this = -1
  if v_a > load_90 and v_b < load_10
    let t_a = -1
    let t_b = -1
    let t_c = -1
    meas tran t_a when v(load)=$load_10 rise=1 td=$&t_up
    meas tran t_b when v(load)=$load_90 rise=1 td=$&t_up
    meas tran t_c when v(load)=$load_50 rise=1 td=$&t_up
    if t_a < 0 or t_b < 0 or t_c < 0
      let missing = missing + 1
    end
    let rise_this = (t_b - t_a)*1e12
    let delay_ps = max(delay_ps, (t_c - t_rise_ref)*1e12)
  else
    let unfinished = unfinished + 1
  end
  if v_c > load_90 and v_d < load_10
    let t_a = -1
    let t_b = -1
    let t_c = -1
    meas tran t_a when v(load)=$load_90 fall=1 td=$&t_down
    meas tran t_b when v(load)=$load_10 fall=1 td=$&t_down
    meas tran t_c when v(load)=$load_50 fall=1 td=$&t_down
    if t_a < 0 or t_b < 0 or t_c < 0
      let missing = missing + 1
    end
    let fall_this = (t_b - t_a)*1e12
    let delay_ps = max(delay_ps, (t_c - t_fall_ref)*1e12)
  else
    let unfinished = unfinished + 1
  end
  let rise_ps = max(rise_ps, rise_this)
  let fall_ps = max(fall_ps, fall_this)

  * charge that the active segment delivers over each phase, as a capacitance
  let q_a = 0
  let q_b = 0
  meas tran q_a integ i(vsense) from=$&t_up to=$&t_down
  meas tran q_b integ i(vsense) from=$&t_down to=$&t_next
  let c_rise_ff = max(c_rise_ff, q_a/vddh_level*1e15)
  let c_fall_ff = max(c_fall_ff, -q_b/vddh_level*1e15)

  * levels in the last fifth of each phase
  let high_this = -99
  let low_this = -99
  meas tran high_this min v(load) from=$&t_hold_hi to=$&t_down
  meas tran low_this max v(load) from=$&t_hold_lo to=$&t_next
  let swing_pct = min(swing_pct, (high_this - low_this)/vddh_level*100)

  if k = 2
    let rise_first = rise_this
    let fall_first = fall_this
    let high_first = high_this
    let low_first = low_this
  else
    let settle_ps = max(abs(rise_this - rise_first), abs(fall_this - fall_first))
    let settle_mv = max(abs(high_this - high_first), abs(low_this - low_first))*1e3
  end
  let k = k + 1
end

* SUPPLIES, SCALED TO THE WHOLE ECONOMY RANGE
let i_vddh = 0
let i_vmid = 0
meas tran i_vddh avg i(vvddh) from=$&t_from to=$&t_to
meas tran i_vmid avg i(vvmid) from=$&t_from to=$&t_to
let stack_power_mw = -2*(vddh_level*i_vddh + vmid_level*i_vmid)*1e3
let vbn_ripple_mv = vecmax(abs(v(vbn) - tap_n*vddh_v))*1e3
let vbp_ripple_mv = vecmax(abs(v(vbp) - tap_p*vddh_v))*1e3

let settled = 1
if settle_ps > 0.01*max(rise_ps, fall_ps) or settle_mv > 0.005*vddh_level*1e3
  let settled = 0
end
if missing > 0
  echo "error: $&missing crossings not found"
else
  echo "peak_v = $&peak_v"
  echo "peak_active_v = $&peak_active_v"
  echo "peak_parked_v = $&peak_parked_v"
  echo "drain_over_v = $&drain_over_v"
  echo "drain_under_v = $&drain_under_v"
  echo "parked_ua = $&parked_ua"
  echo "parked_charge_fc = $&parked_charge_fc"
  echo "vbn_ripple_mv = $&vbn_ripple_mv"
  echo "vbp_ripple_mv = $&vbp_ripple_mv"
  echo "stack_power_mw = $&stack_power_mw"
  echo "c_rise_ff = $&c_rise_ff"
  echo "c_fall_ff = $&c_fall_ff"
  echo "settle_ps = $&settle_ps"
  echo "settle_mv = $&settle_mv"
  if unfinished > 0
    echo "unfinished_edges = $&unfinished"
  else
    if settled = 0
      echo "error: the two measured periods differ, not settled"
    else
      echo "rise_ps = $&rise_ps"
      echo "fall_ps = $&fall_ps"
      echo "delay_ps = $&delay_ps"
      echo "swing_pct = $&swing_pct"
      echo "overshoot_pct = $&overshoot_pct"
    end
  end
end
.endc
.end
