.subckt input_buffer in run fast a ab f fb vdd vss

* RUN GATE
* 2u stack: IN sees about 5 fF behind its 50 ohm source
xgn1 g1 in gm vss sg13_lv_nmos w=2u l=0.13u
xgn2 gm run vss vss sg13_lv_nmos w=2u l=0.13u
xgp1 g1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp2 g1 run vdd vdd sg13_lv_pmos w=2u l=0.13u

* SPLIT
* The true side gets one inverter and the complement a pass gate of the same delay, so a and ab
* leave with equal stage counts and cross within a few ps.
xsn1 t1 g1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsp1 t1 g1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xtgn c1 vdd g1 vss sg13_lv_nmos w=1.5u l=0.13u
xtgp c1 vss g1 vdd sg13_lv_pmos w=3u l=0.13u

* TRUE CHAIN
* taper of about 4, last stage sized for nine shifter inputs (about 0.4 pF)
xan1 t2 t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xap1 t2 t1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xan2 a t2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xap2 a t2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* COMPLEMENT CHAIN
xbn1 c2 c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbp1 c2 c1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xbn2 ab c2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xbp2 ab c2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* RANGE PAIR
* one shifter load, so minimum-ish devices
xfn1 fb fast vss vss sg13_lv_nmos w=1u l=0.13u
xfp1 fb fast vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn2 f fb vss vss sg13_lv_nmos w=2u l=0.13u
xfp2 f fb vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends input_buffer
