Comparator
==========

The comparator decides at each rising clock edge whether VOUT is above VREF. DEC goes high
when VOUT is above VREF and holds through the precharge phase. It is hand-sized here for an
offset sigma of at most 3.2 mV and a decision time of at most 20 ns at 2 mV, against the limits
of 4 mV and 40 ns. The sizing tool will take these numbers over.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - high evaluates, low precharges
   * - VOUT
     - input
     - regulated output, stiff (1 nF outside the block)
   * - VREF
     - input
     - 1.6 V from a source of up to 10 kohm, filtered inside the cell
   * - DEC
     - output
     - high when VOUT > VREF, valid from the rising edge until the next one
   * - VIN
     - supply
     - 1.8 V
   * - VSS
     - ground
     - the only net that taps the substrate

Circuit
-------

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - size
   * - preamplifier input pair
     - PA1-PA4 (VOUT), PB1-PB4 (VREF), nfet_01v8
     - 4 fingers of W = 1.5 um, L = 4 um each side
   * - preamplifier loads
     - RA, RB, res_xhigh_po_0p69
     - 4 segments of 15.85 um each, about 200 kohm
   * - preamplifier tail
     - RT, res_xhigh_po_0p69
     - 5 segments of 15.85 um, about 250 kohm
   * - StrongARM tail
     - MT, nfet_01v8
     - W = 2 um, L = 0.15 um
   * - StrongARM input pair
     - MA, MB, nfet_01v8
     - W = 2 um, L = 0.3 um
   * - cross-coupled pairs
     - NA, NB (nfet_01v8), PPA, PPB (pfet_01v8)
     - W = 2 um, L = 0.3 um
   * - precharge
     - R1-R4, pfet_01v8
     - W = 1 um, L = 0.15 um
   * - output buffers, SR latch, DEC driver
     - kit buf_1 (2), nand2_1 (2), buf_4
     -
   * - VREF filter
     - C1, cap_mim_m3_1
     - 30 um x 30 um, about 1.8 pF

The first schematic had the StrongARM's input pair on the pins. When the tail turns on, the
common source of the pair falls by about 1.1 V and the gate charge of the pair is pulled from
both inputs. VOUT is stiff, so the charge comes out of the VREF filter alone. With a 1.8 pF
filter VREF fell 17 mV at each clock edge, and the decisions at +2 mV and -2 mV came out the
same way. A replica device clocked against the kick cancelled the net charge but not its timing
within the 1 ns edge, and with it the decisions at +20 mV and -20 mV still came out the same. The comparator therefore has a static preamplifier in front of the
latch. The latch now kicks the preamplifier's two equal load resistors, which is common mode, and
VREF sees only the preamplifier's gate and overlap capacitance.

The preamplifier's input pair runs in moderate inversion, so a grossly wrong input device (for
example one at half width) shifts the offset by 35 to 44 mV, beyond the +-30 mV search of the
offset bench, rather than by the 25 mV of weak inversion that the search would report as a
plain offset. The two buffers between the latch outputs and the NAND latch give both latch
outputs the same load whatever the previous decision was. Without them, the NAND whose output is
about to switch loads its latch output with its Miller capacitance, an offset that follows the
previous decision.

Preamplifier
------------

The tail resistor sets the current from the common source at about 1.6 V - VGS = 0.8 V:

* tail current 0.8 V / 250 kohm = 3.2 uA, 1.6 uA a side;
* load drop 1.6 uA x 200 kohm = 0.32 V, so the outputs sit near 1.48 V, the StrongARM's input
  common mode;
* W/L of 1.5 a side gives an inversion coefficient near 2, gm about 22 uS and a gain of about
  4.4 (the operating-point simulation gives 5.3 at tt, 5.2 at ss and 5.5 at ff);
* the output time constant is about 200 kohm x 15 fF = 3 ns in the schematic, and the layout's
  wiring raises it to about 9 ns, still well inside the half period.

Offset
------

Pelgrom's law gives the threshold mismatch of a pair as AVT / sqrt(W L). A 40-pair Monte Carlo
probe of nfet_01v8 (W = 2 um, L = 0.5 um, tt_mm) gave an AVT of about 6 mV um. The
coefficients of the device-table work will replace this value.

.. list-table::
   :header-rows: 1

   * - contribution
     - estimate
     - input-referred sigma
   * - preamplifier pair, W L = 24 um2 a side
     - 6 / sqrt(24)
     - 1.2 mV
   * - StrongARM, input pair and latch at L = 0.3 um, about 13 mV at its own input
     - 13 mV / 5.3
     - 2.5 mV
   * - load resistors, 1 % mismatch (not modelled by the kit)
     - 0.01 x gm / I
     - 0.7 mV
   * - total
     -
     - 2.9 mV

The kit models no mismatch of res_xhigh_po, so the Monte Carlo of the offset bench sees only the
transistors. The resistor term above is a hand estimate and stays outside the signed figure.

Decision time
-------------

At 2 mV the preamplifier gives about 10 mV to the StrongARM, which regenerates to a full swing in
a few tenths of a nanosecond. The kit's Liberty data (tt) give about 0.1 ns for buf_1, 0.1 ns for
nand2_1 and 0.64 ns for buf_4 driving 300 fF, so about 1 ns in all against the target of 20 ns.

DEC drives the select pins of the 64 mux2_1 of the array (3.4 fF each in the kit's Liberty data,
218 fF), the transmission gates of the abs stage and their inverter (about 20 fF), and a column
wire of about 350 um (about 60 fF). The benches load DEC with 300 fF.

VREF filter
-----------

The filter was sized from the kick charge. With a 20 um x 20 um capacitor (0.8 pF) the kickback
bench moved VREF by 0.96 mV at tt and 1.06 mV at ff, about 0.85 fC for each edge. The
30 um x 30 um capacitor (1.8 pF) brings that under 0.5 mV, half of the plan's 1 mV, and its
10 kohm time constant of 18 ns is gone well before the next decision at 8 MHz.

Layout
------

The generator (layout/comparator.tcl) places the preamplifier's pair in two rows of common
centroid with shared sources, ``dA A s B dB B s A dA`` over ``dB B s A dA A s B dB``, so each
device has four fingers and both centroids coincide. A dummy finger closes each end of each row.
Its gate is tied to its own diffusion (pon in one row, pop in the other), so the device is
shorted and LVS drops it. A dummy with its gate on VSS would stay in the extracted netlist and
fail LVS. A P+ ring on VSS encloses the pair, the latch NMOS and the resistors, with a tap bar
between the pair rows for the latch-up distance. An N-well ring on VIN encloses the PMOS. The
kit cells sit in one row above the N-well ring, and the MIM lies to the right.

The first layout had a systematic offset of -2.5 mV after RC extraction (tt, no mismatch), and
the kickback bench moved VREF by 21 mV. Shorting only the VSS wiring resistors of the extracted
netlist removed both. The filter capacitor's bottom plate was strapped to the P+ ring at the
stretch of li where the clock switch returned its current, so VREF followed the ring's bounce
at every decision while VOUT stayed stiff. The bottom plate and the clock switch's source now
reach the VSS port on their own metal3 and meet at the port label (a star point). The nominal
extracted offset is then +0.16 mV at tt, +0.04 mV at ss and +0.31 mV at ff. The regulator's
VSS wire must therefore land on the comparator's VSS label, not further along its metal3.

The kit cells sit in a mirrored row (buf_1, nand2_1, tap, buf_4, nand2_1, buf_1), so each
latch output reaches its own buffer and NAND over a short link and no state net crosses a
buffer input. A VIN shield on metal2 runs between CLK and the latch outputs. The largest
coupling into a latch output is now 0.2 fF (CLK), equal on both sides within 0.02 fF. DEC
leaves the middle of the row on metal3.

The wiring on the preamplifier's outputs (about 16 fF a side) doubles their time constant to
about 9 ns. The offset bench therefore steps its input right after the conditioning decision,
95 ns before the trial. With the step 40 ns before the trial, the threshold moved by 0.8 mV
towards the conditioning decision. The decision bench and the regulator change the input at
the falling edge, 62 ns before the next decision, which leaves about 0.03 mV of a 30 mV step.

Results
-------

.. list-table:: Extracted (RC), signoff run signoff/dldo.toml, 2026-12-23 06:03 (spec/table.md)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - offset sigma, 40 samples (mV)
     - 2.11
     - 2.09
     - 2.10
     - 4
   * - mean offset of the 40 samples (mV)
     - -0.58
     - -0.62
     - -0.46
     -
   * - decision time at +2 mV / -2 mV (ns)
     - 1.45 / 1.27
     - 1.75 / 1.54
     - 1.27 / 1.06
     - 40
   * - kickback (mV)
     - 0.75
     - 0.74
     - 0.76
     - 2 (stretch)

The mean offset is taken from the 40 per-sample values in each corner's run logs. The area of
the cell is 3,370 um2, and its wiring adds 193 fF.

.. list-table:: Schematic, signoff sim --schematic, 2026-12-23, before the offset bench's
   input step moved
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - offset sigma, 40 samples (mV)
     - 2.24
     - 2.27
     - 2.34
     - 4
   * - decision time at +2 mV / -2 mV (ns)
     - 1.11 / 0.87
     - 1.34 / 1.05
     - 0.99 / 0.76
     - 40
   * - kickback (mV)
     - 0.41
     - 0.38
     - 0.44
     - 2 (stretch)

The half-width fault was run on the schematic with the search widened to +-80 mV: its offset
was 39.9 mV at tt, 44.4 mV at ss and 35.0 mV at ff.
