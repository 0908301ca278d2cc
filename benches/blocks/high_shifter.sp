high_shifter block bench
.param vmid_pct=0
.param vm={vddh/2*(1+vmid_pct/100)}
* Turn-off delay of the low side's gn after the data edge, standing for the low driver at each
* supply corner. The low driver lines gn's turn-off up with gp's turn-off.
.param goff={vdd < 1.1 ? 280p : (vdd > 1.25 ? 190p : 225p)}

* SUPPLIES
vvddh vddh 0 pwl(0 0 1u {vddh})
vvmid vmidsource 0 pwl(0 0 1u {vm})
rvmid vmidsource vmid 1
vih vddh vddh_dut 0
vim vmid vmid_dut 0

* DATA
* Low through the ramp and until 1.2 us. Then eight periods at 500 MHz, runs of two and three
* bits, three 400 ps high pulses, three 400 ps low pulses, low pulses of 300, 200 and 100 ps
* and high pulses of the same widths, 10 us high, 10 us low and four more periods at 500 MHz.
* The edge list in the control block holds the same pattern, so edit both together.
vdata data 0 pwl(
+ 0 0 1200n 0 1200.08n 1 1201n 1 1201.08n 0 1202n 0 1202.08n 1 1203n 1 1203.08n 0 1204n 0
+ 1204.08n 1 1205n 1 1205.08n 0 1206n 0 1206.08n 1 1207n 1 1207.08n 0 1208n 0 1208.08n 1
+ 1209n 1 1209.08n 0 1210n 0 1210.08n 1 1211n 1 1211.08n 0 1212n 0 1212.08n 1 1213n 1
+ 1213.08n 0 1214n 0 1214.08n 1 1215n 1 1215.08n 0 1216n 0 1216.08n 1 1218n 1 1218.08n 0
+ 1220n 0 1220.08n 1 1223n 1 1223.08n 0 1226n 0 1226.08n 1 1226.4n 1 1226.48n 0 1228n 0
+ 1228.08n 1 1228.4n 1 1228.48n 0 1230n 0 1230.08n 1 1230.4n 1 1230.48n 0 1232n 0 1232.08n 1
+ 1233.6n 1 1233.68n 0 1234n 0 1234.08n 1 1235.6n 1 1235.68n 0 1236n 0 1236.08n 1 1237.6n 1
+ 1237.68n 0 1238n 0 1238.08n 1 1240n 1 1240.08n 0 1240.3n 0 1240.38n 1 1242.3n 1 1242.38n 0
+ 1242.5n 0 1242.58n 1 1244.5n 1 1244.58n 0 1244.6n 0 1244.68n 1 1246.6n 1 1246.68n 0
+ 1248.6n 0 1248.68n 1 1248.9n 1 1248.98n 0 1250.9n 0 1250.98n 1 1251.1n 1 1251.18n 0
+ 1253.1n 0 1253.18n 1 1253.2n 1 1253.28n 0 1255.2n 0 1255.28n 1 11255.2n 1 11255.28n 0
+ 21255.2n 0 21255.28n 1 21256.2n 1 21256.28n 0 21257.2n 0 21257.28n 1 21258.2n 1 21258.28n 0
+ 21259.2n 0 21259.28n 1 21260.2n 1 21260.28n 0 21261.2n 0 21261.28n 1 21262.2n 1 21262.28n 0 )

* SP DRIVER
* Stand-in for the last sp stage of low_driver, sized for edges of about 100 ps into this
* block's 1.1 pF. sp is the inverse of the data.
edata datadrive 0 data 0 {vm}
rdata datadrive dg 50
xdrn spd dg 0 0 sg13_hv_nmos w=80u l=0.45u ng=16
xdrp spd dg vmid vmid sg13_hv_pmos w=240u l=0.4u ng=48
vsp spd sp 0

* DUT
xdut sp gp pg cn st vmid_dut vddh_dut 0 high_shifter
xcl vmid_dut 0 pg cn st cxoff cy vmid_dut vddh_dut 0 clamp_lines
rcxoff cxoff 0 1k

* SEGMENT
* One segment with an eighth of the load, as in the stack bench, so that gp carries mp1 with the
* Miller charge of its real drain swing. gn and cx follow the data goff later, as ramps of 100 ps
* at turn-off and 150 ps at turn-on, and gn turns on a further 100 ps later, which stands for the
* low side's own dead time. Low pulses shorter than 350 ps are dropped, as a low side with that
* dead time would drop them.
vgn gnsource 0 pwl(
+ 0 0 1u {vm} {1200n+goff} {vm} {1200n+goff+125p} 0
+ {1201n+goff+100p} 0 {1201n+goff+100p+187p} {vm} {1202n+goff} {vm} {1202n+goff+125p} 0
+ {1203n+goff+100p} 0 {1203n+goff+100p+187p} {vm} {1204n+goff} {vm} {1204n+goff+125p} 0
+ {1205n+goff+100p} 0 {1205n+goff+100p+187p} {vm} {1206n+goff} {vm} {1206n+goff+125p} 0
+ {1207n+goff+100p} 0 {1207n+goff+100p+187p} {vm} {1208n+goff} {vm} {1208n+goff+125p} 0
+ {1209n+goff+100p} 0 {1209n+goff+100p+187p} {vm} {1210n+goff} {vm} {1210n+goff+125p} 0
+ {1211n+goff+100p} 0 {1211n+goff+100p+187p} {vm} {1212n+goff} {vm} {1212n+goff+125p} 0
+ {1213n+goff+100p} 0 {1213n+goff+100p+187p} {vm} {1214n+goff} {vm} {1214n+goff+125p} 0
+ {1215n+goff+100p} 0 {1215n+goff+100p+187p} {vm} {1216n+goff} {vm} {1216n+goff+125p} 0
+ {1218n+goff+100p} 0 {1218n+goff+100p+187p} {vm} {1220n+goff} {vm} {1220n+goff+125p} 0
+ {1223n+goff+100p} 0 {1223n+goff+100p+187p} {vm} {1226n+goff} {vm} {1226n+goff+125p} 0
+ {1226.4n+goff+100p} 0 {1226.4n+goff+100p+187p} {vm} {1228n+goff} {vm} {1228n+goff+125p} 0
+ {1228.4n+goff+100p} 0 {1228.4n+goff+100p+187p} {vm} {1230n+goff} {vm} {1230n+goff+125p} 0
+ {1230.4n+goff+100p} 0 {1230.4n+goff+100p+187p} {vm} {1232n+goff} {vm} {1232n+goff+125p} 0
+ {1233.6n+goff+100p} 0 {1233.6n+goff+100p+187p} {vm} {1234n+goff} {vm} {1234n+goff+125p} 0
+ {1235.6n+goff+100p} 0 {1235.6n+goff+100p+187p} {vm} {1236n+goff} {vm} {1236n+goff+125p} 0
+ {1237.6n+goff+100p} 0 {1237.6n+goff+100p+187p} {vm} {1238n+goff} {vm} {1238n+goff+125p} 0
+ {1246.6n+goff+100p} 0 {1246.6n+goff+100p+187p} {vm}
+ {1248.6n+goff} {vm} {1248.6n+goff+125p} 0
+ {1248.9n+goff+100p} 0 {1248.9n+goff+100p+187p} {vm}
+ {1250.9n+goff} {vm} {1250.9n+goff+125p} 0
+ {1251.1n+goff+100p} 0 {1251.1n+goff+100p+187p} {vm}
+ {1253.1n+goff} {vm} {1253.1n+goff+125p} 0
+ {1253.2n+goff+100p} 0 {1253.2n+goff+100p+187p} {vm}
+ {1255.2n+goff} {vm} {1255.2n+goff+125p} 0
+ {11255.2n+goff+100p} 0 {11255.2n+goff+100p+187p} {vm}
+ {21255.2n+goff} {vm} {21255.2n+goff+125p} 0
+ {21256.2n+goff+100p} 0 {21256.2n+goff+100p+187p} {vm}
+ {21257.2n+goff} {vm} {21257.2n+goff+125p} 0
+ {21258.2n+goff+100p} 0 {21258.2n+goff+100p+187p} {vm}
+ {21259.2n+goff} {vm} {21259.2n+goff+125p} 0
+ {21260.2n+goff+100p} 0 {21260.2n+goff+100p+187p} {vm}
+ {21261.2n+goff} {vm} {21261.2n+goff+125p} 0
+ {21262.2n+goff+100p} 0 {21262.2n+goff+100p+187p} {vm} )
rgn gnsource gn 100
rcx gnsource cx 300
vvbn vbnsource 0 dc {0.52*vddh}
rvbn vbnsource vbn 1k
xcvbn vbn 0 cap_cmim w=30u l=30u m=14
vvbp vbpsource 0 dc {0.48*vddh}
rvbp vbpsource vbp 1k
xcvbp vbp 0 cap_cmim w=30u l=30u m=21
xseg gn gp cx cy vbn vbp drain vmid vddh 0 stack_segment
xrdamp drain pad 0 rppd w=20u l=7.1u m=1
cpad pad 0 10f
lbond pad bond 8n
rbond bond load 1.26
cload load 0 0.5p

* CY LOAD
* A clamp-owning slice drives four of the eight y clamps: the segment's own and three more with
* their drains at VMID.
xclamp1 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24
xclamp2 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24
xclamp3 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24

* WIRE LOADS
cwgp gp 0 20f
cwcy cy 0 30f

.control
set num_threads=1
save v(sp) v(gp) v(cy) v(vmid) v(vddh) i(vih) i(vim) i(vsp)
+ v(xdut.x) v(xdut.xk) v(xdut.sa) v(xdut.sd) v(xdut.sr) v(st) v(xdut.se) v(xdut.pe)
+ v(pg) v(xdut.ng) v(cn) v(xdut.gd)
tran 1p 21.266u 0 20n

* LEVELS
meas tran vmid_dc find v(vmid) at=1.15u
meas tran vddh_dc find v(vddh) at=1.15u
let dom = vddh_dc - vmid_dc
let sp_half = vmid_dc/2
let g10 = vmid_dc + 0.1*dom
let g50 = vmid_dc + 0.5*dom
let g70 = vmid_dc + 0.7*dom
let g90 = vmid_dc + 0.9*dom

* EDGES
* Data edges, their direction (1 rising, which turns mp1 on), the time to the next edge and the
* time since the previous one
compose t_edge values 1200n 1201n 1202n 1203n 1204n 1205n 1206n 1207n 1208n 1209n 1210n 1211n 1212n 1213n 1214n 1215n 1216n 1218n 1220n 1223n 1226n 1226.4n 1228n 1228.4n 1230n 1230.4n 1232n 1233.6n 1234n 1235.6n 1236n 1237.6n 1238n 1240n 1240.3n 1242.3n 1242.5n 1244.5n 1244.6n 1246.6n 1248.6n 1248.9n 1250.9n 1251.1n 1253.1n 1253.2n 1255.2n 11255.2n 21255.2n 21256.2n 21257.2n 21258.2n 21259.2n 21260.2n 21261.2n 21262.2n
compose d_edge values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose w_edge values 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 2n 2n 3n 3n 0.4n 1.6n 0.4n 1.6n 0.4n 1.6n 1.6n 0.4n 1.6n 0.4n 1.6n 0.4n 2n 0.3n 2n 0.2n 2n 0.1n 2n 2n 0.3n 2n 0.2n 2n 0.1n 2n 10000n 10000n 1n 1n 1n 1n 1n 1n 1n 3n
compose b_edge values 1000n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 1n 2n 2n 3n 3n 0.4n 1.6n 0.4n 1.6n 0.4n 1.6n 1.6n 0.4n 1.6n 0.4n 1.6n 0.4n 2n 0.3n 2n 0.2n 2n 0.1n 2n 2n 0.3n 2n 0.2n 2n 0.1n 2n 10000n 10000n 1n 1n 1n 1n 1n 1n 1n
let n_edge = length(t_edge)
let t_sp = vector(n_edge)

* PER EDGE
* D_off is counted where gp had settled low (after 1 ns or more of high data), D_on wherever the
* low interval before and the high interval after are 400 ps or more, and the ramp and clamp
* release where gp completes its fall. Shorter pulses are judged only for overlap.
let missed = 0
let errors = 0
let n_off = 0
let sum_off = 0
let off_min = 1
let off_max = 0
let on_min = 1
let on_max = 0
let rise_max = 0
let lead_min = 1
let ramp_min = 1
let ramp_max = 0
let after10_min = 1
let before50_min = 1
let i = 0
while i < n_edge
  let te = t_edge[i]
  let tw = w_edge[i]
  let tb = b_edge[i]
  let td0 = te - 20p
  let tend = te + tw + 400p
  let tsp = -1
  if d_edge[i] = 1
    meas tran tsp when v(sp)=$&sp_half fall=1 td=$&td0
  else
    meas tran tsp when v(sp)=$&sp_half rise=1 td=$&td0
  end
  if tsp < te
    let missed = missed + 1
  end
  let t_sp[i] = tsp

  * gp and cy at the rail that the data selects, 50 ps before the next edge
  if tw > 0.95n
    let tc = te + tw - 50p
    meas tran gp_now find v(gp) at=$&tc
    meas tran cy_now find v(cy) at=$&tc
    if d_edge[i] = 1
      if gp_now > g10 or cy_now > g10
        let errors = errors + 1
      end
    else
      if gp_now < g90 or cy_now < g90
        let errors = errors + 1
      end
    end
  end

  * turn-off edges
  if d_edge[i] = 0 and tb > 0.95n and tw > 0.39n
    let t50 = -1
    let t10 = -1
    let t90 = -1
    let c50 = -1
    meas tran t50 when v(gp)=$&g50 rise=1 td=$&te
    meas tran t10 when v(gp)=$&g10 rise=1 td=$&te
    meas tran t90 when v(gp)=$&g90 rise=1 td=$&te
    meas tran c50 when v(cy)=$&g50 rise=1 td=$&te
    if t50 < te or t10 < te or t90 < te or c50 < te or t90 > tend
      let missed = missed + 1
    else
      let doff = t50 - tsp
      let n_off = n_off + 1
      let sum_off = sum_off + doff
      let off_min = min(off_min, doff)
      let off_max = max(off_max, doff)
      let rise_max = max(rise_max, t90 - t10)
      let lead_min = min(lead_min, t50 - c50)
    end
  end

  * turn-on edges
  if d_edge[i] = 1 and tb > 0.39n and tw > 0.39n
    let t50 = -1
    meas tran t50 when v(gp)=$&g50 fall=1 td=$&te
    if t50 < te or t50 > tend
      let missed = missed + 1
    else
      let on_min = min(on_min, t50 - tsp)
      let on_max = max(on_max, t50 - tsp)
    end
    if tw > 0.95n
      let t90 = -1
      let t70 = -1
      let t10 = -1
      let c50 = -1
      meas tran t90 when v(gp)=$&g90 fall=1 td=$&te
      meas tran t70 when v(gp)=$&g70 fall=1 td=$&te
      meas tran t10 when v(gp)=$&g10 fall=1 td=$&te
      meas tran c50 when v(cy)=$&g50 fall=1 td=$&te
      if t90 < te or t70 < te or t10 < te or c50 < te or t10 > tend
        let missed = missed + 1
      else
        let ramp_min = min(ramp_min, t10 - t70)
        let ramp_max = max(ramp_max, t10 - t70)
        let after10_min = min(after10_min, c50 - t90)
        let before50_min = min(before50_min, t50 - c50)
      end
    end
  end
  let i = i + 1
end
let off_mean = sum_off/n_off

* NO OVERLAP
* Wherever the data is low, mp1 must be off from the earliest moment the low side can turn gn
* on (the longest D_off and 75 ps of dead time after sp rises) until gn turns off again (the
* shortest D_off after sp falls). Short pulses are included.
* The windows are worked out on the time vector and never passed through $&, which keeps six
* digits (10 ps at 1.2 us) and once left a 15 ps window with no time step in it. gp is taken as
* a straight line between time steps, as meas takes it, so its lowest value in a window is the
* lowest of gp interpolated at both ends and at every step inside, whatever the window's width.
* A window that reaches past the run cannot be measured. It is counted in overlap_unmeasured
* and missed, and the overlap figure is then not printed.
let overlap_min = 100
let n_window = 0
let n_unmeasured = 0
let i = 0
while i < n_edge - 1
  if d_edge[i] = 0
    let ta = t_sp[i] + off_max + 75p
    let tz = t_sp[i+1] + off_min
    if tz > ta
      let ends = vector(2)
      let ends[0] = ta
      let ends[1] = tz
      let gp_ends = vector(2)
      let k = 0
      while k < 2
        let t_end = ends[k]
        let early = time le t_end
        let t_lo = vecmax(early*time)
        let t_hi = vecmin(early*1 + (1 - early)*time)
        let lo = time eq t_lo
        let hi = time eq t_hi
        let g_lo = mean(lo*v(gp))/mean(lo)
        let g_hi = mean(hi*v(gp))/mean(hi)
        if t_hi > t_lo and t_hi < 1
          let gp_ends[k] = g_lo + (g_hi - g_lo)*(t_end - t_lo)/(t_hi - t_lo)
        else
          let gp_ends[k] = -1
        end
        let k = k + 1
      end
      if gp_ends[0] < 0 or gp_ends[1] < 0
        let n_unmeasured = n_unmeasured + 1
      else
        let inside = (time gt ta)*(time lt tz)
        let gp_low = min(min(gp_ends[0], gp_ends[1]), vecmin(inside*v(gp) + (1 - inside)*vddh_dc))
        let overlap_min = min(overlap_min, 100*(gp_low - vmid_dc)/dom)
        let n_window = n_window + 1
      end
    end
  end
  let i = i + 1
end
let missed = missed + n_unmeasured

* POWER-UP
* gp as a share of its swing, and mp1's source-gate voltage, through the ramp once VDDH passes 1.5 V
meas tran gp_init find v(gp) at=1.19u
meas tran cy_init find v(cy) at=1.19u
if gp_init < g90 or cy_init < g90
  let errors = errors + 1
end
let ramp = (time lt 1u) * (v(vddh) gt 1.5)
let gp_share = 100*(v(gp) - v(vmid))/(v(vddh) - v(vmid) + 1e-3)
let ramp_gp_min = vecmin(ramp*gp_share + (1 - ramp)*100)
let ramp_vsg = vecmax(ramp*(v(vddh) - v(gp)))

* SP INPUT CAPACITANCE
* Charge into sp over the rising edge at 1.201 us divided by its swing
meas tran charge integ i(vsp) from=1.201u to=1.2019u
meas tran sp_before find v(sp) at=1.201u
meas tran sp_after find v(sp) at=1.2019u
let cin = charge/(sp_after - sp_before)

* X RANGE
let settled = time gt 1.1u
let x_min = vecmin(settled*(v(xdut.x) - v(vmid)) + (1 - settled)*9)
let x_max = vecmax(settled*(v(xdut.x) - v(vddh)) - (1 - settled)*9)

* STRESS
* Drain, gate and source of every hv device of the block, in the order of the cell
set drains = ( xdut.xk xdut.xk xdut.x xdut.x vmid vddh xdut.sa xdut.sa xdut.sd xdut.sd xdut.sd xdut.sr xdut.x gp cy xdut.se xdut.se xdut.pe pg xdut.ng cn pg pg xdut.ng cn gp gp xdut.gd cy cy )
set gates = ( xdut.x xdut.x xdut.xk xdut.xk xdut.xk xdut.xk xdut.sd xdut.sd xdut.sa xdut.sa xdut.x xdut.x st st st xdut.sa xdut.sa xdut.se xdut.se xdut.se xdut.se xdut.x xdut.x xdut.x xdut.x pg xdut.ng xdut.ng pg cn )
set sources = ( vmid vddh vmid vddh vmid vddh vmid vddh vmid vddh xdut.sr vmid vddh vddh vddh vmid vddh vddh vmid vmid vmid xdut.pe vmid vmid vmid vddh vddh vmid vddh vmid )
let peak = 0
let j = 1
while j <= 30
  let vgs = vecmax(abs(v($gates[$&j]) - v($sources[$&j])))
  let vds = vecmax(abs(v($drains[$&j]) - v($sources[$&j])))
  let vgd = vecmax(abs(v($gates[$&j]) - v($drains[$&j])))
  let peak = max(peak, max(vgs, max(vds, vgd)))
  let j = j + 1
end

* SUPPLY CURRENT
* Each supply's average current into the block over the eight periods at 500 MHz, negative where
* the block returns current, and the quiescent VDDH current in the last 2 us of either hold
meas tran ih_burst avg i(vih) from=1.2u to=1.216u
meas tran im_burst avg i(vim) from=1.2u to=1.216u
meas tran ih_high avg i(vih) from=9.2552u to=11.2552u
meas tran ih_low avg i(vih) from=19.2552u to=21.2552u

* FIGURES
let errors = errors + missed
let doff_ps = 1e12*off_mean
let doff_min_ps = 1e12*off_min
let doff_max_ps = 1e12*off_max
let don_min_ps = 1e12*on_min
let don_max_ps = 1e12*on_max
let dead_ps = 1e12*(on_min - off_mean)
let dead_max_ps = 1e12*(on_max - off_mean)
let ramp_ps = 1e12*ramp_min
let ramp_max_ps = 1e12*ramp_max
let gp_rise_ps = 1e12*rise_max
let cy_lead_ps = 1e12*lead_min
let cy_release_ps = 1e12*after10_min
let cy_release_margin_ps = 1e12*before50_min
let cin_sp_ff = 1e15*cin
let burst_vddh_ma = 1e3*ih_burst
let burst_vmid_ma = 1e3*im_burst
let burst_power_mw = 1e3*(vddh_dc*ih_burst + vmid_dc*im_burst)
let iq_vddh_ua = 1e6*max(ih_high, ih_low)
echo "errors = $&errors"
echo "missed = $&missed"
echo "doff_ps = $&doff_ps"
echo "doff_min_ps = $&doff_min_ps"
echo "doff_max_ps = $&doff_max_ps"
echo "don_min_ps = $&don_min_ps"
echo "don_max_ps = $&don_max_ps"
echo "dead_ps = $&dead_ps"
echo "dead_max_ps = $&dead_max_ps"
echo "ramp_ps = $&ramp_ps"
echo "ramp_max_ps = $&ramp_max_ps"
echo "gp_rise_ps = $&gp_rise_ps"
echo "cy_lead_ps = $&cy_lead_ps"
echo "cy_release_ps = $&cy_release_ps"
echo "cy_release_margin_ps = $&cy_release_margin_ps"
if n_unmeasured = 0
  echo "overlap_gp_min_pct = $&overlap_min"
end
echo "overlap_windows = $&n_window"
echo "overlap_unmeasured = $&n_unmeasured"
echo "ramp_gp_min_pct = $&ramp_gp_min"
echo "ramp_vsg_v = $&ramp_vsg"
echo "cin_sp_ff = $&cin_sp_ff"
echo "x_min_v = $&x_min"
echo "x_max_v = $&x_max"
echo "peak_v = $&peak"
echo "burst_vddh_ma = $&burst_vddh_ma"
echo "burst_vmid_ma = $&burst_vmid_ma"
echo "burst_power_mw = $&burst_power_mw"
echo "iq_vddh_ua = $&iq_vddh_ua"
.endc
.end
