# High-side shifter: number of stages

- The first chain had four inverting stages between x and gp (x, NAND for the dead time, two
  tapered inverters), so that x carried only 40 fF and xcb could stay near 0.5 pF. An hv
  inverter in this domain has an FO4 delay of about 150 ps (120 ps rising, 180 ps falling), so
  the chain took 550 to 700 ps from sp to gp.
- gp must follow x with the same sense, so the next shorter choice is two stages. x now drives
  the gates of the pull-up path (pg) and of the pull-down path (ng) directly, which puts 0.6 pF
  on x and 0.55 pF on sp, and the turn-off delay is 230 ps at typical.
- The first two-stage version hung the cy driver on x through a second small inverter. Driving
  cy from pg instead made cy follow gp's fast edge by construction and took one stage off x.
