.subckt level_shifter a ab q qb vmid vss

* PULL-DOWNS
* 7.8 um: falling edge of q and qb within 310 ps at slow into the low driver's first stage
xnq q ab vss vss sg13_hv_nmos w=7.8u l=0.45u ng=2
xnqb qb a vss vss sg13_hv_nmos w=7.8u l=0.45u ng=2

* PULL-UP OF Q
* The input pulls the gate gq of xpq down while qn is still high. Once q is up, qn turns off xcq
* and turns on xrq, which returns gq to VMID, so xpq is off again before the next falling edge.
* 10.5 um: shares the 40 fF input budget with xnqb so that the rising and falling edges of q
* stay within 35 ps of each other at every corner
xdq eq a vss vss sg13_hv_nmos w=10.5u l=0.45u ng=2
* 3 um: adds little drop in series with xdq
xcq gq qn eq vss sg13_hv_nmos w=3u l=0.45u
* 9 um: any wider adds more drain load to q than it gains on the rising edge
xpq q gq vmid vmid sg13_hv_pmos w=9u l=0.4u ng=2
* least size: only has to restore gq within the half period
xrq gq qn vmid vmid sg13_hv_pmos w=0.4u l=0.4u
* least size: holds gq within a threshold of VMID if leakage pulls it down while xrq is off
xlq gq gq vmid vmid sg13_hv_pmos w=0.4u l=0.4u
* When a falls, xdq dumps its channel charge into eq while xcq is still off. xzq holds eq at 0
* until q has fallen, so xcq never sees more than VMID across it. 1.5 um: holds the dip to 0.2 V.
xzq eq q vss vss sg13_hv_nmos w=1.5u l=0.45u

* PULL-UP OF QB
xdqb eqb ab vss vss sg13_hv_nmos w=10.5u l=0.45u ng=2
xcqb gqb qbn eqb vss sg13_hv_nmos w=3u l=0.45u
xpqb qb gqb vmid vmid sg13_hv_pmos w=9u l=0.4u ng=2
xrqb gqb qbn vmid vmid sg13_hv_pmos w=0.4u l=0.4u
xlqb gqb gqb vmid vmid sg13_hv_pmos w=0.4u l=0.4u
xzqb eqb qb vss vss sg13_hv_nmos w=1.5u l=0.45u

* KEEPERS
* least size: hold the high output between edges and lose to every pull-down
xkq q qb vmid vmid sg13_hv_pmos w=0.4u l=0.4u
xkqb qb q vmid vmid sg13_hv_pmos w=0.4u l=0.4u
* Only q has a pull-down keeper. With VDD off (a = ab = 0) it holds q low and makes the latch
* power up with q = 0. 0.6 um: wins that race against 20 mV of offset on every device that takes
* part, yet adds under 5 ps to the rising edge of q.
xkn q qb vss vss sg13_hv_nmos w=0.6u l=0.45u

* POWER-UP WITHOUT VDD
* While VMID ramps with a and ab undriven, q and qb sit where their capacitances put them. In the
* driver the low driver's input PMOS holds q near half of VMID and qb stays near a quarter, so xkn
* stays off and the latch came up with q high. undriven follows VMID through xuc while neither
* input is high, and xuq holds q low until xkn takes over. Once VDD is up, a or ab is always high
* and keeps undriven at 0, so xuq is off in operation.
xua undriven a vss vss sg13_hv_nmos w=0.5u l=0.45u          ; releases q once VDD passes 0.6 to 0.8 V
xub undriven ab vss vss sg13_hv_nmos w=0.5u l=0.45u         ; as xua, so a and ab stay equally loaded
xuc undriven vmid cap_cmim w=4u l=4u                        ; 24 fF, undriven at 0.9 of VMID in the ramp
xuq q undriven vss vss sg13_hv_nmos w=1u l=0.45u            ; outweighs xkq at wake-up, little drain on q

* DELAYED OUTPUTS
* 1 um: drive only the gates of xcq, xrq and their copies
xiqn qn q vss vss sg13_hv_nmos w=1u l=0.45u
xiqp qn q vmid vmid sg13_hv_pmos w=1u l=0.4u
xiqbn qbn qb vss vss sg13_hv_nmos w=1u l=0.45u
xiqbp qbn qb vmid vmid sg13_hv_pmos w=1u l=0.4u
.ends level_shifter
