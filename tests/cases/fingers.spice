* three nmos fingers, one with drain and source swapped, and one pmos finger, as Magic writes them
.subckt part g drain x vss vddh
X0 drain g x vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X1 x g drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 drain g x vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 drain g vddh vddh sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
Cw0 g drain 1.5e-15
.ends
