# High-side shifter: power-up state

- A keeper skewed by sizing, and then a divider tapped at two thirds of the domain, both powered
  up with x low. While VMID and VDDH ramp, xcb's bottom plate follows VMID, so the coupling
  capacitor drags x towards VMID with a current of Cb times the domain's slew (about 13 uA at
  5.4 pF and a 1 us ramp). No device conducts much below 0.7 V, the PMOS devices wake first,
  and the keeper node then rises and pulls x low for good.
- An RC start-up (rhigh to VDDH, cap_cmim to VMID) driving a PMOS onto x fixed the 1 us ramp at
  every corner, but gp still sat at VMID for 100 to 240 ns of the ramp, and x came up low for
  ramps of 3 us and longer, where the RC lag no longer turns the PMOS on.
- The fix is the st/sd latch. It has no large capacitance, so sizing alone decides its power-up
  state, and it is released by x itself rather than by a time constant. sd also holds off ng's
  pull-up, which keeps gp high through the ramp. The first release device, a single 4 um NMOS,
  let go at about 0.55 V across the domain in a 1 ms ramp at typical and fast_hot, before the
  keeper could hold x. Two 1 um NMOS in series against a 0.6 um PMOS release at 0.9 to 1.3 V at
  every corner.
