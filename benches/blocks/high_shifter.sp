high_shifter block bench
.param vmid_pct=0
.param vm={vddh/2*(1+vmid_pct/100)}

* SUPPLIES
vvddh vddh 0 pwl(0 0 1u {vddh})
vvmid vmidsource 0 pwl(0 0 1u {vm})
rvmid vmidsource vmid 1

* DATA
* Low through the ramp and a 3 us hold, a 24-bit burst at 500 MHz from 4 us that ends high,
* 10 us high, 10 us low from 14.024 us, the same burst from 24.024 us, then high.
* The control block holds the same pattern, so edit both together.
vdata data 0 pwl(
+ 0n 0 4000n 0 4000.08n 1 4001n 1 4001.08n 0 4002n 0
+ 4002.08n 1 4003n 1 4003.08n 0 4004n 0 4004.08n 1 4005n 1
+ 4005.08n 0 4006n 0 4006.08n 1 4007n 1 4007.08n 0 4008n 0
+ 4008.08n 1 4010n 1 4010.08n 0 4012n 0 4012.08n 1 4015n 1
+ 4015.08n 0 4018n 0 4018.08n 1 4019n 1 4019.08n 0 4020n 0
+ 4020.08n 1 4021n 1 4021.08n 0 4022n 0 4022.08n 1 14024n 1
+ 14024.08n 0 24024n 0 24024.08n 1 24025n 1 24025.08n 0 24026n 0
+ 24026.08n 1 24027n 1 24027.08n 0 24028n 0 24028.08n 1 24029n 1
+ 24029.08n 0 24030n 0 24030.08n 1 24031n 1 24031.08n 0 24032n 0
+ 24032.08n 1 24034n 1 24034.08n 0 24036n 0 24036.08n 1 24039n 1
+ 24039.08n 0 24042n 0 24042.08n 1 24043n 1 24043.08n 0 24044n 0
+ 24044.08n 1 24045n 1 24045.08n 0 24046n 0 24046.08n 1 )

* SP DRIVER
* Stand-in for the last sp stage of low_driver, sized for edges of about 100 ps into this
* block's 0.55 pF. sp is the inverse of the data.
edata datadrive 0 data 0 {vm}
rdata datadrive dg 50
xdrn spd dg 0 0 sg13_hv_nmos w=40u l=0.45u ng=6
xdrp spd dg vmid vmid sg13_hv_pmos w=120u l=0.4u ng=16
vsp spd sp 0

* DUT
xdut sp gp cy vmid vddh 0 high_shifter

* GP LOAD
* One segment's mp1. The capacitor stands for the Miller charge of its drain swing.
xgpload vddh gp vddh vddh sg13_hv_pmos w=240u l=0.4u ng=24
xgpmiller gp vddh cap_cmim w=10u l=10u

* CY LOAD
* A quarter of the eight y clamps, about 0.25 pF with the capacitor
vcydrain cydrain vmid 1
xcyload cydrain cy vmid 0 sg13_hv_nmos w=60u l=0.45u ng=6
xcyextra cy vmid cap_cmim w=10u l=10u

.control
set num_threads=1
save v(sp) v(gp) v(cy) v(vmid) v(vddh) i(vvddh) i(vsp)
+ v(xdut.x) v(xdut.xk) v(xdut.st) v(xdut.sd) v(xdut.sr) v(xdut.pg) v(xdut.xd) v(xdut.ng) v(xdut.nr) v(xdut.ne)
tran 1p 24.148u 0 20n

* LEVELS
meas tran vmid_dc find v(vmid) at=3.9u
meas tran vddh_dc find v(vddh) at=3.9u
let sp_half = vmid_dc/2
let domain = vddh_dc - vmid_dc
let g_half = vmid_dc + 0.5*domain
let g_low = vmid_dc + 0.1*domain
let g_high = vmid_dc + 0.9*domain

* SEGMENTS
* Start and data bit of the power-up span, of every bit of both bursts and of the low hold
compose pattern values 1 0 1 0 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 1 1
let nbits = length(pattern)
let nseg = 2*nbits + 2
let tseg = vector(nseg)
let dseg = vector(nseg)
let tseg[0] = 0
let dseg[0] = 0
let k = 0
while k < nbits
  let tseg[k+1] = 4u + k*1n
  let dseg[k+1] = pattern[k]
  let tseg[k+nbits+2] = 24.024u + k*1n
  let dseg[k+nbits+2] = pattern[k]
  let k = k + 1
end
let tseg[nbits+1] = 14.024u
let dseg[nbits+1] = 0
let tend = 24.148u

* CHECKS AND EDGES
let errors = 0
let missed = 0
let tpd_rise = 0
let tpd_fall = 0
let cy_tpd_rise = 0
let cy_tpd_fall = 0
let gp_rise = 0
let gp_fall = 0
let dead_min = 1
let dead_max = 0
let cy_lag = 1
let i = 0
while i < nseg
  let t0 = tseg[i]
  let bit = dseg[i]
  if i < nseg - 1
    let tnext = tseg[i+1]
  else
    let tnext = tend
  end

  * gp and cy within 10 % of the rail that the data selects, 1 ns after the edge and at the end
  let tcheck2 = tnext - 50p
  let tcheck1 = t0 + 0.95n
  if tcheck1 > tcheck2
    let tcheck1 = tcheck2
  end
  if i = 0
    let tcheck1 = tcheck2
  end
  foreach tc $&tcheck1 $&tcheck2
    meas tran gp_now find v(gp) at=$tc
    meas tran cy_now find v(cy) at=$tc
    if bit = 0
      if gp_now < g_high
        let errors = errors + 1
      end
      if cy_now < g_high
        let errors = errors + 1
      end
    else
      if gp_now > g_low
        let errors = errors + 1
      end
      if cy_now > g_low
        let errors = errors + 1
      end
    end
  end

  if i > 0
    if bit ne dseg[i-1]
      let tpd = -1
      let tpd_cy = -1
      let tedge = -1
      let skew = -1
      if bit = 0
        meas tran tpd trig v(sp) val=$&sp_half td=$&t0 rise=1 targ v(gp) val=$&g_half td=$&t0 rise=1
        meas tran tpd_cy trig v(sp) val=$&sp_half td=$&t0 rise=1 targ v(cy) val=$&g_half td=$&t0 rise=1
        meas tran tedge trig v(gp) val=$&g_low td=$&t0 rise=1 targ v(gp) val=$&g_high td=$&t0 rise=1
        meas tran skew trig v(gp) val=$&g_half td=$&t0 rise=1 targ v(cy) val=$&g_half td=$&t0 rise=1
        if tpd > tpd_rise
          let tpd_rise = tpd
        end
        if tpd_cy > cy_tpd_rise
          let cy_tpd_rise = tpd_cy
        end
        if tedge > gp_rise
          let gp_rise = tedge
        end
        if skew < cy_lag
          let cy_lag = skew
        end
      else
        meas tran tpd trig v(sp) val=$&sp_half td=$&t0 fall=1 targ v(gp) val=$&g_half td=$&t0 fall=1
        meas tran tpd_cy trig v(sp) val=$&sp_half td=$&t0 fall=1 targ v(cy) val=$&g_half td=$&t0 fall=1
        meas tran tedge trig v(gp) val=$&g_high td=$&t0 fall=1 targ v(gp) val=$&g_low td=$&t0 fall=1
        meas tran skew trig v(cy) val=$&g_half td=$&t0 fall=1 targ v(gp) val=$&g_half td=$&t0 fall=1
        if tpd > tpd_fall
          let tpd_fall = tpd
        end
        if tpd_cy > cy_tpd_fall
          let cy_tpd_fall = tpd_cy
        end
        if tedge > gp_fall
          let gp_fall = tedge
        end
        if skew < dead_min
          let dead_min = skew
        end
        if skew > dead_max
          let dead_max = skew
        end
      end
      if tpd < 0
        let missed = missed + 1
      end
      if tpd_cy < 0
        let missed = missed + 1
      end
      if tedge < 0
        let missed = missed + 1
      end
      if skew = -1
        let missed = missed + 1
      end
    end
  end
  let i = i + 1
end

* POWER-UP
* Lowest gp over the ramp once VDDH passes 1.5 V, as a share of its swing
let ramp = (time lt 1e-6) * (v(vddh) gt 1.5)
let gp_share = 100*(v(gp) - v(vmid))/(v(vddh) - v(vmid) + 1e-3)
let ramp_gp_min = vecmin(ramp*gp_share + (1 - ramp)*100)

* SP EDGES AND INPUT CAPACITANCE
* The sixth bit of the first burst: sp rises at 4.005 us and falls at 4.006 us.
let sp_low = 0.1*vmid_dc
let sp_high = 0.9*vmid_dc
meas tran sp_rise trig v(sp) val=$&sp_low td=4.005u rise=1 targ v(sp) val=$&sp_high td=4.005u rise=1
meas tran sp_fall trig v(sp) val=$&sp_high td=4.006u fall=1 targ v(sp) val=$&sp_low td=4.006u fall=1
meas tran charge integ i(vsp) from=4.005u to=4.0059u
meas tran sp_before find v(sp) at=4.005u
meas tran sp_after find v(sp) at=4.0059u
let cin = charge/(sp_after - sp_before)

* X RANGE
let x_min = vecmin(v(xdut.x) - v(vmid))
let x_max = vecmax(v(xdut.x) - v(vddh))

* STRESS
* Drain, gate and source of every hv device of the block, in the order of the cell
set drains = ( xdut.xk xdut.xk xdut.x xdut.x vmid vddh xdut.st xdut.st xdut.sd xdut.sd xdut.sd xdut.sr xdut.x xdut.pg xdut.pg xdut.ng xdut.ne xdut.nr xdut.ng xdut.ng gp gp gp cy cy )
set gates = ( xdut.x xdut.x xdut.xk xdut.xk xdut.xk xdut.xk xdut.sd xdut.sd xdut.st xdut.st xdut.x xdut.x xdut.st xdut.x xdut.x xdut.x xdut.sd xdut.x xdut.xd xdut.xd xdut.pg xdut.ng xdut.ng xdut.pg xdut.pg )
set sources = ( vmid vddh vmid vddh vmid vddh vmid vddh vmid vddh xdut.sr vmid vddh vmid vddh vmid vddh xdut.ne xdut.nr vmid vddh vddh vmid vmid vddh )
let peak = 0
let j = 1
while j <= 25
  let vgs = vecmax(abs(v($gates[$&j]) - v($sources[$&j])))
  let vds = vecmax(abs(v($drains[$&j]) - v($sources[$&j])))
  let vgd = vecmax(abs(v($gates[$&j]) - v($drains[$&j])))
  if vgs > peak
    let peak = vgs
  end
  if vds > peak
    let peak = vds
  end
  if vgd > peak
    let peak = vgd
  end
  let j = j + 1
end

* SUPPLY CURRENT
* Quiescent in the last 2 us of each hold, and the average over the first eight bits of a burst
meas tran ivddh_high avg i(vvddh) from=12u to=14u
meas tran ivddh_low avg i(vvddh) from=22u to=24u
meas tran ivddh_burst avg i(vvddh) from=4u to=4.008u
let iq = -1e6*ivddh_high
if -1e6*ivddh_low > iq
  let iq = -1e6*ivddh_low
end

* FIGURES
let errors = errors + missed
let tpd_rise_ps = 1e12*tpd_rise
let tpd_fall_ps = 1e12*tpd_fall
let cy_tpd_rise_ps = 1e12*cy_tpd_rise
let cy_tpd_fall_ps = 1e12*cy_tpd_fall
let gp_rise_ps = 1e12*gp_rise
let gp_fall_ps = 1e12*gp_fall
let dead_ps = 1e12*dead_min
let dead_max_ps = 1e12*dead_max
let cy_lag_ps = 1e12*cy_lag
let sp_rise_ps = 1e12*sp_rise
let sp_fall_ps = 1e12*sp_fall
let cin_sp_ff = 1e15*cin
let burst_vddh_ma = -1e3*ivddh_burst
echo "errors = $&errors"
echo "missed = $&missed"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "cy_tpd_rise_ps = $&cy_tpd_rise_ps"
echo "cy_tpd_fall_ps = $&cy_tpd_fall_ps"
echo "gp_rise_ps = $&gp_rise_ps"
echo "gp_fall_ps = $&gp_fall_ps"
echo "dead_ps = $&dead_ps"
echo "dead_max_ps = $&dead_max_ps"
echo "cy_lag_ps = $&cy_lag_ps"
echo "sp_rise_ps = $&sp_rise_ps"
echo "sp_fall_ps = $&sp_fall_ps"
echo "cin_sp_ff = $&cin_sp_ff"
echo "x_min_v = $&x_min"
echo "x_max_v = $&x_max"
echo "peak_v = $&peak"
echo "ramp_gp_min_pct = $&ramp_gp_min"
echo "iq_vddh_ua = $&iq"
echo "burst_vddh_ma = $&burst_vddh_ma"
.endc
.end
