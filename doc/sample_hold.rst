Sample and hold
===============

The S/H passes the error amplifier's output to the VCO's control. It tracks while CLK is low and
holds while CLK is high, as the loop study chose, so the control stays still while the
comparator decides and the abs stage reroutes. Its sizes come from the sizing tool
(``make size``, design/sizes.toml). The cell has a schematic and a bench. Its layout comes with
the layout step, so its rows are held to the schematic until then.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IN
     - input
     - the error amplifier's output, 0.5 V to 1.4 V
   * - CLK
     - input
     - the loop clock; high holds
   * - OUT
     - output
     - the held control, to the VCO's VCTRL
   * - VIN
     - supply
     - 1.8 V
   * - VSS
     - ground
     - ground

Circuit
-------

- **Switch.** A transmission gate of an nfet (0.42 um x 0.5 um) and a pfet (0.84 um x 0.5 um).
  The pfet's gate is CLK and the nfet's is CLK inverted by a minimum inverter in the cell.
- **Capacitor.** A cap_mim_m3_1 of 12 um x 12 um (0.30 pF), its top plate on OUT.

Every device is from the kit, and no subcircuit of ours carries m=.

Bench
-----

``sample_hold`` clocks the cell at the 0.1 MHz floor, so each hold lasts 5 us, the longest in
the loop. Before the three holds IN sits at 0.3 V (the error amplifier's lowest output in the
loop model), 1.4 V and 0.95 V, and 0.1 us into each hold it moves to the far end of that span
(to 0.3 V from the middle), so the switch holds off the largest swing. The pedestal is OUT
0.2 us into the hold less IN before the edge, and the droop is OUT's change from then to the end
of the hold. OUT carries an nfet gate of 8 um x 2 um, as the V-to-I's. The bench prints the
largest magnitude of each over the three holds. It lowers ngspice's gmin to 1e-18 S, because
the default 1e-12 S alone drooped the node by about 13 uV a hold, twenty times the devices'
leakage. A second transient clocks the cell at 15 MHz, the VCO's top, with IN stepping by
1.1 V during a hold, and prints the tracking error at the end of the following track phase.

.. list-table:: Runs recorded in commit 0d67e1b
   (``signoff sim signoff/crossings.toml sample_hold --schematic``)
   :header-rows: 1

   * - case
     - pedestal (mV)
     - droop (uV)
     - tracking error at 15 MHz (mV)
   * - tt
     - 2.34
     - 0.60
     - 100
   * - ss
     - 2.29
     - 0.65
     - 158
   * - ff
     - 2.38
     - 0.67
     - 60
   * - ss_high_cold
     - 2.00
     - 0.56
     - 326
   * - ff_low_hot
     - 2.71
     - 50
     - 17
   * - ss_low
     - 2.57
     - 0.71
     - 122
   * - ff_high
     - 2.14
     - 0.55
     - 83

The pedestal and the droop stay well inside the 5 mV budgets of design/dldo.toml at every corner
and crossing. The pedestal is negative at the bottom of the range (-2.34 mV at 0.3 V, tt), where
the nfet's channel charge dominates, and positive at the top (+1.69 mV at 1.4 V).

The switch does not track at the top clock. Its 0.5 um devices have an on-resistance of about
0.14 Mohm near 1.1 V at tt, where both are weakly on, so after a 1.1 V step one 33 ns track
phase leaves 100 mV at tt and 326 mV at ss and -40 C. The loop model takes the S/H to track
exactly. A trial with 0.15 um devices (1 um and 2 um wide) left 0.3 mV at tt and 5.5 mV at ss
after a 0.45 V step, but the sizing tool's droop term, leakage at VGS = 0, then asks for a
capacitor about twice as large, which tracks too slowly again. The tracking error has no row
yet and is listed in signoff/pending (measolve:bench:sample_hold_track).

Against the sizing tool
-----------------------

- Its droop is the leakage of both switches at VGS = 0 with 0.9 V across them over the hold,
  0.56, 0.34 and 0.93 uV at tt, ss and ff. The bench gives 0.60, 0.65 and 0.67 uV, so the
  equation is within 7 % at tt but 48 % low at ss and 39 % high at ff. In the loop the switches
  sit at negative VGS, where the tables have no points, and the junctions leak as well.
- Its pedestal is the difference of the two devices' channel and overlap charges, 0.59 mV at
  0.3 V and 4.6 mV at 1.4 V. The bench gives -2.34 mV and +1.69 mV.

Neither holds a 30 % proof line yet, so the S/H has none, and the equations are listed in
signoff/pending (measolve:proof:sample_hold_droop) until they are mended. The capacitor was
sized by the predicted pedestal at 1.4 V, which the bench shows to be pessimistic.
