# High-side shifter: keeper speed

- A keeper with a 0.3 um / 1 um PMOS in its inverter and a 1.2 Mohm pull-down on its inner node
  flipped about 1 ns after each edge. For that time it pulled x back towards the old rail, and
  over a burst x settled 0.4 V above VDDH. The keeper inverter is now an ordinary fast one, so
  the keeper turns with x.
- Fast inverters on x kicked the keeper node 0.33 V outside the domain on every edge (xkip
  |Vds| 3.16 V at VDDH 5.5 V, VMID -3 %). The MOS capacitors xkcn and xkcp add about 25 fF to
  that node, and the block's peak is now 3.09 V.
- A keeper strong enough to restore x within a bit would also remove the delay's dependence on
  the data history. It would then carry xcb's loss of 11 % on every edge, about 1.8 mA at
  500 MHz, so it stays weak and the history dependence is reported instead.
- A keeper four times as wide (trial of the high-side settling note, clean-clone run CI-9) took
  the time constant of x's levels from about 50 to about 12 ns and the fast-range rise at typical
  from 310 to 295 ps, but it rests x nearer VMID, so a 200 ps pulse reaches only 62 % of gp's
  swing at typical (hs_no_overlap, 93.6 % before). It is not applied.
