.subckt clamp_lines ucx dcx pg cn st cx cy vmid vddh vss

* Slices 0 and 1 each carry one, and each drives half of the eight clamps on each line. The
* other slices have none, since their clamps follow these lines.

* X CLAMP LINE
xcxu cx ucx vmid vmid sg13_hv_pmos w=260u l=0.4u ng=52    ; cx rises between gn's 10 % and 50 % points
xcxd cx dcx vss vss sg13_hv_nmos w=360u l=0.45u ng=72     ; cx falls no later than gn

* Y CLAMP LINE
xcyp cy pg vddh vddh sg13_hv_pmos w=300u l=0.4u ng=60     ; cy's 50 % 10 to 30 ps ahead of gp's
xcyn cy cn vmid vss sg13_hv_nmos w=250u l=0.45u ng=50     ; cy's 50 % 30 to 60 ps after gp's 10 % point
xcys cy st vddh vddh sg13_hv_pmos w=20u l=0.4u ng=4       ; keeps the y clamps on through the supply ramp
.ends clamp_lines

.subckt clamp_load pg cn vmid vddh vss

* The slices without clamp line drivers carry these gates instead, so that their pg and cn, and
* with them gp's turn-off and turn-on, switch as in slices 0 and 1.
xlyp vddh pg vddh vddh sg13_hv_pmos w=300u l=0.4u ng=60   ; as xcyp
xlyn vmid cn vmid vss sg13_hv_nmos w=250u l=0.45u ng=50   ; as xcyn
.ends clamp_load
