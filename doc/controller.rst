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
   * - VIN, VOUT, VSS
     - supply
     - 1.8 V, the regulated output and ground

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
for the run. The bench also prints the skew of the clock tree's four branches and the time from
a branch's clock to the change of the D input that another branch feeds. A second transient
clocks the array with every unit off at 0.5 MHz for its supply current.

Figures
-------

From the full sign-off run of 2026-12-23 that added the controller (spec/values.csv), on the
schematic netlist, 27 C and VIN 1.8 V. Every run stepped the code one unit at each of the 198
edges, and both ends saturated.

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
   * - slice 16's D after branch 1's clock, at VIN/2 (ns)
     - 0.113
     - 0.611
     - -0.013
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

Slice 16 on branch 1 takes slice 15's Q on branch 0 while DEC is low. With the four branches
loaded alike the schematic has no skew, and slice 16's D changed 0.113 ns (tt), 0.611 ns (ss)
and -0.013 ns (ff) after branch 1's clock reached VIN/2. The last is negative because the flip-flops
switch before their clock edge reaches VIN/2. Every edge still moved the code by exactly one
unit, so hold is met on the schematic, but the margin at ff is small. The layout must keep the
four branches' skew within tens of picoseconds at the slices where the shift crosses a branch
(15/16, 31/32 and 47/48), or short the branch outputs into one clock net. The same bench on the
extracted array will show it, since a hold failure moves the code by two units at one edge.

Not covered
-----------

- A mirrored fill order (units turning on from slice 63 down) gives the same current at every
  edge. LVS against the schematic will catch it once the array is drawn.
- DEC and EN come from sources here. The comparator's bench loads DEC with 300 fF for the 64
  mux selects, the abs stage and the column wire, and that figure has not been held to the
  array's own DEC load yet.
