# Layout: small metal2 on one-finger devices and divider ends (M2.a, M2.b, M2.d)

The high-side shifter's first DRC runs found three kinds of small metal2 fault.

- **M2.d, area.** An rhigh bar's terminal carries 0.13 um2 of metal2, under the 0.144 um2 rule,
  at the four chain ends where no link lengthens it. An unused gate pad of a one-finger device
  (0.26 um x 0.29 um) is under it too. Both are now grown to a pad of about 0.2 um2.
- **M2.a, width.** A contact column's metal2 and its outward exit overlapped by only 0.1 um in x
  and 0.165 um in y, and the joint of the two rectangles measured 0.19 um across. The exit now
  covers the whole column height before it steps out.
- **M2.b, spacing.** The exit was first drawn over a column height taken from the finger width.
  On hv PMOS under 0.42 um the generator shortens the column's via by 0.21 um to clear the gate
  pads, so the exit reached 0.19 um from the idle pad. The height now follows the generator's rule.
