# Top level: the range enable creeps into the six slices

- **Seen:** in tran_fast at slow, with the range fixed at fast from the start, the enable of
  slices 2 to 7 (en) stood at 1.31 V when the supplies had settled (VMID 2.22 V) and crept to
  1.9 V over the next 18 ns. The six slices switched with their NAND gates' en inputs half on.
- **Cause:** the enable comes from a level_shifter, whose pull-up lifts q only until the shifter's
  own output inverter trips, near VMID/2. Its 0.4 um keeper then has to charge the enable gates of
  six low drivers, about 0.55 pF. In the data path each shifter drives one gate, so the hand-over
  costs nothing there. The same creep follows every change from the economy to the fast range.
- **Fix:** cells/enable_buffer.sp squares up en with two inverters, the first tripping at about
  0.9 V, and drives the slices' enables (ens). ens reaches VMID 0.5 ns after the supplies settle
  at slow.
- **Runs:** tran_fast at slow and typical on a scratch copy with the buffer (`signoff sim
  signoff/ocostack.toml tran_fast --corner slow --samples 0`): rise 523 / fall 472 ps, swing
  98.2 % at slow; rise 319 / fall 305 ps, power 361.6 mW at typical. The clean-clone run of ec3f95f
  gave 523 / 478 ps and 98.2 % at slow, and 321 / 306 ps and 362.6 mW at typical, with the
  20 ps largest step that the scratch copy no longer had.
- **Not the start-up miss:** the driver's start-up at slow stays at 11.1 ns with the buffer. There
  the coupled node x of every high-side shifter is released at VDDH with sp at VMID, and the first
  falling edges of sp take x only to 3.0 to 3.3 V against the keeper, so pg and gp switch partly
  until x's level has drifted down over about 10 ns. That is the high-side shifter's start-up, and
  it stays listed under startup_time and function.
