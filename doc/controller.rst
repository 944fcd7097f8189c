Controller
==========

The controller is a 64-bit bidirectional shift register that drives the 64 pass units. Each
ctrl_slice holds one kit mux2_1, one kit dfstp_1, one kit tapvpwrvgnd_1 and one pass_unit, and the
array stacks 64 slices in a column behind a kit clock-buffer tree. Q high turns a unit off, so the
code is a thermometer code whose ends saturate by construction. The kit cells are used by
reference and are simulated at transistor level from the PDK's netlist. Both cells have
schematics and the array has its bench. Their layouts come with the layout step, so the array's
rows are held to the schematic until then.

Ports
-----

.. list-table:: ctrl_slice
   :header-rows: 1

   * - port
     - direction
     - function
   * - NEXT
     - input
     - Q of the slice above, taken while DEC is high (VIN for slice 63)
   * - PREV
     - input
     - Q of the slice below, taken while DEC is low (VSS for slice 0)
   * - DEC
     - input
     - the comparator's decision, high when VOUT is above VREF
   * - CLKB
     - input
     - the inverted clock from the buffer tree; the flip-flop takes its input on its rising edge
   * - EN
     - input
     - low sets the flip-flop, so the unit is off
   * - Q
     - output
     - the flip-flop's output and the unit's gate
   * - VIN, VOUT, VSS
     - supply
     - the unit's source and drain, and ground

.. list-table:: array
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - the loop clock; the flip-flops take their inputs at its falling edge
   * - DEC
     - input
     - high drops a unit, low adds one
   * - EN
     - input
     - low turns every unit off at once
   * - VIN
     - supply
     - 1.8 V; the full 10 mA needs the whole 200 mV of dropout
   * - VOUT, VSS
     - supply
     - the regulated output and ground

Circuit
-------

- **Slice.** The mux selects NEXT when DEC is high and PREV when DEC is low, and the flip-flop
  takes the mux output. With DEC high every slice takes the value of the slice above and slice 63
  takes 1, so the lowest unit that is on turns off. With DEC low slice 0 takes 0 and one more
  unit turns on. The flip-flop's Q drives the 4.65 um pass unit's gate directly.
- **Clock tree.** A clkinv_4 inverts CLK, so the flip-flops take their inputs at its falling
  edge while the comparator's decision is held. Four clkbuf_4 each drive 16 slices.
- **Ends.** NEXT of slice 63 is tied to VIN and PREV of slice 0 to VSS in the schematic. The layout
  step will place the kit's tie cells for them.

Array bench
-----------

``array_code`` drives the array with its own sources. CLK and DEC run at 8 MHz and VOUT is held
at 1.6 V. The code climbs from all off for 66 falling edges, falls for 66 and climbs again for
66, and EN then falls with every unit on. While the code first climbs, VOUT also steps to 1.4 V
and 1.7 V within each period. The post script (``measolve.measure``) checks that every sample of
the current into VOUT is the expected number of units within a quarter of a unit, where a unit
is the current with all 64 on divided by 64 at the same VOUT. A skipped unit, a wrong shift, a
step the wrong way, an end that does not saturate or a unit that EN leaves on prints no figure
for the run. The bench also prints the skew of the clock tree's four branches and the hold
margin of each slice that takes its D from another branch (see below). A second transient
clocks the array with every unit off at 0.5 MHz for its supply current.

Figures
-------

From the full sign-off run (``make signoff``) whose spec/values.csv was committed in 5424d54, the
commit that added the controller, on the schematic netlist, 27 C and VIN 1.8 V. Every run stepped
the code one unit at each of the 198 edges, and both ends saturated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - row
   * - current with 64 units on, VOUT 1.6 V (mA)
     - 14.22
     - 13.03
     - 15.54
     - at least 10
   * - one unit at VOUT 1.4 / 1.6 / 1.7 V (mA)
     - 0.398 / 0.222 / 0.117
     - 0.362 / 0.204 / 0.107
     - 0.437 / 0.243 / 0.128
     -
   * - spread of the first 64 steps at 1.6 V (% of a unit)
     - 0.05
     - 0.05
     - 0.04
     -
   * - current into VOUT 115 ns after EN falls from 64 units, magnitude (uA)
     - 0.0007
     - 0.0071
     - 0.0020
     - at most 1
   * - supply current of clocking at 0.5 MHz, every unit off (uA)
     - 0.46
     - 0.44
     - 0.47
     - at most 5
   * - the same at 8 MHz (uA)
     - 7.0
     - 6.8
     - 7.2
     -
   * - skew of the four clock branches (ns)
     - 0
     - 0
     - 0
     -

The current is linear in the number of units to the step spread above, so the loop model's unit
curve needs no term for the array. Its curve from the pfet tables is held to the array's once
here, per unit at 64 units on:

.. list-table::
   :header-rows: 1

   * - VOUT
     - tt: array, model
     - ss: array, model
     - ff: array, model
   * - 1.4 V
     - 0.3977, 0.4019 mA (+1.1 %)
     - 0.3623, 0.3650 mA (+0.8 %)
     - 0.4365, 0.4429 mA (+1.5 %)
   * - 1.6 V
     - 0.2222, 0.2290 mA (+3.1 %)
     - 0.2035, 0.2094 mA (+2.9 %)
     - 0.2427, 0.2509 mA (+3.4 %)
   * - 1.7 V
     - 0.1169, 0.1170 mA (+0.1 %)
     - 0.1073, 0.1071 mA (-0.3 %)
     - 0.1275, 0.1281 mA (+0.5 %)

The clocking current (0.46 uA at 0.5 MHz) is a tenth of the 5 uA that the quiescent-current plan
gives the clock buffers.

Hold where the shift crosses a branch
-------------------------------------

Six slices take their D from a flip-flop on another clock branch. At the edge that moves the
code through such a pair, the sending flip-flop's Q changes and the receiving flip-flop must
still take the old D.

.. list-table::
   :header-rows: 1

   * - receiving slice
     - sending slice
     - DEC
     - falling edge of CLK
     - D of the receiving slice
   * - 16 (CK1)
     - 15 (CK0)
     - low
     - 16
     - falls
   * - 32 (CK2)
     - 31 (CK1)
     - low
     - 32
     - falls
   * - 48 (CK3)
     - 47 (CK2)
     - low
     - 48
     - falls
   * - 47 (CK2)
     - 48 (CK3)
     - high
     - 82
     - rises
   * - 31 (CK1)
     - 32 (CK2)
     - high
     - 98
     - rises
   * - 15 (CK0)
     - 16 (CK1)
     - high
     - 114
     - rises

The bench prints one ``hold_margin_ns`` for each of them, in the order of the table: the time
from the receiving branch crossing VIN/2 to the receiving slice's D crossing VIN/2, less the
kit's hold time for that direction of D. A receiving branch that is late takes its skew off the
margin, and one that is early adds it. The array_hold_margin row requires every margin to be
at least 0 at tt in CI, and its twin in the full form (array_hold_margin_corners) at ss and ff.
The schematic is held to both until the array has a layout.

Both branches and D are timed from CLK crossing VIN/2 at the edge. The post script prints no
value for a run in which a branch clock is not within half a period of that crossing, or in
which D did not change between the edge and the next one. D is searched from a quarter period
before the previous edge, so a D that moved one edge early is refused as well.

Note that the transient crosses a falling edge of CLK in steps of a few tenths of a nanosecond.
The deck therefore places a breakpoint every 20 ps for 2 ns at each timed edge, and uses
trig-targ measures, because a plain measure result 10 us into the run resolves only 10 ps.
With the default trtol and no breakpoints, slice 16's D read 0.03 ns after its clock at ff,
where the resolved edge gives 0.34 ns, so the earlier figure of -0.013 ns at ff was most likely
an artefact of the time step. Under the default trtol, a run with the breakpoints also missed
one step of the code at edge 184 at ff, far from any breakpoint, which no run under ``trtol=1``
has done. With a breakpoint every 100 ps for 1.2 ns at every other falling edge as well, the
margins below moved by 3 ps at most, and the run took about a fifth longer.

Kit hold time
~~~~~~~~~~~~~

The hold time is the ``hold_rising`` constraint of sky130_fd_sc_hd__dfstp_1, pin D against CLK,
from the kit's Liberty for the process of the corner (SIGNOFF_PROCESS). ``fall_constraint``
applies where D falls (the climbing code) and ``rise_constraint`` where it rises (the falling
code). The kit has a Liberty at 1.8 V and 27 C for none of the processes, so we use a
conservative rule:

- We read the files of the process at the nearest voltage at or below 1.8 V and at or above it,
  and at the nearest temperature at or below 27 C and at or above it. Where the kit has nothing
  beyond the point on one side, the other side is used alone.
- The hold time is the largest entry of the table, over both slews and every file read.
- The ``_ccsnoise`` files repeat the tables of their base files and are not read.

A missing Liberty, cell, pin or arc, a table that cannot be read, a time unit other than 1 ns or
an unknown process prints no value.

.. list-table:: Hold times used (ns)
   :header-rows: 1

   * - process
     - files read
     - D falling
     - D rising
   * - tt
     - tt_025C_1v80, tt_100C_1v80
     - 0.1690
     - 0.0506
   * - ss
     - ss_n40C_1v76
     - 0.3509
     - 0.2191
   * - ff
     - ff_n40C_1v76, ff_n40C_1v95, ff_100C_1v95
     - 0.0665
     - 0.0099

The kit has no ss file above 1.76 V. Hold grows as the supply falls (1.19 ns at 1.60 V and
0.35 ns at 1.76 V, both at -40 C), and -40 C is the worse temperature at 1.60 V (1.19 against
0.90 ns at 100 C), so the ss value overstates the hold at 1.8 V and 27 C. Every largest entry
sits at the fastest D edge (0.01 ns) and a clock slew of 0.5 or 1.5 ns, far slower than the
branches' edges, so the rule is pessimistic. The tt table for D falling, for instance, runs from
-0.335 to 0.169 ns.

Margins
~~~~~~~

On the working tree of 411744d, ``signoff sim signoff/dldo.toml array_code --corner tt --out
build/hold_tt`` and the same at ss and ff, schematic netlist, 27 C, VIN 1.8 V, with
``trtol=1`` in the simulator options. Every run stepped the code one unit at each edge.

.. list-table:: hold_margin_ns (D after its branch clock, ns)
   :header-rows: 1

   * - receiving slice, edge
     - tt
     - ss
     - ff
   * - 16, edge 16
     - 0.263 (0.432)
     - 0.208 (0.559)
     - 0.276 (0.343)
   * - 32, edge 32
     - 0.262 (0.432)
     - 0.208 (0.559)
     - 0.276 (0.343)
   * - 48, edge 48
     - 0.263 (0.432)
     - 0.208 (0.559)
     - 0.276 (0.343)
   * - 47, edge 82
     - 0.397 (0.447)
     - 0.367 (0.586)
     - 0.348 (0.357)
   * - 31, edge 98
     - 0.397 (0.447)
     - 0.367 (0.586)
     - 0.348 (0.357)
   * - 15, edge 114
     - 0.397 (0.447)
     - 0.367 (0.586)
     - 0.350 (0.360)

The four branches are loaded alike, so they cross VIN/2 within 0.02 ps of each other and every
margin is the flip-flop's clock-to-Q plus the mux, less the hold time. The least margin is
0.208 ns at ss. The layout must keep the skew between the branches at 15/16, 31/32 and 47/48
below that margin with the receiving branch late, or short the branch outputs into one clock
net. The same bench on the extracted array will measure it.

Not covered
-----------

- A mirrored fill order (units turning on from slice 63 down) gives the same current at every
  edge. LVS against the schematic will catch it once the array is drawn.
- DEC and EN come from sources here. The comparator's bench loads DEC with 300 fF for the 64
  mux selects, the abs stage and the column wire, and that figure has not been held to the
  array's own DEC load yet.
