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

Review of the first build and the revised plan
----------------------------------------------

The first transistor build was read from a clean-clone CI run, its run folders and its netlists,
and the revised plan was read against the built cells and measured figures. Both were done by
reading, without new simulation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Every top-level figure. ``scripts/measure.py`` took VDDH as the mean of the whole run, 20 ns
       ramp from 0 V included (4.14 V for 5.0 V at typical), so thresholds, swing and rails were
       wrong: swing read 115 %, the economy rise 249 ps instead of 545 ps, and the hold row failed
       on a deviation of 0.000 V.
     - serious
     - Levels come from the supplies over the measured window, which must hold them within 1 %,
       or the run fails.
     - Tests with supplies that ramp from zero before the window, through the command line that
       the benches use (the old code reads 171 ps and 117 % where the answer is 200 ps and
       100 %), and a test that a window on the ramp fails.
   * - B2
     - Slow corner, tran_fast and func. The high-side start-up latch released 30 to 50 ns into the
       run, after measuring began at 34 ns, so the high side looked dead.
     - serious
     - Start-up is to be bounded by design to 10 ns after the supplies settle. Every top-level
       deck matches input pulses to output pulses, prints the start-up time (supplies settled to
       the first correct output edge) and fails when the driver has not started before its
       measured window. The stress decks fail when any stimulus pulse is not reproduced.
     - Tests of a late start, a stray pulse and a window before the start. The row
       ``startup_time`` on tran_fast at every corner.
   * - B3
     - Stress at typical, 20 % pulse, 5.5 V. gp's turn-off led gn's turn-on by about 50 ps, cy had
       not reached the y clamp's threshold when mn1 turned on, and mn2 carried 4.1 V (4.78 V at
       slow_cold). The cy driver was sized for 0.25 pF against the 1.1 to 1.45 pF of half the
       y clamps, and its bench loaded it with 0.25 pF.
     - serious
     - Each edge turns off one half with its clamp, lets the clamp move the drains, then turns the
       other half on with a step to threshold and an rppd-limited ramp. The turn-on delay comes
       from an rppd and cap_cmim RC on each side, counted from a node that both halves reach
       through the same number of stages. Block benches load their block as the driver does.
     - The slice bench rows (dead time, ramp, clamp lead, edge and stress at 20 % and 80 % duty,
       every corner), the ``stress`` row and ``stress_mismatch``.
   * - B4
     - The stress deck saved every vector, 275 MB a run and ten runs a pass, over nine tenths of
       them internal nodes of the device models.
     - moderate
     - The stress decks keep circuit nodes only (``.save nointernals``), and the figure names the
       time of the peak.
     - The ``stress``, ``stress_mc`` and ``powerup`` benches.
   * - R7
     - Fast range at slow, 4.5 V. A 0.6 V assist is over 10 % of VDDH, so the load passes its 90 %
       point inside the dead time, and a turn-on ramp that is 150 ps at fast grows to about
       390 ps at slow with inverter strength. The edge reaches about 430 ps.
     - serious
     - The ramp comes from an rppd resistor in series with a wide switch, so it stays near
       150 to 190 ps (30 to 90 % of the gate swing) at every corner, and the dead time from an RC.
     - The slice bench's ramp and edge rows at slow and slow_cold, and ``fast_rise``.
   * - R8
     - Economy range, output high, 5.5 V. With x at VMID, a parked mn2 stays off only below
       3.97 V of gate, but the first window for the parked gates ran to the drains plus a
       threshold, so six parked mn2 could conduct into VMID.
     - serious
     - The window is drains - 3.3 V to min(drains, x) + Vth, and a gate at half the drain voltage
       fits it. See the economy notes for what was tried.
     - The economy stack bench and ``hold`` in the economy range.
   * - R9
     - The 50 yield samples at slow_cold. A start-up wait of 50 to 150 ns makes each sample cost
       1.4 to 3.7 typical decks, and a release set by a ratio of sub-um2 devices fails some
       samples on start-up alone.
     - moderate
     - Start-up bounded by design at every corner and 3 sigma, decks of 10 ns ramp and 11 ns
       wait, and decks timed at slow_cold.
     - ``startup_time`` and the CI time table in the README.
   * - R10
     - Budgets. The stack drains carry about 2.4 pF, not 1.6 pF (the cascodes' overlap alone is
       1.84 pF), which adds about 20 mW and puts a floor near 540 ps under the economy edge at
       slow.
     - moderate
     - Budgets recounted, and drain capacitance per unit of drive is the economy range's figure
       to improve.
     - ``power``, ``econ_rise`` and ``econ_fall``.
   * - R11
     - Mismatch. Two slices with their own segments give each clamp driver a quarter to a half of
       its load, and one sampled pair sees about 1.1 sigma of skew where the worst of eight
       slices sees about 2.9 sigma.
     - moderate
     - Stress over fixed-seed mismatch samples of the whole driver with a short stimulus.
     - ``stress_mismatch`` (6 samples at each VMID error, slow_cold, 5.5 V). This also covers
       case S1 above.
