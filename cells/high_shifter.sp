.subckt high_shifter sp gp cy vmid vddh vss

* Lengths are the layout minimum (Gat.a3, Gat.a4) except where a comment says otherwise. Every
* device sees at most VDDH - VMID plus coupling kicks of 0.3 V, which is 3.1 V at VDDH 5.5 V.

* COUPLING
xcb x sp cap_cmim w=30u l=30u m=4                        ; 5.4 pF: nine times x's own 0.6 pF, x moves 89 % of sp

* DIVIDER
xrtop vddh x vss rhigh w=0.5u l=185u                     ; 390 kohm at fast_hot, 600 kohm typical
xrbot x vmid vss rhigh w=0.5u l=185u                     ; 390 kohm at fast_hot, 600 kohm typical

* KEEPER
xkin xk x vmid vss sg13_hv_nmos w=2u l=0.45u             ; xk follows x within 0.25 ns
xkip xk x vddh vddh sg13_hv_pmos w=4u l=0.4u             ; xk follows x within 0.25 ns
xkfn x xk vmid vss sg13_hv_nmos w=1.5u l=0.45u           ; 28 times the divider current or more
xkfp x xk vddh vddh sg13_hv_pmos w=3u l=0.4u             ; holds x against the coupling current once released
xkcn vmid xk vmid vss sg13_hv_nmos w=3u l=2u             ; MOS capacitor, keeps the kick from x on xk under 0.3 V
xkcp vddh xk vddh vddh sg13_hv_pmos w=3u l=2u            ; MOS capacitor, keeps the kick from x on xk under 0.3 V

* START-UP
* st stays at VMID from power-up until x is high and VDDH - VMID has passed about 1 V. While it
* does, xsup holds x high and sd keeps ng from rising, so gp stays high through the ramp.
xsan st sd vmid vss sg13_hv_nmos w=2u l=0.45u            ; wins the power-up race, st low
xsap st sd vddh vddh sg13_hv_pmos w=1u l=1u              ; weak, st rises only after release
xsbn sd st vmid vss sg13_hv_nmos w=0.6u l=0.45u          ; minimum
xsbp sd st vddh vddh sg13_hv_pmos w=0.6u l=0.4u          ; sets the release level against the stack below
xsrn sd x sr vss sg13_hv_nmos w=1u l=0.45u               ; stacked, releases at 0.9 to 1.3 V across the domain
xsro sr x vmid vss sg13_hv_nmos w=1u l=0.45u             ; stacked, releases at 0.9 to 1.3 V across the domain
xsup x st vddh vddh sg13_hv_pmos w=16u l=0.4u ng=2       ; 60 uA at 1 V across the domain, four times the ramp current of xcb

* PULL-UP GATE
xpgn pg x vmid vss sg13_hv_nmos w=36u l=0.45u ng=4       ; pg falls in about 100 ps into xp4 and the cy driver
xpgp pg x vddh vddh sg13_hv_pmos w=70u l=0.4u ng=8       ; pg rises, xp4 off, before ng turns xn4 on

* DEAD TIME
xrd x xd vss rppd w=1u l=2u                              ; 0.5 kohm into xngq and xngd, about 80 ps

* PULL-DOWN GATE
xngn ng x vmid vss sg13_hv_nmos w=50u l=0.45u ng=6       ; ng falls before pg, xn4 off before xp4 on
xnge ne sd vddh vddh sg13_hv_pmos w=240u l=0.4u ng=30    ; start-up enable, wide so that it costs the ng edge little
xngp nr x ne vddh sg13_hv_pmos w=66u l=0.4u ng=8         ; ng rises in about 100 ps, gp fall 150 ps at slow_cold
xngq ng xd nr vddh sg13_hv_pmos w=66u l=0.4u ng=8        ; ng rises in about 100 ps, gp fall 150 ps at slow_cold
xngd ng xd vmid vss sg13_hv_nmos w=10u l=0.45u ng=2      ; holds ng at VMID through the dead time

* GP DRIVER
xp4 gp pg vddh vddh sg13_hv_pmos w=160u l=0.4u ng=20     ; gp rise 125 ps at slow_cold into 0.6 pF
xp5 gp ng vddh vddh sg13_hv_pmos w=20u l=0.4u ng=2       ; holds gp at VDDH through the dead time
xn4 gp ng vmid vss sg13_hv_nmos w=120u l=0.45u ng=16     ; gp fall 150 ps at slow_cold into 0.6 pF

* CY DRIVER
xcyn cy pg vmid vss sg13_hv_nmos w=40u l=0.45u ng=6      ; cy falls as fast as it rises into 0.25 pF
xcyp cy pg vddh vddh sg13_hv_pmos w=40u l=0.4u ng=6      ; cy rises just after gp
.ends high_shifter
