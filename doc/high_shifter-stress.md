# High-side shifter: kicks in the dead time

- During the dead time gp and ng both floated. The rising pg kicked gp to 0.37 V above VDDH
  through xp4's overlap, and the falling x kicked ng 0.4 V below VMID through xngn. xn4 then saw
  |Vgd| = 3.18 V at fast.
- xp5, a 20 um PMOS on ng, now holds gp at VDDH until ng rises, and xngd holds ng at VMID until
  xd falls. The same xp5 speeds gp's rise, since ng falls ahead of pg.
- The start-up PMOS at 48 um coupled every edge of x into its gate st, and the released latch
  st/sd saw 3.14 V at VDDH 5.5 V, VMID -3 %. At 16 um it still carries four times xcb's ramp
  current, st moves by at most 0.23 V, which leaves xsup off, and the latch sees 3.02 V.
