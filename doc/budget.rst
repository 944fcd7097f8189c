CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores, so the whole of CI gets
110 CPU-minutes. The bench lines below are single ngspice runs under ``trtol=1`` on the working
tree of 411744d with this issue's decks, timed on the 8-core machine with at most three other
simulations running, each on a core of its own (build/quiet). Each run is the deck that signoff
wrote for it, started with signoff's own .spiceinit (one thread), under /usr/bin/time.
report.json records only the wall seconds of each check, so a bench's cost is its runs' CPU time
times the number of runs.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - planned CPU-min
     - measured CPU-s a run
     - CPU-min
   * - install, pytest, netlists, layouts, layout check, ``measolve size``
     -
     - 12
     - pytest 238 s of wall time (377 tests), ``measolve size`` 8.2 CPU-s
     - 4.5
   * - drc, lvs, pex of the comparator and pass_unit (the vco has no layout yet)
     - 2 cells
     - 12
     - 5, 1 and 1 s wall (report.json)
     - 0.2
   * - comp_offset (RC)
     - 40 x 3
     - 14
     - 11.7 (tt sample 1, 14 transients), scaled from 15.0 with 18; 9.9 before the conditioning
       edge was held and ``trtol=1`` was set
     - 23
   * - comp_decision (RC)
     - 3
     - 5, with kickback, unit, vco_tune and span
     - 50.6 (tt)
     - 2.5
   * - kickback (RC)
     - 3
     -
     - 13.9 (tt)
     - 0.7
   * - unit (RC)
     - 3
     -
     - 0.18 (tt)
     - under 0.1
   * - vco_tune (schematic)
     - 3
     -
     - 20.8 (tt), and its post script 0.5
     - 1.1
   * - array_code (schematic)
     - 1 (tt); ss and ff in the full form
     -
     - 1240 (tt): 416 with the default options and without the hold timing, 999 under
       ``trtol=1`` without the hold timing's breakpoints
     - 21
   * - bias, bias_forced (schematic)
     - 3 each
     -
     - 0.31 and 0.20 (tt)
     - under 0.1
   * - sample_hold (schematic)
     - 3
     -
     - 0.42 (tt), two transients
     - under 0.1
   * - planted faults
     - 4 of 5
     - 20
     - half_width_input 120 short runs, no_vref_filter 3 comp_decision runs, no_guard_ring a
       layout and the check, ss_tables_as_tt one proof (4.3 CPU-s)
     - about 7, estimated from the run counts
   * - proof
     - 1
     - 1
     - 4.0, of which the 27 VCO predictions take most
     - 0.1
   * - total
     -
     - 64
     -
     - 60

The planned total here leaves out load_step (45 CPU-minutes), which is not built yet. With it
the plan's budget is 109 CPU-minutes. The plan had no line for array_code, whose cost is set
against the load-step estimate below.

``trtol=1`` (Simulator options) and the hold timing took array_code from 21 to 62 CPU-minutes
over three corners, and the held conditioning edge and ``trtol=1`` took comp_offset from 21 to 30.
That filled the 110 CPU-minutes with nothing left for load_step, and the clean-clone run of
63595de below was over them. CI therefore runs array_code at tt only. The sign-off is the full
form (``make signoff``, signoff/full.toml), which holds the same five rows at ss and ff as rows
named with ``_corners`` (``make array-corners`` runs only those). A test holds each twin to the
CI row's figure and limit. The review of this change is in *Design review findings* (Cases of the
review of the CI trim). comp_offset's bisection was cut from 14 halvings to 10 (below). One
array_code run takes 21 to 27 CPU-minutes, close to signoff's 30-minute limit for a run, so the
bench sets ``minutes = 40``.

A clean-clone ``bash .ci/run`` of commit 151ebf5 (CI=true, empty HOME, a copy of shared/ beside
it), on 6 cores (``taskset -c 2-7``) beside the pinned run below, ended with exit 0, SIGNOFF OPEN
and the proof's PASS in 65 min 20 s of wall time and 144.9 CPU-minutes of user time. Its spec
check took 2638 s, its faults check 681 s and pytest 9 min 10 s (820 tests). That is more CPU
time than the run of 63595de with a third of array_code's runs and a shorter comp_offset, because
the machine ran about twice as slow (below), so the 110 CPU-minute budget is not shown to be met.

A clean-clone ``bash .ci/run`` of commit 151ebf5 (CI=true, empty HOME, a copy of shared/ beside
it), pinned to 2 cores with ``taskset -c 0,1`` and with the other cores running a second CI run,
is over the 60 minutes. pytest took 9 min 13 s (820 tests), signoff's spec check started 10 min
after the run, the 120 comp_offset samples took 33 minutes of it (about 33 CPU-s a sample, where
the bench line above plans 11.7), and the single array_code run started 39 minutes into the check,
after the locked rows' benches, because signoff starts runs in row order. The spec check took
4063 s, so the run was 78 minutes old when its faults check began. The machine ran every
bench about twice as slow as in the bench lines above: one comp_offset sample at tt took 34.4
CPU-s alone on an idle core, against 15.0 CPU-s for the 18-transient sample before. The run's
faults check had not ended when the session closed, so its total is not recorded. The open steps are to run pytest on both
cores, and to shorten the single-thread array_code run, which sets CI's wall time on 2 cores.

A clean-clone ``bash .ci/run`` of commit 63595de (CI=true, empty HOME, a copy of shared/ beside
it) on the 8-core machine, not pinned, took 35 min 51 s of wall time and 123.6 CPU-minutes of user
time, of which signoff's spec check took 1739 s and its faults check 166 s of wall time. That is
over the 110 CPU-minutes of a 60-minute CI on 2 cores, and above the sum of the bench lines, so
the 2-core limit is not met at this commit. It was not measured pinned to 2 cores.

A clean-clone ``bash .ci/run`` (CI=true, empty HOME, a copy of shared/ beside it) of commit
87d52c5, pinned to 2 cores with ``taskset -c 0,1``, took 18 min 10 s of wall time and 32.4
CPU-minutes of user time (0.5 of system time). signoff's spec check took 740 s and its faults
check 186 s of that, and pytest 2 min 19 s. The bench lines above were measured on the comparator
with 1.5 um fingers; the 1.15 um comparator runs the same decks on a netlist of the same size.
The vco_tune line was measured the same way on the decks of the full sign-off run (``make
signoff``) whose spec/values.csv was committed in 08fc22c, the commit that added the VCO. Each of its runs is nine transients, the longest the bottom step of about
170 us.

The clean-clone run of commit 5424d54 (the controller and array_code), pinned the same way
while other simulations ran on the other cores, took 32 min 48 s of wall time and 55.2
CPU-minutes of user time (0.7 of system time). signoff's spec check took 1637 s, its faults
check 155 s, and pytest 2 min 37 s (470 tests). The three array_code runs make most of the
increase over the run below.

The clean-clone run of commit 08fc22c (the VCO, the loop model and the error-path sizing), pinned
the same way, took 18 min 27 s of wall time and 32.7 CPU-minutes of user time (0.6 of system
time). Other simulations ran on the machine's other cores for part of it. signoff's spec check
took 770 s, its faults check 163 s, and pytest 2 min 29 s (377 tests).

comp_offset is over the plan's line. Each sample runs 14 transients of three clock edges on the extracted netlist, whose RC network has about 1,230 resistors. The two
transients of the 2 mV check and the 0.1 ns time step after the trial edge added about 1.5 CPU-s
a sample to the 8.6 to 9.4 CPU-s measured before. comp_decision runs a 480 ns transient at
8 MHz, a 6 us transient at 0.5 MHz and 40 short transients of the input-lag search; the search
takes about 31 CPU-s of its 45.

The bisection was cut from 14 halvings to 10 to bring CI back toward its 2-core limit. Ten
halvings leave 59 uV of the 60 mV range, so the printed offset lies within 30 uV of the flip,
under 1 % of the 4 mV row. ``signoff sim signoff/dldo.toml comp_offset --corner tt --samples 3``
on the working tree of b68b259 gave 4.3744, 1.5765 and 0.1556 mV with 14 halvings and 4.3652,
1.5527 and 0.1465 mV with 10, each within its 59 uV interval. One sample took 33.2 CPU-s with 14
halvings and 26.6 with 10, run side by side beside other simulations, so the ratio (0.80) holds
and the CPU-s read slow. array_code's breakpoints were tried at 40 ps in place of 20 ps on the
same tree: the hold times moved by 1.1 ps at most and the run took 3 % less CPU time (1581 against
1634 CPU-s, both beside other simulations), too little to change the deck.

Runs beside other simulations read slow. Eight comp_offset samples at once on the 8 cores took
29 s a sample in an earlier record, three times the idle figure, so the idle runs above are the
ones to plan with.

Simulator options
-----------------

ngspice's default truncation-error control does not see the latch's femtofarad nodes, because
its charge tolerance (chgtol, 1e-14 C) exceeds their charge. The closed loop of comparator and
array then decides wrongly without a warning. The loop_fixed bench (the full form, signoff/full.toml)
runs the extracted comparator and the schematic array on a plain 0.5 MHz pulse with 1 ns edges
and a 20 ns largest step, from EN at 1 mA and through a step to 10 mA at 30 us, for 70 us. Its
post script judges each of the 34 decisions against the sign of VOUT - VREF at its edge (where
that is 2 mV or more) and each move of the code against the falling edges.

We ran it at tt and ff under each candidate in ``[spice] options``, on the working tree of
411744d with ``signoff sim build/opt_NAME.toml loop_fixed --corner tt`` (and ff), where each
build/opt_NAME.toml included signoff/dldo.toml and added the option.

.. list-table::
   :header-rows: 1

   * - option
     - wrong decisions, tt / ff
     - code moves against DEC or off an edge, tt / ff
   * - none (default)
     - 1 (27.4 mV the wrong way) / 5 (7.8 mV)
     - 1 / 0
   * - ``trtol=1``
     - 0 / 0
     - 0 / 0
   * - ``chgtol=1e-16``
     - 0 / 0
     - 0 / 0
   * - ``method=gear``
     - 0 / 5 (7.8 mV)
     - 0 / 1

With the default options at tt, DEC went high at 30 us with VOUT 27 mV below VREF, and at the
same falling edge the code fell from 4 to 0: the shifted 1 ran through every flip-flop of the
register, which no physical register does at this clock. At ff the comparator said "above" at
-7.8 mV at every other edge of the 1 mA cycle. The review's longer run of the same loop (195 us,
the step at 55 us) left one wrong decision and 8 code moves off the edges with ``chgtol=1e-16``
and none with ``trtol=1`` (*Architecture*, Verification), so we chose ``trtol=1``.

The comparator benches and array_code give the same verdicts under every option. At tt the four
decision times moved by 0.01 ns at most, the lag by one step of its search (5.27 to 5.16 ns), the
kickback by 0.003 mV, and sample 1 of comp_offset gave 4.374 mV under each. array_code's samples
moved by 0.014 of a unit at most (its tolerance is 0.25), its hold times not at all, and its
clocking current by 3 % (12 % with ``chgtol=1e-16``). ``trtol=1`` nearly doubles array_code's
cost, which the bench lines above carry.

The cost of each option was measured on copies of the same run folders, with only the option
changed on the deck's ``.option`` line. Each was run with ngspice alone under signoff's
.spiceinit and /usr/bin/time, four at a time on cores of their own while four other
simulations ran on the remaining cores, so the figures compare the options with each other and
read up to a third above an idle run.

.. list-table:: CPU-s of one run at tt
   :header-rows: 1

   * - bench
     - default
     - ``trtol=1``
     - ``chgtol=1e-16``
     - ``method=gear``
   * - comp_offset, one sample
     - 14.5
     - 19.4
     - 24.5
     - 17.3
   * - comp_decision
     - 51.0
     - 59.0
     - 73.6
     - 53.6
   * - kickback
     - 15.5
     - 15.9
     - 14.7
     - 13.8
   * - loop_fixed (70 us, 35 clock periods)
     - 243
     - 325
     - 325
     - 267
   * - array_code
     - 650
     - 1201
     - 1178
     - 935

The comp_offset line was measured with a fine step held after all three edges of each trial.
Six samples were then run four ways to find the least that keeps every offset. Each offset is
compared with the run that holds both rising edges under ``trtol=1``, whose offsets a largest
step of 0.02 ns everywhere with ``trtol=1`` gave to the last digit (samples 1, 4 and 5, 240 CPU-s
each). The runs were made in build/guards from the run folder of sample 1 with the seed changed,
on the working tree of 411744d.

.. list-table:: comp_offset at tt, samples 1 to 6, mean CPU-s of a sample
   :header-rows: 1

   * - fine step held after
     - default options
     - ``trtol=1``
   * - no edge
     - 10.8, offsets up to 0.25 mV off
     - 15.7, up to 4 uV off
   * - both rising edges (committed)
     - 12.9, up to 15 uV off
     - 16.3 (the comparison)
   * - all three edges
     - 16.1, up to 15 uV off
     - 19.8, equal
   * - every step at 0.1 ns
     - 51.3, up to 0.41 mV off
     -

A 0.1 ns step alone is not a reference. With the default trtol it put sample 4 at -5.722 mV,
where every run with ``trtol=1``, the 0.1 ns and 0.02 ns steps among them, gave -5.312 to
-5.316 mV. The deck therefore holds a 0.1 ns step for 1.5 ns after the conditioning edge and the
trial edge, and none after the falling edge, whose peak on the preamplifier's outputs moved by
3 uV without it.

Finer time step
---------------

Every bench was run once more at tt with the largest time step of each transient ten times
smaller, and its rows' figures set beside those of the committed decks (``make fine-step`` on the
working tree of 411744d, under ``trtol=1``). ``python3 -m measolve.finestep`` writes the finer
decks and compares the run logs. A move of more than a figure's proof bound, or of more than 5 %
of its row's limit, would be a bench defect.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - committed step
     - largest step / 10
     - change in % of the row's limit
   * - comp_offset, samples 1 to 3
     - offset_mv
     - 4.37439, 1.57654, 0.15564
     - equal
     - 0
   * - comp_decision
     - t_decide_ns, 8 MHz +2 / -2 mV
     - 1.5029 / 1.2617
     - 1.5063 / 1.2642
     - 0.01
   * - 
     - t_decide_ns, 0.5 MHz +2 / -2 mV
     - 1.5029 / 1.2626
     - 1.5032 / 1.2626
     - 0.00
   * - kickback
     - kickback_mv
     - 0.984
     - 0.991
     - 0.35
   * - unit
     - unit_ma (an operating point)
     - 0.228905
     - 0.228905
     - 0
   * - vco_tune
     - f1_mhz to f9_mhz
     - 0.2935 to 14.981
     - 0.2939 to 14.982
     - 2.79 (f3)
   * - 
     - iq_bottom_ua
     - 1.1210
     - 1.0845
     - 0.37
   * - 
     - nonlinearity_pct
     - 6.385
     - 6.371
     - 0.14
   * - bias
     - startup_us / restart_us
     - 1.0159 / 0.2091
     - 1.0201 / 0.2149
     - 0.29
   * - 
     - iout_ua, iq_ua, off_ua
     - 0.98924, 2.5265, 1.2029e-05
     - equal
     - 0
   * - bias_forced
     - forced_us
     - 0.1908
     - 0.1996
     - 0.44
   * - 
     - forced_iout_ua
     - 0.98924
     - equal
     - 0
   * - sample_hold
     - droop_mv / pedestal_mv
     - 6.359e-4 / 2.3369
     - 6.268e-4 / 2.3369
     - 0.00
   * - array_code
     - units, full_1v6_ma
     - 64, 14.218
     - equal
     - 0
   * - 
     - en_off_ua
     - 0.0128
     - 0.0550
     - 4.22
   * - 
     - iclk_0p5mhz_ua
     - 0.4567
     - 0.4504
     - 0.13
   * - 
     - hold_margin_ns, six crossings
     - 0.2625 to 0.3968
     - 0.2625 to 0.3963
     - 6 ps at most

No figure moved by more than 5 % of its row's limit. The largest moves are the current into VOUT
after EN falls, a few nanoamperes of either sign at the 1 uA row, and the third vco_tune point,
4 kHz against the 0.15 MHz floor of its own row, well inside the proof's 20 %. array_hold_margin
has a limit of 0 ns, so its moves are given in picoseconds.

Quiescent current
-----------------

The specification allows 120 uA from VIN at 10 mA, less the load. The plan splits it by block,
and each block's bench measures its share at 27 C (tt, from the runs named in each block's
notes).

.. list-table::
   :header-rows: 1

   * - block
     - plan (uA)
     - measured (uA)
     - bench
   * - bias, with its 1 uA output
     - 10
     - 3.5
     - bias (iq_ua plus iout_ua)
   * - error amplifier
     - 40
     - not built yet
     -
   * - VCO at fmin
     - 10
     - 1.07
     - vco_tune (iq_bottom_ua)
   * - comparator and clocking
     - 5
     - not measured yet
     -
   * - clock buffers and flip-flops at 0.5 MHz
     - 5
     - 0.46
     - array_code (iclk_0p5mhz_ua)
   * - total
     - 70
     - 5.0 of the blocks measured so far
     -

Controller cost
---------------

The regulator's load_step bench is dominated by the 2,900 devices of the array, so the array's
cost was measured before the top is assembled. Each figure below is one ngspice run at tt on one
thread under signoff's .spiceinit, timed on the otherwise idle 8-core machine (runs recorded in
commit 5424d54, on that commit's array netlist). The runs hold VOUT at
1.6 V and DEC low, so the code climbs from all off, for 2.1 us. "8 MHz" clocks the array from
100 ns, and "idle" holds CLK low. The analysis time is ngspice's own (``rusage``), less the
operating point.

.. list-table::
   :header-rows: 1

   * - run
     - KLU
     - default solver (SPARSE 1.3)
   * - load and expand the netlist (CPU-s)
     - 5.9
     - 5.9
   * - operating point (s)
     - 0.95
     - 3.1
   * - 8 MHz, 10 ns largest step (s per simulated us)
     - 13.1
     - 22.0
   * - idle, 10 ns largest step (s per simulated us)
     - 1.8
     - 2.2
   * - idle, 50 ns largest step (s per simulated us)
     - 0.51
     -
   * - one clock period, a rising and a falling edge (s)
     - 1.48
     - 2.60

A clock period costs the 24 timepoints that the flip-flops add, at about 60 ms each, so a
rising or a falling edge costs about 0.74 s with KLU. KLU gave the same samples as the default
solver, and every array deck uses it. The array with the kit cells as Magic extracts them cost
1.29 times the schematic at 8 MHz with capacitance only, and 3.8 times with resistance and
capacitance (4.0 idle), before any wiring of our own. The array_code bench runs 25.2 us at
8 MHz and 4.2 us at 0.5 MHz, 416 CPU-s at tt.

Load-step estimate
~~~~~~~~~~~~~~~~~~

``measolve load-step-length`` runs the cycle model through the load_step bench's sequence, with
the abs stage steered by SGN: from EN with VOUT at 0 V, the 1 mA window at the first rising edge
once the code has not moved one way for 8 periods and no earlier than 20 us after EN, the step at
the end of that window, and the 10 mA window 8 periods after 8 periods inside the band. The table
is the end_us and periods columns of ``measolve load-step-length`` at commit 6c3bce4.

.. list-table::
   :header-rows: 1

   * - corner
     - adaptive: simulated time, clock periods
     - fixed 0.5 MHz: simulated time, clock periods
   * - tt
     - 82 us, 246
     - 144 us, 72
   * - ss
     - 85 us, 210
     - 152 us, 76
   * - ff
     - 77 us, 220
     - 136 us, 68

With SGN the 1 mA cycle is a few units at about 1 us (*Loop study*), so the clock runs at several
MHz through the 20 us wait and the 1 mA window, and the adaptive run has three times the periods
that the DEC-steered model gave (74 to 78). The step in this run comes at one phase of the 1 mA
cycle, and the study's worst phase settles up to 3 us later, so we take 250 us and 300 periods a
corner. The estimate below was made for 170 periods and is now low by about half. The review's
adaptive closed loop at ss cost 51 CPU-s per simulated us (design review case E11), which would
make the 85 us adaptive run alone 72 CPU-minutes a corner. The short form's preset state at 1 mA
is the lever (*Architecture*, CI budget), and the bench's cost is measured before its rows go
into CI.

In the regulator a period costs the array's 1.48 s, the comparator's decision and precharge
(about 33 timepoints on the extracted comparator) and the ring's edges (about 25 timepoints a
period at the top frequency, none beyond the 50 ns step at fmin). Those timepoints cost between
35 ms (twice an idle timepoint of the array) and 60 ms (a switching one), so a period costs 2.6
to 5.0 s. Between edges the circuit costs 0.51 to 1.8 s per simulated us, for a largest step of
50 to 10 ns, and loading takes 6 s.

.. list-table::
   :header-rows: 1

   * - netlist
     - CPU-min a corner
     - CPU-min, 3 corners
   * - schematic array, extracted comparator
     - 10 to 22
     - 29 to 65
   * - array extracted with capacitance only (x 1.29)
     - 12 to 28
     - 37 to 84
   * - array extracted with RC (x 3.8)
     - 36 to 83
     - 109 to 248

The rest of CI measured 33 CPU-minutes, and array_code adds 21 on the schematic (about 27 with
capacitance only), against 110 CPU-minutes for the 60-minute CI on 2 cores.

- On the schematic array the load_step bench fits unless it lands at the top of its range, where
  CI would read 119 CPU-minutes.
- With the array extracted with capacitance only it fits only at the low end of its range.
- With RC it does not fit, since the bench alone would exceed the whole budget.

The array and dldo are therefore extracted with "c" in CI, and RC on the array belongs to the
full form. If the measured bench still reads over its share, the fixed-clock transient gives up
what no row reads first. Only its t_settle enters a row (the speedup), so it can step as soon as
the code stops moving one way and stop 8 periods after it enters the band, which saves 16
periods and 32 us a corner (3 to 7 CPU-minutes over the corners). Beyond that, CI would run
load_step on the schematic array and leave the extracted array to the full form, which changes
the architecture and needs its review.

Outside CI
----------

``measolve tables --jobs 6`` (``make tables JOBS=6``) is not part of CI. It took 70.5 CPU-s of
user time and 14.1 s of wall time on the 8-core machine, in the run recorded in commit 4472a19,
before the VSB sweeps were added. *Device tables* gives 122 CPU-s for the run recorded in 87d52c5. CI runs its one-point
smoke tests, a few CPU-s each, inside pytest.

``make loop-study JOBS=7`` runs 768 jobs of the cycle model (6144 load steps, each carried on from
a copy of its start), 5 CPU-s a job. At commit 6c3bce4 it took 4030 CPU-s of user time and
10 minutes of wall time on 7 workers, beside one other process. The dense steps added at commit
52dd796 (at most 400 a cycle for 9 cases) have not been timed: a first run without the cap
passed 250 CPU-minutes and was stopped. CI runs only the model's tests
(tests/test_loop.py, about 40 CPU-s with the study's own comparison cases).

The schematic form of comp_offset costs about 7 CPU-seconds a sample
(``signoff sim signoff/dldo.toml comp_offset --schematic --samples 40``, 4.6 CPU-minutes for
40 samples, measured before the 2 mV check was added).
