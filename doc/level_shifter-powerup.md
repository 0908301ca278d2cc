# Level shifter: power-up state

- Without xkn, q came up at VMID and qb at 1.3 V at typical. While VMID ramps, the diode xlq
  carried the charging current of gq, and xpq copied it 16 times into q. With a = ab = 0 nothing
  else pulled q down. xkn, a pull-down keeper on q alone, holds q low and gives the latch its
  preferred side.
- With xkn at 0.4/1 um and 20 mV against the skew on all nine devices that take part, the latch
  stopped at q = 2.06 V and qb = 1.21 V at typical. Every device there is in weak inversion and
  the loop gain is below one. At 0.6/0.45 um xkn pulls q low enough for xkqb to lift qb, and the
  rising edge of q loses under 5 ps.
- A weak PMOS from VMID to gq, always on, also stopped the copied ramp current. It fights xdq on
  every rising edge, though, and cost 20 ps at slow, so the diode stays.
- In the driver the low driver's input PMOS (16 um) holds q near half of VMID during the ramp, so
  xkn stayed off, the latch came up with q high and all eight slices flipped at once near 0.55 us,
  which stopped the VDD-last power-up deck. undriven, a node that follows VMID through 24 fF while
  a and ab are both low, now drives xuq, which holds q low until VDD is up. The cause and the runs
  are in the note on the VDD-last power-up deck.
