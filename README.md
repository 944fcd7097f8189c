# measolve

measolve sizes clocked comparators and the digital LDO built around them, and holds that LDO on
sky130A: VIN 1.8 V, VOUT 1.6 V for loads of 1 mA to 10 mA, a StrongARM comparator, 64 pfet_01v8
units switched by a bidirectional shift register of kit flip-flops and muxes, and a VCO clock that
runs fast far from the target. The load range holds with VIN at 1.8 V. The 64 units are sized for
10 mA at 200 mV of dropout, and with VIN 5 % low they carry well under 10 mA at every corner. The
specification is signoff/dldo.limits.toml, a copy of the locked file that is never edited.

## Install

The project runs on Python 3.11. These tools must be on PATH: xschem, Magic, netgen, KLayout,
ngspice and `signoff`, the project's sign-off command. `$PDK_ROOT` must name the folder that holds
the sky130A kit, and the build stops before any tool runs when it does not. The Python packages are
pinned in pyproject.toml and installed from the clone:

```
pip install -e '.[test]'    # measolve with klayout, numpy, pandas, scipy and pytest
pip install -e '.[plot]'    # matplotlib, for the plots of the tables, loop study and VCO
```

CI installs the first set and runs `make test`.

## Commands

| command | what it does |
|---|---|
| `make size` | the main job: `measolve size` sizes the comparator, the pass unit, the VCO, the error path, the sample and hold and the bias from design/dldo.toml and the device tables, writes design/sizes.toml, says whether it changed, and prints the chosen sizes and each figure at tt, ss and ff beside its aim, margin and conditions (each figure's name ends in its unit, such as ns, mA or MHz) |
| `make test` | everything CI runs: netlists from xschem, layouts from the Magic generators, pytest, the layout check, `signoff run signoff/dldo.toml` (the short form, with array_code at tt only), the open list and `measolve proof` |
| `make signoff` | the sign-off: builds what exists from design/sizes.toml, runs the full form (`signoff run signoff/full.toml`: every row at every corner, array_code at ss and ff and the loop_fixed bench as well) and prints the open list |
| `make proof` | `measolve proof` on the last sign-off run: the predictions against the measured figures, with a bound on each line |
| `make spec` | copies the table and values of the last full sign-off run into spec/ |
| `make loop-study` | the loop study: the cycle model run through the load_step bench's sequence from EN over corners, start and step phases, SGN's figures and the design's choices, into doc/loop_study/ (outside CI, about 67 CPU-minutes, needs matplotlib; `JOBS=7` runs seven at once) |
| `measolve load-step-length` | the simulated time and clock periods of the load_step bench's two transients at tt, ss and ff, from the cycle model, for the CI budget (times in us, see below) |
| `make vco-plot` | the VCO's tuning curves, measured and predicted, from spec/values.csv into doc/vco/tuning.png (needs matplotlib) |
| `make loop-fixed` | the comparator and the array in a closed loop on a fixed 0.5 MHz clock at tt, ss and ff, with every decision and code move checked (signoff/full.toml, outside CI, about 6 CPU-minutes a corner), and its figures beside the cycle model's on the same timing (`measolve loop-fixed-compare`) |
| `make unit-curves` | one pass unit's current against VOUT on the schematic and the extracted netlist into tables/unit_curve.csv, which the loop model reads (outside CI) |
| `make array-corners` | array_code at ss and ff, which CI leaves out for its cost, held to the full form's array rows (signoff/full.toml, outside CI, 21 to 27 CPU-minutes a corner) |
| `make fine-step` | every bench at tt once more with its largest time step ten times smaller, and the rows' figures of both runs side by side (outside CI) |
| `make tables` | the device tables and Pelgrom coefficients in tables/ from ngspice, and their plots (outside CI, about 2 CPU-minutes; `JOBS=3` runs three ngspice runs at once) |

`measolve load-step-length` prints a line for each corner and clock (adaptive, or fixed at
0.5 MHz) of the load_step bench, run through the cycle model from EN with VOUT at 0 V and the load
range of design/dldo.toml, with the clock's first rising edge a whole period after EN. The times
are in microseconds, counted from EN except settle_us:

| column | meaning |
|---|---|
| near_us | VOUT first comes within 200 mV of VREF (the deck stops if this is later than 20 us) |
| quiet_us | the code has stopped moving one way for 8 periods |
| window_us | the low-load window of 8 periods starts, at the first rising edge after quiet_us and no earlier than 20 us |
| step_us | the load edge starts, at the end of that window |
| settle_us | the time from the start of the edge to the last time VOUT is outside VREF +- 20 mV |
| end_us | the high-load window has ended, 8 periods after 8 periods inside the band |
| periods | rising clock edges over the whole transient |

A line reading "stopped" means that the deck would stop: VOUT never came near VREF, the code never
stopped moving one way, or the run had not settled 200 us after its step.

`make signoff` prints signoff's check lines with their failures and notes, the figures line and
the verdict, and then the open list. It does not print the spec table, which is written to
build/signoff/dldo-full/spec/table.md. `make spec` copies it from there and fails until a full
sign-off run (`make signoff`) has written it.

The verdict (SIGNOFF PASS, OPEN or FAIL) is the last line that signoff prints. Only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item is on the open list, signoff/pending,
which CI prints in full. `make signoff` and `make test` print signoff/pending after the verdict,
and the verdict is then the line just above "signoff/pending:". `make test` ends with the proof
table and its own last line, `measolve proof: PASS` or `FAIL`.

Sizes flow one way. design/dldo.toml holds the inputs and the aims, `make size` rewrites
design/sizes.toml, and the xschem schematics and Magic generators read every size from it
(through build/sizes.tcl). Nothing downstream of design/sizes.toml is edited by hand, and a sign-off
run checks that a fresh `measolve size` gives the committed file.

## Run time

We measured `make test` in clean-clone `bash .ci/run` runs (CI=true, empty HOME). At commit
151ebf5 (array_code at tt only in CI), on 6 cores beside a second CI run, it took 65 min 20 s with
144.9 CPU-minutes on a machine that ran every bench about twice as slow as before, and a run
pinned to 2 cores was 78 minutes old when its faults check began, over the 60-minute limit (*CI budget*). At
commit 63595de (trtol=1 for every run), on 8 cores and not pinned, it took 35 min 51 s with 123.6
CPU-minutes of user time, over the 110 CPU-minutes that 60 minutes on 2 cores allow (*CI budget*).
At commit 5424d54 (the controller and its array bench), pinned to 2 cores with taskset, it took
32 min 48 s with 55.2 CPU-minutes of user time. At commit 87d52c5 it took 18 min 10 s with 32.4
CPU-minutes, and at commit 43dd469 6 min 56 s on 8 cores, with 29.0 CPU-minutes.

`signoff run` takes `-j N` to limit its cores, and `make test JOBS=2` passes it on. Its default
is the number of CPUs that the process may run on, so `taskset -c 0,1 make test` limits signoff to
two cores as well.

## Layout of the repository

| folder | contents |
|---|---|
| measolve/ | the sizing tool and the project's own checks |
| design/ | dldo.toml (the sizing inputs) and sizes.toml (generated by `make size`) |
| tables/ | device and resistor tables and Pelgrom coefficients (generated by `make tables`) |
| xschem/ | schematics and symbols, xschemrc |
| layout/ | Magic Tcl generators, one per cell |
| benches/ | ngspice decks that signoff runs |
| signoff/ | dldo.toml, the locked limits and the open list |
| spec/ | table and values of the last full sign-off run (generated) |
| doc/ | design notes, the design review table and the CI budget |
| tests/ | pytest; tests/cases/ for the inputs that the tests read, tests/faults/ for planted faults |
