# First whole-driver runs: misses at typical

The figures below are from `make tran`, `make stress` and `make hold` at the typical corner on the
schematic, run before the first CI run.

- **Power, 240 mW against 200 mW.** VDDH delivers 213 mW and VMID 27 mW. The high-side chains are
  the largest item beyond the load: each slice draws 2.3 to 2.9 mA from VDDH at 500 MHz (high-side
  shifter bench), most of which returns through VMID, and the x and y clamps swing about 2.4 pF
  and 1.8 pF at 500 MHz. Not fixed yet. The first things to try are smaller clamps with a longer
  dead time, and one stage less of gp drive.
- **Stress, 4.18 V against 3.3 V at VDDH 5.5 V.** The peak is on the drain and source of a
  cascode (mp2 of segment 0 at VMID -3 %, mn2 of segment 4 at +3 %). The one-segment bench, driven
  with ideal ramps and 100 ps of dead time, stays at 2.98 V at the same corner, so the excess comes
  from the real drivers: the dead time is set by inverter delay and the clamps lag gn by up to
  about 50 ps (low driver note), and the run also holds the 20 ns supply ramp and the economy
  range with its parked segments, which the segment bench does not. Not fixed yet.
- **Hold, 5.7 % against 5 %.** In the 10 us after a last edge the output moves 5.6 to 5.7 % of VDDH
  from its rail. Not analysed yet.
- **Met at typical:** fast-range rise 157 ps, fall 126 ps, duty error 6.9 %, economy rise 249 ps
  and fall 386 ps, the function row with 0 errors in 11 pulses, power-up deviation 0.004 %,
  overlap under 2 nV, and 118 uA of quiescent VDDH current.
