Sizing
======

``make size`` runs ``measolve size``. It reads design/dldo.toml and sizes six blocks from the
device tables (*Device tables*): the comparator, the pass unit, the VCO, the error path (the error
amplifier's G and VB), the sample and hold, and the bias. It writes design/sizes.toml with the
predictions at tt, ss and ff, and prints whether the file changed, the sizes that it chose, and
each figure at the three corners beside its aim, its margin and the conditions that it holds at
(such as 2 mV of overdrive or 200 mV of dropout). It takes about 20 s, of which the decision
timing check takes 7 s. The xschem schematics and the Magic generators read every size from
design/sizes.toml through build/sizes.tcl, so a change of the inputs reaches both views, and LVS
holds them together. Every sign-off run checks that a fresh ``measolve size`` gives the committed
file.

Inputs
------

design/dldo.toml holds the regulator's conditions (VIN, VOUT, loads, units), the aims of the
sizing, and the choices that the equations do not make: the preamplifier's length, finger count,
tail current and load drop, the StrongARM's devices, the VREF filter and the unit's length.

.. list-table::
   :header-rows: 1

   * - aim
     - value
     - reason
   * - comparator offset sigma
     - 2.52 mV
     - the 4 mV limit over 1.22, the upper two-sided 95 % point of a 40-sample sigma
       (1 + 1.96 / sqrt(78)), and over 1.3, the proof's bound on the prediction
   * - decision time at 2 mV
     - 20 ns
     - half the 40 ns limit, against 62.5 ns of half period at 8 MHz
   * - unit current at ss
     - 0.2083 mA
     - 10 mA from three quarters of the 64 units, so a quarter stays in reserve at ss

Checks on the inputs and outputs
--------------------------------

The tool refuses an input that it would otherwise have to guess at. A refusal is one line on
stderr that names the file and the key (for example ``measolve size: design/dldo.toml: units = 65
differs from the 64 slices of the array``). The tool then exits with status 1 and leaves every
file as it was.

* design/dldo.toml holds exactly the keys and sections that the tool reads. An unknown or
  misspelt key or section is refused, with the nearest known name where there is one. Every key
  must be present and must be a number of its kind: positive, not negative, or a whole number
  from 1.
* vout_v must lie below vin_v, and vref_v must equal vout_v.
* error_amp.sgn_hysteresis_mv must lie below twice error_amp.sgn_wrong_zone_mv, so that three
  sigma of SGN's offset has room.
* load_min_ma must lie below load_max_ma. The loop study and ``measolve load-step-length`` take
  the same range from the inputs.
* load_max_ma must give a pass unit that the kit can draw in one finger. A load that needs a
  wider unit is refused with the width that it would need. load_min_ma must be at least one
  unit's current at its strongest corner, or the loop would cycle through code 0 with every unit
  off.
* units must equal the 64 slices of the array, and pass_unit.fingers must be 1, the only finger
  count that the pass_unit layout draws.
* Every drawn size, both those of the inputs and those that the tool computes, must lie within
  the kit's limits below.
* tables/pelgrom.csv must hold every pair that ``measolve tables`` measures. A device whose size
  has no pair of its own takes its mismatch from the nearest pair, and ``measolve size`` prints a
  note naming both.

.. list-table::
   :header-rows: 1

   * - drawn size
     - least (um)
     - greatest (um)
   * - nfet_01v8 and pfet_01v8 width
     - 0.42
     - 100
   * - nfet_01v8 and pfet_01v8 length
     - 0.15
     - 100
   * - res_xhigh_po_0p69 segment length
     - 0.5
     -
   * - cap_mim_m3_1 side
     - 2
     - 30

design/sizes.toml is written to a temporary file in the same folder and renamed over the old
file only when it is complete, so a full disk or a refusal leaves the committed file as it was.
``--out`` is refused before any sizing when it names the inputs file, a file among the device
tables, a folder, or a file in a folder that does not exist. ``measolve tables`` writes its set
into a temporary folder beside tables/ and moves it in once every table is done.

Comparator
----------

The equations are in measolve/comparator.py, each with its source above it.

* Preamplifier. The tail current is (VCM - VGS) / RT, with VGS looked up at the pair's current
  density and at VSB equal to the common source, found by fixed-point iteration. The gain is
  gm (RL || 1/gds). The load resistor is the load drop over half the tail current, and both
  resistors are whole 15.85 um segments of res_xhigh_po_0p69 (50.0 kohm each).
* Offset (Pelgrom). Each finger contributes sigma(dVT) and sigma(dbeta/beta) ID/gm with the
  coefficient of the measured pair nearest to it, and a device of n fingers averages them over n.
  The load resistors add sigma(dR/R) ID/gm. The StrongARM's input pair counts fully at its own
  input, and its cross-coupled pairs through the integration gain (gm/ID)_in |VTP|. The
  StrongARM's sum is referred to the comparator's input through the preamplifier's gain.
* Decision time. From the clock's mid-point with the switch fully on, the input drain nodes fall
  by VTN, then they and the outputs fall by |VTP| at the pair's current (integration), the latch
  regenerates the integrated difference to VIN/2 with tau = C_out / (gm_n + gm_p), and the kit
  cells (buf_1, two nand2_1, buf_4 into 300 fF) add 0.86 ns at tt from the kit's Liberty data,
  scaled to ss and ff by the drive current of the kit's short devices.
* Energy. Both input drain nodes and the losing output swing fully each decision, the winning
  output dips by |VTP|, and the clock charges the switch and the four reset gates.

The sizing takes the least finger width on a 0.05 um step (from the kit's 0.42 um) whose predicted
offset sigma meets the aim at all three corners, and refuses the result if the predicted decision
time misses its aim at any corner. A width that no measured pair covers within a factor of 2 has
no prediction and is passed over. The tail resistor follows the pair's VGS, and so the width.
VREF and VOUT must be equal in the inputs, because the preamplifier is sized at VREF and proved
at VOUT.

Pass unit
---------

measolve/pass_unit.py takes ID/W of pfet_01v8 at |VGS| = VIN, |VDS| = VIN - VOUT = 0.2 V and
VSB = 0 from the tables, with a series resistance of 172 ohm um / W in the source and in the
drain, and gives the least width on a 0.05 um step for the unit current at ss. It also predicts
the current of a given width at each corner. The resistance is an input of design/dldo.toml: Magic
extracted 39.9 ohm a side from the first drawn unit of 4.3 um (signoff pex on a unit that was
never committed, first recorded in commit 43dd469), and it
scales as 1/W because it is the spreading resistance of the contacted strips. Without it the
tables predicted 9 to 11 % more current than the extracted unit gave.

The stretch row unit_current is judged on the extracted unit. On the schematic, where the kit's
nrd and nrs (0.29 um / W squares of diffusion) stand in for the drawn strips, the unit gives
0.222, 0.204 and 0.243 mA at tt, ss and ff (``signoff sim signoff/dldo.toml unit --schematic``,
recorded in commit 42d43ec), under the 0.2083 mA of the row at ss.

Predictions
-----------

.. list-table:: design/sizes.toml, ``make size`` on the committed inputs and tables
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - preamplifier gain
     - decision at 2 mV (ns)
     - energy a decision (pJ)
     - unit current (mA)
   * - tt
     - 2.479
     - 4.936
     - 1.091
     - 0.137
     - 0.2290
   * - ss
     - 2.471
     - 4.872
     - 1.236
     - 0.138
     - 0.2094
   * - ff
     - 2.479
     - 5.045
     - 0.930
     - 0.134
     - 0.2509

The comparator comes out with 4 fingers of 1.15 um x 4 um a side, 4 load and 5 tail segments.
It was first drawn by hand with 1.5 um fingers, which the first version of the offset model also
chose. The unit comes out at 4.65 um x 0.15 um in one finger. ``measolve proof`` holds the offset
and unit predictions against the sign-off run (*Proof*).

VCO
---

The VCO's equation and its sizing are described with the cell in *VCO*. From the device
sizes and the control range in design/dldo.toml, the tool picks the V-to-I resistor for 40 uA at
the top of the range, the largest mirror ratio that reaches 12 MHz at ss there, and the
minimum-current leg that centres the bottom frequency between 0.18 MHz at ss and 0.42 MHz at ff.
These are the cell targets of 0.15 MHz, 0.5 MHz and 10 MHz tightened by the proof's 20 %. It
came out with 3.65 um, 1/4 and 48 segments. design/sizes.toml lists the predicted frequency at
the nine vco_tune points at each corner, with the layout's wiring.

Error path
----------

The error amplifier's network, VB and offset budget (measolve/error_amp.py) and the
sample-and-hold's capacitor (measolve/sample_hold.py) are sized by ``measolve size`` from the
[error_amp] and [sample_hold] inputs, after the VCO. The loop study gives the equations'
results and the study that chose the inputs. design/sizes.toml holds G as 116 feedback over 7
input segments, the input-referred offset sigma (1.00 mV), the turn-on and VB at each corner,
and a 12 um cap_mim_m3_1 for the S/H, which holds while CLK is high. The offset sigma is the
op-amp pair's 0.86 mV, the resistor ratio's 0.50 mV and the VB replica's 0.07 mV in quadrature.
SGN's 6.06 mV counts in the error path's budget in both signs, but it is kept apart from that
sum, because it sets where the abs stage turns and not where VCTRL sits, so VB does not move
with it. ``make size`` prints each term in the error_sigma_mv row.

Sign comparator
~~~~~~~~~~~~~~~

SGN steers the abs stage's transmission gates. While it is wrong, the abs stage passes the
negative of the error's magnitude and the loop runs at the floor clock, so its wrong zone (three
sigma of its input offset plus half its hysteresis) must stay within 20 mV in either sign. Its
delay from a crossing of VREF must stay within 100 ns. Both bounds come from the loop study
(*Loop study*, SGN) and are inputs in [error_amp], with 2 mV of hysteresis and a 0.5 um step for
the input pair.

The input pair is a square nfet_01v8 pair, and the sizing takes the least side on the step for
which 3 sigma + h/2 lies within the bound. Sigma comes from the Pelgrom coefficient of the nearest
measured pair, as for the op-amp's pair, and a side that no measured pair covers within a factor
of 2 is passed over. A bound that no square up to the kit's 100 um meets is refused. The largest
covered square is 8 um, on the 6 x 4 um pair, so with 2 mV of hysteresis every bound under
2.72 mV is refused. The sizing has no model of the delay, so it prints the aim with no margin,
and the delay is left to a bench of SGN.

.. list-table:: design/sizes.toml [sgn], ``make size`` on the tree of the loop study's commit
   :header-rows: 1

   * - figure
     - value
   * - input pair
     - 1 um x 1 um
   * - offset sigma
     - 6.06 mV
   * - wrong zone
     - 19.17 mV, against 20 mV
   * - hysteresis
     - 2 mV
   * - delay aim
     - 100 ns

The 0.5 um square takes the 1 x 0.3 um pair's coefficient and gives 16.4 mV of sigma, a zone of
50 mV. The 1 um square lies as near the 2 x 0.5 um pair (6.06 mV um) as the 2 x 2 um pair
(5.53 mV um) in log W and log L, and takes the first of the two in tables/pelgrom.csv. Either
meets the bound, but the margin of 0.83 mV is small. The span_mismatch bench, not built yet, is
to hold the zone over mismatch samples of the whole clock path.

Bias
----

The beta multiplier's resistor (measolve/bias.py) is sized from the [bias] inputs for 1 uA at
tt: 26 um of res_xhigh_po_0p69 with the eight-finger nfet, which the tool predicts gives 0.992,
0.994 and 0.989 uA at tt, ss and ff. The bias notes hold the prediction against the bench.

Decision timing
---------------

The comparator evaluates at the rising edge of CLK, and every flip-flop takes its mux output at
the falling edge (*measolve architecture*, One clock period). DEC must therefore be valid, pass
the mux2_1 from S to X and meet the dfstp_1's setup time within half a period at the frequency
that the error sets. ``measolve size`` checks this at tt, ss and ff for every error from 2 mV to
full scale, prints the least slack at each corner, and refuses in one line, without writing
design/sizes.toml, when any slack is negative.

Full scale is the error at which VCTRL = VB + G e reaches the top of the control range (1.4 V).
Above it the clock stays at its top frequency while the decision only gets faster, so the slack
can only grow there.

* t_decide is the comparator model's decision time with the error as overdrive (see Comparator).
* The half period is taken from the VCO model without the layout's wiring, which runs faster than
  with it.
* The slack is evaluated at 22 errors, even on a log and on a linear scale, and refined between
  the neighbours of the least one. A grid of about 400 errors gave the same figures.
* t_mux and t_setup come from the kit's Liberty tables, read at the table point at or above the
  operating point. S sees DEC's transition (buf_4 into 300 fF), X drives 9.3 fF (the D pin and
  the slice's wiring), D sees the mux's output transition and CLK a 0.01 ns edge, where the setup
  is longest. Each figure is the worst of the rising and falling arcs.
* tt reads tt_025C_1v80. The kit has no 1.8 V, 27 C file at ss or ff, so each of those corners
  takes the slower of its -40 C and 100 C files at 1.60 V (ss) and 1.65 V (ff), the highest
  supply that both temperatures have at or below 1.8 V. These bound 27 C and 1.8 V from the slow
  side, which is why ff's mux delay comes out above tt's. The ss setup time is read at 2.5 ns of
  D transition, because the ss constraint tables step from 0.01 ns straight to 2.5 ns.

.. list-table:: Least slack, ``make size`` at commit b68b259
   :header-rows: 1

   * - corner
     - error (mV)
     - full scale (mV)
     - t_decide (ns)
     - t_mux (ns)
     - t_setup (ns)
     - half period (ns)
     - slack (ns)
   * - tt
     - 57.77
     - 57.77
     - 0.967
     - 0.822
     - 0.241
     - 30.30
     - 28.27
   * - ss
     - 56.79
     - 56.79
     - 1.099
     - 1.809
     - 1.452
     - 31.16
     - 26.80
   * - ff
     - 58.64
     - 58.64
     - 0.817
     - 0.828
     - 0.267
     - 29.24
     - 27.33

The least slack lies at full scale at every corner, where the clock runs at 16.5, 16.0 and
17.1 MHz. The extracted comparator decided in 1.50 to 1.82 ns at 2 mV (*Comparator*, Results),
somewhat slower than the model, and the margin covers that many times over. The figures are
printed only and are not written to design/sizes.toml.

Unit curve
----------

The loop model takes the current of one unit against VOUT from tables/unit_curve.csv, so that a
comparison with a transistor-level run uses the unit of the same netlist. The table holds the
drain current of one pass unit with VIN at 1.8 V and the gate at 0 V, at VOUT from 0.10 V to
1.75 V in 0.05 V steps, at tt, ss and ff, on the schematic and on the extracted unit. The unit
bench sweeps the drain after its operating point. ``make unit-curves`` runs that bench with
``signoff sim`` on both netlists into build/unit_curve/ and then collects the run logs with
``measolve unit-curve``. The command refuses a run folder of the other netlist, or one that lacks
a corner or a point, prints a point twice, gives a current that is not positive below 1.6 V, or
prints a unit_ma other than the sweep's point at 1.6 V. measolve.pass_unit.read_curve gives one curve in V and A and closes it at
(1.8 V, 0 A).

.. list-table:: Unit current at VOUT = 1.6 V (mA), the commands of ``make unit-curves JOBS=2`` at commit f1f9ec6 with its working tree
   :header-rows: 1

   * - netlist
     - tt
     - ss
     - ff
   * - schematic
     - 0.2222
     - 0.2036
     - 0.2427
   * - extracted
     - 0.2289
     - 0.2092
     - 0.2508

The extracted figures are those of the unit_current row, because both come from the same
operating point, and the prediction of *Pass unit* lies within 0.1 % of them. The schematic's
unit gives 2.8 to 3.3 % less.
