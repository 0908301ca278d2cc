* output_stack
.subckt stack_segment gn gp cx cy vbn vbp drain vmid vddh vss

* Lengths are the layout minimum (Gat.a3 0.45 um NMOS, Gat.a4 0.40 um PMOS), shorter than the
* 0.6 um / 0.5 um for which the process specification states the 3.3 V VGS rating at 27 C.
* At VDDH 5.5 V no device sees more than 2.95 V of |Vgs|, and the stack bench checks
* |Vgs|, |Vds| and |Vgd| of all six against 3.3 V.

* LOW HALF
xmn1 x gn vss vss sg13_hv_nmos w=80u l=0.45u ng=16         ; layout minimum, Gat.a3
xmn2 drain vbn x vss sg13_hv_nmos w=200u l=0.45u ng=40     ; layout minimum, Gat.a3

* HIGH HALF
xmp2 drain vbp y vddh sg13_hv_pmos w=400u l=0.40u ng=80    ; layout minimum, Gat.a4
xmp1 y gp vddh vddh sg13_hv_pmos w=260u l=0.40u ng=52      ; layout minimum, Gat.a4

* MID-NODE CLAMPS
* The x clamp sits in its own n-well at VMID, its source, so it has no body effect and its
* drain junction to x stays reverse biased from 0 to VMID. The y clamp has no isolated well
* in this kit and carries the body effect of a source at VMID.
xmcx x cx vmid vmid sg13_hv_pmos w=160u l=0.40u ng=32      ; layout minimum, Gat.a4
xmcy y cy vmid vss sg13_hv_nmos w=120u l=0.45u ng=24       ; layout minimum, Gat.a3
.ends stack_segment

.subckt output_stack gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 cx cy vbn vbp out vmid vddh vss

* SEGMENTS
xseg0 gn0 gp0 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg1 gn1 gp1 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg2 gn2 gp2 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg3 gn3 gp3 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg4 gn4 gp4 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg5 gn5 gp5 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg6 gn6 gp6 cx cy vbn vbp drains vmid vddh vss stack_segment
xseg7 gn7 gp7 cx cy vbn vbp drains vmid vddh vss stack_segment

* DAMPING RESISTOR
* 12 ohm typical (10.7 to 13.2 ohm over the corners). Eight 20 um bars keep the current density
* low, and the segment bench uses one bar for its eighth of the load.
xrdamp drains out vss rppd w=20u l=7.1u m=8
.ends output_stack
