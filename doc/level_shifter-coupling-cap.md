# Level shifter: coupling capacitor from the opposite input

We put a cap_cmim from ab to the latch node that moves with it, to kick the node by
VDD * Cc / (Cc + Cnode) at the input edge. The kick is there at once, but the node then has Cc
more to charge over the rest of its swing, which is about twice VDD. With 13 to 54 fF the latch
got no faster at slow_cold, and up to 15 % slower. The kick also can't cross an inverter
threshold from both rails, since VMID / 2 is more than VDD at fast. We dropped it.
