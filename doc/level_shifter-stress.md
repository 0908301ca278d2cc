# Level shifter: eq below ground

When a falls, xdq turns off while xcq is already off, and its channel charge took eq to -0.5 V.
gq was at VMID at the time, so xcq had 3.28 V across it at fast, against the 3.1 V we aim at.
xzq, gated by q, now holds eq through that window. At 0.4 um it was too weak (3.18 V). At 1.5 um
the dip stays within 0.2 V, the worst device in the cell sees 3.09 V at fast_hot, and the delays
grow by 10 to 20 ps.
