.subckt high_shifter sp gp cy vmid vddh vss

* COUPLING
xcb x sp cap_cmim w=45u l=45u

* DIVIDER
xrtop vddh x vss rhigh w=0.5u l=185u
xrbot x vmid vss rhigh w=0.5u l=185u

* KEEPER
xkin xk x vmid vss sg13_hv_nmos w=0.6u l=0.45u
xkip xk x vddh vddh sg13_hv_pmos w=1.2u l=0.4u
xkfn x xk vmid vss sg13_hv_nmos w=0.6u l=0.45u
xkfp x xk vddh vddh sg13_hv_pmos w=1.2u l=0.4u

* START-UP
xsup x su vddh vddh sg13_hv_pmos w=8u l=0.4u
xsur vddh su vss rhigh w=0.5u l=460u
xsuc su vmid cap_cmim w=20u l=20u

* PULL-UP GATE
xpgn pg x vmid vss sg13_hv_nmos w=30u l=0.45u ng=4
xpgp pg x vddh vddh sg13_hv_pmos w=64u l=0.4u ng=8

* DEAD TIME
xrd x xd vss rppd w=1u l=4.6u

* PULL-DOWN GATE
xngn ng x vmid vss sg13_hv_nmos w=24u l=0.45u ng=4
xngp nr x vddh vddh sg13_hv_pmos w=40u l=0.4u ng=4
xngq ng xd nr vddh sg13_hv_pmos w=40u l=0.4u ng=4

* GP DRIVER
xp4 gp pg vddh vddh sg13_hv_pmos w=200u l=0.4u ng=24
xn4 gp ng vmid vss sg13_hv_nmos w=100u l=0.45u ng=12

* CY DRIVER
xcyn cy pg vmid vss sg13_hv_nmos w=20u l=0.45u ng=4
xcyp cy pg vddh vddh sg13_hv_pmos w=40u l=0.4u ng=4
.ends high_shifter
