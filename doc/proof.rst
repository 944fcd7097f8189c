Proof
=====

``measolve proof VALUES`` holds the sizing tool's predictions against the figures of a sign-off
run. It reads the run's values file (spec/values.csv, one row for each figure with its corner and
netlist), recomputes every prediction from design/sizes.toml and the committed tables, and
simulates nothing. It prints one line for each prediction and corner and exits non-zero when a
line is outside its bound. A figure that is missing, repeated, not a positive number, taken from
the schematic instead of the extracted layout, or an offset sigma of other than 40 samples stops
the proof with a failure, and so does a missing values or sizes file. The VCO has no layout yet,
so its figures may come from the schematic. Its predictions then leave out the layout's wiring,
all nine figures of a corner must come from the same netlist, and each line names it.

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
   * - VCO frequency at each of the nine vco_tune points
     - vco_cell_fmin, vco_f2 to vco_f8 and vco_cell_ftop at tt, ss and ff
     - 20 %
   * - VCO frequency spread, ss/tt and ff/tt, at each point
     - the same figures
     - 5 points of the measured ratio

CI runs the proof after ``signoff run`` on that run's values (build/signoff/dldo/spec/values.csv).
The line for the loop's settling comes with the loop model and the load-step bench, and stays on
the open list until then.

Result
------

.. list-table:: ``measolve proof spec/values.csv --netlists build/netlist``, values of the full
   sign-off run (``make signoff``) whose spec/values.csv was committed in 87d52c5, with 1.15 um
   preamplifier fingers, extracted (RC) netlists
   :header-rows: 1

   * - line
     - corner
     - predicted
     - measured
     - error
   * - offset sigma (mV)
     - tt
     - 2.479
     - 2.593
     - -4.4 %
   * - offset sigma (mV)
     - ss
     - 2.471
     - 2.668
     - -7.4 %
   * - offset sigma (mV)
     - ff
     - 2.479
     - 2.559
     - -3.1 %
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

The VCO lines of the full sign-off run whose spec/values.csv was committed in 08fc22c, the commit
that added the VCO (schematic figures), all passed. The frequencies lay within -9.1 % (ss,
0.61 V) and +13.9 % (ss, 1.4 V) of the measured ones, and the spreads within -3.0 and +3.6
points (ss/tt) and -4.3 and +2.1 points (ff/tt). *VCO* gives the table point by point. The
comparator and unit lines of that run were equal to the ones above, since neither cell changed.

The first offset model read 11 % high against the comparator with 1.5 um fingers (2.49 against
2.25 mV at tt). It took each device's mismatch from the measured pair nearest in length only and
left out the load resistors. A review found that a 2 x 0.3 um pair matches better than a 1 x 0.3 um
pair scaled by its area, that a 1.5 x 4 um finger matches worse than the 6 x 4 um pair, and that the
kit models res_xhigh_po mismatch, and that the errors cancelled. The tables now hold pairs of the
StrongARM's size and of one preamplifier finger, and resistor pairs (*Device tables*). With the
corrected model the sizing took the fingers to 1.15 um, and the prediction reads 3 to 7 % low.

When make test runs the proof it passes ``--netlists build/netlist``, so the proof first checks
that the schematics that sign-off held the layouts to carry every size of design/sizes.toml.

Planted fault
-------------

The fault ss_tables_as_tt (tests/faults/ss_tables_as_tt.patch) makes the tool read the ss tables
for tt. Its command runs the proof on the committed spec/values.csv, since the fault's copy has no
fresh run. In the faults check of the full sign-off run recorded in commit 87d52c5
(``make signoff``), as in the ``signoff run signoff/dldo.toml --only faults`` run recorded in
commit 43dd469, the tt unit-current line stayed within its bound (-8.5 %), and the spread lines
caught it at both corners: ss/tt predicted 1.000 against 0.914 (+8.6 points) and ff/tt 1.198
against 1.096 (+10.3 points).

With the VCO lines the same fault also fails the VCO's tt frequency at 0.61 V and every VCO
spread line at ss/tt. A tool that read only the nfet ss tables as tt passed the proof before the
VCO lines, because the unit is a pfet and the offset prediction barely moves with the corner. The
VCO's V-to-I device is an nfet, and tests/test_proof.py now shows that case caught on the VCO
spread lines, so it is no longer a listed miss.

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
     - 1.09 / 1.24 / 0.93
     - 1.12 / 1.35 / 0.99
   * - the same, extracted (RC)
     - tt / ss / ff
     - 1.09 / 1.24 / 0.93
     - 1.50 / 1.82 / 1.31
   * - energy a decision from VIN (pJ), schematic, DEC held
     - tt / ss / ff
     - 0.114 / 0.117 / 0.111
     - 0.121 / 0.113 / 0.135

The decision times are those of *Comparator* (Results). The model starts at the clock's
mid-point with the switch fully on and counts no wiring on the latch nodes beyond a 3 fF
allowance, so it reads short of the extracted figure by 0.4 to 0.6 ns. That leaves it far inside
the 20 ns aim. The energy was simulated with two schematic comparators at 8 MHz, one
clocked and one held in precharge, VOUT 2 mV above VREF, as the difference of their VIN charge
over four periods times 1.8 V. The prediction's clock part (0.022 pJ at tt, the switch and reset
gates charged by a CMOS driver) is left out of the comparison, because the bench's ideal clock
source recovers the gate charge on its falling edges.
