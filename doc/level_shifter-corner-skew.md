# Level shifter: skew that moved with the corner

Without the reset xrq, gq rested where the diode xlq had left it, about a threshold below VMID.
xdq then only had to add the overdrive that the edge's current needs, so the rising edge of q
went with the square root of the input current while the falling edge went with the current
itself. The skew moved from -25 ps at slow to +65 ps at fast_hot.

xrq now returns gq to VMID after every rising edge, so gq always swings by a threshold and both
edges scale alike. The spread fell to about 50 ps, and the split of the input budget between xnq
(7.8 um) and xdq (10.5 um) centres it at -31 to +28 ps. Stronger keepers, which we also tried,
slow the falling edge most at slow and widen the spread.
