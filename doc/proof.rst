Proof
=====

``measolve proof VALUES`` holds the sizing tool's predictions against the figures of a sign-off
run. It reads the run's values file (spec/values.csv, one row for each figure with its corner and
netlist), recomputes every prediction from design/sizes.toml and the committed tables, and
simulates nothing. It prints one line for each prediction and corner and exits non-zero when a
line is outside its bound. A figure that is missing, repeated, not a positive number, taken from
the schematic instead of the extracted layout, or an offset sigma of other than 40 samples stops
the proof with a failure, and so does a missing values or sizes file.

.. list-table::
   :header-rows: 1

   * - line
     - measured by
     - bound
   * - comparator offset sigma
     - comp_offset_sigma, 40 samples, at tt, ss and ff
     - 30 % of the measured sigma
   * - unit current
     - unit_current (the unit bench's unit_ma) at tt, ss and ff
     - 10 %
   * - unit current spread, ss/tt and ff/tt
     - the same figures
     - 5 points of the measured ratio

CI runs the proof after ``signoff run`` on that run's values (build/signoff/dldo/spec/values.csv).
The lines for the VCO frequency, its corner spread and the loop's settling come with the VCO and
the loop model, and stay on the open list until then.

Result
------

.. list-table:: ``measolve proof spec/values.csv``, values of the full sign-off run of 2026-12-23
   (commit "Sizing tool, pass unit and proof"), extracted (RC) netlists
   :header-rows: 1

   * - line
     - corner
     - predicted
     - measured
     - error
   * - offset sigma (mV)
     - tt
     - 2.488
     - 2.249
     - +10.6 %
   * - offset sigma (mV)
     - ss
     - 2.505
     - 2.269
     - +10.4 %
   * - offset sigma (mV)
     - ff
     - 2.507
     - 2.257
     - +11.1 %
   * - unit current (mA)
     - tt
     - 0.2290
     - 0.2289
     - +0.1 %
   * - unit current (mA)
     - ss
     - 0.2094
     - 0.2092
     - +0.1 %
   * - unit current (mA)
     - ff
     - 0.2509
     - 0.2508
     - +0.1 %
   * - unit current spread
     - ss/tt
     - 0.9145
     - 0.914
     - +0.0 points
   * - unit current spread
     - ff/tt
     - 1.096
     - 1.096
     - +0.0 points

The offset prediction reads 11 % high at every corner. Its largest part is the StrongARM's input
pair, 2 x 0.3 um, whose mismatch coefficient comes from the 1 x 0.3 um pairs, and the integration
gain of about 2.5 that refers the cross-coupled pairs to the StrongARM's input is a first-order
figure.

The unit current agrees within 0.1 %, and that agreement is partly built in. The unit's source and
drain resistance (172 ohm um a side) is an input of the sizing, taken from Magic's extraction of
the first drawn unit (39.9 ohm a side at 4.3 um). Without it the tables predicted 9 to 11 % more
current than the extracted unit gave, which was outside the bound at ff. With it the sizing widened
the unit to 4.65 um, and the extraction of the new layout gave the current that the 1/W scaling of
the resistance predicted. The figure that this line proves is therefore the device model from the
tables and the scaling of the drawn resistance, not an independent layout estimate.

Planted fault
-------------

The fault ss_tables_as_tt (tests/faults/ss_tables_as_tt.patch) makes the tool read the ss tables
for tt. Its command runs the proof on the committed spec/values.csv, since the fault's copy has no
fresh run. In the sign-off run of 2026-12-23 (``signoff run signoff/dldo.toml --only faults``) the
tt unit-current line stayed within its bound (-8.5 %), and the spread lines caught it at both
corners: ss/tt predicted 1.000 against 0.914 (+8.6 points) and ff/tt 1.198 against 1.096
(+10.3 points).

Figures compared once
---------------------

The decision time and the energy a decision are predicted but have no line in the proof. Each was
compared once with simulations.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - predicted
     - simulated
   * - decision time at 2 mV (ns), against the slower sign, schematic
     - tt / ss / ff
     - 1.09 / 1.23 / 0.93
     - 1.11 / 1.34 / 0.99
   * - the same, extracted (RC)
     - tt / ss / ff
     - 1.09 / 1.23 / 0.93
     - 1.49 / 1.81 / 1.30
   * - energy a decision from VIN (pJ), schematic, DEC held
     - tt / ss / ff
     - 0.114 / 0.117 / 0.111
     - 0.121 / 0.113 / 0.135

The decision times are those of doc/comparator.rst (Results). The model starts at the clock's
mid-point with the switch fully on and counts no wiring on the latch nodes beyond a 3 fF
allowance, so it reads short of the extracted figure by 0.4 to 0.6 ns. That leaves it far inside
the 20 ns aim. The energy was simulated with two schematic comparators at 8 MHz, one
clocked and one held in precharge, VOUT 2 mV above VREF, as the difference of their VIN charge
over four periods times 1.8 V. The prediction's clock part (0.022 pJ at tt, the switch and reset
gates charged by a CMOS driver) is left out of the comparison, because the bench's ideal clock
source recovers the gate charge on its falling edges.
