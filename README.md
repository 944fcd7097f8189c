# measolve

measolve sizes clocked comparators and the digital LDO built around them, and holds that LDO on
sky130A: VIN 1.8 V, VOUT 1.6 V for loads of 1 mA to 10 mA, a StrongARM comparator, 64 pfet_01v8
units switched by a bidirectional shift register of kit flip-flops and muxes, and a VCO clock that
runs fast far from the target. The specification is signoff/dldo.limits.toml, a copy of the locked
file that is never edited.

## Commands

| command | what it does |
|---|---|
| `make test` | everything CI runs: netlists from xschem, layouts from the Magic generators, pytest, the layout check, `signoff run signoff/dldo.toml`, and the open list |
| `make signoff` | the main job until the sizing tool lands: builds what exists, signs it off and prints the open list |
| `make spec` | copies the table and values of the last full sign-off run into spec/ |
| `make tables` | the device tables and Pelgrom coefficients in tables/ from ngspice, and their plots (outside CI, about 1.3 CPU-minutes; `JOBS=6` runs six ngspice runs at once) |

`make signoff` prints signoff's check lines with their failures and notes, the figures line and
the verdict, and then the open list. It does not print the spec table, which is written to
build/signoff/dldo/spec/table.md. `make spec` copies it from there and fails until a full
sign-off run (`make signoff`) has written it.

The verdict (SIGNOFF PASS, OPEN or FAIL) is the last line that signoff prints. `make signoff` and
`make test` print signoff/pending after it, and the verdict is then the line just above
"signoff/pending:".

## Run time

We measured `make test` in clean-clone `bash .ci/run` runs (CI=true, empty HOME), runs of
2026-12-23. At commit c90f580 it took 5 min 20 s on 8 cores, with 27.4 CPU-minutes of user time.
At commit 9d3d7da, pinned to 2 cores with taskset, it took 14 min 47 s and 28.2 CPU-minutes.

`signoff run` takes `-j N` to limit its cores, and `make test JOBS=2` passes it on. Its default
is the number of CPUs that the process may run on, so `taskset -c 0,1 make test` limits signoff to
two cores as well.

## Tools

The project needs these on PATH, with the sky130A kit under `$PDK_ROOT`: xschem, Magic, netgen,
KLayout, ngspice and `signoff`. The build stops before any tool runs when `$PDK_ROOT` does not
hold sky130A. `signoff` is the project's sign-off command. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the open list, signoff/pending,
which CI prints in full.

Python 3.11 with klayout, numpy, pandas, scipy and pytest, pinned in pyproject.toml
(`pip install -e '.[test]'`), and matplotlib for the plots (`pip install -e '.[plot]'`).

## Layout of the repository

| folder | contents |
|---|---|
| measolve/ | the sizing tool and the project's own checks |
| xschem/ | schematics and symbols, xschemrc |
| layout/ | Magic Tcl generators, one per cell |
| benches/ | ngspice decks that signoff runs |
| signoff/ | dldo.toml, the locked limits and the open list |
| spec/ | table and values of the last full sign-off run (generated) |
| doc/ | design notes, the design review table and the CI budget |
| tests/ | pytest; tests/cases/ for our inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for planted faults |
