Bias
====

The bias cell is a beta-multiplier reference on res_xhigh_po_0p69 that sources about 1 uA from
IOUT, for the error amplifier. A start-up leg pulls it out of its zero-current state, and EN low
powers it down. Its sizes come from the sizing tool (``make size``, design/sizes.toml). The cell
has a schematic and two benches. Its layout comes with the layout step, so its rows are held to
the schematic until then.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - EN
     - input
     - high enables, low powers the cell down
   * - IOUT
     - output
     - about 1 uA sourced from VIN, into a diode near 0.9 V
   * - VIN
     - supply
     - 1.8 V
   * - VSS
     - ground
     - ground

Circuit
-------

- **Core.** The nfet diode MN1 (4 um x 4 um) and MN2 (eight fingers of the same device, its source
  on R1 to ground) carry equal currents, which the pfet mirror MP1 and MP2 (4 um x 4 um) enforce.
  MP3 copies the current to IOUT.
- **Start-up.** A long pfet (0.42 um x 20 um) pulls the start-up node SU up while EN is high,
  and an nfet on MN1's gate (4 um x 1 um) pulls it down once the core carries current. While SU
  is high, a small nfet on the mirror's gate (0.42 um x 1 um) draws current through MP1, which
  starts the core.
- **Power-down.** EN low pulls the mirror's gate to VIN and MN1's gate and SU to ground, and
  turns the start-up pull-up off, so no path from VIN to ground is left.

Every device is from the kit, and no subcircuit of ours carries m=. MN2 is one device of eight
fingers (nf = 8).

Equation
--------

MN1's gate voltage equals MN2's plus the drop on R1, VGS1(I) = VGS2(I, VSB = I R) + I R, where
MN2 has eight times the width. ``measolve.bias`` solves it from the nfet tables with MN2's body
effect and the drains where the mirror holds them. In weak inversion it reduces to
I = n VT ln 8 / R, about 1 uA for R = 82 kohm and n = 1.5, which the tests hold it to within
25 %. ``measolve size`` picks R1's length on a 0.5 um step for 1 uA at tt.

.. list-table:: Sizing of design/sizes.toml
   :header-rows: 1

   * - quantity
     - value
   * - R1
     - 26 um of res_xhigh_po_0p69 (82 kohm at tt)
   * - predicted IOUT
     - 0.992 (tt), 0.994 (ss), 0.989 uA (ff)

The resistor sets the current, and the fet corners move it by under 1 %. The resistor's own
corners are not in the sign-off corners (tt, ss and ff keep typical passives), so they appear
only at the crossings.

Benches
-------

``bias`` ramps VIN from 0 V over 1 us with EN tied to VIN, holds IOUT with a source that ramps
with VIN to 0.9 V, powers the cell down from 30 to 40 us and enables it again. It prints the
current averaged over 25 to 30 us, the start from the ramp and from EN rising, the supply
current less IOUT, and the supply current with EN low. ``bias_forced`` starts from the
zero-current state. The operating point holds the mirror's gate at VIN and MN1's gate and SU at
ground (``.ic``), and the transient releases them. A start runs to the last time IOUT is
outside 10 % of its current, since the start-up's kick first overshoots to about twelve times
that current. Both benches integrate with gear, because the trapezoidal rule rang in the
sampled current by tens of percent. A reference that stays below 0.1 uA prints no figure in
either bench.

Figures
-------

From ``signoff sim signoff/crossings.toml bias --schematic`` and the same for bias_forced, in
runs recorded in commit 0d67e1b, at 27 C and VIN 1.8 V for tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - row
   * - IOUT (uA)
     - 0.989
     - 1.000
     - 0.978
     - 0.7 to 1.3
   * - IOUT after the forced start (uA)
     - 0.989
     - 1.000
     - 0.978
     - 0.7 to 1.3
   * - start from the supply ramp (us)
     - 1.01
     - 1.00
     - 1.00
     - at most 2
   * - start after EN rises (us)
     - 0.20
     - 0.20
     - 0.19
     - at most 2
   * - start from the zero-current state (us)
     - 0.18
     - 0.17
     - 0.18
     - at most 2
   * - supply current less IOUT (uA)
     - 2.53
     - 2.48
     - 2.58
     - at most 10
   * - supply current with EN low (uA)
     - 0.000012
     - 0.000011
     - 0.000013
     - at most 0.1

The ramp start is counted from the start of the 1 us ramp. The predicted currents of the sizing
tool (0.992, 0.994 and 0.989 uA) lie within 1.2 % of these. The supply current less IOUT is the
core's two branches and the start-up pull-up (about 0.5 uA), which MN1's gate keeps sinking
while the core runs.

With the start-up's kick device removed from the netlist, both benches printed no figure: the
core stayed at 0.9 pA from the supply ramp and from the forced state (runs on the tt netlist,
recorded in commit 0d67e1b). So the zero-current state is a true operating point of the core,
and the start-up leg is what leaves it. A review of the cell forced 125 other states of the
mirror's gate, MN1's gate and SU at tt, ss and ff, and tried slow and fast supply ramps, EN
pulses and supply dips, and the core started every time.

At the crossings the current follows the resistor and temperature, from 0.69 uA (ss, high
passives, -40 C) to 1.50 uA (ff, low passives, 125 C), while every start stays under 1.1 us.
The error amplifier must work over that spread.
