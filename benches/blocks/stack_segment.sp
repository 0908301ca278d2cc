stack_segment block bench
.param dead=100p duty=50
.param ton=150p toff=100p tclamp=100p release=0
.param rdrive=100 rclamp=300
.param tap_n=0.52 tap_p=0.48
.param period=2n tfirst=0.3n
.param vmid_v={vddh/2*(1+vmid_pct/100)}
.param ton_ramp={ton/0.8} toff_ramp={toff/0.8} clamp_ramp={tclamp/0.8}
.param thigh={duty/100*period}
.param gn_on={tfirst + thigh + dead + toff_ramp/2}
.param gp_on={tfirst + dead + toff_ramp/2}
.csparam vddh_v={vddh}
.csparam vmid_v={vmid_v}
.csparam dead={dead}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam thigh={thigh}
.csparam tap_n={tap_n}
.csparam tap_p={tap_p}

* SUPPLIES
vvddh vddh 0 dc {vddh}
vvmid vmid_source 0 dc {vmid_v}
rvmid vmid_source vmid 1

* CASCODE BIAS
* An eighth of the ladder's decoupling, so that the taps ripple as they do under eight segments
vvbn vbn_source 0 dc {tap_n*vddh}
rvbn vbn_source vbn 1k
xcvbn vbn 0 cap_cmim w=30u l=30u m=14
vvbp vbp_source 0 dc {tap_p*vddh}
rvbp vbp_source vbp 1k
xcvbp vbp 0 cap_cmim w=30u l=30u m=21

* GATE DRIVERS
* Linear ramps with 10-90 % times ton, toff and tclamp. The dead time is counted between the
* 50 % points of the turn-off and turn-on ramps. A clamp turns on with the turn-off ramp of its
* half and turns off with the turn-on ramp, its 50 % point the time release earlier.
vgn gn_source 0 pulse({vmid_v} 0 {tfirst} {toff_ramp} {ton_ramp} {gn_on - ton_ramp/2 - tfirst - toff_ramp} {period})
rgn gn_source gn {rdrive}
vgp gp_source 0 pulse({vddh} {vmid_v} {gp_on - ton_ramp/2} {ton_ramp} {toff_ramp} {tfirst + thigh - gp_on - ton_ramp/2} {period})
rgp gp_source gp {rdrive}
vcx cx_source 0 pulse({vmid_v} 0 {tfirst} {toff_ramp} {clamp_ramp} {gn_on - release - clamp_ramp/2 - tfirst - toff_ramp} {period})
rcx cx_source cx {rclamp}
vcy cy_source 0 pulse({vddh} {vmid_v} {gp_on - release - clamp_ramp/2} {clamp_ramp} {toff_ramp} {tfirst + thigh - gp_on + release - clamp_ramp/2} {period})
rcy cy_source cy {rclamp}

* SEGMENT AND AN EIGHTH OF THE LOAD
xseg gn gp cx cy vbn vbp drain vmid vddh 0 stack_segment
xrdamp drain pad 0 rppd w=20u l=7.1u m=1
cpad pad 0 10f
lbond pad bond 8n
rbond bond load 1.26
cload load 0 0.5p

.control
set num_threads=1
save v(gn) v(gp) v(cx) v(cy) v(vbn) v(vbp) v(drain) v(vmid) v(vddh) v(xseg.x) v(xseg.y) v(load) i(vgn) i(vgp) i(vcx) i(vcy) i(vvddh) i(vvmid) lbond#branch
let tstop = tfirst + 4*period + dead + 0.2n
tran 1p $&tstop 0 2p

* STRESS OVER THE WHOLE RUN
define pair_peak(g, d, s) max(max(vecmax(abs(g - s)), vecmax(abs(d - s))), vecmax(abs(g - d)))
let vx = v(xseg.x)
let vy = v(xseg.y)
let peak_mn1 = pair_peak(v(gn), vx, 0*vx)
let peak_mn2 = pair_peak(v(vbn), v(drain), vx)
let peak_mp2 = pair_peak(v(vbp), v(drain), vy)
let peak_mp1 = pair_peak(v(gp), vy, v(vddh))
let peak_clamp_x = pair_peak(v(cx), vx, v(vmid))
let peak_clamp_y = pair_peak(v(cy), vy, v(vmid))
let peak_v = max(max(max(peak_mn1, peak_mn2), max(peak_mp2, peak_mp1)), max(peak_clamp_x, peak_clamp_y))
let peak_vds_mn2 = vecmax(abs(v(drain) - vx))
let peak_vds_mp2 = vecmax(abs(v(drain) - vy))
let drain_over_v = vecmax(v(drain)) - vddh_v
let drain_under_v = -vecmin(v(drain))
let vbn_ripple_mv = vecmax(abs(v(vbn) - tap_n*vddh_v))*1e3
let vbp_ripple_mv = vecmax(abs(v(vbp) - tap_p*vddh_v))*1e3

* LEVELS
let gn_half = vmid_v/2
let gp_half = (vddh_v + vmid_v)/2
let gn_10 = 0.1*vmid_v
let gn_90 = 0.9*vmid_v
let gp_10 = vmid_v + 0.1*(vddh_v - vmid_v)
let gp_90 = vmid_v + 0.9*(vddh_v - vmid_v)
let load_10 = 0.1*vddh_v
let load_50 = 0.5*vddh_v
let load_90 = 0.9*vddh_v
set gn_half = $&gn_half
set gp_half = $&gp_half
set gn_10 = $&gn_10
set gn_90 = $&gn_90
set gp_10 = $&gp_10
set gp_90 = $&gp_90
set load_10 = $&load_10
set load_50 = $&load_50
set load_90 = $&load_90

* MEASURED PERIODS
* Gate crossings always exist, so a missing one voids the run. The load need not finish an edge
* at 20 % or 80 % duty, so its crossings are looked for only where the level is reached.
let missing = 0
let unfinished = 0
let assist_fall_v = 1e3
let assist_rise_v = 1e3
let dead_fall_ps = 1e3
let dead_rise_ps = 1e3
let gate_on_ps = 0
let gate_off_ps = 0
let delay_ps = 0
let rise_ps = 0
let fall_ps = 0
let swing_pct = 1e3
let overshoot_pct = 0
let x_hold_mv = 0
let y_hold_mv = 0
let k = 2
while k < 4
  let t_up = tfirst + k*period
  let t_down = t_up + thigh
  let t_next = t_up + period
  let t_rise_end = t_down + dead
  let t_fall_end = t_next + dead
  let t_hold_hi = t_down - 0.2*thigh
  let t_hold_lo = t_next - 0.2*(period - thigh)

  * falling output: gp off, then gn on
  let t_off = -1
  let t_on = -1
  let v_off = -99
  let v_on = -99
  meas tran t_off when v(gp)=$gp_half rise=1 td=$&t_down
  meas tran t_on when v(gn)=$gn_half rise=1 td=$&t_down
  meas tran v_off find v(drain) when v(gp)=$gp_half rise=1 td=$&t_down
  meas tran v_on find v(drain) when v(gn)=$gn_half rise=1 td=$&t_down
  if t_off < 0 or t_on < 0 or v_off < -50 or v_on < -50
    let missing = missing + 1
  end
  let assist_fall_v = min(assist_fall_v, v_off - v_on)
  let dead_fall_ps = min(dead_fall_ps, (t_on - t_off)*1e12)
  let t_fall_ref = t_off

  * rising output: gn off, then gp on
  let t_off = -1
  let t_on = -1
  let v_off = -99
  let v_on = -99
  meas tran t_off when v(gn)=$gn_half fall=1 td=$&t_up
  meas tran t_on when v(gp)=$gp_half fall=1 td=$&t_up
  meas tran v_off find v(drain) when v(gn)=$gn_half fall=1 td=$&t_up
  meas tran v_on find v(drain) when v(gp)=$gp_half fall=1 td=$&t_up
  if t_off < 0 or t_on < 0 or v_off < -50 or v_on < -50
    let missing = missing + 1
  end
  let assist_rise_v = min(assist_rise_v, v_on - v_off)
  let dead_rise_ps = min(dead_rise_ps, (t_on - t_off)*1e12)
  let t_rise_ref = t_off

  * gate edges at the segment pins, 10-90 %, where the ramp finishes before the next data edge
  let v_a = -1
  let v_b = -1
  meas tran v_a max v(gn) from=$&t_down to=$&t_next
  meas tran v_b min v(gp) from=$&t_up to=$&t_down
  if v_a > gn_90 and v_b < gp_10
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(gn)=$gn_10 rise=1 td=$&t_down
    meas tran t_b when v(gn)=$gn_90 rise=1 td=$&t_down
    let gate_on_ps = max(gate_on_ps, (t_b - t_a)*1e12)
    meas tran t_a when v(gp)=$gp_90 fall=1 td=$&t_up
    meas tran t_b when v(gp)=$gp_10 fall=1 td=$&t_up
    let gate_on_ps = max(gate_on_ps, (t_b - t_a)*1e12)
    meas tran t_a when v(gn)=$gn_90 fall=1 td=$&t_up
    meas tran t_b when v(gn)=$gn_10 fall=1 td=$&t_up
    let gate_off_ps = max(gate_off_ps, (t_b - t_a)*1e12)
    meas tran t_a when v(gp)=$gp_10 rise=1 td=$&t_down
    meas tran t_b when v(gp)=$gp_90 rise=1 td=$&t_down
    let gate_off_ps = max(gate_off_ps, (t_b - t_a)*1e12)
  end

  * load edges, counted where they run from rail to rail before the next turn-on
  let v_a = -1
  let v_b = -1
  let v_c = -1
  let v_d = -1
  meas tran v_a max v(load) from=$&t_up to=$&t_rise_end
  meas tran v_b min v(load) from=$&t_up to=$&t_rise_end
  meas tran v_c max v(load) from=$&t_down to=$&t_fall_end
  meas tran v_d min v(load) from=$&t_down to=$&t_fall_end
  let overshoot_pct = max(overshoot_pct, max(v_a - vddh_v, -v_d)/vddh_v*100)
  if v_a > load_90 and v_b < load_10
    let t_a = -1
    let t_b = -1
    let t_c = -1
    meas tran t_a when v(load)=$load_10 rise=1 td=$&t_up
    meas tran t_b when v(load)=$load_90 rise=1 td=$&t_up
    meas tran t_c when v(load)=$load_50 rise=1 td=$&t_up
    let rise_ps = max(rise_ps, (t_b - t_a)*1e12)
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
    let fall_ps = max(fall_ps, (t_b - t_a)*1e12)
    let delay_ps = max(delay_ps, (t_c - t_fall_ref)*1e12)
  else
    let unfinished = unfinished + 1
  end

  * levels in the last fifth of each phase
  meas tran v_a min v(load) from=$&t_hold_hi to=$&t_down
  meas tran v_b max v(load) from=$&t_hold_lo to=$&t_next
  let swing_pct = min(swing_pct, (v_a - v_b)/vddh_v*100)
  let hold = abs(vx - v(vmid))
  meas tran v_a max hold from=$&t_hold_hi to=$&t_down
  let x_hold_mv = max(x_hold_mv, v_a*1e3)
  let hold = abs(vy - v(vmid))
  meas tran v_b max hold from=$&t_hold_lo to=$&t_next
  let y_hold_mv = max(y_hold_mv, v_b*1e3)
  let k = k + 1
end

* damping ratio of a second-order step with the same overshoot
let zeta = 1
if overshoot_pct > 0.01
  let log_overshoot = ln(overshoot_pct/100)
  let zeta = min(1, -log_overshoot/sqrt(pi^2 + log_overshoot^2))
end

* GATE CHARGE OVER ONE EDGE
* Each gate is charged through its turn-on edge, Miller charge included, up to the next data
* edge. cx and cy are given for the eight segments that share them.
let t_up = tfirst + 2*period
let t_down = t_up + thigh
let t_up_end = t_down
let t_down_end = t_up + period
let q_gn = 0
let q_gp = 0
let q_cx = 0
let q_cy = 0
meas tran q_gn integ i(vgn) from=$&t_down to=$&t_down_end
meas tran q_gp integ i(vgp) from=$&t_up to=$&t_up_end
meas tran q_cx integ i(vcx) from=$&t_up to=$&t_up_end
meas tran q_cy integ i(vcy) from=$&t_up to=$&t_up_end
let gate_gn_ff = abs(q_gn)/vmid_v*1e15
let gate_gp_ff = abs(q_gp)/(vddh_v - vmid_v)*1e15
let gate_cx8_ff = 8*abs(q_cx)/vmid_v*1e15
let gate_cy8_ff = 8*abs(q_cy)/(vddh_v - vmid_v)*1e15

* SUPPLIES AND DAMPING CURRENT, SCALED TO EIGHT SEGMENTS
let t_from = tfirst + 2*period
let t_to = tfirst + 4*period
let i_vddh = 0
let i_vmid = 0
let i_rms = 0
meas tran i_vddh avg i(vvddh) from=$&t_from to=$&t_to
meas tran i_vmid avg i(vvmid) from=$&t_from to=$&t_to
meas tran i_rms rms lbond#branch from=$&t_from to=$&t_to
let stack_power_mw = -8*(vddh_v*i_vddh + vmid_v*i_vmid)*1e3
let vmid_current_ma = -8*i_vmid*1e3
let damping_rms_ma = 8*i_rms*1e3

if missing > 0
  echo "error: $&missing gate crossings not found"
else
  echo "peak_v = $&peak_v"
  echo "peak_vds_mn2 = $&peak_vds_mn2"
  echo "peak_vds_mp2 = $&peak_vds_mp2"
  echo "peak_mn1_v = $&peak_mn1"
  echo "peak_mn2_v = $&peak_mn2"
  echo "peak_mp2_v = $&peak_mp2"
  echo "peak_mp1_v = $&peak_mp1"
  echo "peak_clamp_x_v = $&peak_clamp_x"
  echo "peak_clamp_y_v = $&peak_clamp_y"
  echo "drain_over_v = $&drain_over_v"
  echo "drain_under_v = $&drain_under_v"
  echo "vbn_ripple_mv = $&vbn_ripple_mv"
  echo "vbp_ripple_mv = $&vbp_ripple_mv"
  echo "x_hold_mv = $&x_hold_mv"
  echo "y_hold_mv = $&y_hold_mv"
  echo "assist_fall_v = $&assist_fall_v"
  echo "assist_rise_v = $&assist_rise_v"
  echo "dead_fall_ps = $&dead_fall_ps"
  echo "dead_rise_ps = $&dead_rise_ps"
  if gate_on_ps > 0
    echo "gate_on_ps = $&gate_on_ps"
    echo "gate_off_ps = $&gate_off_ps"
  end
  echo "swing_pct = $&swing_pct"
  echo "overshoot_pct = $&overshoot_pct"
  echo "zeta = $&zeta"
  echo "gate_gn_ff = $&gate_gn_ff"
  echo "gate_gp_ff = $&gate_gp_ff"
  echo "gate_cx8_ff = $&gate_cx8_ff"
  echo "gate_cy8_ff = $&gate_cy8_ff"
  echo "stack_power_mw = $&stack_power_mw"
  echo "vmid_current_ma = $&vmid_current_ma"
  echo "damping_rms_ma = $&damping_rms_ma"
  if unfinished > 0
    echo "unfinished_edges = $&unfinished"
  else
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "delay_ps = $&delay_ps"
  end
end
.endc
.end
