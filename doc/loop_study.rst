Loop study
==========

We use the cycle model of the regulator (measolve/loop.py) to fix the unit size, fmin, the error
amplifier's gain G, the sample-and-hold's behaviour and SGN's bounds before the error amplifier
is drawn. The model runs the load_step bench's own sequence from EN at tt, ss and ff, adaptive
and on the fixed 0.5 MHz clock, with the abs stage steered by SGN.

Model
-----

- VOUT integrates the units' current less the load's into 1 nF on a 1 ns step. The load is
  I = Iset min(1, V / 0.3 V).
- One unit's current against VOUT comes from tables/unit_curve.csv (*Sizing*, Unit curve). The
  study takes the extracted unit, because the regulator's rows are held on extracted netlists.
  A comparison with a transistor-level run takes the unit of that run's netlist.
- The comparator decides at each rising edge on VOUT as it was 5.27 to 5.45 ns earlier (the
  extracted comparator's ramp case), and DEC changes 1.3 to 1.8 ns later. Each falling edge moves
  the code by one unit and saturates at 0 and 64.
- The abs stage passes SGN's sign times VOUT - VREF. SGN says "above" once VOUT - VREF passes its
  offset plus half its hysteresis and "below" once it falls under its offset less half its
  hysteresis, and its output follows after its delay. The held DEC can steer the abs stage
  instead, as a study case.
- VCTRL = VB + G (P - N), clamped to 0.3 V (the op-amp's lowest output, below VB at every
  corner) and 1.4 V. The error amplifier can follow P - N through a time constant. The S/H
  tracks VCTRL through its drawn switch while CLK is low and holds while CLK is high. The
  switch's time constant is the transmission gate's on-resistance at the tables' least VDS,
  with each body at its rail, times the 12 um cap_mim_m3_1 (295 fF). It is 2 to 10 ns over most
  of the range, but both devices are weak near 1.1 V, where it reaches 275 ns at tt and 406 ns
  at ss.
- The clock's phase advances at f(VCTRL) from the VCO's equation with the layout's wiring. Until
  the start-up time has passed after EN, VCTRL sits at the bottom of its range. The bias
  restarts in 0.2 us (bias_restart), and the error amplifier has no bench yet, so the study
  takes 1 us.

The bench's sequence
~~~~~~~~~~~~~~~~~~~~

A run starts at EN with every unit off, VOUT at 0 V and the clock at a start phase between 0 and
1 of its period. The 1 mA window (8 periods) starts at the first rising edge once the code has
not moved one way for 8 periods and no earlier than 20 us after EN. A run in which VOUT has not
once come within 200 mV of VREF by then gives no figures, as the deck stops. The load then steps
to 10 mA in 1 us. t_settle runs from the start of the edge to the last time outside
VREF +- 20 mV, the undershoot is the window's mean less the lowest VOUT after the step, and the
10 mA window is the 8 periods after 8 periods inside the band. A run that has not settled 200 us
after its step gives none. ``measolve load-step-length`` runs the same sequence, and the proof's
loop line is to run it once the load_step bench exists.

The run from EN is carried to the end of the first window once, and each step is carried on from
a copy of it. The 1 mA limit cycle is measured on 40 us of the low load after the window. The gaps between
moves of the code up from its least value repeat with a period of some number of gaps, and the
cycle is the longest run of that many gaps, or the whole span when no period repeats. The run of
commit 6c3bce4 took the longest single gap, which is short where the code reaches its least
value twice a cycle (design review case R3).

Tests
~~~~~

tests/test_loop.py holds the model to closed forms: one unit a period on a fixed clock, the rise
of one surplus unit over a period, the cycle of a unit whose current does not fall with VOUT,
saturation, the input lag, the first edge (1 - phase) periods after EN, a settling no faster
than one unit a period, the window at the first rising edge 20 us after EN or after a late quiet
code, a one-unit cycle of two periods, and a deck stop when VOUT never nears VREF. For SGN, a
wrong zone keeps the clock at its floor, a delay shifts the first fast edge by exactly that
delay, the hysteresis trips at half its width from the offset, and 10 mV of hysteresis stops the
39 changes of SGN that a 6 mV cycle around VREF gives without it. The drawn switch tracks with
its time constant (63 % after one), and the clock sits at its floor through the start-up.

Study
-----

The base case is the committed design with an ideal SGN (no delay, offset or hysteresis), the
drawn switch holding while CLK is high, and 1 us of start-up. Every other case changes one thing,
at every corner. Each case runs 8 start phases over one clock period, and for each start 8 steps
spread over the 1 mA cycle measured after that start's window (delays of k/8 of the cycle). The
design's own cases put SGN at its sized wrong zone (19.17 mV, 3 sigma of the 1 x 1 um pair's
offset in either sign plus half of 2 mV of hysteresis) and its 100 ns delay bound.

doc/loop_study/runs.csv holds every run (6144 runs, 768 jobs), from ``make loop-study JOBS=7`` at
commit 6c3bce4, which took 67 CPU-minutes (10 minutes on 7 workers, beside one other process).
The tables give the worst over every start and step phase.

.. image:: loop_study/settling.png

The left and middle plots give the worst settling against SGN's offset and delay, with the 15 us
row and half of it. The right plot is the base case's worst run at ss from EN through the step.

.. list-table:: Committed design, SGN at its bounds, S/H holding through its drawn switch, eight step phases (commit 6c3bce4)
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
     - ff
   * - t_settle (us), SGN at its bounds, worst of either sign
     - at most 15
     - 5.60
     - 5.57
     - 2.57
   * - t_settle (us), ideal SGN
     -
     - 2.88
     - 3.23
     - 2.55
   * - t_settle (us), fixed 0.5 MHz, least
     -
     - 71.5
     - 79.5
     - 64.0
   * - speedup, least fixed over worst adaptive, SGN at its bounds
     - at least 5
     - 12.8
     - 14.3
     - 25.0
   * - 1 mA cycle (us), ideal SGN / fixed clock
     -
     - 1.08 / 4.0
     - 1.14 / 4.0
     - 1.02 / 8.0
   * - undershoot (mV), SGN at its bounds
     - at most 250 (stretch)
     - 1470
     - 1519
     - 771
   * - ripple at 1 mA (mV), SGN at its bounds
     - at most 30 (stretch)
     - 167
     - 117
     - 131
   * - dc error at 1 mA (mV), SGN at its bounds
     - at most 15 (stretch)
     - 29.7
     - 9.4
     - 2.8
   * - ripple at 10 mA (mV)
     - at most 30 (stretch)
     - 5.2
     - 4.9
     - 5.8
   * - dc error at 10 mA (mV)
     - at most 15 (stretch)
     - 1.4
     - 1.7
     - 2.5

On the eight step phases of this run the worst settling is 5.60 us at tt, 5.57 us at ss and
2.57 us at ff, with SGN's wrong zone at 19.17 mV in either sign, 100 ns of delay and 2 mV of
hysteresis. A review then stepped the load every 2 to 4 ns over one cycle and found worst cases
a few nanoseconds wide that the eight phases miss (design review case R1): a rising edge about
93 ns into the load's edge still sees VOUT above VREF and drops a unit, and the held VCTRL then
waits a slow period. Those steps gave 5.71 us at tt and 6.05 us at ss with SGN at its bounds,
and 4.26, 3.82 and 3.60 us at tt, ss and ff with an ideal SGN. The worst modelled settling is
therefore 6.05 us at ss, which leaves 60 % of the 15 us row, more than the proof's 25 % bound on
the loop line, and lies within the 7.5 us that SGN's bounds were chosen for. The least
fixed-clock settling (64.0 to 79.5 us) over 6.05 us gives a speedup of 10.6 or more at every
corner, against a row of 5.

Since commit 52dd796 the study steps the cases that the rows read again every 4 ns over one
cycle from their slowest start phase (at most 400 steps a cycle). That run has not been made:
the first attempt, before the cap, stepped a cycle with no repeating period 10,000 times and
was stopped. The tables here are from the eight-phase run of commit 6c3bce4, and the figures of
the dense steps above are the review's.

SGN
~~~

.. list-table:: Worst t_settle (us), one of SGN's figures changed from the ideal SGN
   :header-rows: 1

   * - SGN
     - tt
     - ss
     - ff
   * - offset -40 / -30 / -20 / -10 mV
     - 16.3 / 7.6 / 2.9 / 2.9
     - 14.2 / 8.7 / 5.0 / 3.2
     - 11.4 / 6.0 / 2.8 / 2.8
   * - offset +10 / +20 / +30 / +40 mV
     - 5.5 / 2.9 / 5.5 / 5.5
     - 3.4 / 3.3 / 3.3 / 5.6
     - 2.6 / 4.2 / 4.8 / 4.8
   * - delay 100 / 200 / 300 ns
     - 5.5 / 5.7 / 3.1
     - 3.3 / 3.4 / 6.0
     - 2.5 / 2.7 / 5.3
   * - hysteresis 2 / 5 / 10 mV
     - 2.9 / 2.9 / 2.9
     - 3.2 / 3.2 / 3.2
     - 2.6 / 2.6 / 2.5

A negative offset is the hazard of the architecture. SGN still says "above" after VOUT has
fallen below VREF, so the end of each recovery runs at the floor clock. The largest wrong zone
that keeps the worst settling within 7.5 us, half the row, at every corner is 20 mV (30 mV gives
7.6 us at tt and 8.7 us at ss). A positive offset costs less, because it only delays the turn
of the abs stage on the way up.

Settling alone allows the whole 300 ns of delay that the study swept. The 1 mA cycle does not.
At ff it grows from 78 mV at 100 ns to 189 mV at 200 ns and 342 mV at 300 ns, where the mean
sits 186 mV below VREF, because the stale SGN after each crossing drops the clock to its floor as
DEC did. We therefore take the largest delay as 100 ns.

Hysteresis of 2 to 10 mV changes no figure, and SGN changed twice in each 1 mA window, so it did
not chatter. We keep 2 mV.

These bounds go to ``measolve size`` as [error_amp] sgn_wrong_zone_mv = 20 and sgn_delay_ns = 100
in design/dldo.toml. The sizing takes the least square nfet pair whose 3 sigma plus half the
hysteresis lies within the zone, a 1 x 1 um pair with 6.06 mV of sigma (*Sizing*, Sign
comparator). span_mismatch is to hold the zone over mismatch samples of the clock path, and the
error amplifier's bench the delay.

Steering by DEC
~~~~~~~~~~~~~~~

With the held DEC steering the abs stage, the worst settling is 6.3, 11.5 and 10.4 us at tt, ss
and ff, and the 1 mA cycle from EN reaches 417, 120 and 1210 mV peak to peak with a mean 251, 35
and 1050 mV off VREF. At ff the stale DEC drops VCTRL to the bottom after each crossing and the
loop spends a floor period far below VREF. The study no longer starts at code 4 with VOUT at
VREF, as the first version did (49.7 to 351 mV), but from EN as the bench does.

Choices
-------

.. list-table:: Worst over every start and step phase, ideal SGN
   :header-rows: 1

   * - choice
     - values (chosen in bold)
     - worst t_settle (us), tt / ss / ff
     - 1 mA ripple (mV), tt / ss / ff
   * - S/H
     - **hold, drawn switch**
     - **2.88 / 3.23 / 2.55**
     - **142 / 107 / 130**
   * - S/H
     - hold, ideal switch
     - 3.83 / 3.92 / 2.66
     - 93 / 67 / 76
   * - S/H
     - track above 20 / 30 / 40 mV
     - 2.94 / 3.19 / 2.51, 2.85 / 3.17 / 2.49, 2.84 / 3.14 / 2.48
     - 142 / 66 / 75, 137 / 98 / 75, 135 / 94 / 77
   * - G
     - x 0.5 (8.3), **x 1 (16.6)**, x 1.5 (24.9)
     - 5.21 / 6.86 / 6.04, **2.88 / 3.23 / 2.55**, 2.73 / 3.02 / 2.38
     - 48 / 50 / 98, **142 / 107 / 130**, 124 / 83 / 102
   * - floor leg
     - x 0.6, **x 1**, x 1.6
     - 2.90 / 3.26 / 2.69, **2.88 / 3.23 / 2.55**, 2.87 / 3.20 / 2.56
     - 143 / 107 / 131, **142 / 107 / 130**, 141 / 106 / 76
   * - unit width
     - x 0.8, **x 1 (4.65 um)**, x 1.25
     - 3.58 / 4.12 / 3.12, **2.88 / 3.23 / 2.55**, 2.39 / 2.66 / 2.13
     - 38 / 60 / 67, **142 / 107 / 130**, 53 / 79 / 168
   * - error amplifier time constant
     - **0**, 0.2 us, 1 us
     - **2.88 / 3.23 / 2.55**, 2.80 / 3.14 / 2.43, 2.74 / 3.22 / 2.47
     - **142 / 107 / 130**, 131 / 118 / 132, 131 / 65 / 111
   * - start-up
     - **1 us**, 3 us
     - **2.88 / 3.23 / 2.55**, 2.88 / 3.23 / 2.55
     - **142 / 107 / 130**, 142 / 107 / 130

- **S/H.** Holding while CLK is high is kept. Tracking above a threshold settles within 0.06 us
  of holding at every corner and threshold. Both rest on the switch model of design review case
  R2. It lowers the undershoot by 120 to 370 mV, which
  stays far above the 250 mV stretch row, and an S/H that tracks at large errors switches at
  idle through most of the 1 mA cycle (design review case L4).
- **G.** The least gain for 3 MHz at 20 mV at ss is kept. 1.5 times that settles 0.2 us faster
  with a smaller 1 mA cycle, but it raises the clock near zero error, which costs quiescent
  current and adaptive-run simulation time at 1 mA, and the binding rows hold with margin
  without it. Half the gain takes 6.9 us at ss.
- **fmin.** The leg is kept at the VCO's sizing. Neither 0.6 nor 1.6 times its current moves the
  settling by more than 0.14 us, since the abs stage no longer parks the clock at its floor.
- **Unit width.** Kept at 4.65 um, set by the quarter of the array held in reserve at ss. A unit
  0.8 times as wide gives the least 1 mA cycle of the study (67 mV) but leaves too little
  reserve, and a wider one grows the ff cycle to 168 mV.
- **Error amplifier and start-up.** A time constant up to 1 us and a start-up of 3 us change the
  settling by less than 0.15 us.

The chosen values are in design/dldo.toml ([error_amp], [sample_hold], [pass_unit]) and reach
design/sizes.toml through ``make size``.

Transistor-level check
----------------------

The loop_fixed bench runs the extracted comparator and the schematic array on a fixed 0.5 MHz
clock from EN at 1 mA, with the step to 10 mA at 30 us and the end at 70 us. ``measolve
loop-fixed-compare`` runs the model through the same timing with the schematic unit and gives
the figures side by side. The bench ran with ``signoff sim signoff/full.toml loop_fixed --corner
tt,ss,ff -j 3`` on the tree of commit f1f9ec6 (the comparator and array have not changed since),
and the comparison at commit 6c3bce4.

.. list-table:: loop_fixed against the model (bench / model)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - 1 mA ripple, 10 us before the step (mV)
     - 50.5 / 50.5
     - 56.8 / 56.8
     - 45.0 / 45.0
   * - mean error at 1 mA (mV)
     - -0.0 / -1.7
     - -20.6 / -22.3
     - 18.2 / 17.1
   * - codes in the 1 mA window
     - 4, 5 / 4, 5
     - 4, 5 / 4, 5
     - 4, 5 / 4, 5
   * - undershoot (mV)
     - 1501 / 1499
     - 1494 / 1492
     - 1505 / 1504
   * - ripple over the last 16 us (mV)
     - 413 / 413
     - 735 / 735
     - 296 / 297
   * - code at 70 us
     - 24 / 24
     - 24 / 24
     - 24 / 24

The ff cycle of two units (126 mV) that the earlier comparison found came from the unit. Four
units of the model's tables (0.2509 mA each at 1.6 V) carry 1.004 mA, so code 4 settles within a
millivolt of VREF and its decisions go either way, taking the code to 3, 4 and 5. The schematic's
unit carries 0.2427 mA, so four units cannot hold 1 mA and the cycle stays between 4 and 5. With
the schematic unit the model gives the bench's one-unit cycle to 0.1 mV. The extracted unit
(0.2508 mA) gives two units again (121 mV), so a fixed-clock loop on the extracted array is
expected to show it too.

The comparison covers the fixed clock only. The adaptive loop with the VCO and a drawn error
path waits for clockgen and dldo.

Time step
~~~~~~~~~

The base case at every corner, for 2 start phases and 4 step phases each, gave the same worst
settling at 0.5 ns as at 1 ns within 0.02 us, and the same 1 mA ripple within 0.2 mV. With SGN
at its bounds the 1 mA cycle has more than one form, and the time step chooses among them: at
ss the cycle was 146 mV at 1 ns and 105 mV at 0.5 ns from start phase 0, and the worst settling
of those 8 runs moved from 3.5 to 5.4 us. Both lie within the full sweep's worst and within half
the row, so the choices stand, but a single run's 1 mA figures with an SGN offset are not to be
read closer than that. These checks ran with the 300 ns delay of the first sweep.

Stretch rows out of reach
-------------------------

.. list-table:: Best of the study, the worst corner of each case
   :header-rows: 1

   * - row
     - limit
     - best case
     - figure
   * - undershoot
     - 250 mV
     - S/H tracking above 20 mV
     - 892 mV
   * - ripple at 1 mA
     - 30 mV
     - unit width x 0.8
     - 67 mV
   * - dc error at 1 mA
     - 15 mV
     - unit width x 0.8
     - 0.4 mV
   * - ripple and dc error at 10 mA
     - 30 and 15 mV
     - every case
     - 4.6 to 5.8 mV, 0.9 to 2.5 mV

- **Undershoot.** 271 mV in the base case's best run, and 892 to 1550 mV at the worst corner and
  phase of each case. At 1 mA about five units are on, and the load passes their current a third of the
  way into the 1 us edge, long before the first new unit. The split coarse/fine array of the
  next release is the way to it.
- **Ripple at 1 mA.** 67 mV at best. One unit moves VOUT by 45 to 57 mV at 1 mA (the fixed-clock
  cycles above), so a cycle of one unit is already past the row.
- **dc error at 1 mA.** Met by the base case at ss and ff (0.7 and 1.6 mV) and missed at tt
  (18.3 mV), and 29.7 mV with SGN at its bounds. The narrower unit meets it at every corner but
  is not taken, as above.

Each of these stays printed as unmet when the load_step bench runs, and needs three recorded
attempts before it can stand at a release.

Risks for the load_step bench
-----------------------------

- With SGN at its bounds the 1 mA cycle depends on the start phase and on the time step, so the
  bench's 1 mA figures will scatter about the model's.
- The S/H's switch is taken as its on-resistance at 0.1 V of VDS and the held level, a time
  constant of 275 to 406 ns near 1.1 V, where the full swing across each device gives 9 to
  63 ns (design review case R2). The drawn switch's gain over an ideal one in the S/H choice is
  therefore an artefact of the model, and the ideal switch's case (3.83, 3.92 and 2.66 us on the
  eight phases) bounds the settling from the other side. The sample_hold bench has no tracking
  row yet (pending).
- The error amplifier and SGN are not drawn, so their delay, offset and start-up are bounds
  here, not figures.
