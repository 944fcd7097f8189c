Design review findings
======================

This table carries every finding of the design review of the plan, and the cases of the second
review, with the part of the project that answers each. A finding whose part is not built yet
names that part and stays on the open list (signoff/pending) until it exists.

Findings of the plan's design review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - The CI plan needed about 410 CPU-minutes against 120 on two cores.
     - high
     - Per-bench CPU budget, short-form benches, faults that fail fast, a proof that simulates
       nothing.
     - *CI budget*, renewed from report.json whenever a bench changes.
   * - 2
     - One load_step run with three transients needed about 150 us of simulated time, over the
       30-minute limit of a sign-off run.
     - high
     - Two transients from t = 0 in one control block, the reverse step in the full form, the VCO
       powered down while CLK_SEL is high.
     - Not built yet: the load_step bench (pending ``measolve:bench:load_step``).
   * - 3
     - span on the whole regulator at ss cost about 90 CPU-minutes.
     - high
     - span runs on clockgen, windows of 8 periods, print step of at least 50 ns in slow windows.
     - Not built yet: clockgen and span (pending ``measolve:cell:clockgen``).
   * - 4
     - A half-width input device gives a systematic offset that the search clipped at +-30 mV,
       and sigma about the mean hides it.
     - high
     - The comp_offset bench prints no value unless the two range ends give opposite decisions
       with the right sense. The preamplifier's input pair runs in moderate inversion, where the
       half-width device gives 35 to 44 mV of offset, outside the search range at every corner.
     - Fault ``half_width_input`` must fail ``spec:comp_offset_sigma`` in every sign-off run.
   * - 5
     - VREF through 10 kohm with a stiff VOUT: the input pair's gate charge kicks VREF by tens of
       millivolts during the decision, and 2 mV decisions go the wrong way.
     - high
     - Confirmed on the first schematic, a StrongARM with its input pair on the pins: VREF fell
       17 mV at each clock edge with a 1.8 pF filter capacitor, and the decisions at +2 mV and
       -2 mV came out the same. The comparator now has a static preamplifier (3.2 uA) in
       front of the latch, so the latch kicks the preamplifier's equal load resistors in common
       mode, and a 30 um x 30 um cap_mim_m3_1 filters VREF. The offset and decision benches drive
       the inputs as in the regulator.
     - comp_decision at both signs, kickback, comp_offset (*Comparator*).
   * - 6
     - With a swapped comparator sense the code sticks at an end and the flat VOUT measured as
       settled.
     - high
     - Settling into VREF +- 20 mV, a deck that stops itself, a folding load.
     - The loop model measures settling into the band and gives no figures for a run that has
       not settled 200 us after its step (*Loop study*). The fault ``swapped_sense`` comes
       with the dldo (pending ``measolve:fault:swapped_sense``).
   * - 7
     - VB far below the V-to-I's turn-on leaves the clock at fmin for errors up to 40 to 55 mV.
     - high
     - VB from a replica of the V-to-I device, 3 MHz at 20 mV at ss.
     - Answered by the sizing. The turn-on is where the V-to-I carries half the minimum leg's
       current (0.49 V at tt), VB sits 50 mV below it at VCTRL (three sigma of 1.0 mV at the
       input, times G = 16.6), and the loop study settles in 9.8 to 11.3 us with a speedup of at
       least 6.0 over every step delay and corner (*Loop study*). The error_amp cell and its
       bench are pending.
   * - 8
     - At 1 mA the few units on cannot carry the 10 mA load, VOUT collapses before the first
       new unit arrives, and the bench measured an artefact.
     - high
     - Folding load, loop model with unit saturation, the S/H hold and the stale DEC.
       Undershoot expected out of reach and kept as a printed stretch row.
     - The loop model (measolve/loop.py) has all of these. With the S/H holding while CLK is
       high the worst settling is 9.8 to 11.3 us and the least speedup 6.0 over 26 step delays
       and three corners. Tracking while the error is large was faster without an error
       amplifier time constant but not robust, so the hold is kept. The undershoot comes out at
       about 1.5 V, out of reach as expected (*Loop study*). load_step is pending.
   * - 9
     - The loop-model proof and the five planted faults were missing, and the ss-as-tt fault
       would pass the unit-current proof.
     - high
     - Proof table with the loop line and a corner-spread line, five fault entries each added
       with its part.
     - Closed in part. ``measolve proof`` runs in CI after ``signoff run`` with the offset,
       unit-current and unit corner-spread lines (*Proof*). Fault ``ss_tables_as_tt`` is
       caught by the spread lines at ss/tt (+8.6 points) and ff/tt (+10.3 points) while the tt
       unit line stays within 10 % (-8.5 %). Faults ``half_width_input``, ``no_guard_ring`` and
       ``no_vref_filter`` exist. The loop line, the VCO lines and the faults
       ``vco_starving_long_l`` and ``swapped_sense`` are pending.
   * - 10
     - A settling-measurement fault could only shorten t_settle and never fail its row.
     - medium
     - Dropped as a fault. The measurement is held by its own tests.
     - Not built yet: measolve.measure with the load_step bench.
   * - 11
     - The proof re-ran 120 offset samples, about 80 CPU-minutes.
     - medium
     - The proof reads spec/values.csv and simulates nothing.
     - ``measolve proof`` takes 4.3 CPU-s, and the fault ``ss_tables_as_tt`` runs it once on the
       committed values (*CI budget*).
   * - 12
     - One unit moves VOUT about 47 mV at 1 mA, so 30 mV of ripple at 1 mA cannot be met with
       64 equal units.
     - medium
     - Two ripple stretch rows, the reverse step in the full form, the coarse/fine array in the
       next release.
     - Not built yet: load_step windows.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 6.1
     - VB sits at the V-to-I's turn-on and the clock must reach 3 MHz at 20 mV at ss, about
       0.12 MHz per mV. A few millivolts of input-referred offset in the op-amp, the resistor
       ratio and the VB replica then move fmin past 0.6 MHz on one sign and open a dead zone on
       the other, while span runs only on nominal devices.
     - high
     - The error path must budget its total input-referred offset, set VB below the turn-on by
       three times that sigma with the slope raised to suit, and be held by a mismatch run of
       span on fmin, fmax and the 20 mV point.
     - Sized: measolve/error_amp.py budgets 1.00 mV (op-amp pair 0.86, resistor ratio 0.50, VB
       replica 0.07), VB sits 50 mV below the turn-on at VCTRL, and G = 16.6 still gives 3 MHz at
       20 mV at ss (test_sized_error_path_meets_case_6_1). Pending ``measolve:cell:error_amp`` and
       ``measolve:bench:span_mismatch``.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - P1
     - The first comparator layout, extracted with RC, had a systematic offset of -2.5 mV at tt
       and the kickback bench moved VREF by 21 mV, so both 2 mV decisions could not hold. The
       VREF filter's bottom plate shared the P+ ring with the clock switch's return current.
     - high
     - The filter plate and the clock switch's source reach the VSS port on their own metal3
       and meet at the port label.
     - comp_decision and kickback in every sign-off run (*Comparator*).
   * - P2
     - The extracted comparator seemed to remember its previous decision: at tt the threshold
       was -0.65 mV after a high decision and +0.17 mV after a low one, and the offset bench's
       bisection settled inside that band at quantised values. The cause was the bench. The
       wiring on the preamplifier's outputs doubles their time constant to about 9 ns, and the
       trial came 40 ns after the 30 mV step from the conditioning input.
     - medium
     - The offset bench now steps the input right after the conditioning decision, 95 ns before
       the trial. The memory is then 0.17, 0.15 and 0.09 mV at tt, ss and ff. The routing of
       the latch outputs, the SR latch and CLK was also made symmetric, which cut the largest
       couplings into the latch outputs from 0.64 fF to 0.2 fF.
     - test_offset_after_slow_settling (an ideal comparator with a 9 ns input time constant)
       and comp_offset in every sign-off run.
   * - P3
     - No document said that the load range needs VIN at 1.8 V. With VIN 5 % low the array
       carries well under 10 mA at every corner.
     - low
     - The README and *Controller* say so.
     - None, a change to documents alone.

Cases of the review of the comparator as built
----------------------------------------------

The signed-off comparator was probed in the regulator's conditions on the schematic and the
RC-extracted netlist, and the repository was tried as a new user would. Every decision came out
right. The cases below are ways that a later change or the loop could fail unseen. The figures
of the fixes are from the runs that *Comparator* names by commit and command.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - VOUT ramping through VREF at 1 mV/ns: the extracted comparator decided on VOUT as it was
       9.1 ns earlier at ss (3.6 ns on the schematic). The dummies' gates and diffusion loaded
       the preamplifier's outputs.
     - medium
     - Each pair row ends in source strips and the dummies are shorted on ptail. The extracted
       lag is now 5.6 to 5.8 ns at tt, ss and ff (9.5 to 9.8 ns before), and 3.4 to 3.7 ns on
       the schematic. The loop model takes 5.8 ns (5.5 ns since the sizing tool took the
       preamplifier's fingers to 1.15 um). The kickback rose from 0.75 to 1.0 mV and the
       offset sigma from 2.11 to 2.26 mV, both well inside their limits.
     - The ramp case of comp_decision prints lag_fast_ns and lag_slow_ns at every corner.
       test_input_lag_against_time_constant and test_input_lag_past_the_search_prints_no_lag
       hold the search against an ideal comparator.
   * - C2
     - Without the VREF filter capacitor, VREF moves about 3.8 mV at the edge and the +2 mV
       decision goes wrong, because the latch pulls both preamplifier outputs down 0.3 V.
     - medium
     - Kept as it is and written down in *Comparator* (VREF filter). Without C1 the
       extracted comparator now decides 2 mV wrongly at tt, ss and ff.
     - Fault ``no_vref_filter`` removes C1 from the schematic and the layout and must fail
       ``spec:comp_decision_2mv`` (3 of 3 runs gave no value).
   * - C3
     - ``tran 1n`` with the default reltol at ss, extracted, 0.5 MHz: all four 2 mV decisions
       went wrong.
     - medium
     - Breakpoints every 0.1 ns hold the time step from each rising edge until the latch has
       decided in comp_offset and comp_decision (0.05 ns throughout the 8 MHz and kickback
       runs). comp_offset prints no value unless the sample also decides 2 mV above its offset
       high and 2 mV below it low.
     - test_offset_needs_right_decisions_at_2mv (a slow input stage that passes at 25 ns and
       fails the check at 30 ns), and every sign-off run.
   * - C4
     - No bench held DEC at 0.5 MHz, so a leaky hold would pass every row.
     - medium
     - comp_decision runs 0.5 MHz and reads DEC at the falling edge and just before the next
       rising edge, after a -2 mV, a +2 mV and a -2 mV decision. It prints no decision time
       unless every decision is right and held.
     - test_decision_held_through_half_megahertz (droop of 10 pA fails and 1 pA passes, of
       either sign), and comp_decision at tt, ss and ff.
   * - C5
     - The layout check printed input areas of 12 and 24 um2 for a half-width pair and passed.
     - medium
     - It fails when the finger counts differ or the gate areas differ by more than 0.1 % of
       the larger.
     - test_gate_area_limit (0.0999 % passes, 0.1248 % fails, in both orders) and
       test_finger_count_must_match (both orders).
   * - C6
     - A failed Magic run left a 0-byte GDS that the next make treated as built, and a missing
       PDK_ROOT stopped make with nothing printed.
     - medium
     - .DELETE_ON_ERROR, both build rules print their log's tail when the output is missing or
       empty, and a kit check stops the build first with a message naming PDK_ROOT and sky130A.
       ``make spec`` says that a full sign-off run must come first.
     - tests/test_make.py (a tool that writes nothing or an empty file, an unset, empty or
       wrong PDK_ROOT, ``make spec`` on a fresh tree).
   * - C7
     - The README did not say how long ``make test`` takes, how to limit signoff's cores, or
       that the verdict line stands above the printed open list, and it said that
       ``make signoff`` prints the table.
     - low
     - README, sections Commands and Run time. ``make test JOBS=2`` passes ``-j 2`` to
       signoff.
     - test_jobs_reach_signoff.
   * - C8
     - *Comparator* quoted a kickback under 0.5 mV (0.75 mV extracted), a resistor term of
       0.01 gm/I, 16 fF of wiring for a time constant of 9 ns, and nominal offsets that the bench
       no longer gave. *CI budget* held costs measured under contention.
     - low
     - Each figure renewed from a named run.
     - *Comparator*, *CI budget*.
   * - C9
     - No test of a decision just inside and just past the 2 mV overdrive, of the kickback bench
       with a missing or garbled comparator, or of the layout check at exactly the centroid
       limit.
     - low
     - Tests added.
     - test_decision_at_the_overdrive_limit (1.9 mV passes, 2.1 mV fails, both signs),
       test_kickback_missing_comparator_fails, test_kickback_garbled_comparator_fails,
       test_centroid_limit at 0.0100 um.

Cases of the review of the sizing tool
--------------------------------------

One reviewer hunted failures in the sizing tool, the proof and the generators that read
design/sizes.toml, with probes in a copy of the repository (Monte Carlo pairs, changed inputs,
damaged tables, a sign-off run of the faults). The generators stopped on a missing size, every
drawn size reached both views, and the equations were right in form and units. The cases below
were found and mended before the tool landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - Fault ``ss_tables_as_tt`` could not pass, because the committed spec/values.csv had no
       unit rows and the clean copy's proof stopped.
     - high
     - spec/ renewed from a full sign-off run with the unit bench.
     - faults check; test_committed_values_file_passes.
   * - S2
     - tests/test_make.py failed 10 of 13 cases on the new build/sizes.tcl rule.
     - high
     - The test tree carries design/ and measolve/.
     - tests/test_make.py, and test_netlist_with_a_size_that_did_not_resolve_fails.
   * - S3
     - The local mismatch coefficient ignored width. Monte Carlo gave 8.3 and 9.2 mV for a
       2 x 0.3 um nfet pair against 10.6 mV predicted, and 2.1 to 2.3 mV for a 1.5 x 4 um finger
       against 1.9 mV. The kit models res_xhigh_po mismatch, which the model and
       *Comparator* said it did not (0.6 mV at the input). The 11 % agreement of the
       offset line came from errors that cancelled.
     - medium
     - Pairs of the StrongARM's size and of one preamplifier finger added to the tables, the
       nearest pair in log W and log L, fingers averaged, resistor pairs and a load term. The
       sizing then took the fingers from 1.5 to 1.15 um, and the prediction reads 3 to 7 % low
       against the new sign-off run (*Proof*).
     - test_pair_sigma_by_hand, test_load_mismatch_by_hand, test_local_coefficient_by_hand,
       test_resistor_mismatch_by_hand, test_a_device_past_the_measured_pairs_is_refused.
   * - S4
     - The proof did not tie the measured figures to the sizes. With 2.2 um fingers and a
       4.3 um unit written into sizes.toml it still passed.
     - medium
     - ``--netlists`` checks every W and L of the schematics that sign-off held the layouts to
       against design/sizes.toml, and make test passes it. The fault's command reads the
       committed values and has no run folder, so it does not.
     - test_netlists_of_other_sizes_fail, test_missing_or_garbled_netlist_fails.
   * - S5
     - The spread lines see only the pfet. Reading the nfet ss tables as tt passes the proof.
     - medium
     - Closed with the VCO. Its frequency spread at each vco_tune point (nfet V-to-I) catches it.
     - test_nfet_ss_tables_as_tt_is_caught.
   * - S6
     - build/size/sizes.toml did not depend on measolve/*.py, so a changed equation left a
       stale file that the rebuilt check compared with itself (a local tree only).
     - low
     - The sizes rules depend on measolve/*.py.
     - Makefile.
   * - S7
     - vref_v and vout_v could differ: the tool sized the preamplifier at VREF and the proof
       predicted at VOUT (2.50 against 2.31 mV with VREF at 1.5 V).
     - low
     - Unequal values are refused.
     - test_unequal_vref_and_vout_are_refused.
   * - S8
     - A table with rows missing from one curve was read, and lookups blended unequal curves or
       stopped with a bare ValueError.
     - low
     - Every curve must hold the same VGS grid, and every combination of L, VDS and VSB must
       be there.
     - test_garbled_table_raises (curve).
   * - S9
     - For the 1.2 V output of the next release the unit works at 0.6 V, where the VDS grid
       has a gap from 0.45 to 0.9 V. A 2.1 um unit read 4.4 % high at ff.
     - low
     - Left for the 1.2 V sizing run (signoff/pending ``measolve:next:sizing_1v2``).
     - None yet.


Cases of the review of the VCO
------------------------------

One reviewer hunted failures in the VCO's equation, sizing, schematic, tuning bench and proof
lines, with schematic probes at tt, ss and ff and at two crossings. Power-down stopped every
edge and left 0.25 to 6.8 nA of supply current, the ring restarted within 0.05 % of its
frequency, it ran from VCTRL = 0 V (0.18 MHz) to 1.8 V (17 to 19 MHz) with a rising curve, and
CLK's duty cycle was 46.8 % to 47.6 %. The cases below were found in the work as first committed.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The bench's control range is written in the deck and the proof's nine points come from
       design/sizes.toml. With the top moved to 1.35 V in the sizes the proof still passed.
     - medium
     - A test holds the deck's range and step count to the sizes file.
     - test_bench_steps_over_the_sized_range.
   * - V2
     - A lookup by VGS blends currents linearly between the 25 mV grid points, and one by ID/W in
       log, so a diode and its mirror disagree by up to 3 %. The predicted ff/tt spread wobbles
       by 3 points from f7 to f9, and f8's line sits at -4.3 of its 5 points.
     - medium
     - Listed. Blending currents in log for lookups by VGS changes every prediction, the
       comparator's included, so it waits for a change that reruns the full sign-off.
     - None yet.
   * - V3
     - K is one constant, but the equation runs 9 % slow at 0.61 V and 14 % fast at 1.4 V at
       ss on the schematic. About 6 % more wiring after extraction than the 5 fF allowance would
       take the top point past the 20 % bound with a correct tool.
     - medium
     - Listed. K is to be fitted against the starving current, or refitted at the bench's ends,
       when the layout gives the wiring.
     - The proof's VCO lines.
   * - V4
     - At the crossings the fixed-control bottom frequency leaves the cell window: 0.129 MHz at
       ss, high passives, -40 C, and 0.938 MHz at ff, low passives, 125 C. VCTRL = 0 V gave
       0.120 MHz at the cold case, above the 0.1 MHz floor.
     - medium
     - Listed in signoff/pending (measolve:crossings:vco_bottom). In the regulator VB follows a
       replica of the V-to-I device, so the case is judged again on clockgen's span bench.
     - *Crossings*.
   * - V5
     - No bench holds the power-down state. Without the hold device r0 floats at 0.72 V and the
       powered-down cell draws 0.53 uA instead of 0.7 nA.
     - low
     - Left to the mode bench of clockgen, which measures the current with EN low and with
       CLK_SEL high.
     - None yet.
   * - V6
     - The deck said that a ring slowing as VCTRL rises prints nothing, but only a fall of more
       than about a quarter a step did. A ring slowing 15 % a step gave four values.
     - low
     - The post script refuses a curve that does not rise at every step, and the deck says what
       it catches.
     - test_too_few_flat_falling_or_garbled_frequencies_fail.
   * - V7
     - A resistor length outside the 2 to 80 um table was extrapolated. An 80 uA aim sized a
       1.4 um V-to-I resistor without complaint.
     - low
     - resistance() refuses a length outside the table.
     - test_a_request_outside_the_tables_is_refused.
   * - V8
     - A proof that never added the wiring passed every test, because the wiring's 8 % lies
       inside the 20 % bound.
     - medium
     - A test compares each predicted frequency with the prediction for its netlist.
     - test_vco_prediction_follows_the_netlist.
   * - V9
     - The bound lets some wrong tools through: K = 1.25, no drain capacitance, no buffer load on
       the first node, or the nfet current set to the pfet one all passed against the measured
       figures. K = 1.05, no body effect, one mirror unit more, a leg 1.5 times longer and swapped
       device tables all failed.
     - low
     - Accepted as the reach of a 20 % bound. The equation's parts are held by test_vco.
     - None.
   * - V10
     - The test of aims out of reach stopped before the leg was sized, so the checks after it
       never ran.
     - low
     - An aim pair that fits the window but not the corner spread reaches them.
     - test_aims_out_of_reach_are_refused.
   * - V11
     - The V-to-I resistor is sized with the device's drain at VIN/2, while the bias solve takes
       it at the master diode's gate. The top current came out 39.1 uA against the 40 uA aim.
     - low
     - Left, since the aim only sets the scale of the current and the mirror ratio is sized
       from the solve.
     - test_vtoi_resistor_gives_the_aimed_top_current (5 %).

Cases of the review of the loop model
-------------------------------------

One reviewer hunted failures in the loop model, the loop study and the error-path equations,
with probes of the model at other step times, time steps and an added error-amplifier time
constant. The model's clock period (decision on lagged VOUT, DEC after the decision time, the
shift's sign, saturation, the S/H holding the error from before the reroute) was right, 60 us at
1 mA was steady, and a run that cannot settle gave no figures. The cases below were found in the
study as first committed, which chose an S/H that tracks above 25 mV of error.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The eight step phases were fractions of the last period before the step, but the 1 mA
       loop is a cycle of 2 to 10 unequal periods, so at ss and ff they fell inside 5 % of one
       period. Stepping every 0.2 us over 5 us gave a worst settling 1.75 times the reported one.
     - high
     - Steps at 26 delays over 5 us after 60 us at 1 mA, more than one cycle at every corner.
     - doc/loop_study/runs.csv.
   * - L2
     - The claim that tracking cut the undershoot from 1.5 V to 0.53 V held only in that slice.
     - medium
     - Dropped with L1.
     - *Loop study*.
   * - L3
     - The 25 mV threshold was not robust: the worst settling was not monotonic in it at any
       corner, and an offset of a few millivolts moves it.
     - medium
     - The S/H holds while CLK is high, as in the architecture.
     - The S/H rule sweep of the study at tt, ss and ff.
   * - L4
     - At ss the error is above 25 mV for 84 % of the 1 mA cycle, so the S/H would have tracked
       and switched at idle.
     - medium
     - Moot with the hold.
     - None.
   * - L5
     - An error amplifier of 1 us time constant reversed the choice (tracking 5.82 against
       holding 3.65 us in the probe).
     - high
     - The model takes a time constant, the study sweeps 0, 0.2 and 1 us, and the choice waits
       for the error amplifier's step response.
     - test_amplifier_time_constant_slows_the_control; the study's amplifier cases.
   * - L6
     - VB (0.43 to 0.46 V) lay below the model's 0.5 V clamp, so the three sigma of margin was
       absent and the floor was f(0.5 V).
     - medium
     - The model's control reaches down to 0.3 V, with the VCO's equation taken there.
     - *Loop study*.
   * - L7
     - 3 MHz at 20 mV holds at nominal offset only (2.26 MHz at -3 sigma at ss).
     - medium
     - Stated, and left to span_mismatch, which holds every sample.
     - Pending ``measolve:bench:span_mismatch``.
   * - L8
     - The pedestal was sized at ff and the middle of the range only. At 1.4 V it needs 18 mV
       of margin, where the pfet's share dominates.
     - low
     - The S/H is sized over every corner and the bottom, middle and top of the range, which
       takes the MIM from 6 um to 12 um.
     - test_the_largest_term_sets_the_size; design/sizes.toml.
   * - L9
     - The ff 1 mA figures moved with the time step (ripple 337 mV at 1 ns, 151 mV at 2 ns).
     - low
     - Stated in the study, with the 1 ns step kept.
     - None.
   * - L10
     - The droop at 0.15 um was written as 119 fF instead of 112 fF.
     - low
     - Corrected.
     - None.
   * - L11
     - VREF's current falls from 0.19 to 0.03 uA as the error grows and steps at each reroute,
       1.6 mV on the VREF pin through 10 kohm, ahead of the filter capacitor.
     - low
     - Left to the error amplifier's bench and the kickback budget.
     - None yet.
   * - L12
     - step_figures had only refusal tests, a tracking test claimed more than it checked, and
       the pedestal test allowed a factor of 20.
     - medium
     - Tests of a settling no faster than one unit a period, of a loop that cannot carry the
       load, and of the amplifier's time constant, and the tracking test's claim narrowed. The
       pedestal test stays loose.
     - tests/test_loop.py.

Cases of the review of the controller bench
-------------------------------------------

One reviewer hunted failures in the ctrl_slice and array schematics, the array_code deck and its
post script, with a netlist of the array, short decks and a behavioural array. The connections
(mux inputs, the ends tied to VIN and VSS, EN on every set input, the clock inverted once before
four clkbuf_4 branches of 16 slices) were right, and every sample fell on its intended VOUT
level. The cases below were found in the bench as first written, whose code climbed to 64, fell
to 0 and climbed to 4 before EN fell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - A1
     - EN fell with only units 0 to 3 on, so a slice whose set input was tied to VIN instead of
       EN passed whenever the operating point left it off.
     - medium
     - The code climbs to 64 a second time before EN falls, so EN must turn every unit off. EN
       falls just after a falling edge and the current is sampled before the next, because a
       shift would otherwise turn the stuck unit off in time.
     - test_array_code_fault_prints_no_value (a flip-flop with its set input open) on an ideal
       array in XSPICE, and test_the_sequence_climbs_falls_and_climbs_again.
   * - A2
     - ngspice averages a window that runs past the end of the data to 0 without a failure, so a
       0.5 MHz transient that stopped early gave a clocking current of 0, which met its row. A
       clocking current of the wrong sign passed as well.
     - medium
     - The deck prints each transient's last time and the post script refuses a window past it,
       a clocking current of zero or less, and an 8 MHz current not above the 0.5 MHz one.
     - test_a_clocking_current_that_was_not_measured_fails.
   * - A3
     - The 1.4 V and 1.7 V samples were printed as the unit curve but never checked.
     - medium
     - Each is checked against its count of units, in units of its own 64-unit sample.
     - test_a_curve_sample_just_past_the_tolerance_fails.
   * - A4
     - The sample after EN fell came at 1.7 V, where the units' leakage is least.
     - low
     - VOUT stays at 1.6 V after the first climb, and the sample comes at 1.6 V.
     - array_code.
   * - A5
     - A comment claimed every sample came 20 ns after the last event.
     - low
     - Reworded. The 1.6 V samples now follow a breakpoint, since the trapezoidal rule rang in
       the sampled current by up to 10 % of a unit at ss after the units switched.
     - array_code at ss (step spread 0.05 %).
   * - A6
     - Limit cases were tested only at one index, and a worst picked from unequal values only with
       a symmetric pair.
     - low
     - Cases just inside and just past the tolerance at the saturated ends and on every sweep,
       unequal step offsets in both orders, and missing, repeated or unknown lines.
     - tests/test_measure.py, array stepping.
   * - A7
     - The clock tree's skew and the hold of the slices where the shift crosses a branch were not
       measured. Hold there needs the skew below the flip-flop's clock-to-Q plus the mux delay.
     - low
     - The bench prints the skew of the four branches and the time from branch 1's clock to the
       change of slice 16's D (from slice 15 on branch 0). A hold failure would also move the
       code by two units at one edge, which the samples refuse.
     - array_code (clock_skew_ns, and hold_margin_ns since case E4).
   * - A8
     - Units that fill from slice 63 down give the same current at every edge, so the bench
       cannot see a mirrored order.
     - low
     - Left to LVS against the schematic once the array is drawn. It does no harm to the loop.
     - None.

Cases of the review of the bias and the S/H
-------------------------------------------

One reviewer hunted failures in the bias and sample_hold cells, their benches and the bias
equation, with the sized netlists on ngspice. Both cells were wired right (start-up, power-down,
the switch's gate phases, the MIM's top plate on OUT), and the bias started from 125 forced
states at tt, ss and ff, from supply ramps of 10 ns to 1 ms, after EN pulses and toggling, and
after supply dips. The cases below were found in the cells and benches as first written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - B1
     - The S/H's 0.5 um switches have about 0.14 Mohm near 1.1 V, so one 33 ns track phase at
       15 MHz leaves 100 mV of a 1.1 V step at tt and 326 mV at ss and -40 C. No bench looked.
     - high
     - The bench prints the tracking error at 15 MHz. Shorter switches track, but the sizing
       tool's droop term then grows the capacitor past tracking, so the switch waits for the
       droop equation and is listed.
     - sample_hold (track_error_mv); measolve:bench:sample_hold_track in signoff/pending.
   * - B2
     - The bias current leaves our own 0.7 to 1.3 uA rows at two crossings.
     - medium
     - Listed (measolve:crossings:bias_current). The error amplifier is to be sized for the spread.
     - signoff sim signoff/crossings.toml bias.
   * - B3
     - The bias starts were the first rise through 90 %, during the kick's overshoot to twelve
       times the current, and trapezoidal steps rang in the sampled current.
     - medium
     - A start runs to the last time IOUT is outside 10 % of its current, with gear
       integration. The starts read 0.2 us after EN and 1.0 us from the ramp.
     - bias, bias_forced.
   * - B4
     - The S/H's 13 uV droop was ngspice's default gmin, not leakage, so the notes explained it
       wrongly.
     - medium
     - The bench sets gmin to 1e-18 S, and the droop reads 0.60 uV at tt against the tool's
       0.56 uV. The notes and the pending row were corrected.
     - sample_hold.
   * - B5
     - The S/H bench started at 0.5 V while the loop model clamps the control at 0.3 V, where
       the pedestal is largest (-2.34 mV).
     - low
     - The bottom hold is at 0.3 V.
     - sample_hold.
   * - B6
     - OUT printed to 1 uV only, so a sub-microvolt droop could not be resolved.
     - low
     - The droop is read from a difference vector.
     - sample_hold.
   * - B7
     - The bias sizing took a ratio of 8.7 as 8, divided by a zero step, accepted negative
       widths and a step that missed the aim by 9 %, and clamped M2's drain to the tables at
       VIN 1.2 V, where it predicted 1.00 uA against 0.57 uA simulated.
     - medium
     - It refuses a ratio that is not a whole number from 2, any size or step that is not
       positive, a rounded resistor more than 5 % from the aim, and a drain below the tables.
     - tests/test_bias.py.
   * - B8
     - The start-up pull-up was described as a few tens of nA (it is 0.5 uA), and the bench's
       0.9 V load forward-biased the output pfet's drain while VIN was still at 0 V.
     - low
     - The comment was corrected and the load ramps with VIN.
     - bias.


Cases of the review of the clock-path blocks and the error-path change
----------------------------------------------------------------------

After the VCO, bias, S/H, controller and array had landed, a review worked cases through those
cells and the loop model, tried the sizing tool as a new user would, ran a held-out Monte Carlo
draw with a new seed on the extracted comparator, and simulated a closed loop of the schematic
comparator, array and VCO against the cycle model. The abs stage's steering was then changed from
DEC to a continuous sign (SGN), and a fresh review hunted failures of that change with the cycle
model. Each case is added here with the issue that answers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E1
     - ff, start from EN at 1 mA with the abs stage steered by DEC: the stale DEC passed
       -abs(error), VCTRL fell to 0.3 V and the clock to 0.17 MHz, so VOUT sat 260 mV low 10 us
       after EN in 12 of 34 start phases, and the same trap made a 351 mV cycle at 1 mA.
     - high
     - The abs stage is steered by SGN, a continuous comparator on VOUT and VREF. The cycle model
       takes SGN with its delay, offset and hysteresis, or DEC as a study case, and starts from
       EN at any phase. With DEC the study gives a 1210 mV cycle at ff with its mean 1050 mV off
       VREF; with SGN at its bounds the worst settling is 5.60, 5.57 and 2.57 us.
     - *Loop study* (SGN, Steering by DEC), doc/loop_study/runs.csv from ``make loop-study`` at
       6c3bce4; test_wrong_zone_keeps_the_clock_at_its_floor and the other SGN tests in
       tests/test_loop.py. The load_step bench comes with the regulator.
   * - E2
     - The study's step delays (0 to 5 us) covered about half of the 1 mA cycle, so the worst ss
       settling was 11.67 us, not 9.8, and the least speedup 6.0.
     - medium
     - The 1 mA cycle is measured after each start's window, and each case steps the load at 8
       phases of it for each of 8 start phases over a clock period. The cycles (1.0 to 1.1 us
       adaptive, 4 and 8 us fixed) are printed, and the speedup is the least fixed settling over
       the worst adaptive one.
     - *Loop study* (Study), test_cycle_of_one_unit_lasts_two_periods,
       test_step_comes_after_the_window_and_its_delay.
   * - E3
     - A held-out draw of 100 extracted samples at tt gave one sample at -29.998 mV. At the 1 ns
       step of its conditioning edge the preamplifier's outputs went to -1.0 V and -1.7 V and
       DEC latched high, and the 2 mV check passed because it conditions the same way.
     - high
     - comp_offset holds a 0.1 ns step after both rising edges of every trial, checks that each
       conditioning decision had the intended sign and that the preamplifier's outputs stayed
       within 0.1 V of the rails, and prints no value otherwise. ``trtol=1`` for every run.
     - test_offset_wrong_conditioning_prints_no_value and
       test_offset_preamplifier_out_of_range_prints_no_value on the ideal comparator. The
       300-sample draw in *Comparator* (Draw with a new seed), as a score.
   * - E4
     - array_code's hold_slack_ns read -0.013 ns at ff while the register worked, and the post
       script took any negative value, so the figure could not tell a race from a good register.
     - low
     - hold_margin_ns: at each of the six crossings between clock branches, both shift
       directions, D's change after the receiving flip-flop's own clock less the kit's dfstp_1
       hold time, with its own row (min 0) held to the schematic. Breakpoints every 20 ps at the
       timed edges, because the solver stepped over them by tenths of a nanosecond. The least
       margin is 0.208 ns at ss (*Controller*).
     - array_hold_margin in every sign-off run; the ideal array in tests/test_benches.py and the
       margin cases in tests/test_measure.py.
   * - E5
     - design/dldo.toml with a misspelt key or section was sized as if the key were absent,
       1,000,000 units gave a 0.05 um pass device that passed netlists and layout, a full disk
       left design/sizes.toml half-written, and ``--out`` could overwrite the inputs.
     - medium
     - The inputs are read against one schema of every key that the sizing reads, with the load
       range, the array's 64 units and the kit's least and greatest drawn sizes as bounds, for
       the inputs and for every computed size. Outputs go through a temporary file in the same
       folder, and an output onto an input, into a missing folder or among the tables is refused
       before sizing. Every refusal is one line naming the file and key.
     - tests/test_size_inputs.py (test_a_key_or_section_the_sizing_does_not_read_is_refused,
       test_a_unit_count_other_than_the_arrays_is_refused,
       test_a_computed_size_past_the_kit_is_refused, test_a_full_disk_leaves_the_old_sizes,
       test_an_output_that_is_the_inputs_is_refused_before_sizing) and
       tests/test_tool_errors.py for the tables, plots and proof.
   * - E6
     - SGN's offset: a wrong zone of 37.5 mV (offset -35 mV, 5 mV of hysteresis) ran the end of
       each recovery at the floor clock and gave 16.6 us of settling at ss. A 1 x 0.3 um pair
       has 15 mV of sigma.
     - high
     - The study sweeps SGN's offset over +-40 mV, its delay to 300 ns and its hysteresis to
       10 mV at every corner. A zone of 20 mV keeps the worst settling within 7.5 us (30 mV
       gives 8.7 us at ss), and the delay is held to 100 ns because 200 ns and more grow the ff
       1 mA cycle to 189 to 342 mV. ``measolve size`` sizes SGN's square pair for 3 sigma plus
       half the hysteresis within the zone (1 x 1 um, 6.06 mV) and prints SGN's sigma with the
       error path's offset terms.
     - *Loop study* (SGN); the SGN rule's tests in tests/test_sizing.py. span_mismatch, which is
       to hold the zone over mismatch samples, is pending with clockgen.
   * - E7
     - With SGN the loop reverses 0.6 to 0.7 us after EN, so "8 periods without moving one way"
       started the 1 mA window on the start-up overshoot, and a step 1.5 us after EN would be
       compared with the model's step after 60 us.
     - medium
     - The model's sequence is the bench's: the window starts at the first rising edge once the
       code is quiet and no earlier than 20 us after EN, and ``measolve load-step-length`` runs
       the same sequence. The model's code is quiet 1.9 to 2.1 us after EN with 1 us of start-up.
     - test_first_window_waits_for_twenty_microseconds_after_en,
       test_first_window_follows_a_late_quiet_code. The deck and the proof's loop line come with
       the load_step bench.
   * - E8
     - "Within 13 mV of VREF 10 us after EN" was one instant of a 67 to 92 mV limit cycle.
     - low
     - The model asks, as the deck will, for VOUT within 200 mV of VREF once by 20 us after EN,
       and gives no figures otherwise.
     - test_deck_stops_when_vout_never_nears_vref. The deck's own check comes with the load_step
       bench.
   * - E9
     - A closed loop of comparator and array on a plain 0.5 MHz pulse decided 3 of 98 edges
       wrongly at tt and 26 at ff without a warning, and the code moved at rising edges.
     - high
     - ``[spice] options = "trtol=1"``, chosen against the default, ``chgtol=1e-16`` and Gear on
       the loop_fixed bench and the comparator benches, with the cost of each.
     - loop_fixed (signoff/full.toml, outside CI) and *CI budget* (Simulator options, Finer
       time step).
   * - E10
     - The closed loop of comparator and array on the fixed clock against the cycle model: the
       model's ff 1 mA cycle was two units wide (126 mV) against the loop's one (45 mV), and the
       study's 1 mA figures came from a start at code 4, not from EN.
     - medium
     - The model takes the unit curve of the netlist it is compared with. Four units of the
       tables' unit carry 1.004 mA at ff, so code 4 sat within a millivolt of VREF and its
       decisions went either way. With the schematic unit the model gives the loop_fixed bench's
       one-unit cycle at every corner (45.0 against 45.0 mV at ff) and its undershoot within
       2 mV. The study runs from EN through the bench's sequence.
     - ``measolve loop-fixed-compare`` on a loop_fixed run (``make loop-fixed``, outside CI),
       *Loop study* (Transistor-level check); test_model_against_its_own_waveform,
       test_fixed_figures_by_hand.

Cases of the review of the CI trim
----------------------------------

CI was over its 2-core budget, so array_code's rows were held at tt in CI and at ss and ff in the
full form, and comp_offset's bisection was cut from 14 halvings to 10 (*CI budget*). A fresh
review hunted failures of that change with the configurations, signoff's own source, the ideal
comparator deck and four comp_offset samples at ss (14 and 10 halvings agreed within the
10-halving interval). The figures of the array cases come from *Controller* and spec/values.csv.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - With the array held at tt only, a fault that shows at ss or ff passes: a receiving
       branch 0.21 to 0.26 ns late keeps a positive hold margin at tt (0.263 ns) and not at ss
       (0.208 ns), full current at ss is 0.916 of tt, and the current after EN falls is ten times
       tt at ss. A ``--release`` run of signoff/dldo.toml would not see them.
     - high
     - The sign-off is the full form: ``make signoff`` runs signoff/full.toml, which holds the
       same rows at ss and ff, and ``make spec`` copies its table.
     - ``make signoff`` (outside CI, not run at this change); tests/test_make.py checks the
       target's configuration.
   * - T2
     - The full form's rows can drift from CI's: a limit changed in signoff/dldo.toml alone
       leaves ss and ff held to the old one.
     - low
     - A test holds each tt-only row's twin to the same figure, cell, unit and limits.
     - tests/test_configs.py
   * - T3
     - CI's wall time on 2 cores is not shown by the bench lines: signoff starts runs in row
       order, so the single-thread array_code run starts after the 120 comp_offset samples.
     - high
     - A clean-clone run pinned to 2 cores, recorded in *CI budget*.
     - the pinned run in *CI budget*
   * - T4
     - ``signoff sim signoff/crossings.toml array_code --schematic`` now runs tt only, so a rerun
       of the crossings would not show the array's leakage at ff and 125 C.
     - medium
     - The crossings' command names its corner (*Crossings*).
     - the command in *Crossings*; not rerun at this change
   * - T5
     - ``minutes = 60`` on array_code never fires inside CI's 60 minutes.
     - low
     - ``minutes = 40``, about one and a half times the slowest run seen.
     - signoff's own time-out
   * - T6
     - The tests did not pin ten halvings: a nine-halving deck passed every offset case.
     - low
     - An offset of 4.0 mV, 13.7 uV from the midpoint after ten halvings and 43 uV after nine.
     - test_offset_found[4.0]
   * - T7
     - The 2 mV check now tests 2.000 to 2.059 mV from the offset in place of at most 2.004 mV.
       The tau at which test_offset_needs_right_decisions_at_2mv flips did not move.
     - low
     - Not changed. The check could use the midpoint plus and minus 2 mV.
     - test_offset_needs_right_decisions_at_2mv
   * - T8
     - Nothing makes the full form run. A stamp of the array's sources written by ``make
       array-corners`` and checked in CI was proposed.
     - medium
     - Open. The release is cut from ``make signoff``, which runs the full form.
     - none yet

Cases of the review of the loop study from EN
---------------------------------------------

A fresh review hunted failures of the cycle model's change (SGN, the start from EN, the bench's
sequence, the drawn S/H switch and the measured 1 mA cycle) with probes of the model at finer
step phases, finer time steps, more start phases and longer runs. The time step (2.876 us at
tt at 1, 0.5 and 0.25 ns), the settling's end (no excursion in 150 us past it), the window's
start, the SGN convention, delay and hysteresis, and the fixed-clock settling were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Eight step phases a cycle missed worst cases a few nanoseconds wide: a rising edge about
       93 ns into the load's edge still sees VOUT above VREF and drops a unit, and the held VCTRL
       then waits a slow period. A 2 to 4 ns sweep gave 4.26, 3.82 and 3.60 us at tt, ss and ff
       with an ideal SGN against the study's 2.88, 3.23 and 2.55 us, and 6.05 against 5.57 us at
       ss with SGN at its bounds.
     - high
     - The cases that the rows read (the base and the design's SGN) are stepped again every 4 ns
       over one cycle from their slowest start phase, and *Loop study* reports those.
     - test_dense_steps_start_from_the_slowest_phase; doc/loop_study/runs.csv (the dense cases).
   * - R2
     - The drawn S/H switch is modelled by its on-resistance at 0.1 V of VDS and the held level,
       406 ns of time constant at 1.05 V at ss. With the full swing across each device the
       tables give 9 ns for a move from 1.05 to 0.46 V and 63 ns from 0.7 to 1.3 V, so the model
       holds VCTRL near 1 V through the tt 1 mA cycle, and the "drawn switch settles faster"
       conclusion is an artefact of the model. The nfet's source-body voltage is also clipped at
       the tables' 1.0 V.
     - high
     - Open. The switch's current must come from the tables at both terminals, with VSB beyond
       1.0 V, and the sample_hold bench needs a tracking case near 1.05 V. Until then the ideal
       switch's case (3.83, 3.92 and 2.66 us on the eight-phase sweep) bounds the other side.
     - Pending ``measolve:bench:sample_hold_track``.
   * - R3
     - cycle_length took the longest gap between moves up from the least code, which is short
       when the code reaches that value twice a cycle (2.62 against 3.58 us at ss with a 0.2 us
       amplifier), so the steps covered 73 % of the cycle.
     - medium
     - The cycle is the longest run of the gaps' repeating period, or the whole span when no
       period repeats.
     - test_cycle_with_the_least_code_twice_a_period, test_cycle_of_two_unequal_gaps_spans_both_in_either_order,
       test_cycle_without_a_repeat_is_the_whole_span.
   * - R4
     - At tt the 8-period window covers 850 ns of a 1078 ns cycle, so dc_error_1ma ranges from
       9.2 to 18.3 mV over the start phases against a 9.6 mV mean over 20 us.
     - low
     - Kept, since the bench defines the window. The study's 1 mA dc error is read with that
       scatter.
     - *Loop study* (Stretch rows out of reach).
