import contextlib
import csv
import dataclasses
import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from measolve import devices, loop, size

# the 1 mA loop is a limit cycle of 2 (tt) to 10 (ff) clock periods of unequal length, so the
# step comes at delays every 0.2 us over 5 us, more than one cycle at every corner
DELAYS = [0.2e-6 * index for index in range(26)]
# the error amplifier's output reaches down to 0.3 V, below VB at every corner
CONTROL_LOW_V = 0.3
FIXED_HZ = 0.5e6

# the extracted comparator's input lag (ramp case) and slower decision at 2 mV, from the full
# sign-off run of 2026-12-23 (ns)
LAG_NS = {"tt": 5.27, "ss": 5.45, "ff": 5.27}
DECIDE_NS = {"tt": 1.50, "ss": 1.82, "ff": 1.31}

FIGURES = ["t_settle_us", "undershoot_mv", "ripple_1ma_mv", "dc_error_1ma_mv", "ripple_10ma_mv",
           "dc_error_10ma_mv"]


# PARTS

def parts(sizes_path=size.SIZES, inputs_path=size.INPUTS, corners=devices.CORNERS):
    """The committed design as the loop model sees it: curves and error path at each corner, and
    the least and greatest load (A) of the inputs."""
    inputs = size.read_inputs(inputs_path)
    _, unit, _ = size.read_sizes(sizes_path)
    vco_sizes, (bottom, top) = size.read_vco(sizes_path)
    with size.in_file(inputs.path):
        error = size.size_error_amp(inputs, vco_sizes)
        size.check_least_load(inputs, unit)
    return {"inputs": inputs, "unit": unit, "vco": vco_sizes, "range": (bottom, top),
            "error": error, "loads": size.load_range(inputs),
            "curves": {corner: (loop.unit_curve(unit, corner),
                                loop.vco_curve(vco_sizes, corner, CONTROL_LOW_V, top))
                       for corner in corners}}


def regulator(design, corner, unit_scale=1.0, gain=None, hold=True, track_above_v=None,
              amplifier_s=0.0, fixed_hz=None):
    unit, vco_curve = design["curves"][corner]
    _, top = design["range"]
    return loop.Regulator(
        unit=loop.Curve(unit.x, unit.y * unit_scale), vco=vco_curve,
        vb_v=design["error"]["vb_v"][corner], gain=design["error"]["gain"] if gain is None else gain,
        control_low_v=CONTROL_LOW_V, control_high_v=top, amplifier_s=amplifier_s, vref_v=size._get(design["inputs"], "vref_v"),
        units=int(size._get(design["inputs"], "units")), lag_s=LAG_NS[corner] * 1e-9,
        decide_s=DECIDE_NS[corner] * 1e-9, hold=hold, fixed_hz=fixed_hz,
        track_above_v=float("inf") if track_above_v is None else track_above_v)


def _run(job):
    name, value, corner, delay, regulator_, (low, high) = job
    return name, value, corner, delay, loop.step_figures(regulator_, low, high, delay)


# STUDY
# Every case steps the load at each delay. The baseline runs the committed design at tt, ss and
# ff, adaptive and on the fixed 0.5 MHz clock. The S/H's rule runs at every corner, the error
# amplifier's time constant at ss, and each other choice at ss, where the clock is slowest.

RULES = {"hold": float("inf"), "track above 20 mV": 20e-3, "track above 25 mV": 25e-3,
         "track above 30 mV": 30e-3, "track above 40 mV": 40e-3}


def cases(design):
    jobs = []

    def add(name, value, corner, regulator_):
        jobs.extend((name, value, corner, delay, regulator_, design["loads"]) for delay in DELAYS)

    for corner in design["curves"]:
        add("baseline", "adaptive", corner, regulator(design, corner))
        add("baseline", "fixed", corner, regulator(design, corner, fixed_hz=FIXED_HZ))
        for rule, threshold in RULES.items():
            add("s/h rule", rule, corner, regulator(design, corner, track_above_v=threshold))
    corner = "ss"
    for amplifier in (0.0, 0.2e-6, 1e-6):
        for rule in ("hold", "track above 25 mV"):
            add(f"amplifier {amplifier * 1e6:g} us", rule, corner,
                regulator(design, corner, track_above_v=RULES[rule], amplifier_s=amplifier))
    gain = design["error"]["gain"]
    for value in (0.5 * gain, gain, 1.5 * gain):
        add("gain", round(value, 2), corner, regulator(design, corner, gain=value))
    for value in (0.8, 1.0, 1.25):
        add("unit_scale", value, corner, regulator(design, corner, unit_scale=value))
        add("unit_scale_fixed", value, corner, regulator(design, corner, unit_scale=value,
                                                         fixed_hz=FIXED_HZ))
    for value in (0.6, 1.0, 1.6):
        # the ring runs on the sum of the leg's current and the V-to-I's, so a leg that moves
        # fmin by a factor adds the same frequency at every control
        base = regulator(design, corner)
        floor = base.vco(design["range"][0])
        add("fmin_scale", value, corner, dataclasses.replace(
            base, vco=loop.Curve(base.vco.x, base.vco.y + floor * (value - 1))))
    return jobs


def run(out="doc/loop_study", jobs=4, sizes_path=size.SIZES, inputs_path=size.INPUTS):
    design = parts(sizes_path, inputs_path)
    work = cases(design)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_run, work))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "runs.csv"
    low, high = (f"{1e3 * load:g} mA" for load in design["loads"])
    with _replacing(path) as temporary, temporary.open("w", newline="") as stream:
        stream.write("# Generated by measolve loop-study from design/sizes.toml and design/dldo.toml; "
                     f"one load step from {low} to {high} a row, delay_us after 60 us at {low}, "
                     "empty where the run gave no figures\n")
        writer = csv.writer(stream)
        writer.writerow(["case", "value", "corner", "delay_us"] + FIGURES)
        for name, value, corner, delay, figures in results:
            writer.writerow([name, value, corner, f"{delay * 1e6:.2f}"]
                            + ["" if figures is None else f"{figures[key]:.4g}" for key in FIGURES])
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


def summary(results):
    """Worst figures of each case over the delays, and the speedup at each corner."""
    table = {}
    for name, value, corner, delay, figures in results:
        table.setdefault((name, value, corner), {})[delay] = figures
    rows = []
    for (name, value, corner), runs in table.items():
        row = {"case": name, "value": value, "corner": corner}
        delay, _ = loop.worst(runs)
        row["worst_delay_us"] = delay * 1e6
        for key in FIGURES:
            values = [figures[key] for figures in runs.values() if figures is not None]
            row[key] = max(values) if len(values) == len(runs) else None
        rows.append(row)
    for row in rows:
        if row["case"] == "baseline" and row["value"] == "adaptive":
            fixed = table["baseline", "fixed", row["corner"]]
            adaptive = table["baseline", "adaptive", row["corner"]]
            ratios = [fixed[delay]["t_settle_us"] / adaptive[delay]["t_settle_us"]
                      for delay in adaptive if adaptive[delay] and fixed.get(delay)]
            row["speedup_least"] = min(ratios) if len(ratios) == len(adaptive) else None
    return rows


# PLOTS

def plots(design, results, out="doc/loop_study"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for corner, colour in colours.items():
        for kind, style in (("adaptive", "o-"), ("fixed", "s--")):
            points = sorted((1e6 * delay, figures["t_settle_us"]) for name, value, corner_, delay, figures
                            in results if name == "baseline" and value == kind and corner_ == corner
                            and figures is not None)
            if points:
                left.plot(*zip(*points), style, color=colour, label=f"{corner}, {kind}")
    left.set_yscale("log")
    low, high = design["loads"]
    left.set_xlabel(f"step delay after 60 us at {1e3 * low:g} mA (us)")
    left.set_ylabel("t_settle (us)")
    left.axhline(15, color="k", linewidth=0.8)
    left.legend(fontsize=6)
    left.grid(True, alpha=0.3)

    regulator_ = regulator(design, "ss")
    start_code = round(low / regulator_.unit(regulator_.vref_v))
    trace = loop.simulate(regulator_, loop.Load(low, high, 60e-6), 80e-6, code=start_code)
    chosen = trace.time_s >= 55e-6
    right.plot(1e6 * trace.time_s[chosen], trace.vout_v[chosen], color="tab:red", label="VOUT")
    right.axhspan(1.58, 1.62, color="0.85")
    twin = right.twinx()
    twin.plot(1e6 * trace.time_s[chosen], trace.code[chosen], color="0.4", linewidth=0.8, label="code")
    right.set_xlabel("time (us), step at 60 us")
    right.set_ylabel("VOUT (V), ss")
    twin.set_ylabel("units on")
    figure.tight_layout()
    path = out / "settling.png"
    try:
        with _replacing(path) as temporary:
            figure.savefig(temporary, format="png")
    finally:
        pyplot.close(figure)
    return path
