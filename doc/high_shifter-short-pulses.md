# High-side shifter: short low pulses

- **Seen:** a 200 ps low pulse of the data leaves mp1 mostly on at slow (gp reaches 9 % of its
  swing in the window where the low side may turn gn on), 53 % at slow_cold and 89.6 % at fast
  (hs_no_overlap, hs bench, all corners). Pulses of 300 ps and longer turn mp1 off at every
  corner.
- **Cause:** at slow, sp (from the stand-in) reaches 91 % of its swing in a 200 ps pulse and x
  stays high for about 150 ps. xngn then has to empty ng while pg, still high, keeps feeding it
  through xrn, and ng only falls to a threshold above VMID.
- **Attempts** (parametrised copy of the hs bench, lowest gp at slow):
  1. xngn 120 um: 18 %. With xp5 80 um as well: 27 %.
  2. xpgn 250 um and xngn 120 um, so pg falls sooner: 35 %, with D_on - D_off up to 261 ps.
  3. A PMOS on x in series with the RC, so that the RC loses its source as x rises: 2 %, since
     that PMOS's source is pg and the dead time grew to 430 ps.
  4. The RC fed from VDDH through its own PMOS on x: 6 %.
- **Status:** open. The turn-off path takes about 230 ps at slow, so a shorter pulse has to be
  dropped by both halves or widened before it reaches them.
