# Low driver: hv gate delay and dead time over corners

- **Seen:** an hv inverter with a fanout of four takes 160 to 210 ps at VMID = 2.5 V (typical),
  so the plan's 180 ps for the whole low driver cannot hold. The first cut took 610 ps from q to
  gn's turn-off edge and 850 ps to its turn-on edge, and the whole driver's delay came to about
  1.4 ns at typical.
- **Consequence:** delay has no row of its own, so the path was left long and the work went into
  matching it. The gn path carries two extra inverters that stand for the coupling capacitor and
  the high-side shifter, so gn and gp leave together on their turn-off edges.
- **Dead time:** the delayed copy qbd sets mn1's late turn-on. After sizing, gp rise to gn rise is
  140 ps and gn fall to gp fall 107 ps at typical, but 229 / 157 ps at slow and 87 / 73 ps at
  fast, because inverter delay follows the process. The stack needs at least about 110 ps at the
  drivers to keep its cascodes under 3.1 V, so fast is short and slow is long. An RC dead time
  from rppd and cap_cmim, as in the high-side shifter, would follow the process less and is the
  next step.
- **cx:** cx drives about 1.2 pF per slice against gn's 0.2 pF and lagged gn by 75 to 90 ps. Wider
  pre-drivers brought that to 35 to 57 ps. The x clamp therefore stays on for up to about 50 ps
  after mn1 has turned on, which costs some VMID current.
