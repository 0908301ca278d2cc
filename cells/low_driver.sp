.subckt low_driver q qb en gn sp cx vmid vss

* MATCHING DELAY
* Two stages stand for the coupling capacitor and the high-side chain, so gn and gp leave
* together for their fast (turn-off) edges.
xdn1 d1 qb vss vss sg13_hv_nmos w=1u l=0.45u
xdp1 d1 qb vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xdn2 qb1 d1 vss vss sg13_hv_nmos w=1u l=0.45u
xdp2 qb1 d1 vmid vmid sg13_hv_pmos w=2.5u l=0.4u

* DEAD TIME
* gn rises only after the delayed copy rises too, which gives mn1 its late turn-on
xen1 e1 qb1 vss vss sg13_hv_nmos w=1u l=0.45u
xep1 e1 qb1 vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xen2 qbd e1 vss vss sg13_hv_nmos w=1u l=0.45u
xep2 qbd e1 vmid vmid sg13_hv_pmos w=2.5u l=0.4u

* GN GATE
* 3-high NAND, 3u each to pull nb down as fast as a 1u inverter
xgn1 nb qb1 g12 vss sg13_hv_nmos w=3u l=0.45u
xgn2 g12 qbd g23 vss sg13_hv_nmos w=3u l=0.45u
xgn3 g23 en vss vss sg13_hv_nmos w=3u l=0.45u
xgp1 nb qb1 vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xgp2 nb qbd vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xgp3 nb en vmid vmid sg13_hv_pmos w=2.5u l=0.4u

* GN CHAIN
* taper of about 4 into one segment's mn1 gate
xan1 n1 nb vss vss sg13_hv_nmos w=2u l=0.45u
xap1 n1 nb vmid vmid sg13_hv_pmos w=5u l=0.4u
xan2 n2 n1 vss vss sg13_hv_nmos w=7u l=0.45u ng=2
xap2 n2 n1 vmid vmid sg13_hv_pmos w=17u l=0.4u ng=2
xan3 gn n2 vss vss sg13_hv_nmos w=24u l=0.45u ng=4
xap3 gn n2 vmid vmid sg13_hv_pmos w=60u l=0.4u ng=8

* SP GATE
* sp = NAND(q, en), held at VMID while the segment is parked
xsn1 sb q s12 vss sg13_hv_nmos w=2u l=0.45u
xsn2 s12 en vss vss sg13_hv_nmos w=2u l=0.45u
xsp1 sb q vmid vmid sg13_hv_pmos w=2.5u l=0.4u
xsp2 sb en vmid vmid sg13_hv_pmos w=2.5u l=0.4u

* SP CHAIN
* drives the coupling capacitor's bottom plate
xbn1 s1 sb vss vss sg13_hv_nmos w=2u l=0.45u
xbp1 s1 sb vmid vmid sg13_hv_pmos w=5u l=0.4u
xbn2 sp s1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xbp2 sp s1 vmid vmid sg13_hv_pmos w=20u l=0.4u ng=2

* CLAMP LINE
* taken after the dead-time stages, so cx rises before gn and falls with it
xcn1 c1 qbd vss vss sg13_hv_nmos w=2u l=0.45u
xcp1 c1 qbd vmid vmid sg13_hv_pmos w=5u l=0.4u
xcn2 cx c1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xcp2 cx c1 vmid vmid sg13_hv_pmos w=25u l=0.4u ng=4
.ends low_driver
