VCO
===

The VCO is a current-starved ring of five stages. Its control VCTRL comes from the error
amplifier, and the clock runs at about 0.3 MHz with VCTRL at VB and at about 15 MHz at the top of
the amplifier's output range. Its sizes come from the sizing tool (``make size``, design/sizes.toml).
The cell has a schematic and a tuning bench. Its layout, with a guard ring, comes with the layout
step, so its rows are held to the schematic until then.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VCTRL
     - input
     - control, 0.5 V to 1.4 V in operation
   * - PD
     - input
     - high powers the VCO down (EN low or CLK_SEL high in clockgen)
   * - CLK
     - output
     - full-swing clock, low while powered down
   * - VIN
     - supply
     - 1.8 V
   * - VSS
     - ground
     - ground

Circuit
-------

- **V-to-I.** An nfet_01v8 (8 um x 2 um) with a res_xhigh_po_0p69 of 3.65 um (11.5 kohm) in its
  source. It carries (VCTRL - VGS) / R above its turn-on, about 39 uA at the top of the range.
- **Minimum-current leg.** A res_xhigh_po_0p69 string of 48 segments of 15.85 um (2.4 Mohm) from
  the master diode's gate to ground. It carries about 0.4 uA, which keeps the ring running with
  the V-to-I off.
- **Mirror.** Both legs feed a pfet diode of four 8 um x 0.5 um fingers. Each starving pfet is one
  such finger, so the ring runs on a quarter of the sum. One more finger feeds the nfet diode
  (2 um x 1 um) that biases the starving nfets.
- **Stages.** Each stage is a starving pfet, a pfet and an nfet switch (0.84 um and 0.42 um wide,
  0.5 um long) and a starving nfet. Each output carries a cap_mim_m3_1 of 5 um x 5 um (53 fF), top
  plate on the node. The MIM makes the switched capacitance linear and the same at every fet
  corner, and it is placed over the devices.
- **Buffer.** Three inverters from the first ring node to CLK. The first is 1 um long, so the
  slow ring edges at fmin draw little through it.
- **Power-down.** PD opens nfet switches in both legs, pulls the pfet bias to VIN and the nfet
  bias to ground, and holds the buffer's node high, so CLK is low and every path from VIN to
  ground is open.

Every device is from the kit, and no subcircuit of ours carries m=. The master diode is one
device of four fingers (nf = 4).

Equation
--------

measolve/vco.py predicts the frequency at any VCTRL from the device tables.

- The V-to-I current solves I = ID(VGS = VCTRL - I R, VDS = V(pbias) - I R, VSB = I R) from the
  nfet tables, so one solve covers the turn-on and the linear part. The leg carries V(pbias) / R.
  V(pbias) is the master diode's gate at the sum of both currents.
- The starving currents are the pfet tables at the master's VSG and VDS = VIN/2, and the nfet
  tables at the gate of the nfet diode, which one pfet finger feeds.
- Each node holds the MIM (from a cap_mim_m3_1 table that ngspice measures at 1 MHz), the gates of
  the next stage's switches (cgg averaged over VGS from 0 to VIN), the drains of its own switches
  (cdd averaged over VDS, half off and half on), and 5 fF of wiring. The first node also holds
  the buffer's gates and the hold device's drain. A node comes to 62 fF, of which 3.0 fF are
  gates, 1.0 fF drains and 5 fF wiring.
- The period is K sum(C) VIN/2 (1/Ip + 1/In), so f = I / (5 C VIN K) with equal currents.

K is 1.15. A stage's output moves only once its input has passed the threshold of the opposing
switch, and while both switches conduct part of the starving current flows straight through, so
each edge takes longer than C (VIN/2) / I. K was taken as the ratio of the period of a schematic
ring with these switches and load capacitors to that of the ideal ring, which came out between
1.11 and 1.19 at 0.45 V and 1.25 V of control at tt, ss and ff. With 0.15 um switches the same
ratio ran from 0.98 at the top to 1.31 at fmin (ff), because the current that flows straight
through grows as the switches' threshold falls, so the switches were made 0.5 um long.

The wiring of 5 fF a node lies between the comparator's latch nodes (2.2 to 2.5 fF) and its
latch outputs (6.7 to 7.1 fF) as extracted in the CI run of commit 7f02193. A ring node runs
from its drains to the next stage's gates and up to the MIM's top plate. The proof predicts the
schematic's figures without it.

Sizing
------

design/dldo.toml holds the device sizes, the control range and the aims. ``measolve size`` picks
three sizes, with every aim tightened by the proof's 20 % and every frequency including the
wiring:

- the V-to-I resistor, on a 0.05 um step, for 40 uA at the top of the range at tt (3.65 um),
- the mirror ratio, the largest that still reaches 12 MHz at ss with the control at its top (1/4),
- the leg, whose length puts the bottom frequency at the geometric middle of 0.18 MHz at ss and
  0.42 MHz at ff (48 segments).

The cell targets (at least 0.15 MHz at ss and at most 0.5 MHz at ff at the bottom, at least
10 MHz at ss at the top) lie inside the span rows of clockgen (0.1 to 0.6 MHz, 8 MHz at
+-100 mV), which leaves room for the error path's offset (design review case 6.1).

The control range is 0.5 V to 1.4 V. VB, the amplifier's output at zero error, sits at the
V-to-I's turn-on at tt, where the device carries about 0.24 uA beside the leg's 0.4 uA. The top
is the op-amp's highest output, which clamps fmax. At 1.4 V the V-to-I's drain stays 0.27 V above
its source at ss and ff, so it is still saturated.

Tuning
------

The vco_tune bench steps VCTRL over the range in nine equal steps. Each step is its own transient
from PD high, and the frequency is 8 periods after 8 periods of settling. The first step runs for
17 periods of a 0.1 MHz floor and each later one for 17 periods of the step before plus 30 %, so
a ring that stops, or slows by more than about a quarter from one step to the next, gives no
value. nonlinearity_pct is the worst distance from the least-squares line in % of the span, by
measolve/measure.py after the run. The bench also prints the supply current at the bottom and top
steps.

.. image:: vco/tuning.png

The figure is made by ``measolve vco-plot spec/values.csv`` from the committed figures.

Measured against predicted
--------------------------

The figures come from the full sign-off run (``make signoff``) whose spec/values.csv was committed
in 08fc22c, on the schematic with the sizes above. Later runs committed the same VCO figures.
The prediction is the one for the schematic, without wiring.

.. list-table:: Frequency (MHz), vco_tune on the schematic against measolve
   :header-rows: 1

   * - VCTRL (V)
     - tt
     - ss
     - ff
   * - 0.5
     - 0.294 / 0.290
     - 0.261 / 0.258
     - 0.338 / 0.340
   * - 0.6125
     - 1.01 / 0.95
     - 0.845 / 0.768
     - 1.20 / 1.15
   * - 0.725
     - 2.69 / 2.45
     - 2.37 / 2.19
     - 3.01 / 2.78
   * - 0.8375
     - 4.77 / 4.48
     - 4.34 / 4.11
     - 5.20 / 4.81
   * - 0.95
     - 6.93 / 6.77
     - 6.40 / 6.33
     - 7.47 / 7.10
   * - 1.0625
     - 9.07 / 9.18
     - 8.45 / 8.71
     - 9.71 / 9.61
   * - 1.175
     - 11.2 / 11.6
     - 10.4 / 11.3
     - 11.9 / 12.2
   * - 1.2875
     - 13.2 / 14.2
     - 12.4 / 13.7
     - 14.0 / 14.5
   * - 1.4
     - 15.0 / 16.5
     - 14.1 / 16.1
     - 15.9 / 17.1

Every point lies within -9.1 % and +13.9 % of its figure, against the proof's 20 %. The
equation runs a few % slow through the turn-on and up to 14 % fast at the top at ss, where the
ring's own ratio K rises with the starving current. The corner spreads lie within 4.3 points of
the measured ones at every point (ss/tt and ff/tt), against 5.

.. list-table:: Other vco_tune figures, same run
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - nonlinearity_pct
     - 6.39
     - 7.11
     - 5.77
   * - iq_bottom_ua
     - 1.07
     - 0.92
     - 1.30
   * - iq_top_ua
     - 58.4
     - 56.4
     - 60.4

The supply current at fmin is about 1 uA against the plan's 10 uA for the VCO. At the top the
V-to-I and the ring draw about 58 uA, which lasts only while the error is large.

Rows
----

The bench's figures are held by the locked stretch row vco_nonlinearity (at most 10 %) and by our
own rows: vco_cell_fmin (f1, 0.15 MHz to 0.5 MHz), vco_f2 to vco_f8 (at least 0.15 MHz),
vco_cell_ftop (f9, at least 10 MHz) and vco_iq_fmin (at most 10 uA). Every one is met on the
schematic and stays in signoff/pending until the layout exists. The rows give the proof the nine
frequencies in spec/values.csv.

Crossings
---------

vco_tune ran once at the four crossings on the schematic (*Crossings*). The ring ran at
every step in every case. With VCTRL held at 0.5 V the bottom frequency leaves the cell window at
both temperature ends, 0.129 MHz at ss, -40 C and 0.93 MHz at ff, 125 C, because the V-to-I's
turn-on moves with temperature while the bench holds the control still. In the regulator VB comes
from a replica of the V-to-I device and moves with it, so the case is judged again on clockgen's
span bench and stays listed until then.
