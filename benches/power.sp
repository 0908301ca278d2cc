Ocostack power by block and item, fast range, 500 MHz into 4 pF
.param vmid_pct=0 vdd_delay=0 ramp=10n run=1 run_at=1 fast_at=1 fast=1 freq=500e6 cload=4p settle=24.5n
.csparam freq={freq}
.csparam settle={settle}

* SUPPLIES, CONTROLS AND LOAD
.include $ROOT/benches/include/supplies.inc
vin in_src 0 pulse(0 {vdd} {ramp + 0.5n} 50p 50p {0.5/freq-50p} {1/freq})
rin in_src in 50

* DRIVER
* cells/ocostack.sp with its slices opened, written by scripts/flatten_top.py into the build
* folder (make power), so that every block is a top-level instance. Slice K's blocks and nets
* carry K: xshift0, xlow0, xhigh0, q0, sp0.
.include $ROOT/build/power_top.inc

* TERMINAL CURRENTS
.probe i(xbuffer) i(xenable) i(xens) i(xbias) i(xstack) i(xdmid) i(xdhigh) i(xdvdd)
.probe i(xshift0) i(xshift1) i(xshift2) i(xshift3) i(xshift4) i(xshift5) i(xshift6) i(xshift7)
.probe i(xlow0) i(xlow1) i(xlow2) i(xlow3) i(xlow4) i(xlow5) i(xlow6) i(xlow7)
.probe i(xhigh0) i(xhigh1) i(xhigh2) i(xhigh3) i(xhigh4) i(xhigh5) i(xhigh6) i(xhigh7)
.probe i(xc0) i(xc1) i(xl2) i(xl3) i(xl4) i(xl5) i(xl6) i(xl7)

* Half a period past the window, where the last edge window can end
.tran 5p {settle + 2.5/freq} 0 20p uic
.save v(in) v(load) v(vdd) v(vddh) v(vmid) v(vmid_src) i(vvdd) i(vvddh) i(vvmid)
.save v(gn0) v(gp0) v(cx) v(cy) v(xstack.drains) v(xhigh0.x)
.save xbuffer:vdd#branch xenable:vmid#branch xens:vmid#branch xbias:vddh#branch
.save xstack:vddh#branch xstack:vmid#branch xstack:out#branch
.save xdmid#branch xdhigh#branch xdvdd#branch
.save xshift0:vmid#branch xshift1:vmid#branch xshift2:vmid#branch xshift3:vmid#branch
.save xshift4:vmid#branch xshift5:vmid#branch xshift6:vmid#branch xshift7:vmid#branch
.save xlow0:vmid#branch xlow0:gn#branch xlow0:sp#branch
.save xlow1:vmid#branch xlow1:gn#branch xlow1:sp#branch
.save xlow2:vmid#branch xlow2:gn#branch xlow2:sp#branch
.save xlow3:vmid#branch xlow3:gn#branch xlow3:sp#branch
.save xlow4:vmid#branch xlow4:gn#branch xlow4:sp#branch
.save xlow5:vmid#branch xlow5:gn#branch xlow5:sp#branch
.save xlow6:vmid#branch xlow6:gn#branch xlow6:sp#branch
.save xlow7:vmid#branch xlow7:gn#branch xlow7:sp#branch
.save xhigh0:vmid#branch xhigh0:vddh#branch xhigh0:gp#branch
.save xhigh1:vmid#branch xhigh1:vddh#branch xhigh1:gp#branch
.save xc0:vmid#branch xc0:vddh#branch xc0:cx#branch xc0:cy#branch
.save xc1:vmid#branch xc1:vddh#branch xc1:cx#branch xc1:cy#branch
.save xl2:vmid#branch xl2:vddh#branch xl3:vmid#branch xl3:vddh#branch xl4:vmid#branch xl4:vddh#branch
.save xl5:vmid#branch xl5:vddh#branch xl6:vmid#branch xl6:vddh#branch xl7:vmid#branch xl7:vddh#branch
.save xhigh2:vmid#branch xhigh2:vddh#branch xhigh2:gp#branch
.save xhigh3:vmid#branch xhigh3:vddh#branch xhigh3:gp#branch
.save xhigh4:vmid#branch xhigh4:vddh#branch xhigh4:gp#branch
.save xhigh5:vmid#branch xhigh5:vddh#branch xhigh5:gp#branch
.save xhigh6:vmid#branch xhigh6:vddh#branch xhigh6:gp#branch
.save xhigh7:vmid#branch xhigh7:vddh#branch xhigh7:gp#branch

* Channel currents of the cascodes with their terminal voltages. Nested instances have no probes,
* but the model reports ids.
.save v(xstack.xseg0.x) v(xstack.xseg1.x) v(xstack.xseg2.x) v(xstack.xseg3.x)
.save v(xstack.xseg4.x) v(xstack.xseg5.x) v(xstack.xseg6.x) v(xstack.xseg7.x)
.save v(xstack.xseg0.y) v(xstack.xseg1.y) v(xstack.xseg2.y) v(xstack.xseg3.y)
.save v(xstack.xseg4.y) v(xstack.xseg5.y) v(xstack.xseg6.y) v(xstack.xseg7.y)
.save @n.xstack.xseg0.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg0.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg1.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg1.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg2.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg2.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg3.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg3.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg4.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg4.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg5.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg5.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg6.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg6.xmp2.nsg13_hv_pmos[ids]
.save @n.xstack.xseg7.xmn2.nsg13_hv_nmos[ids] @n.xstack.xseg7.xmp2.nsg13_hv_pmos[ids]

.control
set num_threads=1
run
write tran.raw v(in) v(load) v(vdd) v(vddh) v(vmid_src) i(vvdd) i(vvddh) i(vvmid)

let period = 1/freq
let t0 = settle
let t1 = settle + 2*period
let failures = 0

* SETTLED LEVELS
* Each supply source within 1 % of its mean over the window. VMID at the driver is only averaged,
* since it carries the switching ripple.
foreach node vdd vddh vmid_src
  let level = -1
  let low = -1
  let high = -1
  meas tran level avg v($node) from=$&t0 to=$&t1
  meas tran low min v($node) from=$&t0 to=$&t1
  meas tran high max v($node) from=$&t0 to=$&t1
  if level <= 0 or high > 1.01*level or low < 0.99*level
    echo "error: $node is not settled between $&t0 and $&t1 s"
    let failures = failures + 1
  end
  let level_{$node} = level
end
let vddh_v = level_vddh
let vmid_v = -1
meas tran vmid_v avg v(vmid) from=$&t0 to=$&t1
if vmid_v <= 0
  echo "error: no VMID level"
  let failures = failures + 1
end

* OUTPUT EDGES
* Five crossings of the load at VDDH/2 from half a period before the window. The last four are
* two rising and two falling edges, and each owns the time from the midpoint with the crossing
* before it to the midpoint with the one after, so that the four spans tile two periods. Each
* edge must reach 90 % (rising) or 10 % (falling) of VDDH in its span, and crossings two apart
* must repeat at the input's period.
let half = vddh_v/2
set half = $&half
let t_search = t0 - period/2
let t_end = settle + 2.5*period
let first_rise = -1
meas tran first_rise when v(load)=$half rise=1 td=$&t_search
foreach k 1 2 3 4 5
  let crossing = -1
  meas tran crossing when v(load)=$half cross=$k td=$&t_search
  if crossing < t_search
    echo "error: crossing $k of the load is missing, so the output does not follow the input"
    let failures = failures + 1
  end
  let c$k = crossing
end
let b0 = (c1 + c2)/2
let b1 = (c2 + c3)/2
let b2 = (c3 + c4)/2
let b3 = (c4 + c5)/2
let b4 = b0 + 2*period
if b4 > t_end or abs(c3 - c1 - period) > 0.05*period or abs(c4 - c2 - period) > 0.05*period or abs(c5 - c3 - period) > 0.05*period
  echo "error: the output edges do not repeat at the input period in the window"
  let failures = failures + 1
end
if abs(first_rise - c1) < 1e-12
  let from_rise1 = b1
  let to_rise1 = b2
  let from_rise2 = b3
  let to_rise2 = b4
  let from_fall1 = b0
  let to_fall1 = b1
  let from_fall2 = b2
  let to_fall2 = b3
else
  let from_rise1 = b0
  let to_rise1 = b1
  let from_rise2 = b2
  let to_rise2 = b3
  let from_fall1 = b1
  let to_fall1 = b2
  let from_fall2 = b3
  let to_fall2 = b4
end
if failures = 0
  foreach k 1 2
    let from = from_rise$k
    let to = to_rise$k
    let extreme = -1
    meas tran extreme max v(load) from=$&from to=$&to
    if extreme < 0.9*vddh_v
      echo "error: rising edge $k does not reach 90 % of VDDH"
      let failures = failures + 1
    end
    let from = from_fall$k
    let to = to_fall$k
    let extreme = 1e3
    meas tran extreme min v(load) from=$&from to=$&to
    if extreme > 0.1*vddh_v
      echo "error: falling edge $k does not reach 10 % of VDDH"
      let failures = failures + 1
    end
  end
end

* GROUP POWER BY SUPPLY
* Terminal current into each block times its supply node. VMID is taken at the driver's side of
* the bench's 1 ohm, whose own loss is the feed item.
let p_buffer_vdd = v(vdd)*xbuffer:vdd#branch
let p_shifters_vmid = v(vmid)*(xenable:vmid#branch + xens:vmid#branch)
let p_low_owner_vmid = 0*v(vmid)
let p_low_other_vmid = 0*v(vmid)
let p_high_owner_vmid = 0*v(vmid)
let p_high_owner_vddh = 0*v(vmid)
let p_high_other_vmid = 0*v(vmid)
let p_high_other_vddh = 0*v(vmid)
let p_clamp_vmid = v(vmid)*(xc0:vmid#branch + xc1:vmid#branch)
let p_clamp_vddh = v(vddh)*(xc0:vddh#branch + xc1:vddh#branch)
foreach k 2 3 4 5 6 7
  let p_clamp_vmid = p_clamp_vmid + v(vmid)*xl{$k}:vmid#branch
  let p_clamp_vddh = p_clamp_vddh + v(vddh)*xl{$k}:vddh#branch
end
foreach k 0 1 2 3 4 5 6 7
  let p_shifters_vmid = p_shifters_vmid + v(vmid)*xshift{$k}:vmid#branch
end
foreach k 0 1
  let p_low_owner_vmid = p_low_owner_vmid + v(vmid)*xlow{$k}:vmid#branch
  let p_high_owner_vmid = p_high_owner_vmid + v(vmid)*xhigh{$k}:vmid#branch
  let p_high_owner_vddh = p_high_owner_vddh + v(vddh)*xhigh{$k}:vddh#branch
end
foreach k 2 3 4 5 6 7
  let p_low_other_vmid = p_low_other_vmid + v(vmid)*xlow{$k}:vmid#branch
  let p_high_other_vmid = p_high_other_vmid + v(vmid)*xhigh{$k}:vmid#branch
  let p_high_other_vddh = p_high_other_vddh + v(vddh)*xhigh{$k}:vddh#branch
end
let p_bias_vddh = v(vddh)*xbias:vddh#branch
let p_stack_vddh = v(vddh)*xstack:vddh#branch
let p_stack_vmid = v(vmid)*xstack:vmid#branch
let p_decoupling_vdd = v(vdd)*xdvdd#branch
let p_decoupling_vmid = v(vmid)*(xdmid#branch - xdhigh#branch)
let p_decoupling_vddh = v(vddh)*xdhigh#branch
let p_vmid_feed = -(v(vmid_src) - v(vmid))*i(vvmid)
let p_supply_vdd = -v(vdd)*i(vvdd)
let p_supply_vmid = -v(vmid_src)*i(vvmid)
let p_supply_vddh = -v(vddh)*i(vvddh)

foreach name p_buffer_vdd p_shifters_vmid p_low_owner_vmid p_low_other_vmid p_high_owner_vmid p_high_owner_vddh p_high_other_vmid p_high_other_vddh p_clamp_vmid p_clamp_vddh p_bias_vddh p_stack_vddh p_stack_vmid p_decoupling_vdd p_decoupling_vmid p_decoupling_vddh p_vmid_feed p_supply_vdd p_supply_vmid p_supply_vddh
  let result = -1e30
  meas tran result avg $name from=$&t0 to=$&t1
  if result < -1e29
    echo "error: no average of $name"
    let failures = failures + 1
  end
  let mw_$name = result*1e3
end
let group_sum = mw_p_buffer_vdd + mw_p_shifters_vmid + mw_p_low_owner_vmid + mw_p_low_other_vmid
let group_sum = group_sum + mw_p_high_owner_vmid + mw_p_high_owner_vddh + mw_p_high_other_vmid + mw_p_high_other_vddh
let group_sum = group_sum + mw_p_clamp_vmid + mw_p_clamp_vddh
let group_sum = group_sum + mw_p_bias_vddh + mw_p_stack_vddh + mw_p_stack_vmid
let group_sum = group_sum + mw_p_decoupling_vdd + mw_p_decoupling_vmid + mw_p_decoupling_vddh + mw_p_vmid_feed
let supply_total = mw_p_supply_vdd + mw_p_supply_vmid + mw_p_supply_vddh
let sum_error_pct = (group_sum - supply_total)/supply_total*100
if abs(sum_error_pct) > 1
  echo "error: the blocks add up to $&group_sum mW against $&supply_total mW from the supplies"
  let failures = failures + 1
end

* DRIVER PIN CHARGE
* Charge that each driver pushes into its output net per period, from the positive part of the
* current leaving the pin. gn, sp and cx are charged from VMID. gp and cy are charged from VDDH
* and discharged into VMID, so they cost VDDH - VMID.
let out_gn = 0*v(vmid)
let out_sp = 0*v(vmid)
let out_gp = 0*v(vmid)
let out_cx = -(xc0:cx#branch + xc1:cx#branch)
let out_cy = -(xc0:cy#branch + xc1:cy#branch)
foreach k 0 1 2 3 4 5 6 7
  let out_gn = out_gn - xlow{$k}:gn#branch
  let out_sp = out_sp - xlow{$k}:sp#branch
  let out_gp = out_gp - xhigh{$k}:gp#branch
end
foreach pin gn sp gp cx cy
  let pushed = (out_$pin + abs(out_$pin))/2
  let result = -1e30
  meas tran result integ pushed from=$&t0 to=$&t1
  if result < -1e29
    echo "error: no charge on $pin"
    let failures = failures + 1
  end
  let q_$pin = result/2
end

* STACK EDGES
* Net charge per period in the edge windows: into OUT on rising edges, and through the eight
* cascodes' channels. The model's ids is the channel current without its sign, which is taken
* from the cascode's own drain-source voltage. mn2 carrying current from x into the drains on a
* rising edge, and mp2 from the drains into y on a falling one, is the dead-time assist, which
* moves the drains from VMID.
let out_stack = -xstack:out#branch
let assist_n = 0*v(vmid)
let assist_p = 0*v(vmid)
foreach k 0 1 2 3 4 5 6 7
  let across = v(xstack.xseg{$k}.x) - v(xstack.drains)
  let assist_n = assist_n + @n.xstack.xseg{$k}.xmn2.nsg13_hv_nmos[ids]*across/(abs(across) + 1e-6)
  let across = v(xstack.drains) - v(xstack.xseg{$k}.y)
  let assist_p = assist_p + @n.xstack.xseg{$k}.xmp2.nsg13_hv_pmos[ids]*across/(abs(across) + 1e-6)
end
let into_drains = assist_n - assist_p
foreach sense rise fall
  let sum_out = 0
  let sum_channel = 0
  let sum_n = 0
  let sum_p = 0
  foreach k 1 2
    let from = from_{$sense}$k
    let to = to_{$sense}$k
    let charge_out = -1e30
    let charge_channel = -1e30
    let charge_n = -1e30
    let charge_p = -1e30
    meas tran charge_out integ out_stack from=$&from to=$&to
    meas tran charge_channel integ into_drains from=$&from to=$&to
    meas tran charge_n integ assist_n from=$&from to=$&to
    meas tran charge_p integ assist_p from=$&from to=$&to
    if charge_out < -1e29 or charge_channel < -1e29 or charge_n < -1e29 or charge_p < -1e29
      echo "error: no charge in the window of $sense edge $k"
      let failures = failures + 1
    end
    let sum_out = sum_out + charge_out/2
    let sum_channel = sum_channel + charge_channel/2
    let sum_n = sum_n + charge_n/2
    let sum_p = sum_p + charge_p/2
  end
  let out_$sense = sum_out
  let channel_$sense = sum_channel
  let n_$sense = sum_n
  let p_$sense = sum_p
end
let q_out_rise = out_rise
let q_out_fall = -out_fall
let q_drains_rise = channel_rise - out_rise
let q_drains_fall = out_fall - channel_fall
let q_assist_rise = n_rise
let q_assist_fall = p_fall

* STACK POWER OVER THE EDGE WINDOWS
let p_stack = p_stack_vddh + p_stack_vmid
let stack_edges_mw = -1e30
meas tran stack_edges_mw avg p_stack from=$&b0 to=$&b4
if stack_edges_mw < -1e29
  echo "error: no stack power over the edge windows"
  let failures = failures + 1
end
let stack_edges_mw = stack_edges_mw*1e3

* ITEMS
* The load and the drains are charge drawn from VDDH. The assist on a rising edge brings part of
* that charge from VMID instead, a saving of VDDH - VMID on it. On a falling edge the assist
* should return drain charge into VMID through the y clamp, and where mp2 carries charge from y
* into the drains instead, VMID loses that charge. The mid nodes are the rest of the stack: x and
* y, the cascodes' channel charge and any clamp overlap. The drivers' pin items are the charge
* that each pushes into its output net, at the swing it draws that charge from.
let low_owner_mw = mw_p_low_owner_vmid
let low_other_mw = mw_p_low_other_vmid
let high_owner_mw = mw_p_high_owner_vmid + mw_p_high_owner_vddh
let high_other_mw = mw_p_high_other_vmid + mw_p_high_other_vddh
let stack_mw = mw_p_stack_vmid + mw_p_stack_vddh
let decoupling_mw = mw_p_decoupling_vdd + mw_p_decoupling_vmid + mw_p_decoupling_vddh
let load_mw = q_out_rise*vddh_v*freq*1e3
let drains_mw = q_drains_rise*vddh_v*freq*1e3
let assist_rise_mw = -q_assist_rise*(vddh_v - vmid_v)*freq*1e3
let assist_fall_mw = -q_assist_fall*vmid_v*freq*1e3
let mid_nodes_mw = stack_edges_mw - load_mw - drains_mw - assist_rise_mw - assist_fall_mw
let gn_mw = q_gn*vmid_v*freq*1e3
let sp_mw = q_sp*vmid_v*freq*1e3
let cx_mw = q_cx*vmid_v*freq*1e3
let gp_mw = q_gp*(vddh_v - vmid_v)*freq*1e3
let cy_mw = q_cy*(vddh_v - vmid_v)*freq*1e3
let clamp_mw = mw_p_clamp_vmid + mw_p_clamp_vddh
let chains_mw = low_owner_mw + low_other_mw + high_owner_mw + high_other_mw + clamp_mw - gn_mw - sp_mw - cx_mw - gp_mw - cy_mw
let c_load_pf = q_out_rise/vddh_v*1e12
let c_load_fall_pf = q_out_fall/vddh_v*1e12
let c_drains_pf = q_drains_rise/vddh_v*1e12
let c_drains_fall_pf = q_drains_fall/vddh_v*1e12
let assist_rise_pc = q_assist_rise*1e12
let assist_fall_pc = q_assist_fall*1e12

write power.raw v(load) v(gn0) v(gp0) v(cx) v(cy) v(xstack.drains) v(xhigh0.x) v(xstack.xseg0.x) v(xstack.xseg0.y) out_stack assist_n assist_p p_stack

if failures > 0
  echo "error: $&failures checks failed, no figures"
  quit 1
end

* FIGURES
echo "vddh_v = $&vddh_v"
echo "vmid_v = $&vmid_v"
echo "buffer_vdd_mw = $&mw_p_buffer_vdd"
echo "shifters_vmid_mw = $&mw_p_shifters_vmid"
echo "low_owner_vmid_mw = $&mw_p_low_owner_vmid"
echo "low_other_vmid_mw = $&mw_p_low_other_vmid"
echo "high_owner_vddh_mw = $&mw_p_high_owner_vddh"
echo "high_owner_vmid_mw = $&mw_p_high_owner_vmid"
echo "high_owner_mw = $&high_owner_mw"
echo "high_other_vddh_mw = $&mw_p_high_other_vddh"
echo "high_other_vmid_mw = $&mw_p_high_other_vmid"
echo "high_other_mw = $&high_other_mw"
echo "bias_vddh_mw = $&mw_p_bias_vddh"
echo "stack_vddh_mw = $&mw_p_stack_vddh"
echo "stack_vmid_mw = $&mw_p_stack_vmid"
echo "stack_mw = $&stack_mw"
echo "decoupling_vdd_mw = $&mw_p_decoupling_vdd"
echo "decoupling_vmid_mw = $&mw_p_decoupling_vmid"
echo "decoupling_vddh_mw = $&mw_p_decoupling_vddh"
echo "decoupling_mw = $&decoupling_mw"
echo "vmid_feed_mw = $&mw_p_vmid_feed"
echo "group_sum_mw = $&group_sum"
echo "supply_vdd_mw = $&mw_p_supply_vdd"
echo "supply_vmid_mw = $&mw_p_supply_vmid"
echo "supply_vddh_mw = $&mw_p_supply_vddh"
echo "supply_total_mw = $&supply_total"
echo "sum_error_pct = $&sum_error_pct"
echo "load_mw = $&load_mw"
echo "drains_mw = $&drains_mw"
echo "assist_rise_mw = $&assist_rise_mw"
echo "assist_fall_mw = $&assist_fall_mw"
echo "mid_nodes_mw = $&mid_nodes_mw"
echo "gn_mw = $&gn_mw"
echo "sp_mw = $&sp_mw"
echo "gp_mw = $&gp_mw"
echo "cx_mw = $&cx_mw"
echo "cy_mw = $&cy_mw"
echo "chains_mw = $&chains_mw"
echo "clamp_vmid_mw = $&mw_p_clamp_vmid"
echo "clamp_vddh_mw = $&mw_p_clamp_vddh"
echo "clamp_mw = $&clamp_mw"
echo "c_load_pf = $&c_load_pf"
echo "c_load_fall_pf = $&c_load_fall_pf"
echo "c_drains_pf = $&c_drains_pf"
echo "c_drains_fall_pf = $&c_drains_fall_pf"
echo "assist_rise_pc = $&assist_rise_pc"
echo "assist_fall_pc = $&assist_fall_pc"
.endc
.end
