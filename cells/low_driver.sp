.subckt low_driver q en gn sp ucx dcx vmid vss

* Lengths are the layout minimum (Gat.a3, Gat.a4). Every device sees at most VMID, 2.83 V.

* INPUT GATE
* The first stage is small, since q comes from the level shifter's slow pull-down and must fall
* through a 400 ps pulse. Two inverters then give sb the drive that its fan-out needs.
* sb = NAND(q, en), so a parked segment holds sp at VMID and its gp high.
xsn1 sa q s12 vss sg13_hv_nmos w=6u l=0.45u ng=2
xsn2 s12 en vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xsp1 sa q vmid vmid sg13_hv_pmos w=16u l=0.4u ng=4
xsp2 sa en vmid vmid sg13_hv_pmos w=6u l=0.4u
xs0n s0 sa vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xs0p s0 sa vmid vmid sg13_hv_pmos w=30u l=0.4u ng=6
xsbn sb s0 vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xsbp sb s0 vmid vmid sg13_hv_pmos w=100u l=0.4u ng=20

* SP CHAIN
* The coupling capacitor in series with x's gates puts about 1.1 pF on sp, so the last stage is
* wide and sp edges stay near 100 ps.
xbn1 s1 sb vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xbp1 s1 sb vmid vmid sg13_hv_pmos w=100u l=0.4u ng=20
xbn2 sp s1 vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xbp2 sp s1 vmid vmid sg13_hv_pmos w=200u l=0.4u ng=40

* TURN-ON DELAY
* gn's turn-off follows sp through nd, as gp's follows it through pg, so both halves turn off
* together. The turn-on waits for sd, sb through an rppd and cap_cmim RC, while the turn-off
* follows at once.
xrd sb sd vss rppd w=0.5u l=2.7u                              ; 1.5 kohm
xcd sd vss cap_cmim w=3.2u l=3.2u                             ; 15 fF

* PULL-UP ENABLE
* ub = NAND(sb, sd, en), low only once sb has stayed high through the RC delay. A pulse shorter
* than that never turns mn1 on.
xun1 ub sb u12 vss sg13_hv_nmos w=24u l=0.45u ng=4
xun2 u12 sd u23 vss sg13_hv_nmos w=24u l=0.45u ng=4
xun3 u23 en vss vss sg13_hv_nmos w=24u l=0.45u ng=4
xup1 ub sb vmid vmid sg13_hv_pmos w=12u l=0.4u ng=2
xup2 ub sd vmid vmid sg13_hv_pmos w=12u l=0.4u ng=2
xup3 ub en vmid vmid sg13_hv_pmos w=12u l=0.4u ng=2
xubn1 u1 ub vss vss sg13_hv_nmos w=24u l=0.45u ng=4
xubp1 u1 ub vmid vmid sg13_hv_pmos w=60u l=0.4u ng=8
xnun nu u1 vss vss sg13_hv_nmos w=30u l=0.45u ng=6
xnup nu u1 vmid vmid sg13_hv_pmos w=60u l=0.4u ng=8

* PULL-DOWN ENABLE
* nd is sp inverted, so gn turns off as gp does, a stage behind the edge that x follows. A parked
* slice keeps sp high, so there xgh alone holds gn low.
xndn nd sp vss vss sg13_hv_nmos w=6u l=0.45u
xndp nd sp vmid vmid sg13_hv_pmos w=15u l=0.4u ng=2

* GN DRIVER
* The pull-up charges gn through rppd, so gn steps to near mn1's threshold and then ramps. xgh
* holds gn low through the dead time, while neither xgu nor xgd conducts, and in a parked slice.
xgu gr nu vmid vmid sg13_hv_pmos w=120u l=0.4u ng=16
xgr gr gn vss rppd w=4u l=3.7u                                ; 240 ohm, 30-90 % ramp near 170 ps
xgd gn nd vss vss sg13_hv_nmos w=30u l=0.45u ng=6
xgh gn nu vss vss sg13_hv_nmos w=4u l=0.45u

* CLAMP LINE BUFFERS
* ucx and dcx switch with gn's enables and leave the block for the x clamp line's driver in
* clamp_lines. Every slice keeps them, so that every gn sees the same load.
xcun ucx u1 vss vss sg13_hv_nmos w=100u l=0.45u ng=20
xcup ucx u1 vmid vmid sg13_hv_pmos w=120u l=0.4u ng=24
xdcn dcx sp vss vss sg13_hv_nmos w=100u l=0.45u ng=20
xdcp dcx sp vmid vmid sg13_hv_pmos w=250u l=0.4u ng=50
.ends low_driver
