import contextlib
import csv
import dataclasses
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measolve import devices, loop, pass_unit, sample_hold, size

# the error amplifier's output reaches down to 0.3 V, below VB at every corner
CONTROL_LOW_V = 0.3
FIXED_HZ = 0.5e6

# the extracted comparator's input lag (ramp case) and slower decision at 2 mV, from the full
# sign-off run of 2026-12-23 (ns)
LAG_NS = {"tt": 5.27, "ss": 5.45, "ff": 5.27}
DECIDE_NS = {"tt": 1.50, "ss": 1.82, "ff": 1.31}

# the bias restarts from EN in 0.2 us (bias_restart); the error amplifier has no bench yet, so
# the clock is taken to sit at its floor for 1 us after EN
STARTUP_S = 1e-6

# the regulator's rows are held on extracted netlists, so the study takes the extracted unit
UNIT_NETLIST = "layout"

START_PHASES = 8                # over one clock period from EN
STEP_PHASES = 8                 # over one measured 1 mA cycle after the first window

FIGURES = ["t_settle_us", "undershoot_mv", "ripple_1ma_mv", "dc_error_1ma_mv", "ripple_10ma_mv",
           "dc_error_10ma_mv"]
COLUMNS = ["case", "value", "corner", "start_phase", "delay_us", "cycle_us", *FIGURES,
           "sign_changes_1ma", "periods"]


# PARTS

def parts(sizes_path=size.SIZES, inputs_path=size.INPUTS, corners=devices.CORNERS,
          unit_netlist=UNIT_NETLIST):
    """The committed design as the loop model sees it: curves and error path at each corner, the
    S/H's switch, SGN's bounds, and the least and greatest load (A) of the inputs."""
    inputs = size.read_inputs(inputs_path)
    _, unit, _ = size.read_sizes(sizes_path)
    vco_sizes, (bottom, top) = size.read_vco(sizes_path)
    table = size._sizes_table(sizes_path)
    with size.in_file(sizes_path):
        switch = {key: size._get(table, f"sample_hold.{key}") for key in
                  ("switch_n_width_um", "switch_p_width_um", "switch_length_um", "cap_side_um")}
        sgn = {key: size._get(table, f"sgn.{key}") for key in
               ("wrong_zone_mv", "hysteresis_mv", "delay_aim_ns")}
    with size.in_file(inputs.path):
        error = size.size_error_amp(inputs, vco_sizes)
        size.check_least_load(inputs, unit)
    curves = {}
    for corner in corners:
        volts, amps = pass_unit.read_curve(unit_netlist, corner)
        curves[corner] = (loop.Curve(volts, amps),
                          loop.vco_curve(vco_sizes, corner, CONTROL_LOW_V, top),
                          track_curve(switch, corner, CONTROL_LOW_V, top))
    return {"inputs": inputs, "unit": unit, "vco": vco_sizes, "range": (bottom, top),
            "error": error, "loads": size.load_range(inputs), "switch": switch, "sgn": sgn,
            "unit_netlist": unit_netlist, "curves": curves}


def track_curve(switch, corner, low_v, high_v, points=45):
    """The S/H's tracking time constant (s) against VCTRL, from its drawn switch and capacitor."""
    capacitance = devices.mim_capacitance(corner, switch["cap_side_um"], switch["cap_side_um"])
    volts = np.linspace(low_v, high_v, points)
    return loop.Curve(volts, [capacitance * sample_hold.switch_on_ohm(
        corner, switch["switch_n_width_um"], switch["switch_p_width_um"],
        switch["switch_length_um"], volt) for volt in volts])


def regulator(design, corner, unit_scale=1.0, gain=None, hold=True, track_above_v=None,
              amplifier_s=0.0, fixed_hz=None, sign=None, drawn_switch=True, floor_scale=1.0,
              startup_s=STARTUP_S):
    """The regulator at one corner. sign is SGN (loop.Sign()); "dec" steers the abs stage by
    the held DEC instead."""
    unit, vco_curve, track = design["curves"][corner]
    _, top = design["range"]
    if floor_scale != 1.0:
        # the ring runs on the sum of the leg's current and the V-to-I's, so a leg that moves
        # fmin by a factor adds the same frequency at every control
        floor = vco_curve(design["range"][0])
        vco_curve = loop.Curve(vco_curve.x, vco_curve.y + floor * (floor_scale - 1))
    return loop.Regulator(
        unit=loop.Curve(unit.x, unit.y * unit_scale), vco=vco_curve,
        vb_v=design["error"]["vb_v"][corner], gain=design["error"]["gain"] if gain is None else gain,
        control_low_v=CONTROL_LOW_V, control_high_v=top, amplifier_s=amplifier_s,
        vref_v=size._get(design["inputs"], "vref_v"),
        units=int(size._get(design["inputs"], "units")), lag_s=LAG_NS[corner] * 1e-9,
        decide_s=DECIDE_NS[corner] * 1e-9, hold=hold, fixed_hz=fixed_hz,
        track_above_v=float("inf") if track_above_v is None else track_above_v,
        sign=None if sign == "dec" else (loop.Sign() if sign is None else sign),
        track_s=track if drawn_switch else None, startup_s=startup_s)


# ONE JOB
# A start phase of one case: the run from EN to the end of the first window, the 1 mA cycle
# measured after it, and a step at each of STEP_PHASES delays spread over that cycle.

def _job(job):
    name, value, corner, phase, regulator_, (low, high), *chosen = job
    begun = loop.start(regulator_, low, high, phase)
    if begun is None:
        return [(name, value, corner, phase, None, None, None)]
    cycle = loop.cycle_length(begun)
    changes = sum(1 for moment in begun.run.sign_s if begun.window_s <= moment < begun.end_s)
    rows = []
    span = cycle if cycle is not None else loop.SETTLE_LIMIT_S / 10
    delays = chosen[0] if chosen else [span * index / STEP_PHASES for index in range(STEP_PHASES)]
    for delay in delays:
        stepped = loop.step(begun, delay)
        figures = None if stepped is None else {
            **stepped, "ripple_1ma_mv": begun.ripple_1ma_mv, "dc_error_1ma_mv": begun.dc_error_1ma_mv,
            "sign_changes_1ma": changes}
        rows.append((name, value, corner, phase, delay, cycle, figures))
    return rows


# STUDY
# The base case is the committed design with an ideal SGN (no delay, offset or hysteresis),
# the drawn S/H switch holding while CLK is high, and the clock at its floor for the start-up
# time. Every other case changes one thing, at every corner, over every start phase and step
# phase. The design's own cases put SGN at its bounds, with the offset in either sign.

def cases(design):
    jobs = []
    sgn = design["sgn"]
    hysteresis = sgn["hysteresis_mv"] * 1e-3
    bound = sgn["wrong_zone_mv"] * 1e-3 - hysteresis / 2
    delay = sgn["delay_aim_ns"] * 1e-9

    def add(name, value, corner, regulator_):
        jobs.extend((name, value, corner, index / START_PHASES, regulator_, design["loads"])
                    for index in range(START_PHASES))

    for corner in design["curves"]:
        add("base", "adaptive", corner, regulator(design, corner))
        add("base", "fixed", corner, regulator(design, corner, fixed_hz=FIXED_HZ))
        add("steering", "dec", corner, regulator(design, corner, sign="dec"))
        for sign_ in (1, -1):
            add("design sgn", f"zone {sign_ * sgn['wrong_zone_mv']:+g} mV", corner,
                regulator(design, corner, sign=loop.Sign(delay, sign_ * bound, hysteresis)))
        for value in (100, 200, 300):
            add("sgn delay", f"{value} ns", corner,
                regulator(design, corner, sign=loop.Sign(delay_s=value * 1e-9)))
        for value in (-40, -30, -20, -10, 10, 20, 30, 40):
            add("sgn offset", f"{value:+d} mV", corner,
                regulator(design, corner, sign=loop.Sign(offset_v=value * 1e-3)))
        for value in (2, 5, 10):
            add("sgn hysteresis", f"{value} mV", corner,
                regulator(design, corner, sign=loop.Sign(hysteresis_v=value * 1e-3)))
        add("s/h", "hold, ideal switch", corner, regulator(design, corner, drawn_switch=False))
        for value in (20, 30, 40):
            add("s/h", f"track above {value} mV", corner,
                regulator(design, corner, track_above_v=value * 1e-3))
        gain = design["error"]["gain"]
        for value in (0.5, 1.5):
            add("gain", f"x {value:g} ({value * gain:.1f})", corner, regulator(design, corner, gain=value * gain))
        for value in (0.6, 1.6):
            add("floor leg", f"x {value:g}", corner, regulator(design, corner, floor_scale=value))
        for value in (0.8, 1.25):
            add("unit width", f"x {value:g}", corner, regulator(design, corner, unit_scale=value))
        for value in (0.2, 1.0):
            add("amplifier", f"{value:g} us", corner, regulator(design, corner, amplifier_s=value * 1e-6))
        add("start-up", "3 us", corner, regulator(design, corner, startup_s=3e-6))
    return jobs


# DENSE STEPS
# The worst step can sit in a window a few nanoseconds wide, where a rising edge early in the
# load's edge still sees VOUT above VREF and drops a unit. The cases that the rows read (the base
# and the design's SGN) are therefore stepped again every DENSE_STEP_S over one cycle, from the
# start phase whose steps settled slowest.

DENSE_STEP_S = 4e-9
DENSE_STEPS = 400               # at most, so a cycle with no repeating period stays affordable
DENSE_CHUNK = 50


def dense(work, results):
    regulators = {(name, value, corner): (regulator_, loads) for name, value, corner, _, regulator_, loads in work}
    worst = {}
    for name, value, corner, phase, delay, cycle, figures in results:
        if not ((name, value) == ("base", "adaptive") or name == "design sgn") or figures is None \
                or cycle is None:
            continue
        key = (name, value, corner)
        if key not in worst or figures["t_settle_us"] > worst[key][0]:
            worst[key] = (figures["t_settle_us"], phase, cycle)
    jobs = []
    for (name, value, corner), (_, phase, cycle) in worst.items():
        delays = list(np.arange(0.0, cycle, max(DENSE_STEP_S, cycle / DENSE_STEPS)))
        regulator_, loads = regulators[name, value, corner]
        for index in range(0, len(delays), DENSE_CHUNK):
            jobs.append((f"dense {name}", value, corner, phase, regulator_, loads,
                         delays[index:index + DENSE_CHUNK]))
    return jobs


def run(out="doc/loop_study", jobs=4, sizes_path=size.SIZES, inputs_path=size.INPUTS):
    design = parts(sizes_path, inputs_path)
    work = cases(design)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = [row for rows in pool.map(_job, work, chunksize=1) for row in rows]
        results += [row for rows in pool.map(_job, dense(work, results), chunksize=1) for row in rows]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "runs.csv"
    low, high = (f"{1e3 * load:g} mA" for load in design["loads"])
    with _replacing(path) as temporary, temporary.open("w", newline="") as stream:
        stream.write("# Generated by measolve loop-study from design/sizes.toml, design/dldo.toml and the "
                     f"{design['unit_netlist']} unit curve; the load_step bench's sequence from EN at "
                     f"{low}, the step to {high} delay_us after the first window, one row a run, "
                     "empty where the run gave no figures\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for name, value, corner, phase, delay, cycle, figures in results:
            writer.writerow(
                [name, value, corner, f"{phase:.3f}", "" if delay is None else f"{delay * 1e6:.3f}",
                 "" if cycle is None else f"{cycle * 1e6:.3f}"]
                + ["" if figures is None else f"{figures[key]:.4g}" for key in COLUMNS[6:]])
    return design, results, path


@contextlib.contextmanager
def _replacing(path):
    """A temporary file beside path, renamed over it only when the block ends without an error."""
    path = Path(path)
    handle, name = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    os.close(handle)
    temporary = Path(name)
    try:
        yield temporary
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


# SUMMARY
# Each case's worst figures over every start and step phase. A run without figures makes the
# case's figures none. The speedup is the least fixed-clock settling over the worst adaptive one.

def summary(results):
    table = {}
    for name, value, corner, phase, delay, cycle, figures in results:
        table.setdefault((name, value, corner), []).append((phase, delay, cycle, figures))
    rows = []
    for (name, value, corner), runs in table.items():
        row = {"case": name, "value": value, "corner": corner, "runs": len(runs)}
        cycles = [cycle for _, _, cycle, _ in runs if cycle is not None]
        row["cycle_us"] = (1e6 * min(cycles), 1e6 * max(cycles)) if cycles else None
        complete = all(figures is not None for *_, figures in runs)
        for key in FIGURES + ["sign_changes_1ma"]:
            row[key] = max(figures[key] for *_, figures in runs) if complete else None
        row["least_settle_us"] = min(figures["t_settle_us"] for *_, figures in runs) if complete else None
        if complete:
            phase, delay, _, _ = max(runs, key=lambda item: item[3]["t_settle_us"])
            row["worst_at"] = (phase, 1e6 * delay)
        else:
            row["worst_at"] = None
        rows.append(row)
    fixed = {row["corner"]: row["least_settle_us"] for row in rows
             if row["case"] == "base" and row["value"] == "fixed"}
    for row in rows:
        if (row["case"], row["value"]) in (("base", "adaptive"), ("dense base", "adaptive")) \
                or row["case"] in ("design sgn", "dense design sgn"):
            least = fixed.get(row["corner"])
            row["speedup_least"] = None if least is None or row["t_settle_us"] is None \
                else least / row["t_settle_us"]
    return rows


# PLOTS

def plots(design, results, out="doc/loop_study"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    figure, (left, middle, right) = pyplot.subplots(1, 3, figsize=(12, 3.4), dpi=80)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    rows = summary(results)
    for corner, colour in colours.items():
        base = [(0.0, row["t_settle_us"]) for row in rows if (row["case"], row["value"], row["corner"])
                == ("base", "adaptive", corner) and row["t_settle_us"] is not None]
        for case, axes in (("sgn offset", left), ("sgn delay", middle)):
            points = [(float(row["value"].split()[0]), row["t_settle_us"]) for row in rows
                      if row["case"] == case and row["corner"] == corner and row["t_settle_us"] is not None]
            if points:
                axes.plot(*zip(*sorted(points + base)), "o-", color=colour, label=corner)
    for axes, label in ((left, "SGN offset (mV), no hysteresis"), (middle, "SGN delay (ns)")):
        axes.axhline(15, color="k", linewidth=0.8)
        axes.axhline(7.5, color="k", linewidth=0.8, linestyle=":")
        axes.set_xlabel(label)
        axes.set_ylabel("worst t_settle (us)")
        axes.legend(fontsize=7)
        axes.grid(True, alpha=0.3)

    low, high = design["loads"]
    worst = max((item for item in results if item[0] == "base" and item[1] == "adaptive"
                 and item[2] == "ss" and item[6] is not None), key=lambda item: item[6]["t_settle_us"])
    begun = loop.start(regulator(design, "ss"), low, high, worst[3])
    stepped = begun.run.copy()
    stepped.load = dataclasses.replace(stepped.load, start_s=begun.end_s + worst[4])
    stepped.run(begun.end_s + worst[4] + 15e-6)
    trace = stepped.trace()
    right.plot(1e6 * trace.time_s, trace.vout_v, color="tab:red", linewidth=0.8, label="VOUT")
    right.axhspan(1.58, 1.62, color="0.85")
    right.axvline(1e6 * begun.window_s, color="0.5", linewidth=0.6)
    right.axvline(1e6 * (begun.end_s + worst[4]), color="0.5", linewidth=0.6)
    twin = right.twinx()
    twin.plot(1e6 * trace.time_s, trace.code, color="0.4", linewidth=0.8, label="code")
    right.set_xlabel(f"time from EN (us), ss, start phase {worst[3]:.3g}")
    right.set_ylabel("VOUT (V)")
    twin.set_ylabel("units on")
    figure.tight_layout()
    path = out / "settling.png"
    try:
        with _replacing(path) as temporary:
            figure.savefig(temporary, format="png")
    finally:
        pyplot.close(figure)
    return path


# THE FIXED-CLOCK LOOP AGAINST THE MODEL
# The loop_fixed bench (comparator and array on a fixed 0.5 MHz clock) and the cycle model run
# through the deck's own timing: EN at 1 us with VOUT at 0 V, CLK first rising at 2 us, Iset from
# 1 mA to 10 mA over 1 us from 30 us, and the end at 70 us. The model takes the schematic unit,
# since the deck's array is the schematic.

FIXED_EN_S = 1e-6
FIXED_FIRST_EDGE_S = 2e-6
FIXED_STEP_S = 30e-6
FIXED_END_S = 70e-6
COMPARED = ["ripple_1ma_mv", "mean_error_1ma_mv", "undershoot_mv", "ripple_end_mv", "code_end",
            "codes_1ma"]


def fixed_figures(time_s, vout_v, code):
    """The 1 mA window is the 10 us before the step, and the end window the last 16 us."""
    time_s, vout_v, code = (np.asarray(values, dtype=float) for values in (time_s, vout_v, code))
    before = (time_s >= FIXED_STEP_S - 10e-6) & (time_s < FIXED_STEP_S)
    after = time_s >= FIXED_STEP_S
    end = time_s >= time_s[-1] - 16e-6
    if before.sum() < 2 or end.sum() < 2 or time_s[-1] < FIXED_END_S - 1e-9:
        raise loop.LoopError(f"the run ends at {1e6 * time_s[-1]:.3g} us, before the windows")
    window = vout_v[before]
    return {"ripple_1ma_mv": 1e3 * (window.max() - window.min()),
            "mean_error_1ma_mv": 1e3 * (window.mean() - 1.6),
            "undershoot_mv": 1e3 * (window.mean() - vout_v[after].min()),
            "ripple_end_mv": 1e3 * (vout_v[end].max() - vout_v[end].min()),
            "code_end": int(round(code[-1])),
            "codes_1ma": sorted({int(round(value)) for value in code[before]})}


def fixed_model(design, corner, unit_netlist="schematic"):
    unit = loop.Curve(*pass_unit.read_curve(unit_netlist, corner))
    curves = dict(design["curves"])
    curves[corner] = (unit,) + design["curves"][corner][1:]
    regulator_ = regulator({**design, "curves": curves}, corner, fixed_hz=FIXED_HZ)
    # the first rising edge comes a period after EN, as from phase 0.5 at 0.5 MHz
    phase = 1 - (FIXED_FIRST_EDGE_S - FIXED_EN_S) * FIXED_HZ
    low, high = design["loads"]
    trace = loop.simulate(regulator_, loop.Load(low, high, FIXED_STEP_S - FIXED_EN_S),
                          FIXED_END_S - FIXED_EN_S, code=0, vout_v=0.0, phase=phase)
    return fixed_figures(trace.time_s + FIXED_EN_S, trace.vout_v, trace.code)


def fixed_comparison(folder, corners=devices.CORNERS, design=None):
    """{corner: (bench figures, model figures)} from a loop_fixed run folder (CORNER/loop_fixed.txt)."""
    from measolve import spice
    design = parts() if design is None else design
    compared = {}
    for corner in corners:
        table = spice.read_table(Path(folder) / corner / "loop_fixed.txt")
        try:
            bench = fixed_figures(table["time"], table["v(vout)"], table["v(code)"])
        except KeyError as error:
            raise loop.LoopError(f"{Path(folder) / corner / 'loop_fixed.txt'}: no column {error}") from None
        compared[corner] = (bench, fixed_model(design, corner))
    return compared
