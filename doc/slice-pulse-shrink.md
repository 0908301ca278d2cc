# 400 ps pulses lost in the low driver

- **Seen:** on the slice bench at typical, 80 % duty, the 400 ps low pulse left the level
  shifter 372 ps wide, came out of the low driver's first NAND only 98 ps wide, and never
  reached sp, so the output stayed high.
- **Cause:** q falls slowly, because the level shifter pulls it down with hv NMOS driven from
  1.2 V, and it stalled near 0.65 V under a first stage of 40 um of gates. The NAND then rose
  late on q's fall and fell early on its rise.
- **Fix:** a small first stage on q (6 um NMOS stack, 16 um PMOS, so its threshold sits high)
  and two inverters before sb. The pulse now leaves sb 381 ps wide and reaches sp.
