.subckt enable_buffer en ens vmid vss
* The enable shifter lifts en only to its output inverter's threshold and its keeper does the rest,
* which takes over 15 ns into the six slices' enable gates at slow. The first inverter trips well
* below VMID/2, so ens reaches VMID as soon as en passes about 0.9 V.
xin1 inner en vss vss sg13_hv_nmos w=2u l=0.45u             ; trips low, NMOS stronger than the PMOS
xip1 inner en vmid vmid sg13_hv_pmos w=2u l=0.4u
xin2 ens inner vss vss sg13_hv_nmos w=6u l=0.45u ng=2      ; about 0.55 pF of enable gates and wire
xip2 ens inner vmid vmid sg13_hv_pmos w=12u l=0.4u ng=2    ; ens rises within 1 ns at slow
.ends enable_buffer
