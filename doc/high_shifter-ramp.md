# High-side shifter: turn-on ramp over the corners

- **Seen:** gp's fall from 30 % to 90 % of its swing takes 148 ps at fast and 190 to 200 ps at
  slow with one segment's mp1 as its load, against 150 to 190 ps (hs bench, all corners).
- **Cause:** three things spread it. xrg and mp1's gate give 1.08 to 1 alone (rppd +10 % and
  -10 %, gate capacitance -6 % and +6 %). At slow the switch's gate ng is still climbing its RC
  while gp falls, because the switch's threshold is half of a 2.3 V domain. And mp1's Miller
  charge arrives when y rises, late in the ramp, where little current flows through xrg.
- **Attempts** (parametrised copy of the hs bench, least and most over the five corners):
  1. Switch 300 um and 400 um with the same xrg: 146 to 191 and 147 to 192 ps.
  2. Positive feedback from gd onto ng through a PMOS sourced from pg: 143 to 202 ps, against
     142 to 198 ps without it.
  3. A second path around xrg, switched by an inverter on gp, to shorten the Miller tail:
     162 to 207 ps, the same 1.28 to 1 as without it.
  4. ng tied straight to pg, as the sharpest gate drive the block has: 141 to 178 ps, so even
     then the span is 1.26 to 1 against the window's 1.27 to 1.
- **Status:** xrg is 85 ohm and xn4 300 um. hs_ramp and hs_ramp_max stay open by 2 ps at fast
  and 10 ps at slow.
