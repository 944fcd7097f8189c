CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores, so the whole of CI gets
110 CPU-minutes. The bench lines below are single ngspice runs timed one at a time on an
otherwise idle 8-core machine (runs of 2026-12-23, commit "Comparator notes and review cases from
the runs with the dummies on ptail"). Each run is the deck that signoff wrote for it, started
with signoff's own .spiceinit (one thread), under /usr/bin/time. report.json records only the wall
seconds of each check, so a bench's cost is its runs' CPU time times the number of runs.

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
     - 9.9 (tt sample 1), 11.2 (ss sample 7)
     - 21
   * - comp_decision (RC)
     - 3
     - 5, with kickback, unit, vco_tune and span
     - 44.5 (tt), 46.4 (ss), 42.8 (ff)
     - 2.2
   * - kickback (RC)
     - 3
     -
     - 13.1 (tt), 13.2 (ss)
     - 0.7
   * - unit (RC)
     - 3
     -
     - 0.13 to 0.17 (ss, three runs)
     - under 0.1
   * - vco_tune (schematic)
     - 3
     -
     - 11.0 (tt), 11.0 (ss), 13.4 (ff), and its post script 0.5
     - 0.6
   * - planted faults
     - 4 of 5
     - 20
     - half_width_input 120 short runs, no_vref_filter 3 comp_decision runs, no_guard_ring a
       layout and the check, ss_tables_as_tt one proof (4.3 CPU-s)
     - about 5, estimated from the run counts
   * - proof
     - 1
     - 1
     - 4.0, of which the 27 VCO predictions take most
     - 0.1
   * - total
     -
     - 64
     -
     - 34

The planned total here leaves out load_step (45 CPU-minutes), which is not built yet. With it
the plan's budget is 109 CPU-minutes.

A clean-clone ``bash .ci/run`` (CI=true, empty HOME, a copy of shared/ beside it) of commit
87d52c5, pinned to 2 cores with ``taskset -c 0,1``, took 18 min 10 s of wall time and 32.4
CPU-minutes of user time (0.5 of system time). signoff's spec check took 740 s and its faults
check 186 s of that, and pytest 2 min 19 s. The bench lines above were measured on the comparator
with 1.5 um fingers; the 1.15 um comparator runs the same decks on a netlist of the same size.
The vco_tune line was measured the same way on the decks of the full sign-off run of 2026-12-23
that added the VCO. Each of its runs is nine transients, the longest the bottom step of about
170 us.

The clean-clone run of commit 3c8b9fe (the VCO, the loop model and the error-path sizing), pinned
the same way on an otherwise quiet machine, took 26 min 22 s of wall time and 47.5 CPU-minutes
of user time (0.6 of system time). signoff's spec check took 1049 s, its faults check 265 s, and
pytest 3 min 58 s (377 tests). The spec check took 720 s in a run of commit b1f24ba the same
day, and the cause of the difference was not looked into.

comp_offset is a third of the plan's cost over its line. Each sample runs 18 transients of three
clock edges on the extracted netlist, whose RC network has about 1,230 resistors. The two
transients of the 2 mV check and the 0.1 ns time step after the trial edge added about 1.5 CPU-s
a sample to the 8.6 to 9.4 CPU-s measured before. comp_decision runs a 480 ns transient at
8 MHz, a 6 us transient at 0.5 MHz and 40 short transients of the input-lag search; the search
takes about 31 CPU-s of its 45.

Runs beside other simulations read slow. Eight comp_offset samples at once on the 8 cores took
29 s a sample in an earlier record, three times the idle figure, so the idle runs above are the
ones to plan with.

Outside CI
----------

``measolve tables --jobs 6`` (``make tables JOBS=6``) is not part of CI. It took 70.5 CPU-s of
user time and 14.1 s of wall time on the 8-core machine (run of 2026-12-23). CI runs its one-point
smoke tests, a few CPU-s each, inside pytest.

``measolve loop-study --jobs 6 --plots`` (``make loop-study``) runs 1014 load steps of the cycle
model, 1 to 2 CPU-s each, so about 25 CPU-minutes, estimated from the run count. It took about
4.5 minutes of wall time on the 8-core machine (run of 2026-12-23). CI runs only the model's tests (tests/test_loop.py, under 2 s).

The schematic form of comp_offset costs about 7 CPU-seconds a sample
(``signoff sim signoff/dldo.toml comp_offset --schematic --samples 40``, 4.6 CPU-minutes for
40 samples, measured before the 2 mV check was added).
