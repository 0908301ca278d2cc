# Economy range: stress on mp2 at rising edges

- **Seen:** on the whole driver at VDDH 5.5 V (stress bench), the economy part of the run peaks
  at 3.94 V at slow_cold, 3.75 V at slow and 3.47 V at typical with VMID +3 %, on mp2 of an
  active segment, drain to source, at a rising edge. The fast-range part of the same runs stays
  at 3.08 to 3.24 V at every corner that was read.
- **Cause:** in the economy range two segments pull up the joined drains, the pad and the load,
  about 3.4 pF, where in the fast range eight share 6.4 pF. The x clamps of all eight segments
  move the drains to only about 0.7 V in the dead time at slow_cold, and when the two active mp1
  turn on, y jumps to 4.8 V within 100 ps while the drains follow through two mp2 only, which
  then carry 3.9 V. The economy stack bench, whose gates are ideal ramps, shows the same conflict
  (see the economy notes).
- **Fix, not yet made:** a slower turn-on of the active segments' mp1 in the economy range, or a
  longer dead time there, needs the range in the high domain, which no block carries yet. The
  stress row stays listed until then.
