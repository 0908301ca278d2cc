.subckt low_driver q qb en gn sp cx vmid vss

* MATCHING DELAY
* stands for the coupling capacitor and the first high-side stage, so gn and gp turn off together
xdn1 d1 qb vss vss sg13_hv_nmos w=2u l=0.45u
xdp1 d1 qb vmid vmid sg13_hv_pmos w=5u l=0.4u
xdn2 qb1 d1 vss vss sg13_hv_nmos w=3u l=0.45u
xdp2 qb1 d1 vmid vmid sg13_hv_pmos w=7.5u l=0.4u

* DEAD TIME
* gn and cx rise only once the delayed copy qbd has risen too, which delays mn1's turn-on
xen1 e1 qb1 vss vss sg13_hv_nmos w=3u l=0.45u
xep1 e1 qb1 vmid vmid sg13_hv_pmos w=7.5u l=0.4u
xen2 qbd e1 vss vss sg13_hv_nmos w=4u l=0.45u
xep2 qbd e1 vmid vmid sg13_hv_pmos w=10u l=0.4u

* GN GATE
xgn1 nb qb1 g12 vss sg13_hv_nmos w=4u l=0.45u
xgn2 g12 qbd g23 vss sg13_hv_nmos w=4u l=0.45u
xgn3 g23 en vss vss sg13_hv_nmos w=4u l=0.45u
xgp1 nb qb1 vmid vmid sg13_hv_pmos w=3u l=0.4u
xgp2 nb qbd vmid vmid sg13_hv_pmos w=3u l=0.4u
xgp3 nb en vmid vmid sg13_hv_pmos w=3u l=0.4u

* GN CHAIN
* The last PMOS is kept narrow, so mn1 turns on over about 200 ps and off in about 100 ps.
xan1 n1 nb vss vss sg13_hv_nmos w=2u l=0.45u
xap1 n1 nb vmid vmid sg13_hv_pmos w=5u l=0.4u
xan2 n2 n1 vss vss sg13_hv_nmos w=6u l=0.45u
xap2 n2 n1 vmid vmid sg13_hv_pmos w=15u l=0.4u ng=2
xan3 gn n2 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xap3 gn n2 vmid vmid sg13_hv_pmos w=24u l=0.4u ng=4

* CLAMP LINE
* cx is gn without the enable, so a parked segment's x clamp still follows the data. It drives
* half of the eight x clamps (about 1.2 pF) in slices 0 and 1 and nothing in the others.
xcn1 cb qb1 c12 vss sg13_hv_nmos w=6u l=0.45u
xcn2 c12 qbd vss vss sg13_hv_nmos w=6u l=0.45u
xcp1 cb qb1 vmid vmid sg13_hv_pmos w=6u l=0.4u
xcp2 cb qbd vmid vmid sg13_hv_pmos w=6u l=0.4u
xcn3 c1 cb vss vss sg13_hv_nmos w=8u l=0.45u
xcp3 c1 cb vmid vmid sg13_hv_pmos w=20u l=0.4u ng=2
xcn4 c2 c1 vss vss sg13_hv_nmos w=24u l=0.45u ng=2
xcp4 c2 c1 vmid vmid sg13_hv_pmos w=60u l=0.4u ng=4
xcn5 cx c2 vss vss sg13_hv_nmos w=48u l=0.45u ng=8
xcp5 cx c2 vmid vmid sg13_hv_pmos w=100u l=0.4u ng=16

* SP GATE
* sp = NAND(q, en), so a parked segment holds sp at VMID and its gp high
xsn1 sb q s12 vss sg13_hv_nmos w=4u l=0.45u
xsn2 s12 en vss vss sg13_hv_nmos w=4u l=0.45u
xsp1 sb q vmid vmid sg13_hv_pmos w=5u l=0.4u
xsp2 sb en vmid vmid sg13_hv_pmos w=5u l=0.4u

* SP CHAIN
* The coupling capacitor in series with x's gates puts about 0.55 pF on sp, so the last stage is
* as strong as the gn driver and sp edges stay near 100 ps.
xbn1 s1 sb vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xbp1 s1 sb vmid vmid sg13_hv_pmos w=25u l=0.4u ng=4
xbn2 sp s1 vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xbp2 sp s1 vmid vmid sg13_hv_pmos w=100u l=0.4u ng=16
.ends low_driver
