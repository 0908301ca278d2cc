.subckt high_shifter sp gp cy vmid vddh vss

* COUPLING
xcb x sp cap_cmim w=30u l=30u m=4

* DIVIDER
xrtop vddh x vss rhigh w=0.5u l=185u
xrbot x vmid vss rhigh w=0.5u l=185u

* KEEPER
xkin xk x vmid vss sg13_hv_nmos w=0.6u l=0.45u
xkip xk x vddh vddh sg13_hv_pmos w=1.2u l=0.4u
xkfn x xk vmid vss sg13_hv_nmos w=1.5u l=0.45u
xkfp x xk vddh vddh sg13_hv_pmos w=3u l=0.4u
xkcn vmid xk vmid vss sg13_hv_nmos w=2u l=2u
xkcp vddh xk vddh vddh sg13_hv_pmos w=2u l=2u

* START-UP
xsan st sd vmid vss sg13_hv_nmos w=2u l=0.45u
xsap st sd vddh vddh sg13_hv_pmos w=1u l=1u
xsbn sd st vmid vss sg13_hv_nmos w=0.6u l=0.45u
xsbp sd st vddh vddh sg13_hv_pmos w=0.6u l=0.4u
xsrn sd x sr vss sg13_hv_nmos w=1u l=0.45u
xsro sr x vmid vss sg13_hv_nmos w=1u l=0.45u
xsup x st vddh vddh sg13_hv_pmos w=16u l=0.4u ng=2

* PULL-UP GATE
xpgn pg x vmid vss sg13_hv_nmos w=36u l=0.45u ng=4
xpgp pg x vddh vddh sg13_hv_pmos w=70u l=0.4u ng=8

* DEAD TIME
xrd x xd vss rppd w=1u l=2u

* PULL-DOWN GATE
xngn ng x vmid vss sg13_hv_nmos w=50u l=0.45u ng=6
xnge ne sd vddh vddh sg13_hv_pmos w=240u l=0.4u ng=30
xngp nr x ne vddh sg13_hv_pmos w=66u l=0.4u ng=8
xngq ng xd nr vddh sg13_hv_pmos w=66u l=0.4u ng=8
xngd ng xd vmid vss sg13_hv_nmos w=10u l=0.45u ng=2

* GP DRIVER
xp4 gp pg vddh vddh sg13_hv_pmos w=160u l=0.4u ng=20
xp5 gp ng vddh vddh sg13_hv_pmos w=20u l=0.4u ng=2
xn4 gp ng vmid vss sg13_hv_nmos w=120u l=0.45u ng=16

* CY DRIVER
xcyn cy pg vmid vss sg13_hv_nmos w=40u l=0.45u ng=6
xcyp cy pg vddh vddh sg13_hv_pmos w=40u l=0.4u ng=6
.ends high_shifter
