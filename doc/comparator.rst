Comparator
==========

The comparator decides at each rising clock edge whether VOUT is above VREF. DEC goes high
when VOUT is above VREF and holds through the precharge phase. Its sizes come from the sizing tool
(``make size``, design/sizes.toml), which picks the preamplifier's finger width for an offset
sigma of 2.52 mV at every corner and checks a decision time of at most 20 ns at 2 mV, against
the limits of 4 mV and 40 ns (*Sizing*).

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
     - 4 fingers of W = 1.15 um, L = 4 um each side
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
* four fingers of 1.15 um x 4 um a side run at gm/ID of about 15.7 /V with the common source at
  0.80 V (body effect included), so gm is 25 uS and the gain 4.94 at tt, 4.87 at ss and 5.05 at
  ff (sizing tool); a separate operating-point simulation of the preamplifier gives the gain
  within 5 % (tests/test_sizing.py);
* the outputs settle with the 200 kohm loads and their capacitance, so the comparator decides on
  VOUT as it was a few nanoseconds before the clock edge (Input lag, below).

Offset
------

The sizing tool (``measolve.comparator.offset_sigma``) adds the preamplifier pair's mismatch to
the StrongARM's, referred to the input through the preamplifier's gain. The StrongARM's
cross-coupled pairs are referred to its own input through the integration gain
(gm/ID)_in x |VTP|. Each device takes the mismatch coefficient of the measured pairs at its own
length (*Device tables*, Mismatch).

.. list-table:: Offset sigma at tt, measolve size on the committed tables
   :header-rows: 1

   * - contribution
     - input-referred sigma
   * - preamplifier pair, 4 fingers of 1.15 x 4 um a side, from the 1.5 x 4 um finger pairs
     - 1.30 mV
   * - preamplifier loads, 63.4 um of res_xhigh_po_0p69 each, 0.98 % for the pair over gm/ID
     - 0.63 mV
   * - StrongARM, 9.9 mV at its own input (integration gain 2.5), over a preamplifier gain of 4.94
     - 2.01 mV
   * - total
     - 2.48 mV

Each trial of the offset bench checks its own conditions. The conditioning decision must have
the sign that its input asks for, and the preamplifier's outputs must stay within 0.1 V of the
rails, or the sample prints no value. The margin beyond the rails is there because the precharge
couples about 0.2 V into the outputs at each falling edge, which took one honest sample to
1.8003 V in the draw below. A sample of an earlier draw that a 1 ns step had broken reached
-1.7 V.

The signed-off figure is 2.59 mV at tt (Results), 4 % above the prediction. The kit models the
mismatch of res_xhigh_po (a Pelgrom term on the body resistance), so the offset bench's Monte
Carlo holds the load resistors as well as the transistors.

Draw with a new seed
~~~~~~~~~~~~~~~~~~~~

The offset bench was run outside CI on 300 samples of the extracted comparator at tt, with a
seed of 2027 that no other run uses, on the working tree of 411744d with ``trtol=1`` and the
bench's checks above (``signoff sim signoff/dldo.toml comp_offset --corner tt --samples 300
--seed 2027``). It is a score, not a gate.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - samples with a value
     - 300 of 300
   * - offset sigma (mV)
     - 2.602
   * - mean offset (mV)
     - +0.169
   * - worst sample (mV)
     - +7.234 (sample 187), and -6.736 at the other end
   * - samples within 5 mV of a range end
     - none
   * - highest and lowest preamplifier output (V)
     - 1.8003 and 1.2174

The 40-sample figure of the sign-off run was 2.59 mV at tt. A draw of 100 samples with another
seed had given 3.88 mV before the bench held its step after the conditioning edge, because one
sample read -29.998 mV.

Decision time
-------------

At 2 mV the preamplifier gives about 10 mV to the StrongARM, which regenerates to a full swing in
a few tenths of a nanosecond. The kit's Liberty data (tt) give about 0.1 ns for buf_1, 0.1 ns for
nand2_1 and 0.64 ns for buf_4 driving 300 fF, so about 1 ns in all against the target of 20 ns.

DEC drives the select pins of the 64 mux2_1 of the array (3.4 fF each in the kit's Liberty data,
218 fF), the transmission gates of the abs stage and their inverter (about 20 fF), and a column
wire of about 350 um (about 60 fF). The benches load DEC with 300 fF.

The decision bench also runs the regulator's usual clock of 0.5 MHz. DEC must hold a +2 mV and a
-2 mV decision at the falling edge, where the flip-flops sample, and until just before the next
rising edge, or the bench prints no decision time. Every rising edge of the comparator benches
is simulated with a time step of at most 0.1 ns until the latch has decided (0.05 ns in the
8 MHz and kickback runs), because a 1 ns step with the default tolerance decided 2 mV the wrong
way at ss (design review of the plan, review of the comparator as built, case C3).

Input lag
---------

The decision bench ramps VOUT through VREF at 1 mV/ns and at 0.2 mV/ns, up and down, and searches
for the VOUT - VREF at the clock's VIN/2 crossing where DEC flips. The comparator decides on VOUT
as it was some time earlier, so the up ramp's threshold lies that lag times the slope above the
down ramp's, whatever the offset. The lag is the time constant of the preamplifier's outputs with
their 200 kohm loads.

.. list-table:: Input lag, fast / slow ramp (ns), comp_decision of the signoff runs named below
   :header-rows: 1

   * - netlist
     - tt
     - ss
     - ff
   * - schematic, 1.15 um fingers
     - 3.05 / 3.16
     - 3.05 / 3.16
     - 3.05 / 2.99
   * - schematic, 1.5 um fingers
     - 3.52 / 3.69
     - 3.52 / 3.69
     - 3.40 / 3.52
   * - extracted (RC), 1.15 um fingers
     - 5.27 / 5.27
     - 5.27 / 5.45
     - 5.16 / 5.27
   * - extracted (RC), 1.5 um fingers, dummies on ptail
     - 5.74 / 5.80
     - 5.74 / 5.80
     - 5.63 / 5.63
   * - extracted (RC), first layout with the dummies on pon and pop
     - 9.61 / 9.84
     - 9.73 / 9.84
     - 9.49 / 9.49

The dummy fingers of the first layout were shorted on pon and pop, so their junction and gate
capacitance loaded the preamplifier's outputs. Each pair row now ends in source strips, and the
dummies are shorted on ptail, a common-mode node. The extracted wiring on pon and pop is
11.3 fF and 10.5 fF (15.9 fF and 15.6 fF before). The loop model takes the extracted lag of
5.5 ns. The search resolves the lag to about 0.12 ns with the fast ramp and 0.18 ns with the slow
one, and the lag is nearly the same at both slopes, as a single time constant gives.

VREF filter
-----------

The filter was sized from the kick charge. With a 20 um x 20 um capacitor (0.8 pF) the kickback
bench moved VREF by 0.96 mV at tt and 1.06 mV at ff on the first layout, about 0.85 fC for each
edge. With the 30 um x 30 um capacitor (1.8 pF) the kickback is 0.38 to 0.44 mV on the schematic
and 0.99 to 1.04 mV after RC extraction, half of the 2 mV stretch limit. Its 10 kohm time
constant of 18 ns is gone well before the next decision at 8 MHz. The first layout gave 0.74 to
0.76 mV after extraction, because its dummies on pon and pop damped the latch's kick on the
preamplifier's outputs.

The capacitor is needed for correct decisions as well. At each rising edge the latch pulls both
preamplifier outputs down by about 0.3 V through the 200 kohm loads (design review of the plan, review of the comparator as built, case C2), and the
preamplifier pair couples part of that step back onto its gates. VOUT is stiff, so VREF alone
moves. Without C1 the extracted comparator decided 2 mV the wrong way at tt, ss and ff (comp_decision
on the extracted netlist with C1 removed, runs recorded in commit 9d3d7da). We keep the latch on the
preamplifier's outputs, and the planted fault no_vref_filter, which draws the comparator without
C1, must fail comp_decision_2mv in every sign-off run.

Layout
------

The generator (layout/comparator.tcl) places the preamplifier's pair in two rows of common
centroid with shared drains, ``s A dA A s B dB B s`` over ``s B dB B s A dA A s``, so each
device has four fingers and both centroids coincide. A dummy finger closes each end of each row
on a source strip. Its gate is tied to that diffusion (ptail), so the device is shorted and LVS
drops it. A dummy with its gate on VSS would stay in the extracted netlist and fail LVS. A P+ ring on VSS encloses the pair, the latch NMOS and the resistors, with a tap bar
between the pair rows for the latch-up distance. An N-well ring on VIN encloses the PMOS. The
kit cells sit in one row above the N-well ring, and the MIM lies to the right.

The first layout had a systematic offset of -2.5 mV after RC extraction (tt, no mismatch), and
the kickback bench moved VREF by 21 mV. Shorting only the VSS wiring resistors of the extracted
netlist removed both. The filter capacitor's bottom plate was strapped to the P+ ring at the
stretch of li where the clock switch returned its current, so VREF followed the ring's bounce
at every decision while VOUT stayed stiff. The bottom plate and the clock switch's source now
reach the VSS port on their own metal3 and meet at the port label (a star point). The nominal
extracted offset is then +0.29 mV at tt, +0.24 mV at ss and +0.39 mV at ff
(``signoff sim signoff/dldo.toml comp_offset --samples 0``, recorded in commit 9d3d7da, with the
dummies on ptail). The regulator's VSS wire must therefore land on the comparator's VSS label,
not further along its metal3.

The kit cells sit in a mirrored row (buf_1, nand2_1, tap, buf_4, nand2_1, buf_1), so each
latch output reaches its own buffer and NAND over a short link and no state net crosses a
buffer input. A VIN shield on metal2 runs between CLK and the latch outputs. The largest
coupling into a latch output is now 0.2 fF (CLK), equal on both sides within 0.02 fF. DEC
leaves the middle of the row on metal3.

The preamplifier's outputs settle with the time constant of the input lag. The offset bench
therefore steps its input right after the conditioning decision, 95 ns before the trial. With the
first layout (about 9.7 ns) and the step 40 ns before the trial, the threshold moved by 0.8 mV
towards the conditioning decision. The decision bench and the regulator change the input at the
falling edge, 62 ns before the next decision, which leaves under 0.2 uV of a 30 mV step with
5.5 ns.

Results
-------

.. list-table:: Extracted (RC), 1.15 um fingers, the full sign-off run (``make signoff``) whose
   spec/table.md was committed in 87d52c5
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - offset sigma, 40 samples (mV)
     - 2.59
     - 2.67
     - 2.56
     - 4
   * - mean offset of the 40 samples (mV)
     - +0.39
     - +0.30
     - +0.51
     -
   * - decision time at +2 mV / -2 mV, 8 MHz (ns)
     - 1.50 / 1.27
     - 1.82 / 1.53
     - 1.31 / 1.06
     - 40
   * - decision time at +2 mV / -2 mV, 0.5 MHz (ns)
     - 1.50 / 1.26
     - 1.82 / 1.53
     - 1.31 / 1.05
     - 40
   * - input lag, 1 mV/ns / 0.2 mV/ns (ns)
     - 5.27 / 5.27
     - 5.27 / 5.45
     - 5.16 / 5.27
     -
   * - kickback (mV)
     - 0.98
     - 0.96
     - 1.02
     - 2 (stretch)

The mean offset is taken from the 40 per-sample values in each corner's run logs. The area of
the cell is 3,324 um2, and its wiring adds 187 fF (report.json). The comparator was first signed
off with 1.5 um fingers, the hand size, which gave an offset sigma of 2.25, 2.27 and 2.26 mV and a
kickback of 1.02, 0.99 and 1.04 mV with the same decision times within 0.02 ns. The sizing tool
took the fingers to 1.15 um once the mismatch of each device came from pairs of its own size and
the load resistors were counted (*Sizing*). Before that, with the dummies on pon and pop,
the first layout gave 2.11, 2.09 and 2.10 mV and a kickback of 0.75, 0.74 and 0.76 mV.

.. list-table:: Schematic, 1.15 um fingers, runs recorded in commit 87d52c5
   (``signoff sim signoff/dldo.toml comp_offset comp_decision kickback --schematic``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - offset sigma, 40 samples (mV)
     - 2.54
     - 2.54
     - 2.62
     - 4
   * - decision time at +2 mV / -2 mV, larger of 8 MHz and 0.5 MHz (ns)
     - 1.12 / 0.89
     - 1.35 / 1.07
     - 0.99 / 0.75
     - 40
   * - input lag, 1 mV/ns / 0.2 mV/ns (ns)
     - 3.05 / 3.16
     - 3.05 / 3.16
     - 3.05 / 2.99
     -
   * - kickback (mV)
     - 0.35
     - 0.33
     - 0.38
     - 2 (stretch)

With 1.5 um fingers the schematic gave 2.24, 2.23 and 2.30 mV and a kickback of 0.41, 0.38 and
0.44 mV.

The half-width fault was run on the schematic of the first layout's generation, with the search
widened to +-80 mV: its offset was 39.9 mV at tt, 44.4 mV at ss and 35.0 mV at ff.
