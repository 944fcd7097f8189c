Crossings
=========

Before a block's corners count as closed, its shortest benches run once outside CI where
process, passives and temperature cross. VIN stays at 1.8 V, the only supply the specification
gives. The cases are the extra corners of signoff/crossings.toml, which includes the sign-off
configuration, and each run is ``signoff sim signoff/crossings.toml BENCH --corner CASE`` on the
extracted netlist.

.. list-table:: Comparator with 1.5 um fingers, extracted (RC), runs recorded in commit 5aae1e9
   :header-rows: 1

   * - case
     - process
     - passives
     - temperature
     - decision time, +2 mV / -2 mV (ns)
     - kickback (mV)
   * - ss_high_cold
     - ss
     - high
     - -40 C
     - 1.78 / 1.47
     - 0.67
   * - ff_low_hot
     - ff
     - low
     - 125 C
     - 1.33 / 1.13
     - 0.86
   * - ss_low
     - ss
     - low
     - 27 C
     - 1.75 / 1.54
     - 0.83
   * - ff_high
     - ff
     - high
     - 27 C
     - 1.28 / 1.06
     - 0.69

The comparator decided correctly at both signs of 2 mV in every case, so no case was added as a
row. The offset bench was not run at the crossings.

.. list-table:: VCO, vco_tune on the schematic, runs recorded in commit 08fc22c
   :header-rows: 1

   * - case
     - f at 0.5 V (MHz)
     - f at 0.95 V (MHz)
     - f at 1.4 V (MHz)
     - nonlinearity (%)
     - supply at 0.5 V (uA)
   * - ss_high_cold
     - 0.129
     - 4.31
     - 10.3
     - 9.99
     - 0.50
   * - ff_low_hot
     - 0.930
     - 10.9
     - 21.7
     - 3.72
     - 3.32
   * - ss_low
     - 0.337
     - 8.15
     - 17.9
     - 7.21
     - 1.02
   * - ff_high
     - 0.273
     - 5.95
     - 12.7
     - 5.72
     - 1.17

The VCO has no layout yet, so the runs are on the schematic
(``signoff sim signoff/crossings.toml vco_tune --corner CASE --schematic``). The ring ran at every
step in every case, and the top frequency stayed above 10 MHz. With the control held at 0.5 V the
bottom frequency left the cell's window of 0.15 MHz to 0.5 MHz at both temperature ends
(0.129 MHz at ss, -40 C, and 0.93 MHz at ff, 125 C), because the V-to-I's turn-on moves with
temperature. In the regulator VB comes from a replica of that device and follows it, so the case
is listed in signoff/pending (measolve:crossings:vco_bottom) until clockgen's span bench runs at
the crossings.

.. list-table:: Array, array_code on the schematic, runs recorded in commit 5424d54
   :header-rows: 1

   * - case
     - 64 units at 1.6 V (mA)
     - after EN falls (uA)
     - clocking at 0.5 / 8 MHz (uA)
     - slice 16's D after its clock (ns)
   * - ss_high_cold
     - 13.18
     - 0.007
     - 0.44 / 7.1
     - 0.268
   * - ff_low_hot
     - 15.38
     - 1.18
     - 0.71 / 7.9
     - 0.284
   * - ss_low
     - 13.03
     - 0.007
     - 0.44 / 6.8
     - 0.611
   * - ff_high
     - 15.54
     - 0.002
     - 0.47 / 7.2
     - -0.013

The array stepped one unit at every edge in every case
(``signoff sim signoff/crossings.toml array_code --corner CASE --schematic``, with the
corner named, because the array's rows in CI are held at tt only). At ff and 125 C the 64 off units
leak 1.18 uA into VOUT, over the array_enable_off row's 1 uA, which is our own figure and 0.12 %
of the 1 mA load. The case is listed in signoff/pending (measolve:crossings:array_leak) rather
than made a row, since the specification's rows hold at 27 C only. The passives do not enter the
array, so ss_low and ff_high repeat ss and ff.

.. list-table:: Bias, bias and bias_forced on the schematic, runs recorded in commit 0d67e1b
   :header-rows: 1

   * - case
     - IOUT (uA)
     - start from the ramp / after EN / forced (us)
     - supply less IOUT (uA)
   * - ss_high_cold
     - 0.693
     - 1.06 / 0.22 / 0.20
     - 1.91
   * - ff_low_hot
     - 1.497
     - 0.79 / 0.16 / 0.16
     - 3.75
   * - ss_low
     - 1.209
     - 0.96 / 0.18 / 0.17
     - 2.89
   * - ff_high
     - 0.834
     - 1.01 / 0.21 / 0.20
     - 2.29

The reference started in every case and from every state. Its current follows the resistor and
temperature (a beta multiplier's current is near PTAT over R), so it leaves our own 0.7 to
1.3 uA window at both temperature ends. The case is listed in signoff/pending
(measolve:crossings:bias_current), and the error amplifier is to be sized for that spread.

The S/H's shortest bench (sample_hold) ran at the crossings as well. Its figures are in
*Sample and hold*. The pedestal and the droop stayed inside their 5 mV budgets in every case,
the largest at ff, low passives and 125 C (2.71 mV and 0.050 mV). The tracking error at the top
clock, which has no row yet, was worst at ss, high passives and -40 C (326 mV).

