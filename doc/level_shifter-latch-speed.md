# Level shifter: the planned latch was too slow

The plan was two hv NMOS pull-downs under a cross-coupled hv PMOS pair, with an inverter on
each latch node. With 16 um pull-downs it gave 270 ps and 480 ps for the rising and falling
edges of q at typical, and 390 ps and 670 ps at slow_cold. The falling edge of q has to wait for
the opposite node to fall and then for the weak PMOS to charge its own node. That node carries
about 35 fF, half of it the inverter's gate with its Miller part, and at 1.08 V the pull-down has
only 30 uA/um to fight the PMOS with.

- PMOS current limiters gated by a and ab, in series with the pair, let the pair be wider. They
  took a quarter of the 40 fF input budget, and slow_cold stayed near 580 ps.
- A gated pull-up (a current mirror driven by the opposite input, with a cut device) removed the
  fight and matched the edges, but left 390 ps at slow. The output inverter was half of it.
  Three inverters were slower still, at about 50 ps a stage.
- Dropping the inverter, so that the latch nodes drive the low driver's first stage, brought slow
  to 290 ps. That is the present circuit. The mirror's diode became a small clamp, and a reset
  returns the PMOS gate to VMID after each edge.
