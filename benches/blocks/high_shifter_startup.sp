high_shifter start-up bench
.param vmid_pct=0
.param ramp=10n
.param vm={vddh/2*(1+vmid_pct/100)}
.param goff={vdd < 1.1 ? 280p : (vdd > 1.25 ? 190p : 225p)}
.csparam ramp={ramp}

* SUPPLIES
* VMID and VDDH ramp together from 0 in the time ramp and then hold.
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvmid vmidsource 0 pwl(0 0 {ramp} {vm})
rvmid vmidsource vmid 1

* DATA
* Low until 1 ns after the supplies settle, then eight periods at 500 MHz starting high, then low
vdata data 0 pwl(
+ 0 0 {ramp+1n} 0 {ramp+1n} 0 {ramp+1n+80p} 1 {ramp+2n} 1 {ramp+2n+80p} 0 {ramp+3n} 0
+ {ramp+3n+80p} 1 {ramp+4n} 1 {ramp+4n+80p} 0 {ramp+5n} 0 {ramp+5n+80p} 1 {ramp+6n} 1
+ {ramp+6n+80p} 0 {ramp+7n} 0 {ramp+7n+80p} 1 {ramp+8n} 1 {ramp+8n+80p} 0 {ramp+9n} 0
+ {ramp+9n+80p} 1 {ramp+10n} 1 {ramp+10n+80p} 0 {ramp+11n} 0 {ramp+11n+80p} 1 {ramp+12n} 1
+ {ramp+12n+80p} 0 {ramp+13n} 0 {ramp+13n+80p} 1 {ramp+14n} 1 {ramp+14n+80p} 0 {ramp+15n} 0
+ {ramp+15n+80p} 1 {ramp+16n} 1 {ramp+16n+80p} 0 {ramp+17n} 0 {ramp+17.08n} 0 )

* SP DRIVER
edata datadrive 0 data 0 {vm}
rdata datadrive dg 50
xdrn sp dg 0 0 sg13_hv_nmos w=80u l=0.45u ng=16
xdrp sp dg vmid vmid sg13_hv_pmos w=240u l=0.4u ng=48

* DUT
xdut sp gp pg cn st vmid vddh 0 high_shifter
xcl vmid 0 pg cn st cxoff cy vmid vddh 0 clamp_lines
rcxoff cxoff 0 1k

* SEGMENT
* As in the hs bench. gn stays at 0 (the slice parked) until the data starts.
vgn gnsource 0 pwl(
+ 0 0 {ramp+2n+goff+100p} 0 {ramp+2n+goff+287p} {vm}
+ {ramp+3n+goff} {vm} {ramp+3n+goff+125p} 0 {ramp+4n+goff+100p} 0 {ramp+4n+goff+287p} {vm}
+ {ramp+5n+goff} {vm} {ramp+5n+goff+125p} 0 {ramp+6n+goff+100p} 0 {ramp+6n+goff+287p} {vm}
+ {ramp+7n+goff} {vm} {ramp+7n+goff+125p} 0 {ramp+8n+goff+100p} 0 {ramp+8n+goff+287p} {vm}
+ {ramp+9n+goff} {vm} {ramp+9n+goff+125p} 0 {ramp+10n+goff+100p} 0 {ramp+10n+goff+287p} {vm}
+ {ramp+11n+goff} {vm} {ramp+11n+goff+125p} 0
+ {ramp+12n+goff+100p} 0 {ramp+12n+goff+287p} {vm}
+ {ramp+13n+goff} {vm} {ramp+13n+goff+125p} 0
+ {ramp+14n+goff+100p} 0 {ramp+14n+goff+287p} {vm}
+ {ramp+15n+goff} {vm} {ramp+15n+goff+125p} 0
+ {ramp+16n+goff+100p} 0 {ramp+16n+goff+287p} {vm} )
rgn gnsource gn 100
rcx gnsource cx 300
vvbn vbnsource 0 pwl(0 0 {ramp} {0.52*vddh})
rvbn vbnsource vbn 1k
xcvbn vbn 0 cap_cmim w=30u l=30u m=14
vvbp vbpsource 0 pwl(0 0 {ramp} {0.48*vddh})
rvbp vbpsource vbp 1k
xcvbp vbp 0 cap_cmim w=30u l=30u m=21
xseg gn gp cx cy vbn vbp drain vmid vddh 0 stack_segment
xrdamp drain pad 0 rppd w=20u l=7.1u m=1
cpad pad 0 10f
lbond pad bond 8n
rbond bond load 1.26
cload load 0 0.5p

* CY LOAD
xclamp1 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24
xclamp2 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24
xclamp3 vmid cy vmid 0 sg13_hv_nmos w=120u l=0.45u ng=24

* WIRE LOADS
cwgp gp 0 20f
cwcy cy 0 30f

.control
set num_threads=1
save v(sp) v(gp) v(cy) v(vmid) v(vddh) v(xdut.x)
let tmax = min(ramp/50, 20n)
let tstop = ramp + 18n
tran 1p $&tstop 0 $&tmax

* LEVELS
let tset = ramp + 0.9n
meas tran vmid_dc find v(vmid) at=$&tset
meas tran vddh_dc find v(vddh) at=$&tset
let dom = vddh_dc - vmid_dc
let g20 = vmid_dc + 0.2*dom
let g50 = vmid_dc + 0.5*dom
let g80 = vmid_dc + 0.8*dom

* POWER-UP
* mp1's largest source-gate voltage through the ramp, and x as a share of the domain at the
* first data edge
let during = time lt ramp
let vsg_max = vecmax(during*(v(vddh) - v(gp)))
meas tran x_first find v(xdut.x) at=$&tset
let x_pct = 100*(x_first - vmid_dc)/dom

* EDGES
* An edge is correct when gp crosses its 50 % level in the direction that the data sets within
* 900 ps and is within 20 % of its rail 950 ps after the edge.
let n_edge = 16
let good = vector(n_edge)
let t_cross = vector(n_edge)
let n_good = 0
let rising = 1
let k = 0
while k < n_edge
  let te = ramp + 1n + k*1n
  let tc = -1
  if rising = 1
    meas tran tc when v(gp)=$&g50 fall=1 td=$&te
  else
    meas tran tc when v(gp)=$&g50 rise=1 td=$&te
  end
  let tl = te + 950p
  meas tran g_end find v(gp) at=$&tl
  let t_cross[k] = tc
  let good[k] = 0
  if tc > te and tc < te + 900p
    if rising = 1 and g_end < g20
      let good[k] = 1
    end
    if rising = 0 and g_end > g80
      let good[k] = 1
    end
  end
  let n_good = n_good + good[k]
  let rising = 1 - rising
  let k = k + 1
end

* START-UP TIME
* From the supplies settling to the first correct gp edge after which every edge is correct
let first = n_edge
let k = n_edge - 1
while k >= 0
  if good[k] = 1
    let first = k
  else
    let k = -1
  end
  let k = k - 1
end
let startup_ns = 99
if first < n_edge
  let startup_ns = 1e9*(t_cross[first] - ramp)
end
let bad_edges = n_edge - n_good

* FIGURES
echo "startup_ns = $&startup_ns"
echo "bad_edges = $&bad_edges"
echo "powerup_vsg_v = $&vsg_max"
echo "powerup_x_pct = $&x_pct"
.endc
.end
