# Slice bench: cascode taps lagging the ramp

- **Seen:** the first slice runs gave 4.2 to 4.8 V of stress on mp2's gate to source at the first
  edges, and lost the first pulse at 20 % duty.
- **Cause:** the bench's vbn and vbp came from ramped sources through 1 kohm into 40 to 57 pF of
  decoupling to ground, a time constant near 57 ns, so vbp was still at 0.7 V 12 ns after the
  supplies had settled. The driver's own cascode_bias splits each tap's capacitance between
  VDDH and ground in the tap's ratio, so it follows the ramp.
- **Fix:** the bench splits its decoupling the same way. The stress then fell to 3.09 to 3.26 V.
