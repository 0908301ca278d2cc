slice block bench, a clamp-owning slice and a plain one into their segments and a quarter of the load
.param vmid_pct=0 duty=50 period=2n ramp=10n
.param vmid_v={vddh/2*(1+vmid_pct/100)}
.param tfirst={ramp + 11n}
.param thigh={duty/100*period}
.csparam vddh_v={vddh}
.csparam vmid_v={vmid_v}
.csparam vdd_v={vdd}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam thigh={thigh}
.csparam duty={duty}
.include $ROOT/cells/slice.sp

* SUPPLIES
* VDDH and VMID as at the top, with a quarter of the top's decoupling
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvmid vmid_src 0 pwl(0 0 {ramp} {vmid_v})
rvmid vmid_src vmid 1
xdmid vmid 0 cap_cmim w=30u l=30u m=35
xdhigh vddh vmid cap_cmim w=30u l=30u m=35

* CASCODE TAPS
* A quarter of the ladder's decoupling, so that the taps ripple as they do under eight segments.
* Each tap's capacitance is split between VDDH and ground in its own ratio, as in cascode_bias, so
* that it follows the supply ramp.
vvbn vbn_src 0 pwl(0 0 {ramp} {0.52*vddh})
rvbn vbn_src vbn 1k
xcvbnh vddh vbn cap_cmim w=30u l=30u m=15
xcvbnl vbn 0 cap_cmim w=30u l=30u m=14
vvbp vbp_src 0 pwl(0 0 {ramp} {0.48*vddh})
rvbp vbp_src vbp 1k
xcvbph vddh vbp cap_cmim w=30u l=30u m=21
xcvbpl vbp 0 cap_cmim w=30u l=30u m=22

* INPUT
vin in_src 0 pulse(0 {vdd} {tfirst} 50p 50p {thigh - 50p} {period})
rin in_src in 50
xbuffer in vdd vdd a ab f fb vdd 0 input_buffer
xothers a ab qo qbo vmid 0 level_shifter m=7
xwa a 0 cparasitic c=50f
xwab ab 0 cparasitic c=50f

* SLICES
* Slice 0 owns the clamp lines, as slices 0 and 1 do in the driver, and slice 2 is one of the
* others, which carry only the gate load of the clamp line drivers.
xs0 a ab vmid gn gp ucx0 dcx0 pg0 cn0 st0 vmid vddh 0 slice
xc0 ucx0 dcx0 pg0 cn0 st0 cx cy vmid vddh 0 clamp_lines
xs2 a ab vmid gn2 gp2 ucx2 dcx2 pg2 cn2 st2 vmid vddh 0 slice
xl2 pg2 cn2 vmid vddh 0 clamp_load
xwgn gn 0 cparasitic c=20f
xwgp gp 0 cparasitic c=20f
xwgn2 gn2 0 cparasitic c=20f
xwgp2 gp2 0 cparasitic c=20f
xwcx cx 0 cparasitic c=30f
xwcy cy 0 cparasitic c=30f

* SEGMENTS AND A QUARTER OF THE LOAD
xseg gn gp cx cy vbn vbp drain vmid vddh 0 stack_segment
xseg2 gn2 gp2 cx cy vbn vbp drain vmid vddh 0 stack_segment
xrdamp drain pad 0 rppd w=20u l=7.1u m=2
cpad pad 0 20f
lbond pad bond 4n
rbond bond load 0.63
cload load 0 1p

* CLAMP LINE LOAD
* A clamp-owning slice drives half of the eight clamps on each line. The two beyond these
* segments see the same mid-node swing, so their drains follow copies of x and y.
exc xcopy 0 xseg.x 0 1
eyc ycopy 0 xseg.y 0 1
xmcx2 xcopy cx vmid vmid sg13_hv_pmos w=320u l=0.40u ng=64
xmcy2 ycopy cy vmid 0 sg13_hv_nmos w=240u l=0.45u ng=48

.control
set num_threads=1
save nointernals
listing e > listing.txt
let tstop = tfirst + 4*period + thigh + 3.3n
* A 20 ps largest step moves no row by more than 3 ps or 10 mV against 5 ps (typical, 50 %
* duty) and takes a third of the time points.
tran 2p $&tstop 0 20p uic
write tran.raw

* LEVELS
let gn_10 = 0.1*vmid_v
let gn_30 = 0.3*vmid_v
let gn_50 = 0.5*vmid_v
let gn_90 = 0.9*vmid_v
let gp_10 = vddh_v - 0.1*(vddh_v - vmid_v)
let gp_30 = vddh_v - 0.3*(vddh_v - vmid_v)
let gp_50 = vddh_v - 0.5*(vddh_v - vmid_v)
let gp_90 = vddh_v - 0.9*(vddh_v - vmid_v)
let load_10 = 0.1*vddh_v
let load_50 = 0.5*vddh_v
let load_90 = 0.9*vddh_v
let in_50 = 0.5*vdd_v
foreach name gn_10 gn_30 gn_50 gn_90 gp_10 gp_30 gp_50 gp_90 load_10 load_50 load_90 in_50
  let value = $name
  set $name = "$&value"
end

* MEASURED PERIODS
* The pulses start 11 ns after the supplies have settled, past the start-up bound, and periods 1
* to 4 are measured. Each figure is the worst over them. Every event of an edge is looked for
* within one period from 0.65 ns after its input edge, since the delay to the gates can exceed a
* period at the slow corners. The earliest event comes 0.76 ns after its input edge (fast) and the
* latest 2.43 ns (slow, the load's 10 % point), so the window leaves about 0.1 ns at both ends.
* Dead times and clamp leads must be found at every duty.
* At 20 and 80 % duty a short phase may end before a gate or the load finishes its swing, so
* ramps, releases and load edges are required at 50 % duty only.
let missing = 0
let partial = 0
let dead_fall_min = 1e3
let dead_fall_max = -1e3
let dead_rise_min = 1e3
let dead_rise_max = -1e3
let ramp_gn_min = 1e3
let ramp_gn_max = 0
let ramp_gp_min = 1e3
let ramp_gp_max = 0
let off_gn_max = 0
let off_gp_max = 0
let cx_lead_min = 1e3
let cy_lead_min = 1e3
let cx_release_min = 1e3
let cx_release_max = -1e3
let cy_release_min = 1e3
let cy_release_max = -1e3
let rise_max = 0
let fall_max = 0
let delay_rise = 0
let delay_fall = 0
let k = 1
while k < 5
  let t_up = tfirst + k*period
  let t_down = t_up + thigh
  let t_up_from = t_up + 0.65n
  let t_down_from = t_down + 0.65n
  let t_up_end = t_up_from + period - 0.05n
  let t_down_end = t_down_from + period - 0.05n
  set t_up = "$&t_up"
  set t_down = "$&t_down"
  set t_up_from = "$&t_up_from"
  set t_down_from = "$&t_down_from"
  set t_up_end = "$&t_up_end"
  set t_down_end = "$&t_down_end"
  foreach name t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 p1 p2 p4 p5 q1 q2 q4 q5
    let $name = -1
  end

  * falling output: gp rises (mp1 off) with cy, then gn rises (mn1 on) and cx releases
  meas tran t0 when v(in)=$in_50 fall=1 from=$t_down to=$t_down_end
  meas tran t1 when v(gp)=$gp_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran t2 when v(gn)=$gn_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran t3 when v(cy)=$gp_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran t4 when v(gn)=$gn_30 rise=1 from=$t_down_from to=$t_down_end
  meas tran t5 when v(gn)=$gn_90 rise=1 from=$t_down_from to=$t_down_end
  meas tran t6 when v(gp)=$gp_10 rise=1 from=$t_down_from to=$t_down_end
  meas tran t7 when v(gp)=$gp_90 rise=1 from=$t_down_from to=$t_down_end
  meas tran t8 when v(cx)=$gn_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran t9 when v(gn)=$gn_10 rise=1 from=$t_down_from to=$t_down_end
  meas tran t10 when v(load)=$load_90 fall=1 from=$t_down_from to=$t_down_end
  meas tran t11 when v(load)=$load_10 fall=1 from=$t_down_from to=$t_down_end
  meas tran t12 when v(load)=$load_50 fall=1 from=$t_down_from to=$t_down_end
  meas tran p1 when v(gp2)=$gp_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran p2 when v(gn2)=$gn_50 rise=1 from=$t_down_from to=$t_down_end
  meas tran p4 when v(gn2)=$gn_30 rise=1 from=$t_down_from to=$t_down_end
  meas tran p5 when v(gn2)=$gn_90 rise=1 from=$t_down_from to=$t_down_end

  * rising output: gn falls (mn1 off) with cx, then gp falls (mp1 on) and cy releases
  meas tran u0 when v(in)=$in_50 rise=1 from=$t_up to=$t_up_end
  meas tran u1 when v(gn)=$gn_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran u2 when v(gp)=$gp_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran u3 when v(cx)=$gn_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran u4 when v(gp)=$gp_30 fall=1 from=$t_up_from to=$t_up_end
  meas tran u5 when v(gp)=$gp_90 fall=1 from=$t_up_from to=$t_up_end
  meas tran u6 when v(gn)=$gn_90 fall=1 from=$t_up_from to=$t_up_end
  meas tran u7 when v(gn)=$gn_10 fall=1 from=$t_up_from to=$t_up_end
  meas tran u8 when v(cy)=$gp_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran u9 when v(gp)=$gp_10 fall=1 from=$t_up_from to=$t_up_end
  meas tran u10 when v(load)=$load_10 rise=1 from=$t_up_from to=$t_up_end
  meas tran u11 when v(load)=$load_90 rise=1 from=$t_up_from to=$t_up_end
  meas tran u12 when v(load)=$load_50 rise=1 from=$t_up_from to=$t_up_end
  meas tran q1 when v(gn2)=$gn_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran q2 when v(gp2)=$gp_50 fall=1 from=$t_up_from to=$t_up_end
  meas tran q4 when v(gp2)=$gp_30 fall=1 from=$t_up_from to=$t_up_end
  meas tran q5 when v(gp2)=$gp_90 fall=1 from=$t_up_from to=$t_up_end

  * dead times and clamp leads, at every duty, from the later turn-off of the two slices to the
  * earlier turn-on, and the clamp lines against the earlier turn-off
  foreach name t0 t1 t2 t3 u0 u1 u2 u3 p1 p2 q1 q2
    if $name < 0
      let missing = missing + 1
    end
  end
  let dead_fall_min = min(dead_fall_min, min(t2, p2) - max(t1, p1))
  let dead_fall_max = max(dead_fall_max, max(t2, p2) - min(t1, p1))
  let dead_rise_min = min(dead_rise_min, min(u2, q2) - max(u1, q1))
  let dead_rise_max = max(dead_rise_max, max(u2, q2) - min(u1, q1))
  let cy_lead_min = min(cy_lead_min, min(t1, p1) - t3)
  let cx_lead_min = min(cx_lead_min, min(u1, q1) - u3)

  * ramps, releases and load edges, where the phase is long enough for them
  let whole = 1
  foreach name t4 t5 t6 t7 t8 t9 t10 t11 t12 u4 u5 u6 u7 u8 u9 u10 u11 u12 p4 p5 q4 q5
    if $name < 0
      let whole = 0
    end
  end
  if whole > 0
    let ramp_gn_min = min(ramp_gn_min, min(t5 - t4, p5 - p4))
    let ramp_gn_max = max(ramp_gn_max, max(t5 - t4, p5 - p4))
    let ramp_gp_min = min(ramp_gp_min, min(u5 - u4, q5 - q4))
    let ramp_gp_max = max(ramp_gp_max, max(u5 - u4, q5 - q4))
    let off_gn_max = max(off_gn_max, u7 - u6)
    let off_gp_max = max(off_gp_max, t6 - t7)
    let cx_release_min = min(cx_release_min, (t8 - t9)/(t2 - t9))
    let cx_release_max = max(cx_release_max, (t8 - t9)/(t2 - t9))
    let cy_release_min = min(cy_release_min, (u8 - u9)/(u2 - u9))
    let cy_release_max = max(cy_release_max, (u8 - u9)/(u2 - u9))
    let fall_max = max(fall_max, t11 - t10)
    let rise_max = max(rise_max, u11 - u10)
    let delay_fall = max(delay_fall, t12 - t0)
    let delay_rise = max(delay_rise, u12 - u0)
  else
    let partial = partial + 1
    if duty = 50
      let missing = missing + 1
    end
  end
  let k = k + 1
end

* STRESS OVER THE WHOLE RUN
define pair_peak(g, d, s) max(max(vecmax(abs(g - s)), vecmax(abs(d - s))), vecmax(abs(g - d)))
let vx = v(xseg.x)
let vy = v(xseg.y)
let peak_mn1 = pair_peak(v(gn), vx, 0*vx)
let peak_mn2 = pair_peak(v(vbn), v(drain), vx)
let peak_mp2 = pair_peak(v(vbp), v(drain), vy)
let peak_mp1 = pair_peak(v(gp), vy, v(vddh))
let peak_clamps = max(pair_peak(v(cx), vx, v(vmid)), pair_peak(v(cy), vy, v(vmid)))
let segment_peak_v = max(max(max(peak_mn1, peak_mn2), max(peak_mp2, peak_mp1)), peak_clamps)

* SUPPLY CURRENTS OVER THE MEASURED PERIODS
let t_from = tfirst + period
let t_to = tfirst + 5*period
meas tran i_vddh avg i(vvddh) from=$&t_from to=$&t_to
meas tran i_vmid avg i(vvmid) from=$&t_from to=$&t_to
meas tran i_vdd avg i(vvdd) from=$&t_from to=$&t_to

if missing > 0
  echo "error: $&missing edges of the measured periods lack a crossing that they must have"
else
  let dead_fall_ps = dead_fall_min*1e12
  let dead_fall_max_ps = dead_fall_max*1e12
  let dead_rise_ps = dead_rise_min*1e12
  let dead_rise_max_ps = dead_rise_max*1e12
  let ramp_gn_ps = ramp_gn_min*1e12
  let ramp_gn_max_ps = ramp_gn_max*1e12
  let ramp_gp_ps = ramp_gp_min*1e12
  let ramp_gp_max_ps = ramp_gp_max*1e12
  let off_gn_ps = off_gn_max*1e12
  let off_gp_ps = off_gp_max*1e12
  let cx_lead_ps = cx_lead_min*1e12
  let cy_lead_ps = cy_lead_min*1e12
  let rise_ps = rise_max*1e12
  let fall_ps = fall_max*1e12
  let delay_rise_ps = delay_rise*1e12
  let delay_fall_ps = delay_fall*1e12
  let vddh_ma = -i_vddh*1e3
  let vmid_ma = -i_vmid*1e3
  let vdd_ma = -i_vdd*1e3
  foreach name dead_fall_ps dead_fall_max_ps dead_rise_ps dead_rise_max_ps cx_lead_ps cy_lead_ps segment_peak_v vddh_ma vmid_ma vdd_ma
    let value = $name
    echo "$name = $&value"
  end
  if partial < 4
    foreach name ramp_gn_ps ramp_gn_max_ps ramp_gp_ps ramp_gp_max_ps off_gn_ps off_gp_ps cx_release_min cx_release_max cy_release_min cy_release_max rise_ps fall_ps delay_rise_ps delay_fall_ps
      let value = $name
      echo "$name = $&value"
    end
  end
  echo "partial_periods = $&partial"
end
.endc
.end
