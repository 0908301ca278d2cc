high_shifter block bench
.param vmid_pct=0
.param vm={vddh/2*(1+vmid_pct/100)}

* SUPPLIES
vvddh vddh 0 pwl(0 0 1u {vddh})
vvmid vmidsource 0 pwl(0 0 1u {vm})
rvmid vmidsource vmid 1

* DATA
* 0/1 pattern: low through power-up and a 1 us hold, a 24-bit burst at 500 MHz from 2 us ending high,
* 10 us high, 10 us low from 12.024 us, the same burst from 22.024 us, high to the end.
* The control block repeats the pattern, so edit both together.
vdata data 0 pwl(
+ 0n 0 2000n 0 2000.08n 1 2001n 1 2001.08n 0 2002n 0
+ 2002.08n 1 2003n 1 2003.08n 0 2004n 0 2004.08n 1 2005n 1
+ 2005.08n 0 2006n 0 2006.08n 1 2007n 1 2007.08n 0 2008n 0
+ 2008.08n 1 2010n 1 2010.08n 0 2012n 0 2012.08n 1 2015n 1
+ 2015.08n 0 2018n 0 2018.08n 1 2019n 1 2019.08n 0 2020n 0
+ 2020.08n 1 2021n 1 2021.08n 0 2022n 0 2022.08n 1 12024n 1
+ 12024.08n 0 22024n 0 22024.08n 1 22025n 1 22025.08n 0 22026n 0
+ 22026.08n 1 22027n 1 22027.08n 0 22028n 0 22028.08n 1 22029n 1
+ 22029.08n 0 22030n 0 22030.08n 1 22031n 1 22031.08n 0 22032n 0
+ 22032.08n 1 22034n 1 22034.08n 0 22036n 0 22036.08n 1 22039n 1
+ 22039.08n 0 22042n 0 22042.08n 1 22043n 1 22043.08n 0 22044n 0
+ 22044.08n 1 22045n 1 22045.08n 0 22046n 0 22046.08n 1 )

* SP DRIVER
* Stand-in for the low driver's last stage in the VMID domain: sp is the inverse of the data.
edata datav 0 data 0 {vm}
rdata datav dg 50
xdrn spd dg 0 0 sg13_hv_nmos w=40u l=0.45u ng=6
xdrp spd dg vmid vmid sg13_hv_pmos w=120u l=0.4u ng=16
vsp spd sp 0

* DUT
xdut sp gp cy vmid vddh 0 high_shifter

* GP LOAD
* One segment's mp1. The capacitor adds the Miller charge of its drain swing, about 0.15 pF.
xgpload vddh gp vddh vddh sg13_hv_pmos w=240u l=0.4u ng=24
xgpmiller gp vddh cap_cmim w=10u l=10u

* CY LOAD
* A quarter of the clamp NMOS gates, about 0.25 pF with the capacitor.
vcydrain cydrain vmid 1
xcyload cydrain cy vmid 0 sg13_hv_nmos w=60u l=0.45u ng=6
xcyextra cy vmid cap_cmim w=10u l=10u

.control
set num_threads=1
save v(data) v(sp) v(gp) v(cy) v(vmid) v(vddh) i(vvddh) i(vsp)
+ v(xdut.x) v(xdut.xk) v(xdut.su) v(xdut.sd) v(xdut.pg) v(xdut.xd) v(xdut.ng) v(xdut.nr) v(xdut.ne)
tran 1p 22.124u 0 20n

* LEVELS
meas tran vmid_dc find v(vmid) at=1.9u
meas tran vddh_dc find v(vddh) at=1.9u
let sp_half = vmid_dc/2
let domain = vddh_dc - vmid_dc
let g_half = vmid_dc + 0.5*domain
let g_low = vmid_dc + 0.1*domain
let g_high = vmid_dc + 0.9*domain

* SEGMENTS
* Start time and data bit of every bit of both bursts, of the power-up span and of the low hold.
compose pattern values 1 0 1 0 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 0 1 1
let nbits = length(pattern)
let nseg = 2*nbits + 2
let tseg = vector(nseg)
let dseg = vector(nseg)
let tseg[0] = 0
let dseg[0] = 0
let k = 0
while k < nbits
  let tseg[k+1] = 2u + k*1n
  let dseg[k+1] = pattern[k]
  let tseg[k+nbits+2] = 22.024u + k*1n
  let dseg[k+nbits+2] = pattern[k]
  let k = k + 1
end
let tseg[nbits+1] = 12.024u
let dseg[nbits+1] = 0
let tend = 22.124u

* CHECKS AND EDGES
let errors = 0
let missed = 0
let tpd_rise = 0
let tpd_fall = 0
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

  * gp and cy must sit within 10 % of the rail that the data selects, 1 ns after the edge and at the end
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
      let tedge = -1
      let skew = -1
      if bit = 0
        meas tran tpd trig v(sp) val=$&sp_half td=$&t0 rise=1 targ v(gp) val=$&g_half td=$&t0 rise=1
        meas tran tedge trig v(gp) val=$&g_low td=$&t0 rise=1 targ v(gp) val=$&g_high td=$&t0 rise=1
        meas tran skew trig v(gp) val=$&g_half td=$&t0 rise=1 targ v(cy) val=$&g_half td=$&t0 rise=1
        if tpd > tpd_rise
          let tpd_rise = tpd
        end
        if tedge > gp_rise
          let gp_rise = tedge
        end
        if skew < cy_lag
          let cy_lag = skew
        end
      else
        meas tran tpd trig v(sp) val=$&sp_half td=$&t0 fall=1 targ v(gp) val=$&g_half td=$&t0 fall=1
        meas tran tedge trig v(gp) val=$&g_high td=$&t0 fall=1 targ v(gp) val=$&g_low td=$&t0 fall=1
        meas tran skew trig v(cy) val=$&g_half td=$&t0 fall=1 targ v(gp) val=$&g_half td=$&t0 fall=1
        if tpd > tpd_fall
          let tpd_fall = tpd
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

* SP EDGES AND INPUT CAPACITANCE
* The sixth bit of the first burst: sp rises at 2.005 us and falls at 2.006 us.
let sp_low = 0.1*vmid_dc
let sp_high = 0.9*vmid_dc
meas tran sp_rise trig v(sp) val=$&sp_low td=2.005u rise=1 targ v(sp) val=$&sp_high td=2.005u rise=1
meas tran sp_fall trig v(sp) val=$&sp_high td=2.006u fall=1 targ v(sp) val=$&sp_low td=2.006u fall=1
meas tran charge integ i(vsp) from=2.005u to=2.0059u
meas tran sp_before find v(sp) at=2.005u
meas tran sp_after find v(sp) at=2.0059u
let cin = charge/(sp_after - sp_before)

* X RANGE
let x_min = vecmin(v(xdut.x) - v(vmid))
let x_max = vecmax(v(xdut.x) - v(vddh))

* STRESS
* Drain, gate and source of every hv device of the block.
set drains = ( xdut.xk xdut.x xdut.sd xdut.pg xdut.ng xdut.ng gp cy xdut.xk xdut.x xdut.x xdut.sd xdut.pg xdut.ne xdut.nr xdut.ng gp gp cy )
set gates = ( xdut.x xdut.xk xdut.su xdut.x xdut.x xdut.xd xdut.ng xdut.pg xdut.x xdut.xk xdut.su xdut.su xdut.x xdut.sd xdut.x xdut.xd xdut.pg xdut.ng xdut.pg )
set sources = ( vmid vmid vmid vmid vmid vmid vmid vmid vddh vddh vddh vddh vddh vddh xdut.ne xdut.nr vddh vddh vddh )
let peak = 0
let j = 1
while j <= 19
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

* QUIESCENT CURRENT
meas tran ivddh_high avg i(vvddh) from=10u to=12u
meas tran ivddh_low avg i(vvddh) from=20u to=22u
let iq = -1e6*ivddh_high
if -1e6*ivddh_low > iq
  let iq = -1e6*ivddh_low
end

* FIGURES
let errors = errors + missed
let tpd_rise_ps = 1e12*tpd_rise
let tpd_fall_ps = 1e12*tpd_fall
let gp_rise_ps = 1e12*gp_rise
let gp_fall_ps = 1e12*gp_fall
let dead_ps = 1e12*dead_min
let dead_max_ps = 1e12*dead_max
let cy_lag_ps = 1e12*cy_lag
let sp_rise_ps = 1e12*sp_rise
let sp_fall_ps = 1e12*sp_fall
let cin_sp_ff = 1e15*cin
echo "errors = $&errors"
echo "missed = $&missed"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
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
echo "iq_vddh_ua = $&iq"
.endc
.end
