.subckt high_shifter sp gp pg cn st vmid vddh vss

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
* st follows sa through the shortest rhigh, so xsup lets go as soon as sa has risen. Through
* 5 kohm st stayed up to 1 V under VDDH for some 20 ns after release, xsup held x's low level up
* and the edges were still settling in the measured window (note "High-side shifter: edges
* still settling in the measured window").
xrst sa st vss rhigh w=0.5u l=0.5u                       ; 1.4 kohm, the shortest rhigh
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
xrg gp gd vss rppd w=10u l=3.5u                          ; 100 ohm, turn-on ramp 130 to 175 ps in the slice
xcgd gd vddh cap_cmim w=4u l=4u                          ; 24 fF, keeps mp1's source-gate voltage under 0.55 V in a 10 ns supply ramp

.ends high_shifter
