# Layout: the drawn high-side shifter misses edges at slow

On the schematic the block bench `hs` has no errors at any corner. On the first drawn block it
has 7 errors at slow, and none at the other corners.

At slow the extracted block's gp fall is 249 ps, its dead time 195 to 216 ps and its falling
propagation delay 646 ps, and x rises 0.285 V above VDDH. The extraction adds 181 fF on x, about a
third of the 0.6 pF of gates that the coupling ratio was sized for, 57 fF on xd behind the
0.5 kohm dead-time resistor, and 125 to 142 fF on pg and ng. Magic's finger-by-finger devices
also carry more drain junction than the schematic's (see the output stack's layout note).

This is not fixed in the layout yet. The block is being redesigned, and the redesign should be
sized against these loads. On the layout side the tracks can be shortened further by packing the
rows under the capacitor's height and by placing the dead-time resistor beside xngq and xngd.
