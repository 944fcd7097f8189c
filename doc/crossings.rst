Crossings
=========

Before a block's corners count as closed, its shortest benches run once outside CI where
process, passives and temperature cross. VIN stays at 1.8 V, the only supply the specification
gives. The cases are the extra corners of signoff/crossings.toml, which includes the sign-off
configuration, and each run is ``signoff sim signoff/crossings.toml BENCH --corner CASE`` on the
extracted netlist.

.. list-table:: Comparator, extracted (RC), runs of 2026-12-23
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
