# Layout: the first drawn high-side shifter missed edges at slow

On the schematic the block bench `hs` had no errors at any corner. The first drawing of the old
design had 7 errors at slow and none at the other corners.

We ran that drawing again from a scratch copy of commit 64581dc (`signoff sim` of its hs bench
at slow on Magic's extraction, with the waveforms written out). All seven errors are turn-on
checks in the second burst, where gp stood 0.28 to 0.44 V above VMID (12 to 19 % of its swing)
when checked. The bench placed that check 0.95 ns after the data edge, but the time passed to
`meas ... at=` keeps six digits, so at 24 us it landed 0.90 ns after the edge. The same edges in
the first burst, checked at 0.95 ns, were 0.02 to 0.09 V above VMID.

The drawn block was slow enough for the lost 50 ps to matter. From sp's fall to gp's 50 % point
it took 571 ps on the second burst's first edge and up to 630 ps later in the burst, and its
90 to 10 % fall took 249 ps. After each falling edge x stopped 0.44 to 0.50 V above VMID and the keeper took
the rest over a few ns, so xpgp pulled pg up with about 1.8 V of gate drive instead of 2.3 V.
x carried 181 fF of wiring on top of the 0.6 pF of gates that its 3.6 pF coupling capacitor was
sized for, and the turn-on path was a chain of gates whose nodes (xd behind 0.5 kohm, pg, ng)
each carried 57 to 142 fF of wiring.

The redesign couples x through 8.1 pF against about 1.3 pF of gates, and its turn-on is one RC
from pg. Its drawing (see the layout note) adds about 30 fF of routing on x and 10 fF on ng, and
it has no errors at any corner.
