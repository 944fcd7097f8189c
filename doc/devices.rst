Device tables
=============

The sizing tool reads the kit's nfet_01v8 and pfet_01v8 from tables that ngspice makes, and the
mismatch of both from Monte Carlo on device pairs. ``measolve tables`` (``make tables``) writes
every table under tables/ and names itself in each file's first line. ``measolve plots`` draws
doc/devices/nfet_01v8.png and doc/devices/pfet_01v8.png from them. Every ngspice run has its own
folder under build/tables, one thread, a fixed seed, the kit's combined library
(libs.tech/combined/sky130.lib.spice through $PDK_ROOT) and the start-up that signoff's sky130
runs use (ngbehavior=hsa as the kit's spinit sets it, skywaterpdk, ng_nomodcheck), so the tables
describe the devices as sign-off simulates them.

Sweeps
------

One device of each length shares a gate, a drain and a bulk source, with the source at 0 V, at
27 C. Drain and source area and perimeter are those that the xschem symbols give a single finger
(0.29 um of diffusion beyond the gate).

.. list-table::
   :header-rows: 1

   * - quantity
     - values
   * - corners
     - tt, ss, ff
   * - W
     - 5 um, nf = 1
   * - L
     - 0.15, 0.3, 0.5, 1, 2 and 4 um
   * - VDS
     - 0.1, 0.2, 0.45, 0.9, 1.35 and 1.8 V
   * - VSB
     - 0, 0.5 and 1 V
   * - VGS
     - 0 to 1.8 V in steps of 25 mV

The pfet is swept with negative gate and drain voltages and a positive bulk, and its table holds
magnitudes of VSB, VGS, VDS and ID. Each row holds ID, gm and gds from the model's operating
point, Cgg (the model's intrinsic gate capacitance plus its three overlap capacitances) and Cdd
(the intrinsic drain capacitance, the gate-drain overlap and the drain junction). The files hold
only these, and gm/ID, ID/W, ft = gm / (2 pi Cgg) and gm/gds are derived when a table is read.
VDS = 0.2 V is the pass unit's dropout, and VSB reaches the preamplifier's common source near
0.8 V.

``measolve.devices.lookup`` returns ID/W, ft, gm/gds, gm/ID and VGS, and gm, gds, Cgg and Cdd per
um of width, at a length, a VDS and a VSB, and either a gm/ID, a VGS or an ID/W. It interpolates
in log L, linearly in VDS and VSB (currents and conductances in log, since they span decades),
and along the curve, and it refuses a request outside the table. Linear blending of gm across
VSB read gm/ID 13 % high at 0.8 V, which is why the conductances blend in log. A gm/ID is looked up on the branch above the
weak-inversion plateau, where gm/ID falls with VGS. The pfet model's gm/ID rises again by a few
hundredths near |VGS| = 0.95 V at L = 4 um, and has a wider hump at 0.15 um, so a gm/ID that more
than one VGS gives is refused. Of 720 requests (gm/ID of 5, 10, 15 and 20 /V at every device,
corner, length and VDS), 14 were refused for that reason, all of them pfet at 0.15 um.

The tables were checked once against hand calculations and a second simulation (tests/test_devices.py):

* gm/ID at VGS = 0.25 V (nfet, tt, L = 1 um) equals 1/(n UT) within 3 %, with n from the slope of
  ln ID between 0.2 and 0.3 V (n between 1.1 and 1.8).
* ft at VGS = 0.8 V (nfet, tt, L = 0.5 um) equals gm / (2 pi Cgg) of a separate operating point
  within 1 %, and the frequency where an AC run's current gain falls to 1 within 15 %. The AC run
  is what shows that Cgg must hold the overlap capacitances.
* ID/W at VGS = 0.9 V (nfet, tt, L = 0.5 um) is 4.5 % below that of a device of 10 um, the
  narrow-width effect of the model.
* At VSB = 0.8 V, between grid points, a separate operating point at the table's gate voltage
  gives the table's ID/W within 8 %, and the drain capacitance from an AC run (the imaginary part
  of the drain current at 10 MHz) agrees with Cdd within 15 %.

Resistor
--------

tables/res_xhigh_po_0p69.csv holds the resistance of res_xhigh_po_0p69 strips of 2 to 80 um at
each corner, with 0.3 V across and the bulk at the low end. ``measolve.devices.resistance`` fits
an end resistance and a resistance per um to it. The kit keeps res_xhigh_po nominal at its fet
corners, so the three corners agree: 3155 ohm/um of length, 2177 ohm per square of the 0.69 um
strip, against 2 kohm per square in the kit's documentation, and -7 ohm of end resistance. The
comparator's 15.85 um segment is 50.0 kohm.

MIM capacitor
-------------

tables/cap_mim_m3_1.csv holds the capacitance of cap_mim_m3_1 squares of 2 to 30 um at each
corner, from the imaginary part of the current at 1 MHz with the bottom plate on ground.
``measolve.devices.mim_capacitance`` fits C = CA W L + CP 2 (W + L) to it and refuses a side
outside the measured range. The kit keeps the MIM nominal at its fet corners: a 5 um square is
53.0 fF, against 53.8 fF from the typical 2.0 fF/um2 and 0.19 fF/um of the kit's parameters.

Mismatch
--------

Each area has 200 pairs of identical devices in one netlist, on the kit's tt_mm section, so every
instance draws its own mismatch from the run's fixed seed (1000 plus ten times the area's index,
plus one for the pfet, and 2000 plus ten times the length's index for the resistor pairs). A
shared gate sweep from 0 to 1.8 V in 10 mV steps at |VDS| = 50 mV gives each device's current.
Two gate voltages of each device are read:

* the gate voltage at 20 nA x W/L, in weak to moderate inversion, where a threshold shift moves
  the current most and a beta difference shifts the gate voltage by only (dbeta/beta)/(gm/ID);
* the current at 1.2 V, in strong inversion, where the current differs by
  dbeta/beta - (gm/ID) dVT.

The two equations are solved for dVT and dbeta/beta of each pair, with gm/ID from the pair's own
currents. A synthetic pair with known shifts is recovered within 0.05 mV and 0.05 %.

sigma = A / sqrt(W L) is fitted by least squares weighted by 1/sigma^2, so every area counts
with its relative error, and the 95 % interval of A comes from the residuals with Student's t on
the areas' degrees of freedom. The fit refuses fewer than five areas, fewer than 200 pairs in an area,
and a sigma that is not a positive number.

.. list-table:: tables/pelgrom.csv, ``measolve tables --jobs 3``, run recorded in commit 08fc22c
   :header-rows: 1

   * - device
     - W x L (um)
     - sigma dVT (mV)
     - sigma dVT x sqrt(W L) (mV um)
     - sigma dbeta/beta (%)
   * - nfet_01v8
     - 0.5 x 0.15
     - 60.2
     - 16
     - 2.8
   * - nfet_01v8
     - 1 x 0.3
     - 15
     - 8.2
     - 0.35
   * - nfet_01v8
     - 2 x 0.5
     - 6.06
     - 6.1
     - 0.14
   * - nfet_01v8
     - 2 x 2
     - 2.76
     - 5.5
     - 0.08
   * - nfet_01v8
     - 4 x 4
     - 1.21
     - 4.8
     - 0.039
   * - nfet_01v8
     - 6 x 4
     - 0.934
     - 4.6
     - 0.031
   * - nfet_01v8
     - 2 x 0.3
     - 8.25
     - 6.4
     - 0.16
   * - nfet_01v8
     - 1.5 x 4
     - 2.28
     - 5.6
     - 0.062
   * - pfet_01v8
     - 0.5 x 0.15
     - 28.2
     - 7.7
     - 0.93
   * - pfet_01v8
     - 1 x 0.3
     - 16.7
     - 9.2
     - 0.017
   * - pfet_01v8
     - 2 x 0.5
     - 8.82
     - 8.8
     - 0.08
   * - pfet_01v8
     - 2 x 2
     - 4.36
     - 8.7
     - 0.074
   * - pfet_01v8
     - 4 x 4
     - 1.78
     - 7.1
     - 0.042
   * - pfet_01v8
     - 6 x 4
     - 1.57
     - 7.7
     - 0.036
   * - pfet_01v8
     - 2 x 0.3
     - 10.9
     - 8.4
     - 0.0071
   * - pfet_01v8
     - 1.5 x 4
     - 3.41
     - 8.4
     - 0.066

.. list-table:: Fitted coefficients with their 95 % intervals, same run
   :header-rows: 1

   * - device
     - AVT (mV um)
     - Abeta (% um)
   * - nfet_01v8
     - 5.7 (4.2 to 7.2)
     - 0.15 (0.11 to 0.20)
   * - pfet_01v8
     - 8.1 (7.6 to 8.7)
     - 0.007 (-0.003 to 0.017)

The last two sizes of each device are those of the comparator's StrongARM (2 x 0.3 um) and of one
preamplifier finger as first drawn (1.5 x 4 um). The kit's mismatch follows 1/sqrt(W L) neither
at short lengths nor at narrow widths. sigma dVT x sqrt(W L) of the nfet falls from 16.5 mV um at 0.5 x 0.15 um to
4.6 mV um at 6 x 4 um, a 2 x 0.3 um pair gives 6.4 mV um where a 1 x 0.3 um pair gives 8.2, and a
1.5 x 4 um finger gives 5.6 mV um where the 6 x 4 um pair gives 4.6. A sizing equation therefore
does not take the fitted coefficient. ``measolve.devices.local_coefficient`` gives
sigma x sqrt(W L) of the measured pair nearest to a device in log W and log L, and refuses a
device that is more than a factor of 2 from every measured pair in W or in L. The sizing treats a
width that no pair covers as one it cannot predict, and passes over it.

Resistor pairs
--------------

res_xhigh_po_0p69 strips of 2 to 63.4 um, 200 pairs each on tt_mm with 0.3 V across, give the
sigma of dR/R of a pair. The fit gives 6.50 % um (6.25 to 6.75), so the comparator's 63.4 um loads
mismatch by 0.98 %. The kit models this mismatch on the resistor's body
(sw_mm_sky130_fd_pr__res_xhigh_po, 4.64 % um for one resistor, 6.56 % um for a pair), and
``measolve.devices.resistor_mismatch`` gives it from the fit.

Plots
-----

doc/devices/nfet_01v8.png and doc/devices/pfet_01v8.png show gm/ID against ID/W and ft against
gm/ID at L = 0.15, 0.5 and 4 um, |VDS| = 0.9 V, for tt, ss and ff (``measolve plots``, recorded in
commit 2f47acf, whose transistor tables the later runs gave again unchanged).

Cost
----

``measolve tables --jobs 6`` took 28.3 s of wall time and 122 CPU-s of user time on the
8-core machine in the run recorded in commit 87d52c5 (with the VSB sweeps, the resistor table and
the resistor pairs), and gave the transistor tables and pairs of the run before it again byte for
byte. The committed tables come from the ``--jobs 3`` run recorded in commit 08fc22c, which added
the MIM capacitor table and left every other figure as it was. Its run time is not recorded. CI
runs only the one-point sweeps and four-pair runs of the same code (tests/test_devices.py), a few
seconds each.
