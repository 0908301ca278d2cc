# High-side shifter: bench loads

- **Seen:** the first build's cy driver was sized for 0.25 pF, and in the whole driver the y
  clamps turned on late enough for mn2 to see 4.1 V. A clamp-owning slice drives four of the
  eight y clamps, about 1.45 pF with wire, and the block bench loaded cy with one 60 um clamp
  and 0.1 pF.
- **Cause:** the bench was written for the block alone, not for the slice that it sits in.
- **Fix:** the hs bench now loads cy with four 120 um clamps (the segment's own and three with
  their drains at VMID) and 30 fF, and gp with a whole stack segment and its eighth of the load
  instead of mp1 with a fixed capacitor. The cy driver is sized for that load (xcyp 300 um,
  xcyn 250 um).
- **Also seen with the heavier block:** the 40 um / 120 um sp stand-in could not finish a 400 ps
  pulse at slow (sp reached 2.03 of 2.18 V), which moved D_on by up to 150 ps and looked like
  a dependence on the previous edge. The stand-in is now 80 um / 240 um. With gn switching at a
  fixed 200 ps after the data, the segment's y rose at a different point of gp's ramp at each
  corner, which moved the ramp by up to 20 ps. gn now follows the data by a delay that stands
  for the low driver at each supply corner.
