Loop study
==========

We use the cycle model of the regulator (measolve/loop.py) to fix the unit size, fmin, the error
amplifier's gain G and the sample-and-hold's behaviour before the remaining schematics are
drawn. The model runs the 1 mA to 10 mA load step of the specification at tt, ss and ff,
adaptive and on the fixed 0.5 MHz clock. At 1 mA the loop is a limit cycle of 2 (tt) to 10 (ff)
clock periods of unequal length, so the step comes at 26 delays, every 0.2 us over 5 us after
60 us at 1 mA, which spans more than one cycle at every corner.

Model
-----

- VOUT integrates the units' current less the load's into 1 nF on a 1 ns step.
- One unit's current against VOUT comes from the pfet tables with the drawn unit's series
  resistance (the unit bench's equation). The tables stop at 0.1 V across the device, so the
  curve runs straight from VIN - 0.15 V to zero at VIN.
- The load is I = Iset min(1, V / 0.3 V), with Iset rising from 1 mA to 10 mA in 1 us.
- The comparator decides at each rising edge on VOUT as it was 5.27 to 5.45 ns earlier (the
  extracted comparator's ramp case), and DEC changes 1.3 to 1.8 ns later (its decision time).
  Each falling edge moves the code by one unit and saturates at 0 and 64.
- The abs stage passes DEC's sign times VOUT - VREF, so a stale DEC after a step drives VCTRL to
  the bottom of its range and the clock to fmin until the next decision.
- VCTRL = VB + G (P - N), clamped to 0.3 V (taken as the op-amp's lowest output, below VB at
  every corner) and 1.4 V. The S/H holds it while CLK is high, or also tracks while the error is
  above a threshold. The error amplifier's output can follow P - N through a time constant.
  The clock's phase advances at f(VCTRL) from the VCO's equation with the layout's wiring.
- VB and G come from measolve/error_amp.py (below). The figures are those of the load_step
  bench: t_settle from the start of the edge to the last time outside VREF +- 20 mV, the
  undershoot against the mean of the 8 periods before the step (after 60 us at 1 mA, where the
  bench waits for the code to stop moving one way), and the 10 mA window 8 periods
  after 8 periods inside the band. A run that has not settled 200 us after its step gives none.

The model leaves out the S/H's pedestal and droop and the comparator's offset, and the error
amplifier's time constant is a study case, not a measured figure. Its tests (tests/test_loop.py)
hold it to closed forms: one unit a period on a fixed clock, the rise of one surplus unit over a
period into 1 nF, the code's saturation, the input lag, the growth of the cycle of a unit whose
current does not fall with VOUT, and a settling no faster than one unit a period.

Error path
----------

``measolve size`` sizes the error path with the VCO before the study runs.

- G is the ratio of two res_xhigh_po strings of 15.85 um segments in a difference amplifier.
  VREF draws at most 0.2 uA, (VREF - VB) / (R1 + R2), so R1 + R2 is at least 116 segments
  (5.8 Mohm) a side.
- The turn-on is where the V-to-I carries half the minimum leg's current: 0.492, 0.508 and 0.478 V
  at tt, ss and ff.
- The input-referred offset sigma is 1.00 mV: the op-amp's 8 x 4 um nfet pair 0.86 mV, the
  resistor ratio 0.50 mV, and the VB replica against the V-to-I device 0.07 mV. The pairs'
  sigmas come from the Pelgrom tables (*Device tables*). For res_xhigh_po that is 6.50 % um for
  dR/R of a pair, fitted to Monte Carlo on the kit's own mismatch model of the resistor's body.
- VB sits three sigma of that offset at VCTRL below the turn-on, 0.443 V at tt.
- G is the least for which 20 mV of error still gives 3 MHz at ss after that margin (design
  review case 6.1). It comes out at 116 / 7 = 16.6. This holds at nominal offset. An offset of
  -3 sigma takes another 50 mV off VCTRL and gives 2.26 MHz at 20 mV at ss, and 3 MHz then needs
  22.9 mV. span_mismatch is to hold the samples.
- VB lies below the 0.5 V bottom of the vco_tune range (0.428 to 0.459 V), where the V-to-I is
  off, so the model takes the VCO's equation down to 0.3 V.

The sample-and-hold's capacitor (measolve/sample_hold.py) is set by the pedestal, taken at
every corner and at the bottom, middle and top of the control range. With 0.5 um switches the
charge that the opening gate leaves needs 274 fF for 5 mV at VCTRL at the top (1.4 V), where
the pfet's share dominates, while 5 mV of droop over a 5 us hold needs 0.05 fF and 1 mV of kT/C
noise 4 fF. It comes out as a 12 um cap_mim_m3_1. With 0.15 um switches the droop at ff would
need 112 fF.

Results
-------

.. image:: loop_study/settling.png

The left plot is the settling against the step's delay, and the right the step at ss at 60 us.
doc/loop_study/runs.csv holds every run (``measolve loop-study --plots``, 1014 runs, about 25
CPU-minutes, recorded in commit 08fc22c). The sizes and the model that the study reads have not
changed since. The table gives the worst over the 26 delays.

.. list-table:: Committed design, S/H holding while CLK is high
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
     - ff
   * - t_settle (us), adaptive
     - at most 15
     - 11.3
     - 9.8
     - 10.5
   * - t_settle (us), fixed 0.5 MHz
     -
     - 74.9
     - 82.9
     - 67.1
   * - speedup, least over the delays
     - at least 5
     - 6.6
     - 8.2
     - 6.0
   * - undershoot (mV)
     - at most 250 (stretch)
     - 1506
     - 1516
     - 1506
   * - ripple at 1 mA (mV)
     - at most 30 (stretch)
     - 49.7
     - 92.4
     - 351
   * - dc error at 1 mA (mV)
     - at most 15 (stretch)
     - 5.1
     - 1.4
     - 220
   * - ripple at 10 mA (mV)
     - at most 30 (stretch)
     - 5.4
     - 5.1
     - 6.1
   * - dc error at 10 mA (mV)
     - at most 15 (stretch)
     - 1.2
     - 1.5
     - 2.4

The binding rows hold at every corner and delay, with 25 % of margin on settling (11.3 us at tt)
and 20 % on the speedup (6.0 at ff). That is less than the proof's 25 % on the loop line, so the
load_step bench may find a row closer to its limit than the model does.

Choices
-------

.. list-table:: Worst over the 26 delays
   :header-rows: 1

   * - choice
     - corner
     - values (chosen in bold)
     - worst t_settle (us)
     - 1 mA ripple / dc error (mV)
   * - S/H
     - tt
     - **hold**, track above 20, 25, 30, 40 mV
     - **11.3**, 8.5, 4.8, 8.5, 8.4
     - **50 / 5.1**, 49 / 9.1, 50 / 4.4, 50 / 5.1, 50 / 5.1
   * - S/H
     - ss
     - **hold**, track above 20, 25, 30, 40 mV
     - **9.8**, 7.1, 8.9, 8.9, 8.9
     - **92 / 1.4**, 92 / 7.3, 92 / 7.2, 92 / 6.9, 92 / 7.4
   * - S/H
     - ff
     - **hold**, track above 20, 25, 30, 40 mV
     - **10.5**, 6.8, 5.2, 5.3, 7.8
     - **351 / 220**, 349 / 184, 349 / 185, 349 / 185, 349 / 185
   * - error amplifier time constant, hold / track above 25 mV
     - ss
     - 0, 0.2 us, 1 us
     - 9.8 / 8.9, 11.3 / 5.9, 6.8 / 9.1
     - 92 / 1.4 and 92 / 7.2, 167 / 74 and 73 / 30, 123 / 1.9 and 194 / 52
   * - G
     - ss
     - 8.3, **16.6**, 24.9
     - 10.7, **9.8**, 11.2
     - 58 / 26, **92 / 1.4**, 241 / 128
   * - fmin (leg current)
     - ss
     - x 0.6, **x 1**, x 1.6
     - 22.5, **9.8**, 7.8
     - 92 / 0.8, **92 / 1.4**, 92 / 2.2
   * - unit width
     - ss
     - x 0.8, **x 1**, x 1.25
     - 12.5, **9.8**, 7.7
     - 80 / 13, **92 / 1.4**, 338 / 80

- **S/H.** Holding keeps the stale error through CLK high after the step. Tracking above a
  threshold settled faster in most cases, but the gain was not monotonic in the threshold (at
  tt 4.8 us at 25 mV and 8.5 us at 20 and 30 mV), and with an error amplifier of 1 us time
  constant tracking was slower than holding (9.1 against 6.8 us). The error-path offset alone
  moves a threshold by a few millivolts. We keep the architecture's hold while CLK is high,
  which meets both binding rows at every corner, and return to tracking once the error
  amplifier's bench gives its step response.
- **G.** The least gain of case 6.1 is kept. A higher gain drives the 1 mA cycle to 241 mV
  with a 128 mV dc error, and a lower one settles slower.
- **fmin.** Kept at the VCO's sizing (0.27 MHz at tt). A leg 1.6 times stronger settles in
  7.8 us at ss but puts the bottom frequency at ff past the cell's 0.5 MHz target. A weaker one
  takes 22.5 us.
- **Unit width.** Kept at 4.65 um. Wider units settle faster but drive the 1 mA cycle to 338 mV,
  and narrower ones lose the 10 mA reserve.

The chosen values are in design/dldo.toml ([error_amp], [sample_hold]) and reach
design/sizes.toml through ``make size``.

Stretch rows out of reach
-------------------------

- **Undershoot.** 1468 to 1626 mV against 250 in every case of the study. At 1 mA about five
  units are on, and the load passes their current a third of the way into the 1 us edge, long
  before the first new unit. The split coarse/fine array of the next release is the way to it.
- **Ripple at 1 mA.** 50 to 351 mV against 30. The code and VOUT form a double integrator with
  the decision half a period ahead of the shift, so the cycle grows until the units' own
  output conductance damps it. One unit moves VOUT by its current times the period over 1 nF,
  57 mV for 0.23 mA at 4 MHz.
- **dc error at 1 mA.** 5.1 and 1.4 mV at tt and ss but 220 mV at ff, where the 1 mA cycle is
  widest and spends most of its time on one side of VREF.

Each of these stays printed as unmet when the load_step bench runs, and needs three recorded
attempts before it can stand at a release.

Risks for the load_step bench
-----------------------------

- At ff the 1 mA cycle reaches 351 mV peak to peak with its mean 220 mV off VREF. The deck's
  own check (VOUT within 200 mV of VREF 10 us after EN) may stop the adaptive run there before its
  first window. The ff figures of the 1 mA window also moved with the model's time step
  (ripple 337 mV at 1 ns and 151 mV at 2 ns in a review probe), where tt and ss agreed within
  0.5 %.
- The model has no op-amp settling. The error amplifier's bench must show the error path
  settling within the half period at 8 MHz, or the study must be run again with it.
