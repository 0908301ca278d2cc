# Top level: no operating point

- **Seen:** with all eight slices, the stack and the bench around them, ngspice found no
  operating point once VMID came through its 1 ohm source. Gmin and source stepping failed, and
  the transient operating point stopped with "timestep too small". Each block alone, and the
  whole driver on an ideal VMID, converged.
- **Also seen:** where an operating point was found, the high-side keepers settled halfway or on
  the wrong side, so x swung a full VMID below its rail (1.7 V to 3.9 V at typical) and the low
  driver bench measured nonsense.
- **Cause:** the driver is full of latches with no DC-defined state (the level shifters' keepers,
  the high-side keepers and start-up latches), and the sag of VMID through 1 ohm while Newton
  passes through crowbar states of the stack pulls every one of them at once.
- **Fix:** every top-level bench starts from zero with `uic` and ramps VDD, VMID and VDDH up in
  20 ns, so the circuit's own power-up logic sets every latch. The hold and power-up benches keep
  their 1 us ramp. This costs about 30 ns of extra simulated time per run. The low-driver block
  bench keeps an operating point and starts its one keeper high with `.ic`.
