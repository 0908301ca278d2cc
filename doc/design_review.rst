Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
and who worked each case by hand from the kit's process specification and model cards. No
simulation was run for the review. The findings and their fixes are below. A covering run that
belongs to a later part of the project is marked as such, and what it covers stays in
``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stress bench, VDDH 5.5 V, worst at slow_cold. mn2 starts to conduct with its drain still
       at VDDH and its source near vbn less a body-raised threshold, so it sees 3.2 to 3.7 V.
       mp2 mirrors this at rising edges.
     - serious
     - Break before make with 50 to 200 ps of dead time at both edges. Data-driven mid-node
       clamps pull the drains toward VMID through the off-going cascode during the dead time.
       Ladder taps at 0.52 and 0.48 VDDH. PMOS wells stay at VDDH.
     - The one-segment stack bench (row ``segment_stress``) and the ``stress`` row.
   * - R2
     - Economy range or power-up. A parked segment's clamps followed its own gates, so both were
       on and VMID reached OUT through the clamp and mn2, holding OUT near 1.8 V.
     - serious
     - The clamps follow the shared data lines cx and cy from the always-running slices 0 and 1.
       Only mn1 and mp1 are gated by the enable.
     - The ``hold`` rows (power-up with fast low, holds in both ranges), ``tran_econ`` and the
       economy part of the ``stress`` bench.
   * - R3
     - Economy range at slow with per-segment damping resistors. Two segments see 64 to 86 ohm
       into about 2.5 pF, so 2.2 tau reaches 430 to 630 ps against 450 ps.
     - serious
     - One shared rppd damping resistor between the joined drains and OUT, with the parked drains
       on the stack side.
     - ``econ_rise`` and ``econ_fall`` at slow, ``fast_rise`` at slow, and the ``stress`` row at fast.
   * - R4
     - CI on 2 cores. About 95 runs at 2 to 5 minutes each take about 280 CPU-minutes, past the
       120-minute limit.
     - serious
     - Top-level decks run 2 settling and 2 measured periods. The hold deck uses short bursts and a
       20 ns largest step in its quiet spans. The stress deck runs three duties a range in one
       transient.
     - The table of runs and CPU-minutes in the README, renewed from each CI run.
   * - R5
     - Power at typical. The first budget left out the cascodes' channel charge (about 31 mW) and
       gave no credit for the gp charge that VMID takes back (about 17 mW), reaching 194 to 212 mW.
     - moderate
     - Total power is the sum of the average power of the three supplies with sign. tran_fast
       prints each supply's current. Break before make removes crowbar current.
     - The ``power`` row, with the supply currents of ``tran_fast``.
   * - R6
     - VDDH 5.5 V, output low. A 0.55 VDDH tap with 0.1 V of ripple against a 0.2 V drain
       undershoot put 3.325 V on mn2's gate and drain.
     - moderate
     - Taps at 0.52 and 0.48 VDDH with 50 mV of ripple, x and y within 50 mV of VMID, drain
       ringing within 0.1 V.
     - The ``stress`` row and the one-segment stack bench.

Second review
-------------

A second reading of the plan, again without simulation, found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Slow_cold, VDDH 5.5 V, falling edge. Each slice has its own level shifter, and a 10 mV
       threshold shift moves its delay by tens of ps. An early slice can turn its mn1 on while the
       other slices' mp1 still hold the joined drains at VDDH, so its mn2 gets no assist. The stress
       bench has matched slices and the segment bench has one segment.
     - serious
     - Not fixed yet. The dead time is to be taken from the last slice's turn-off to the first
       slice's turn-on at 3 sigma, and peak_v is to be run over fixed-seed mismatch samples at
       slow_cold and VDDH 5.5 V. The level shifter's delay moves 11 to 13 ps for 10 mV at
       slow_cold (level_shifter bench).
     - Open, listed in ``signoff/pending`` as ``stress_mismatch``.
   * - S2
     - VMID and VDDH up while VDD is still 0. Both pull-downs of every level shifter are off, each
       latch settles by mismatch, and a slice that settles high disagrees with its keeper, so x
       is driven about 0.7 V past VDDH when VDD arrives.
     - serious
     - Each level shifter has a pull-down keeper on q alone, so a = ab = 0 gives q = 0 despite
       20 mV of mismatch against it. The high-side start-up latch holds x high through the ramp.
     - Rows ``ls_powerup`` and ``ls_powerup_qb`` (VMID ramp with VDD at 0), and ``powerup_stress``
       (whole driver, VDD 1 us after VMID and VDDH, peak |Vgs|, |Vds|, |Vgd| of every hv device).
