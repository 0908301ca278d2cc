.subckt high_shifter_ramp sp gp pg cn st vmid vddh vss

* Lengths are the layout minimum (Gat.a3, Gat.a4) except where a comment says otherwise. Wide
* devices use fingers of about 5 um, as in the stack.

* COUPLING
xcb x sp cap_cmim w=30u l=45u m=4                        ; 8.1 pF against about 1.3 pF on x, x moves 86 % of sp

* DIVIDER
xrtop vddh x vss rhigh w=0.5u l=185u                     ; 390 kohm at fast_hot, 600 kohm typical
xrbot x vmid vss rhigh w=0.5u l=185u                     ; 390 kohm at fast_hot, 600 kohm typical

* KEEPER
xkin xk x vmid vss sg13_hv_nmos w=2u l=0.45u             ; xk follows x within 0.25 ns
xkip xk x vddh vddh sg13_hv_pmos w=4u l=0.4u             ; xk follows x within 0.25 ns
xkfn x xk vmid vss sg13_hv_nmos w=1.5u l=0.45u           ; 28 times the divider current or more
xkfp x xk vddh vddh sg13_hv_pmos w=3u l=0.4u             ; holds x against the ramp's coupling current once released
xkcn vmid xk vmid vss sg13_hv_nmos w=3u l=2u             ; MOS capacitor, keeps the kick from x on xk under 0.3 V
xkcp vddh xk vddh vddh sg13_hv_pmos w=3u l=2u            ; MOS capacitor, keeps the kick from x on xk under 0.3 V

* START-UP LATCH
* The capacitors set the power-up state (sa at VMID, sd at VDDH) whatever the ramp, and every
* latch device has 2 um2 or more of gate. The stack xsrn/xsro releases the latch once x is high
* and the domain has passed about 1 V.
xsan sa sd vmid vss sg13_hv_nmos w=2u l=1u               ; holds sa at VMID until release
xsap sa sd vddh vddh sg13_hv_pmos w=4u l=0.5u            ; lifts sa within 1 ns of release
xsbn sd sa vmid vss sg13_hv_nmos w=4u l=0.5u             ; holds sd low once released, against the data on x
xsbp sd sa vddh vddh sg13_hv_pmos w=1u l=2u              ; weak, a twentieth of the release stack
xsrn sd x sr vss sg13_hv_nmos w=6u l=0.5u                ; release stack, 3 um2 each
xsro sr x vmid vss sg13_hv_nmos w=6u l=0.5u              ; release stack, 3 um2 each
xcsa sa vmid cap_cmim w=6u l=6u                          ; 54 fF, sa powers up at VMID
xcsd vddh sd cap_cmim w=6u l=6u                          ; 54 fF, sd powers up at VDDH

* START-UP PULL-UPS
* st follows sa with a time constant of about 5 ns, so xsup keeps pulling x up to the end of a
* fast ramp even when the latch released halfway through it, and lets go soon after a late release.
xrst sa st vss rhigh w=0.5u l=1.85u                      ; 5 kohm
xcst st vmid cap_cmim w=20u l=20u                        ; 0.6 pF, about 1 pF with the gate of xsup
xsup x st vddh vddh sg13_hv_pmos w=200u l=0.4u ng=40     ; carries the coupling current of a 10 ns ramp, about 2 mA
xgps gp st vddh vddh sg13_hv_pmos w=20u l=0.4u ng=4      ; keeps mp1 off while the domain is under 1 V

* START-UP GATING
* se is high until release. It cuts the pull-up of pg, so neither pg nor the RC nodes behind it
* can rise while x is still low in a fast ramp.
xsen se sa vmid vss sg13_hv_nmos w=20u l=0.45u ng=4      ; discharges the gate of xpge within 2 ns of release
xsep se sa vddh vddh sg13_hv_pmos w=2u l=0.4u            ; holds se high until release
xpge pe se vddh vddh sg13_hv_pmos w=1000u l=0.4u ng=200  ; three times xpgp, so the gating costs pg little rise time
xpgs pg se vmid vss sg13_hv_nmos w=4u l=0.45u            ; holds pg low until release
xngs ng se vmid vss sg13_hv_nmos w=4u l=0.45u            ; holds ng low until release
xcns cn se vmid vss sg13_hv_nmos w=4u l=0.45u            ; holds cn low until release

* PULL-UP GATE
xpgp pg x pe vddh sg13_hv_pmos w=350u l=0.4u ng=70       ; pg rises in 60 to 170 ps and feeds the two RC delays
xpgn pg x vmid vss sg13_hv_nmos w=120u l=0.45u ng=24     ; pg falls in 70 to 130 ps into xp4 and xcyp

* DEAD TIME
* ng is pg through rppd into the gates of xn4 and xp5, about 240 ohm and 0.75 pF. xn4 conducts
* once ng passes its threshold, so the dead time is that RC and not a chain of gates.
xrn pg ng vss rppd w=10u l=9u                            ; 240 ohm, dead time 100 to 160 ps over the corners
xngn ng x vmid vss sg13_hv_nmos w=60u l=0.45u ng=12      ; empties ng as x rises, xn4 off before xp4 on

* CLAMP RELEASE
* cn is the same RC with a shorter resistor, so cy falls with the first half of gp's turn-on. pg,
* cn and st leave the block for the y clamp line's driver in clamp_lines.
xrc pg cn vss rppd w=10u l=6u                            ; 160 ohm, cy's 50 % between gp's 10 % and 50 % points
xcnn cn x vmid vss sg13_hv_nmos w=60u l=0.45u ng=12      ; empties cn as x rises, xcyn off before xcyp on

* GP DRIVER
xp4 gp pg vddh vddh sg13_hv_pmos w=150u l=0.4u ng=30     ; gp rise 90 to 150 ps into one segment
xp5 gp ng vddh vddh sg13_hv_pmos w=40u l=0.4u ng=8       ; holds gp through the dead time, and helps its rise
xn4 gd ng vmid vss sg13_hv_nmos w=300u l=0.45u ng=60     ; wide, so that xrg and not xn4 sets the ramp
xrg gp gd vss rppd w=10u l=8.75u                         ; 250 ohm, slower turn-on of mp1

.ends high_shifter_ramp

.subckt slice_ramp a ab en gn gp ucx dcx pg cn st vmid vddh vss
xshift a ab q qb vmid vss level_shifter
xlow q en gn sp ucx dcx vmid vss low_driver
xhigh sp gp pg cn st vmid vddh vss high_shifter_ramp

* WIRE LOADS
* estimates for the short hops inside one slice
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f
xwsp sp vss cparasitic c=8f
.ends slice_ramp

.subckt ocostack_ramp in run fast out vdd vmid vddh vss
xbuffer in run fast a ab f fb vdd vss input_buffer
xenable f fb en enb vmid vss level_shifter
xens en ens vmid vss enable_buffer

* SLICES
* Slices 0 and 1 always run and drive the clamp lines, each through its own clamp_lines, so a
* parked segment's clamps still follow the data. The others carry only the gate load of those
* drivers, so that every slice switches at the same time.
xs0 a ab vmid gn0 gp0 ucx0 dcx0 pg0 cn0 st0 vmid vddh vss slice_ramp
xs1 a ab vmid gn1 gp1 ucx1 dcx1 pg1 cn1 st1 vmid vddh vss slice_ramp
xs2 a ab ens gn2 gp2 ucx2 dcx2 pg2 cn2 st2 vmid vddh vss slice
xs3 a ab ens gn3 gp3 ucx3 dcx3 pg3 cn3 st3 vmid vddh vss slice
xs4 a ab ens gn4 gp4 ucx4 dcx4 pg4 cn4 st4 vmid vddh vss slice
xs5 a ab ens gn5 gp5 ucx5 dcx5 pg5 cn5 st5 vmid vddh vss slice
xs6 a ab ens gn6 gp6 ucx6 dcx6 pg6 cn6 st6 vmid vddh vss slice
xs7 a ab ens gn7 gp7 ucx7 dcx7 pg7 cn7 st7 vmid vddh vss slice
xc0 ucx0 dcx0 pg0 cn0 st0 cx cy vmid vddh vss clamp_lines
xc1 ucx1 dcx1 pg1 cn1 st1 cx cy vmid vddh vss clamp_lines
xl2 pg2 cn2 vmid vddh vss clamp_load
xl3 pg3 cn3 vmid vddh vss clamp_load
xl4 pg4 cn4 vmid vddh vss clamp_load
xl5 pg5 cn5 vmid vddh vss clamp_load
xl6 pg6 cn6 vmid vddh vss clamp_load
xl7 pg7 cn7 vmid vddh vss clamp_load

* STACK AND BIAS
xbias vddh vbn vbp vss cascode_bias
xstack gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 cx cy vbn vbp out vmid vddh vss output_stack

* DECOUPLING
* about 190 pF on each half of the supply, for 0.1 V of VMID ripple at 500 MHz
xdmid vmid vss cap_cmim w=30u l=30u m=141
xdhigh vddh vmid cap_cmim w=30u l=30u m=141
xdvdd vdd vss cap_cmim w=30u l=30u m=15

* WIRE LOADS
* distribution across the eight slices and the stack's gate lines
xwa a vss cparasitic c=50f
xwab ab vss cparasitic c=50f
xwen ens vss cparasitic c=40f
xwcx cx vss cparasitic c=60f
xwcy cy vss cparasitic c=60f
xwgn0 gn0 vss cparasitic c=20f
xwgn1 gn1 vss cparasitic c=20f
xwgn2 gn2 vss cparasitic c=20f
xwgn3 gn3 vss cparasitic c=20f
xwgn4 gn4 vss cparasitic c=20f
xwgn5 gn5 vss cparasitic c=20f
xwgn6 gn6 vss cparasitic c=20f
xwgn7 gn7 vss cparasitic c=20f
xwgp0 gp0 vss cparasitic c=20f
xwgp1 gp1 vss cparasitic c=20f
xwgp2 gp2 vss cparasitic c=20f
xwgp3 gp3 vss cparasitic c=20f
xwgp4 gp4 vss cparasitic c=20f
xwgp5 gp5 vss cparasitic c=20f
xwgp6 gp6 vss cparasitic c=20f
xwgp7 gp7 vss cparasitic c=20f
xwout out vss cparasitic c=30f
.ends ocostack_ramp

* shared testbench around the whole driver: supplies, source, pad, bond wire and load
.include $ROOT/cells/slice.sp
.include $ROOT/cells/ocostack.sp

* SUPPLIES
* All three rise from 0 over ramp, VDD after a further vdd_delay. Every bench starts from zero
* (uic), because the latches and keepers have no defined operating point and the full circuit's
* operating point does not converge with VMID behind 1 ohm.
vvdd vdd 0 pwl(0 0 {vdd_delay+1p} 0 {vdd_delay+ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvmid vmid_src 0 pwl(0 0 {ramp} {vddh/2*(1+vmid_pct/100)})
rvmid vmid_src vmid 1

* CONTROLS
* run and fast come through 1 kohm, as from the segment_control flops. Each starts at its
* parameter and flips once at run_at or fast_at, which a bench places while IN is low.
vrun run_src 0 pwl(0 {vdd*run} {run_at} {vdd*run} {run_at+50p} {vdd*(1-run)})
rrun run_src run 1k
vfast fast_src 0 pwl(0 {vdd*fast} {fast_at} {vdd*fast} {fast_at+50p} {vdd*(1-fast)})
rfast fast_src fast 1k

* DUT
xdut in run fast out vdd vmid vddh 0 ocostack_ramp

* LOAD
* pad, 1 nH with Q = 20 at 500 MHz, GaN gate
cpad out 0 80f
lbond out bond 1n
rbond bond load 0.157
cload load 0 {cload}
