CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores, so the whole of CI gets
about 110 CPU-minutes. The table holds the last two CI runs of a clean clone of main, each
``bash .ci/run`` with an empty HOME (runs of 2026-12-23, commit "Install only the packages the
project imports" and its parent). One ran on all 8 cores of the development machine, the other
pinned to 2 cores with taskset. report.json records the wall seconds of each check but not the
CPU time of each bench. The bench lines are therefore the sums of the run times of each bench's
ngspice runs, taken from the run folders of the 8-core run. With eight runs on eight cores they
are upper bounds. The totals are the user and system time of the whole run.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - planned CPU-min
     - 8 cores
     - 2 cores
   * - install, pytest, netlists and layouts
     -
     - 12
     - under 1 CPU-min, packages cached
     - under 1 CPU-min
   * - drc, lvs, pex of the comparator (report.json)
     - 1 cell
     - 12
     - 9.8, 1.2 and 2.6 s
     - 7.9, 3.2 and 5.0 s
   * - comp_offset
     - 40 x 3
     - 14
     - 57.5 CPU-min, 29 s a sample
     -
   * - comp_decision and kickback
     - 3 each
     - 5
     - 1.7 and 1.8 CPU-min
     -
   * - spec check, all benches (report.json)
     -
     -
     - 478 s wall
     - 1,220 s wall
   * - planted faults (report.json)
     - 2 of 5
     - 20
     - 117 s wall, 7.2 CPU-min of half-width samples
     - 420 s wall
   * - whole CI run
     -
     - 109
     - 68.8 CPU-min, 10 min 14 s
     - 47.6 CPU-min, 27 min 40 s

The 8-core run costs more CPU time than the 2-core run for the same work, because eight
simulations at once share the machine's memory bandwidth and hyperthreads.

comp_offset costs about four times its plan. Each sample runs 16 transients of three clock edges
on the extracted netlist, whose RC network of about 1,100 resistors makes each transient about
1.6 s with KLU (3.8 s with the default solver). CI fits in 28 minutes on two cores today, but
the load_step bench (45 CPU-minutes planned) and the other blocks will not fit beside it. The
offset bench must get cheaper before they land, for example by fewer resistors in the
comparator's extraction or a cheaper transient per step.

The schematic form of comp_offset costs about 7 CPU-seconds a sample
(``signoff sim signoff/dldo.toml comp_offset --schematic --samples 40``, 4.6 CPU-minutes for
40 samples).
