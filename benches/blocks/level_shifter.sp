level_shifter block bench
.param vt_shift=0.01 imbalance=0.02
.param vmid_v={vddh/2*(1+vmid_pct/100)}

* SUPPLIES
* VMID ramps over 1 us while VDD is still 0, then VDD comes up
vvdd vdd 0 pwl(0 0 1.1u 0 1.2u {vdd})
vvmid vmid_src 0 pwl(0 0 1u {vmid_v})
rmid vmid_src vmid 1
vhalf_a half_a 0 {vdd/2}
vhalf_q half_q 0 {vmid_v/2}

* INPUT
* a rises at 1.400, 1.402, 1.404 and 1.406 us, falls 1 ns later, and rises for good at 1.408 us
vina ina_src 0 pwl(0 {vdd} 1.4u {vdd} 1.40005u 0 1.401u 0 1.40105u {vdd} 1.402u {vdd} 1.40205u 0 1.403u 0 1.40305u {vdd}
+ 1.404u {vdd} 1.40405u 0 1.405u 0 1.40505u {vdd} 1.406u {vdd} 1.40605u 0 1.407u 0 1.40705u {vdd} 1.408u {vdd} 1.40805u 0)
vinab inab_src 0 pwl(0 0 1.4u 0 1.40005u {vdd} 1.401u {vdd} 1.40105u 0 1.402u 0 1.40205u {vdd} 1.403u {vdd} 1.40305u 0
+ 1.404u 0 1.40405u {vdd} 1.405u {vdd} 1.40505u 0 1.406u 0 1.40605u {vdd} 1.407u {vdd} 1.40705u 0 1.408u 0 1.40805u {vdd})
rina ina_src ina 50
rinab inab_src inab 50

* Two equal buffer output stages, so a and ab arrive together as they do from input_buffer
xnia a ina 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
xpia a ina vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
xnib ab inab 0 0 sg13_lv_nmos w=24u l=0.13u ng=6
xpib ab inab vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12

* DEVICE UNDER TEST
vimid vmid vmid_dut 0
xdut a ab q qb vmid_dut 0 level_shifter
xloadq ql q 0 vmid loadinv
xwqb qb 0 cparasitic c=5f

* OTHER EIGHT SHIFTERS
* Copies 1 and 2 see one input lowered by vt_shift, which acts as a threshold raised by the same
* amount on every device that input drives. Copy 3 has a raised by imbalance during power-up,
* which pushes its latch toward q high, against the skew. Copy 4 stands for the other five.
vshift1 a a1 {vt_shift}
x1 a1 ab q1 qb1 vmid 0 level_shifter
vshift2 ab ab2 {vt_shift}
x2 a ab2 q2 qb2 vmid 0 level_shifter
vimb a3 a pwl(0 {imbalance} 1.1u {imbalance} 1.12u 0)
x3 a3 ab q3 qb3 vmid 0 level_shifter
x4 a ab q4 qb4 vmid 0 level_shifter m=5
xload1q q1l q1 0 vmid loadinv
xload2q q2l q2 0 vmid loadinv
xload3q q3l q3 0 vmid loadinv
xload4q q4l q4 0 vmid loadinv m=5

* LOW DRIVER FIRST STAGE
* q drives the low driver's NAND input (xsn1, xsp1) with en high, and qb only its wire.
.subckt loadinv out in vss vmid
xn out in vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xp out in vmid vmid sg13_hv_pmos w=16u l=0.4u ng=4
.ends loadinv

* The default reltol of 1e-3 stops with "timestep too small" in the microsecond supply ramp, so
* this deck keeps the first build's 1e-4.
.option reltol=1e-4

.control
set num_threads=1
save a ab q qb q1 q2 q3 q4 qb1 qb2 qb3 qb4 half_a half_q vvdd#branch vimid#branch
tran 10p 1.7u 0 5n

let ha = v(half_a)[0]
let hq = v(half_q)[0]

* POWER-UP STATE
meas tran pq0 find v(q) at=1.1u
meas tran pqb0 find v(qb) at=1.1u
let pq = pq0
let pqb = pqb0
foreach n 1 2 3 4
  meas tran pqn find v(q$n) at=1.1u
  meas tran pqbn find v(qb$n) at=1.1u
  if pqn > pq
    let pq = pqn
  end
  if pqbn < pqb
    let pqb = pqbn
  end
end

* DELAYS
* Measured in the third period. A delay whose event is missing stays at 1 s, so its row fails.
let tr = 1
let tf = 1
let tbr = 1
let tbf = 1
let tr1 = 1
let tf1 = 1
let tbr1 = 1
let tbf1 = 1
let tr2 = 1
let tf2 = 1
let tbr2 = 1
let tbf2 = 1
let ta = 1
meas tran tr trig v(a) val=$&ha rise=1 td=1.4039u targ v(q) val=$&hq rise=1 td=1.4039u
meas tran tf trig v(a) val=$&ha fall=1 td=1.4049u targ v(q) val=$&hq fall=1 td=1.4049u
meas tran tbf trig v(ab) val=$&ha fall=1 td=1.4039u targ v(qb) val=$&hq fall=1 td=1.4039u
meas tran tbr trig v(ab) val=$&ha rise=1 td=1.4049u targ v(qb) val=$&hq rise=1 td=1.4049u
meas tran tr1 trig v(a) val=$&ha rise=1 td=1.4039u targ v(q1) val=$&hq rise=1 td=1.4039u
meas tran tf1 trig v(a) val=$&ha fall=1 td=1.4049u targ v(q1) val=$&hq fall=1 td=1.4049u
meas tran tbf1 trig v(ab) val=$&ha fall=1 td=1.4039u targ v(qb1) val=$&hq fall=1 td=1.4039u
meas tran tbr1 trig v(ab) val=$&ha rise=1 td=1.4049u targ v(qb1) val=$&hq rise=1 td=1.4049u
meas tran tr2 trig v(a) val=$&ha rise=1 td=1.4039u targ v(q2) val=$&hq rise=1 td=1.4039u
meas tran tf2 trig v(a) val=$&ha fall=1 td=1.4049u targ v(q2) val=$&hq fall=1 td=1.4049u
meas tran tbf2 trig v(ab) val=$&ha fall=1 td=1.4039u targ v(qb2) val=$&hq fall=1 td=1.4039u
meas tran tbr2 trig v(ab) val=$&ha rise=1 td=1.4049u targ v(qb2) val=$&hq rise=1 td=1.4049u

* 10 to 90 % rise of a, for the record
let a10 = 0.2*ha
let a90 = 1.8*ha
meas tran ta trig v(a) val=$&a10 rise=1 td=1.4039u targ v(a) val=$&a90 rise=1 td=1.4039u

let tmax = tr
if tf > tmax
  let tmax = tf
end
if tbr > tmax
  let tmax = tbr
end
if tbf > tmax
  let tmax = tbf
end

* STATIC CURRENTS
* worse of the two states: input low after power-up, and input high 270 ns after the last edge,
* when the slow recovery of the pull-up gates has died down
meas tran idd_low avg vvdd#branch from=1.38u to=1.4u
meas tran idd_high avg vvdd#branch from=1.68u to=1.7u
meas tran imid_low avg vimid#branch from=1.38u to=1.4u
meas tran imid_high avg vimid#branch from=1.68u to=1.7u
let idd = -1e6*idd_low
if -1e6*idd_high > idd
  let idd = -1e6*idd_high
end
let imid = 1e6*imid_low
if 1e6*imid_high > imid
  let imid = 1e6*imid_high
end

let tpd_rise = 1e12*tr
let tpd_fall = 1e12*tf
let tpdb_rise = 1e12*tbr
let tpdb_fall = 1e12*tbf
let tpd_max = 1e12*tmax
let skew = 1e12*(tr - tf)
let skewb = 1e12*(tbr - tbf)
let dr_a = 1e12*(tr1 - tr)
let df_a = 1e12*(tf1 - tf)
let dbr_a = 1e12*(tbr1 - tbr)
let dbf_a = 1e12*(tbf1 - tbf)
let dr_ab = 1e12*(tr2 - tr)
let df_ab = 1e12*(tf2 - tf)
let dbr_ab = 1e12*(tbr2 - tbr)
let dbf_ab = 1e12*(tbf2 - tbf)
let a_rise = 1e12*ta
echo "tpd_rise_ps = $&tpd_rise"
echo "tpd_fall_ps = $&tpd_fall"
echo "tpdb_rise_ps = $&tpdb_rise"
echo "tpdb_fall_ps = $&tpdb_fall"
echo "tpd_max_ps = $&tpd_max"
echo "skew_ps = $&skew"
echo "skewb_ps = $&skewb"
echo "dtpd_rise_a_ps = $&dr_a"
echo "dtpd_fall_a_ps = $&df_a"
echo "dtpdb_rise_a_ps = $&dbr_a"
echo "dtpdb_fall_a_ps = $&dbf_a"
echo "dtpd_rise_ab_ps = $&dr_ab"
echo "dtpd_fall_ab_ps = $&df_ab"
echo "dtpdb_rise_ab_ps = $&dbr_ab"
echo "dtpdb_fall_ab_ps = $&dbf_ab"
echo "a_rise_ps = $&a_rise"
echo "powerup_q_v = $&pq"
echo "powerup_qb_v = $&pqb"
echo "idd_ua = $&idd"
echo "imid_ua = $&imid"
.endc
.end
