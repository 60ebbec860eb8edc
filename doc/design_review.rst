Design review of the redramp plan
=================================

The plan was reviewed before any circuit existed, by reviewers who had the specification and the plan only.
They worked concrete cases by hand and reported the faults that they could show. The plan was then fixed.
A second reading of the plan and the specification added cases S1 to S3, which were simulated here.
Each row gives the failing case, its severity, the fix and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fast_hot, code 0: with the MIM 11.5% low, the 1 kOhm VREF source taking 0.4% off VH - VL and the bench's
       10 MOhm adding 1.5% to IBIAS, code 0 ran 3.6 to 4% fast and no code could bring it back
     - fatal
     - all four terms in the frequency plan, MIM and unit current chosen so that fast code 0 and slow code 7
       both land near 2.00 MHz, Imin kept at 26 units
     - freq_trimmed at every corner (trim bench), which also prints C on RAMP, VH - VL and the currents of
       codes 0 and 7
   * - R2
     - the idle array's drain node returned its charge to RAMP at each reversal, shortening the period by 1.5 to
       2% in a way that the period equation does not contain
     - fatal
     - each array is steered to RAMP or to a dump node, one series switch a branch; the model takes the step
       from a core run
     - core bench (the step at each reversal, printed); three attempts brought the top step to about -2 to -3 mV
       at every corner (Design failures, "Reversal step larger than its budget"); the model bench takes each
       step from a run of the core with the comparators and the latch, as the level from which the next ramp
       starts at its steady slope, puts it in the period where it acts, and model_match holds the model within
       1% of the whole circuit at every code and corner (0.05 to 0.14%)
   * - R3
     - a VCN made from a PMOS copy of a VBP that power-down parks at VDD stays at 0 V after PD falls, so the
       bias has a zero-current state
     - fatal
     - every copy that feeds a PMOS diode is cascoded from the NMOS input stack, which IBIAS keeps biased, and
       cut by a series switch; VCN and VBN both come from that stack
     - wake at slow_cold (the start-up proof); pd_current
   * - R4
     - the swing window had no margin at slow_cold code 7 and fast_hot codes 0 and 7
     - serious
     - loop delay held to 4 to 7 ns at every corner, offsets to 2 mV
     - swing_min and swing_max over all eight codes at every corner (trim bench); cmp_delay bench
   * - R5
     - one comparator delay per corner leaves the model 0.47% off at code 0 and 0.37% at code 7
     - serious
     - the model measures tdH and tdL at each code's own slope
     - model bench: tdH and tdL of every code from a delay run with RAMP at that code's own slopes, then
       model_match against the whole circuit at all eight codes at every corner
   * - R6
     - a latch that sticks after its third period made period 3 the final one, and settle_us passed
     - serious
     - the final period is the mean over 4.5 to 6.5 us, which needs three periods and an edge in the last 1 us,
       or the bench fails
     - wake bench; the measurement tests for a flat CLK and for an oscillator that stops after three periods
   * - R7
     - PD rising with RAMP near 1.0 V shares RAMP's charge with the VL tap, and after a 0.5 us pulse the first
       cycle starts near 0.47 V
     - minor
     - see S1
     - the wake bench's second case
   * - R8
     - CI time depended on an unset time step
     - minor
     - each whole-circuit run of 4.2 us or more has a 0.5 ns limit on its time step, and PD is released at
       0.2 us
     - the CI run's duration, recorded in the README
   * - S1
     - after a 0.5 us PD pulse taken at VH, the first cycle started 60 to 95 mV above VL, and no row failed
     - serious
     - PD now forces a discharge and the latch parks (hold switch on, blocks off) only once RAMP is below VL;
       while parked the charge array is steered to its dump; HOLD keeps RAMP on the tap until the bias is
       back after PD falls; the case is the project's row wake_restart (within 5 mV of VL)
     - wake_restart (wake bench)
   * - S2
     - the 4 MHz variant shares comparators that take 4 to 7 ns, so its swing reaches 0.673 V at slow_cold, and
       doubling their current breaks the power limit
     - serious
     - the 4 MHz part has its own comparators and latch (see V2)
     - swing_max, swing_mismatch_max and power of the 4 MHz configuration
   * - S3
     - the 1 MHz variant's first period runs long while the bias settles, so its second period ends after the
       2 us wake limit
     - serious
     - HOLD keeps RAMP at VL and CLK low until READY shows the arrays' bias is back (see L4), so the first
       1 MHz period is a full one and ends within 1.5 us of PD falling at every corner
     - wake and first_period of the 1 MHz configuration

Review of the first landing
---------------------------

The first whole circuit was read net by net and simulated at the three corners, at seven crossings and over 20
mismatch samples of the osc bench. Cases L1 to L8 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - comparator random offset about 9 mV sigma each, so 20 samples swung RAMP 0.606 to 0.651 V and a 3-sigma
       part 0.590 or 0.665 V
     - serious
     - pairs and mirror loads sized for the kit's mismatch, mirrors written as repeated units; the cmp_delay
       bench gives 2.5 mV (cmp_h) and 2.4 mV (cmp_l) sigma over 19 samples, still over the 2 mV budget, while
       the osc bench's swing sigma fell from 12.3 to 3.3 mV
     - the project's rows swing_mismatch_min and swing_mismatch_max (osc, 20 samples, three sigma about the
       mean); the cmp_delay bench prints each offset
   * - L2
     - cmp_l's PMOS tail in triode at slow_cold (57 mV VSD at the trip)
     - serious
     - the tails keep VDS at least 50 mV above Vdsat at the trip at every corner
     - the cmp_delay bench prints each tail's VDS and Vdsat at the trip
   * - L3
     - reversal step -15.1 mV at slow_cold against the plan's 2 mV
     - serious
     - three recorded attempts (Design failures, "Reversal step larger than its budget"); the model carries the
       remaining 2 to 3 mV
     - core bench at the three corners; the model bench's step runs (top step -2.7 to -10 mV as the level that
       the next ramp starts from, which includes the current's settling after the reversal) and model_match
   * - L4
     - first period after PD 25 to 28% long
     - serious
     - 2/0.5 cascode units and HOLD until the bias raises READY
     - the project's row first_period (wake bench, within 3%)
   * - L5
     - the arrays' branches weighed 1.115, 2.108 and 4.098 units, because one wide device stood for its units,
       and a drawn core would have run 11% fast
     - fatal once drawn
     - every array and bias stack written as repeated unit devices by cells/generate.py, which a test holds to
       the committed cells
     - code_step_min, code_step_max and freq_trimmed on the extracted core (trim bench); tests/test_generate.py
   * - L6
     - the bias's NMOS copy cascodes had 47 mV VDS at slow_cold
     - minor
     - 2/0.5 cascode units and a 15 kOhm PMOS drop resistor give them 151 mV
     - make supply-sweep (Crossings and supply sweep, in doc/crossings.md)
   * - L7
     - the dump levels in the notes were wrong (0.57 and 1.27 V, not 0.4 and 1.0 V)
     - minor
     - corrected; the dump node now follows VREF
     - reading
   * - L8
     - clk_swing_pct was a peak-to-peak that glitches could pass
     - minor
     - the figure now comes from each period's high and low plateau levels
     - main_corners; the measurement tests for a glitching CLK that never reaches the rails

Review of the second landing
----------------------------

The drawn core, the model, the trim engine and the datasheet were read after they landed, and the core bench
was run on the extraction and on edited copies of it. Cases D1 to D4 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - the nout and pout tracks ran 243 um (41 fF each) and 71 um past the last unit to the steering pairs, and
       doubled the top reversal step on the extraction (-5.1 / -3.6 / -6.4 mV at typ, slow_cold, fast_hot)
     - serious
     - steering pairs, hold switch and dump holders at the rows' output end; cascode gate lines and middle
       nodes over the source units; unit strips drawn at the schematic's 0.29 um. The tracks are 163 um and
       25 to 26 fF, and the top step is -3.8 / -2.2 / -4.7 mV (Design failures, "Reversal step after the
       core was redrawn")
     - core bench at the three corners on the extraction; model_match
   * - D2
     - nearly half the drawn core (about 10,000 um²) was empty beside the 2 x 2 block of plates
     - serious (area)
     - the plates in one row above the PMOS band; the 2 MHz core is 238.95 x 51.15 um (12,222 um², from
       21,275), and the 1 MHz core's eight plates fit the same width
     - the cell's area printed by each core's configuration
   * - D3
     - the loop delay and the reversal step stay over their budgets, which the 2 MHz rows absorb but the 4 MHz
       part cannot
     - serious for 4 MHz
     - the variants' overshoot budget; the 4 MHz part has its own comparators and latch (see V2)
     - swing_min, swing_max and the project's swing_mismatch rows of each part
   * - D4
     - RAMP was labelled on met4 and the supplies on met1 inside the cell, and six control ports were short
       met2 stubs in the track bank
     - minor
     - every port is a label on metal that reaches the cell's edge, the same for the three cores
     - LVS of each core; tests/test_layout.py

Review of the variants plan
---------------------------

The plan for the 1 MHz and 4 MHz parts was read against the specification, the locked limits and the 2 MHz
part, and cases worked by hand. Cases V1 to V5 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - every bench's windows were set for 2 MHz, so at 1 MHz the osc, trim and wake windows held too few
       periods and the 0.5 us PD pulse ended before the forced discharge parked
     - fatal for 1 MHz
     - the benches take their windows from the corners' fclk in target periods (redramp.windows, and the same
       expressions in the decks); the wake bench's PD pulse is one target period
     - every row of the 1 MHz configuration; wake_restart at 1 MHz; tests/test_windows.py
   * - V2
     - the 4 MHz loop could not be made twice as fast with today's comparators within 250 uW
     - serious
     - the 4 MHz part has its own comparators (keepers that hold the mirrors at their trip current, later
       stages loaded by small local mirrors) and its own latch (set and reset as complex gates, L = 0.15 on the
       path); the loop is 3.6 to 4.4 ns at slow_cold and 2.5 to 2.9 ns at fast_hot, and the comparators draw
       90 uA at typ
     - swing_max, swing_mismatch_max and power of the 4 MHz configuration; its cmp_delay bench at 5 mV/ns at
       the three corners and over 20 mismatch samples at each (`make offsets PART=4m`: 1.72 to 1.81 mV sigma);
       its loop bench (`make blocks`: 2.3 to 2.6 ns at fast_hot, 3.8 to 3.9 ns at slow_cold); the planted
       fault that wires the 2 MHz comparators into the 4 MHz part, which swing_mismatch_max catches
   * - V3
     - one delay window for all parts passes designs that fail, because the slope moves 1.6 times over codes
       and corners
     - serious
     - one overshoot budget of 8 to 24 mV a side for every part, from which each part's loop delay follows
     - swing_min and swing_max at every corner and the project's swing_mismatch rows of each part
   * - V4
     - six configurations in series would run past CI's aim
     - serious
     - the trim bench is one transient a corner, stepping TRIM after each code's window; the six
       configurations run side by side in `make signoff`, and the time step follows the target period
     - CI's measured time, in the README
   * - V5
     - the 2 MHz limits gained fclk, so the project's copy differed from the lock
     - minor
     - every locked file copied again before other work
     - signoff lock (the lock check of every configuration)

Review of the plan beyond the specification
-------------------------------------------

The plan's section on drawing every leaf, drawing each part whole and the spread-spectrum mode was read with the
README's figures and the schematics, and cases were worked by hand. Cases B1 to B7 came from that reading. This
issue draws the comparators, the ladder and the bias; the latches, the control, the macros and the dither come
later, so several cases are covered only once those are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - the spectrum figure was a five-line estimate, which the triangle sequence of offsets does not give
     - serious
     - the spread is computed from the edge train of one modulation period built from each offset's measured
       period, lines closer than 9 kHz summed, against the undithered line; limit 7 dB
     - a later issue builds it (the dither bench's spread row)
   * - B2
     - top-level faults stop reaching the simulation once the macro is drawn
     - serious
     - the macro script takes its connections from the top-level netlist, every top-level fault is rebuilt
       with ``make gds``, and the RAMP to CLK coupling becomes a drawing slip in the macro script
     - a later issue builds it (each part's faults on the macro's extraction); today the top levels are
       still schematics, and model_coupling, variant_1m_core and variant_4m_comparators still reach the
       simulation
   * - B3
     - a dither input read as a level contradicted "DTH = 0 is today's circuit"
     - serious
     - DTH is a signed offset of -2 to +2 units, 0 is rest, and the codes outside decode to rest
     - a later issue builds it (the rows at DTH = 0 and the logic bench's encoding)
   * - B4
     - the loop-delay windows did not cover the dither's slopes
     - serious
     - the windows re-derived at 24 and 35 units for each part; the 1 MHz floor of 8.7 ns mended by its own
       comparators
     - the loop bench now measures both of the dither's ends (code 0 two units down, code 7 two units up) in
       every part; the swing and duty rows at the dither's ends come with the dither
   * - B5
     - CI time would pass 60 minutes
     - serious
     - the dither's ends as two segments of the trim bench, the spread and mean rows at typ only, a transient on
       the drawn leaves timed first, CI within 60 minutes and measured
     - CI's measured time in the README; the dither's share comes with the dither
   * - B6
     - each new configuration needs a locked file of its own name
     - minor
     - the fourteen new locks copied unchanged before any other work
     - ``signoff lock``, 20 of 20 files
   * - B7
     - a 20 kHz modulation in every part fails the spread row at 1 MHz
     - serious
     - one step every 12 CLK edges in every part, so the modulation runs at f/96
     - a later issue builds it (the dither bench's spread row of each part)

Review of the variants
----------------------

The landing of the 1 and 4 MHz parts was reviewed on a clean clone, and the waveforms were read at the two ends
of the overshoot budget. Cases E1 to E3 came from that reading; this issue answers E1 and E2. E4 came later,
from the trim bench with the specified bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - the 1 MHz part sat at the floor of its overshoot budget: swing 0.616 V at slow_cold, 0.604 V at the mean
       less three sigma, and a falling loop of 8.2 ns at slow_cold under the 8.7 ns that the dither's lower end
       needs
     - serious
     - the 1 MHz part's own comparators, redramp_cmp_h_1m and redramp_cmp_l_1m: the 2 MHz circuits with about
       half the tail current and half-width copies in the later stages, on the 2 MHz mirrors for their
       matching (Design failures, "The 1 MHz comparators' first sizing")
     - swing_mismatch_min and swing_mismatch_max of the 1 MHz configuration (0.619 and 0.645 V on the drawn
       leaves, run E); the loop bench of the 1 MHz part on the drawn leaves (16.51 / 16.21 ns at slow_cold at
       the slope of code 0 two units down, run L); the active power falls from 203 to 140 uW at typ (run E)
   * - E2
     - the 2 MHz loop left 0.5 ns under the dither's 8.9 ns ceiling at slow_cold, and drawing may add 10% to a
       comparator's delay
     - minor
     - the drawn 2 MHz comparators were to keep the loop within 8.9 ns
     - open: the drawn comparators add 22 to 35% to their delay, and the model bench on the drawn leaves gives
       9.29 / 10.06 ns (tdH / tdL) at slow_cold and 6.74 / 8.48 ns at fast_hot (against 7.0 ns) at the slope
       of code 7 two units up (run E); both stand in the pending list after five layouts (Design failures,
       "Comparator delay on the extraction")
   * - E3
     - the 4 MHz top reversal step is five times its budget at fast_hot, code 7
     - minor
     - kept on the open list with the 2 MHz step
     - Design failures, "Reversal step larger than its budget"; on the drawn leaves the loop bench gives
       -13.7 mV at fast_hot and code 7 (run L); the swing rows at the dither's ends will judge it when the
       dither is built
   * - E4
     - with exactly 10 uA into IBIAS and a stiff reference, code 7 ran 3.6% and 3.8% low at ss, 1.62 V,
       105 C (run Q)
     - serious
     - timing plates of 20.75 um (2 MHz) and 13.34 um (4 MHz)
     - freq_trimmed_exact
   * - E5
     - the jitter estimate counted each decision once a period, 0.5 to 0.71 of the cycle jitter
     - minor
     - period rms sqrt(4 vn_h² + 2 vn_l²) over the slope
     - jitter: 132 / 178 / 218 ps (run J)
