CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores, so the whole of CI gets
about 110 CPU-minutes. The table holds what each part cost in the last full CI run, a clean clone
of main run as ``bash .ci/run`` with an empty HOME on the 8-core development machine (run of
2026-12-23, commit "KLU in the decision and kickback benches"). report.json records the wall
seconds of each check but not the CPU time of each bench. The bench lines below are therefore
the sums of the run times of each bench's ngspice runs, taken from the run folders, with eight
runs at a time on eight cores and a layout job beside them, so they are upper bounds. The total
is the user and system time of the whole run.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - planned CPU-min
     - measured
   * - install, pytest, netlists and layouts
     -
     - 12
     - under 1 CPU-min (packages already cached)
   * - drc, lvs, pex of the comparator
     - 1 cell
     - 12
     - 8.1 s, 0.9 s and 2.2 s wall (report.json)
   * - comp_offset
     - 40 x 3
     - 14
     - 60.6 CPU-min, 30 s a sample on the extracted RC netlist
   * - comp_decision and kickback
     - 3 each
     - 5
     - 1.9 and 1.7 CPU-min
   * - planted faults
     - 2 of 5
     - 20
     - 98 s wall (report.json), of which 6.1 CPU-min for the 120 half-width samples
   * - whole CI run
     -
     - 109
     - 60.9 CPU-min (10 min 15 s on 8 cores)

The spec check took 502 s and the faults check 98 s of wall time (report.json).

comp_offset costs four times its plan. Each sample runs 16 transients of three clock edges on
the extracted netlist, whose RC network of about 1,100 resistors makes each transient about
1.6 s with KLU (3.8 s with the default solver). On two cores the run above takes about
35 minutes, inside the 60-minute limit. The load_step bench (45 CPU-minutes planned) and the
other blocks will not fit beside it, so the offset bench must get cheaper before they land, for
example by fewer resistors in the comparator's extraction or a cheaper transient per step.

The schematic form of comp_offset costs about 7 CPU-seconds a sample
(``signoff sim signoff/dldo.toml comp_offset --schematic --samples 40``, 4.6 CPU-minutes for
40 samples).
