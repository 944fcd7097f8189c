import math
import os
import re
import sys
from pathlib import Path

import numpy as np

TUNE_POINTS = 9
TUNE_FIGURE = re.compile(r"^\s*f(\d+)_mhz\s*=\s*(.*?)\s*$")


class MeasureError(ValueError):
    pass


# VCO TUNING
# The control steps are equal, so the least-squares line is fitted against the step number.

def nonlinearity_pct(frequencies):
    """Worst distance of the frequencies from their least-squares line, in % of their span."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise MeasureError(f"a nonlinearity needs three frequencies or more, not {frequencies!r}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a frequency that is not a positive number in {list(values)}")
    # the loop needs a clock that speeds up with the error, so a curve that falls is refused
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"the frequencies do not rise at every step: {list(values)}")
    span = values.max() - values.min()
    steps = np.arange(len(values), dtype=float)
    slope, intercept = np.polyfit(steps, values, 1)
    return float(100 * np.max(np.abs(values - (slope * steps + intercept))) / span)


def tune_frequencies(log, points=TUNE_POINTS):
    """f1_mhz to f<points>_mhz from a vco_tune log, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = TUNE_FIGURE.match(line)
        if not match:
            continue
        index, text = int(match.group(1)), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"cannot read the figure line '{line.strip()}'") from None
        if not math.isfinite(value) or not 1 <= index <= points:
            raise MeasureError(f"unexpected figure line '{line.strip()}'")
        if index in found:
            raise MeasureError(f"f{index}_mhz is given twice")
        found[index] = value
    missing = [f"f{index}_mhz" for index in range(1, points + 1) if index not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    return [found[index] for index in range(1, points + 1)]


# ARRAY STEPPING
# array_code samples the current into VOUT once with EN high before the first falling edge of
# CLK, then after each falling edge at 1.6 V, and at 1.4 and 1.7 V while the code first climbs,
# and once after EN falls. DEC is low for 66 edges, high for 66 and low for 66, so the code
# climbs to 64, saturates, falls to 0, saturates and climbs to 64 again before EN falls.

UNITS = 64
CLIMB = 66
ARRAY_SEQUENCE = [min(edge, UNITS) for edge in range(1, CLIMB + 1)] + \
    [max(UNITS - edge, 0) for edge in range(1, CLIMB + 1)] + \
    [min(edge, UNITS) for edge in range(1, CLIMB + 1)]
ARRAY_TOLERANCE = 0.25
CURVE_UNITS = (1, 16, 32, 48, 64)
CURVE_VOLTS = ("1v6", "1v4", "1v7")
CLOCK_NAMES = {0.5e6: "iclk_0p5mhz_ua", 8e6: "iclk_8mhz_ua"}
CLOCK_PERIOD = 125e-9
# receiving slice, falling edge of CLK and the way its D moves, climbing and then falling
HOLD_CROSSINGS = ((16, 16, "fall"), (32, 32, "fall"), (48, 48, "fall"),
                  (47, 82, "rise"), (31, 98, "rise"), (15, 114, "rise"))


def _numbers(line, words, count):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"cannot read the line '{line.strip()}'") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"cannot read the line '{line.strip()}'")
    return values


def array_samples(log):
    """The samples, the current after EN falls, the clock tree's edges, the times at each
    crossing between branches and the clocking currents of an array_code log."""
    samples, enable_low, clock, crossings, clocking = {}, None, None, {}, {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("sample", "enable_low", "clock", "hold", "clocking"):
            continue
        if words[0] == "sample":
            index = _numbers(line, words[1:2], 1)[0]
            if index != int(index) or not 0 <= index <= len(ARRAY_SEQUENCE) or int(index) in samples:
                raise MeasureError(f"unexpected sample line '{line.strip()}'")
            samples[int(index)] = _numbers(line, words[2:], 3 if 1 <= index <= CLIMB else 1)
        elif words[0] == "enable_low":
            if enable_low is not None:
                raise MeasureError("the current after EN falls is given twice")
            enable_low = _numbers(line, words[1:], 1)[0]
        elif words[0] == "clock":
            if clock is not None:
                raise MeasureError("the clock tree's edges are given twice")
            clock = _numbers(line, words[1:], 4)
        elif words[0] == "hold":
            receiver, edge, *times = _numbers(line, words[1:], 5)
            key = (receiver, edge)
            if key not in {crossing[:2] for crossing in HOLD_CROSSINGS} or key in crossings:
                raise MeasureError(f"unexpected hold line '{line.strip()}'")
            crossings[key] = times
        else:
            frequency, supply, leak, window_end, end = _numbers(line, words[1:], 5)
            if frequency not in CLOCK_NAMES or frequency in clocking:
                raise MeasureError(f"unexpected clocking line '{line.strip()}'")
            # ngspice averages a window that runs past the data without a word, so the
            # transient's end is checked here
            if end < window_end:
                raise MeasureError(f"the {frequency:g} Hz transient ended at {end:g} s, before its window")
            clocking[frequency] = (supply, leak)
    missing = [str(index) for index in range(len(ARRAY_SEQUENCE) + 1) if index not in samples]
    if missing:
        raise MeasureError(f"no sample {', '.join(missing)} in the log")
    if enable_low is None or clock is None or len(clocking) != len(CLOCK_NAMES):
        raise MeasureError("the log lacks the current after EN falls, the clock tree's edges "
                           "or a clocking line")
    missing = [f"{receiver} at edge {edge}" for receiver, edge, _ in HOLD_CROSSINGS
               if (receiver, edge) not in crossings]
    if missing:
        raise MeasureError(f"no hold line for slice {', '.join(missing)} in the log")
    return samples, enable_low, clock, crossings, clocking


def hold_margins(crossings, hold_ns):
    """The margin of each crossing in HOLD_CROSSINGS: D's change after the receiving branch's
    clock, less the kit's hold time for that way of D, in ns. crossings holds the sending and
    receiving clocks and D, each after CLK crossed VIN/2 at the edge."""
    margins = []
    for receiver, edge, way in HOLD_CROSSINGS:
        send, receive, change = crossings[(receiver, edge)]
        if not (0 < send < CLOCK_PERIOD / 2 and 0 < receive < CLOCK_PERIOD / 2):
            raise MeasureError(f"the branch clocks at edge {edge} are {send:g} and {receive:g} s "
                               "after CLK, not within half a period")
        # D is searched from a quarter period before the edge before, and a failed search
        # prints -1
        if change < -1.25 * CLOCK_PERIOD:
            raise MeasureError(f"slice {receiver}'s D did not {way} from edge {edge - 1} on")
        if change <= 0:
            raise MeasureError(f"slice {receiver}'s D changed {-1e9 * change:.3f} ns before edge {edge}")
        if change >= CLOCK_PERIOD:
            raise MeasureError(f"slice {receiver}'s D did not {way} in the period after edge {edge}")
        margins.append(1e9 * (change - receive) - hold_ns[way])
    return margins


def array_figures(log, hold_ns):
    """Figures of an array_code run, after checking that the code moved one unit at each edge.
    hold_ns is the kit's hold time of dfstp_1 for D rising and falling (kit_hold_ns)."""
    samples, enable_low, clock, crossings, clocking = array_samples(log)
    units_at = [samples[UNITS][column] / UNITS for column in range(len(CURVE_VOLTS))]
    if not all(unit > 0 for unit in units_at):
        raise MeasureError(f"no current into VOUT with the code at {UNITS}")
    expected = [0] + ARRAY_SEQUENCE
    for index, units in enumerate(expected):
        for column, value in enumerate(samples[index]):
            found = value / units_at[column]
            if abs(found - units) > ARRAY_TOLERANCE:
                raise MeasureError(f"after edge {index} the array carries {found:.2f} units at "
                                   f"{CURVE_VOLTS[column]}, not {units}")
    if abs(enable_low / units_at[0]) > ARRAY_TOLERANCE:
        raise MeasureError(f"after EN falls the array still carries {enable_low / units_at[0]:.2f} units")

    if not all(edge > 0 for edge in clock):
        raise MeasureError(f"the clock tree's edges {clock} are not in order")

    figures = {"units": UNITS, "full_1v6_ma": 1e3 * samples[UNITS][0]}
    steps = [samples[index][0] - samples[index - 1][0] for index in range(1, UNITS + 1)]
    figures["step_spread_pct"] = 100 * (max(steps) - min(steps)) / units_at[0]
    for units in CURVE_UNITS:
        for column, volts in enumerate(CURVE_VOLTS):
            figures[f"i{units}_{volts}_ma"] = 1e3 * samples[units][column]
    # a few nA of either sign remain once every unit is off, so the magnitude is printed
    figures["en_off_ua"] = 1e6 * abs(enable_low)
    figures["clock_skew_ns"] = 1e9 * (max(clock) - min(clock))
    figures["hold_margin_ns"] = hold_margins(crossings, hold_ns)
    for frequency, name in CLOCK_NAMES.items():
        supply, leak = clocking[frequency]
        figures[name] = -1e6 * (supply + leak)
        if not figures[name] > 0:
            raise MeasureError(f"a clocking current of {figures[name]:.3g} uA at {frequency:g} Hz")
    if not figures["iclk_8mhz_ua"] > figures["iclk_0p5mhz_ua"]:
        raise MeasureError("the clocking current at 8 MHz is not above that at 0.5 MHz")
    return figures


# KIT HOLD TIME
# The kit has no Liberty at ss or ff for 1.8 V and 27 C. Each process takes its files at the
# nearest voltage and temperature on either side of that point, or on the one side where the kit
# has nothing beyond it, and the largest entry of each table over both slews. The _ccsnoise
# files repeat the tables of their base files and are not read.

LIBERTY_FOLDER = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
LIBERTY_NAME = re.compile(r"^sky130_fd_sc_hd__([a-z]+)_(n?)(\d+)C_(\d)v(\d\d)\.lib$")
HOLD_CELL, HOLD_PIN, HOLD_CLOCK = "sky130_fd_sc_hd__dfstp_1", "D", "CLK"
HOLD_CENTIVOLTS, HOLD_CELSIUS = 180, 27


def _group(text, head, path, key):
    """The body of the first Liberty group whose head matches, between its braces."""
    match = re.search(head + r"\s*\{", text)
    if not match:
        raise MeasureError(f"{path}: no {key}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise MeasureError(f"{path}: {key} is not closed")


def _attribute(text, name):
    match = re.search(r"\b" + name + r'\s*:\s*"?([^";]*)"?\s*;', text)
    return match.group(1).strip() if match else None


def _table(text, path, key):
    """Every entry of one constraint table, checked against its indices."""
    def numbers(name):
        match = re.search(r"\b" + name + r'\s*\(((?:\s*"[^"]*"\s*,?\s*\\?)+)\)\s*;', text)
        if not match:
            return None
        try:
            values = [float(word) for word in re.findall(r'"([^"]*)"', match.group(1))
                      for word in word.split(",")]
        except ValueError:
            raise MeasureError(f"{path}: cannot read {name} of {key}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: cannot read {name} of {key}")
        return values

    values = numbers("values")
    if values is None:
        raise MeasureError(f"{path}: no values in {key}")
    sizes = [len(index) for index in (numbers("index_1"), numbers("index_2")) if index is not None]
    if not sizes or len(values) != math.prod(sizes):
        raise MeasureError(f"{path}: {key} has {len(values)} values for indices of {sizes}")
    return values


def liberty_hold_ns(path):
    """Largest hold time of D against CLK rising on dfstp_1, for D rising and D falling."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if _attribute(text, "time_unit") != "1ns":
        raise MeasureError(f"{path}: time_unit is not 1ns")
    cell = _group(text, r'\bcell\s*\(\s*"?' + re.escape(HOLD_CELL) + r'"?\s*\)', path, f"cell {HOLD_CELL}")
    pin = _group(cell, r'\bpin\s*\(\s*"?' + re.escape(HOLD_PIN) + r'"?\s*\)', path,
                 f"pin {HOLD_PIN} of {HOLD_CELL}")

    arcs = []
    for match in re.finditer(r"\btiming\s*\(\s*\)", pin):
        timing = _group(pin[match.start():], r"\btiming\s*\(\s*\)", path, "timing")
        if _attribute(timing, "timing_type") == "hold_rising" and \
                _attribute(timing, "related_pin") == HOLD_CLOCK:
            arcs.append(timing)
    key = f"hold_rising of {HOLD_CELL} {HOLD_PIN} against {HOLD_CLOCK}"
    if len(arcs) != 1:
        raise MeasureError(f"{path}: {len(arcs)} {key} arcs where one is expected")
    hold = {}
    for way in ("rise", "fall"):
        table = _group(arcs[0], r"\b" + way + r"_constraint\s*\([^)]*\)", path, f"{way}_constraint of {key}")
        hold[way] = max(_table(table, path, f"{way}_constraint of {key}"))
    return hold


def kit_liberties(process, folder):
    """The Liberty files of a process that bracket 1.8 V and 27 C."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no Liberty folder {folder}")
    corners = {}
    for path in folder.iterdir():
        match = LIBERTY_NAME.match(path.name)
        if match and match.group(1) == process:
            celsius = int(match.group(3)) * (-1 if match.group(2) else 1)
            corners[path] = (int(match.group(4) + match.group(5)), celsius)
    if not corners:
        raise MeasureError(f"no Liberty of process '{process}' in {folder}")

    def nearest(values, point):
        below = [value for value in values if value <= point]
        above = [value for value in values if value >= point]
        return {value for value in (max(below, default=None), min(above, default=None))
                if value is not None}

    centivolts = nearest({corner[0] for corner in corners.values()}, HOLD_CENTIVOLTS)
    celsius = nearest({corner[1] for corner in corners.values()}, HOLD_CELSIUS)
    chosen = sorted(path for path, corner in corners.items()
                    if corner[0] in centivolts and corner[1] in celsius)
    if not chosen:
        volts = [value / 100 for value in sorted(centivolts)]
        raise MeasureError(f"no Liberty of process '{process}' in {folder} at {volts} V "
                           f"and {sorted(celsius)} C")
    return chosen


def kit_hold_ns(process, pdk_root=None):
    """dfstp_1's hold time for D rising and D falling at a process, the largest over the
    bracketing files (kit_liberties)."""
    if not process:
        raise MeasureError("SIGNOFF_PROCESS is not set")
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else str(pdk_root)
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    holds = [liberty_hold_ns(path) for path in kit_liberties(process, Path(root) / LIBERTY_FOLDER)]
    return {way: max(hold[way] for hold in holds) for way in ("rise", "fall")}


# CLOSED LOOP
# loop_fixed writes CLK, DEC, VOUT, the code and VIN at every timepoint. Each decision is
# judged against the sign of VOUT - VREF at its rising edge, unless VOUT lies within the 2 mV of
# the decision row there. DEC may change only in the decision time after a rising edge, and the
# code only just after a falling edge, by one unit at most and in the direction DEC asked for.

LOOP_VREF = 1.6
LOOP_JUDGED_V = 2e-3
LOOP_DECISION_S = 40e-9
LOOP_SHIFT_S = 10e-9
LOOP_COLUMNS = ("time", "v(clk)", "v(dec)", "v(vout)", "v(code)", "v(vin)")
LOOP_EDGES = 30


def crossings(time, values, level):
    """Times at which values cross level, with +1 for a rise and -1 for a fall."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), 1 if v1 > v0 else -1))
    return found


def _after(edges, moment, window):
    position = np.searchsorted(edges, moment, side="right") - 1
    return position >= 0 and moment - edges[position] <= window


def loop_figures(table, vref=LOOP_VREF):
    """Decision and code checks of a closed-loop run, from its columns."""
    missing = [name for name in LOOP_COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"the loop table lacks {', '.join(missing)}")
    time, clk, dec, vout, code = (np.asarray(table[name], dtype=float) for name in LOOP_COLUMNS[:5])
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(table.to_numpy())):
        raise MeasureError("the loop table's time does not rise or holds a value that is not a number")
    half = float(np.median(table["v(vin)"])) / 2
    clock = crossings(time, clk, half)
    rises = np.array([moment for moment, sense in clock if sense > 0])
    falls = np.array([moment for moment, sense in clock if sense < 0])
    if len(rises) < LOOP_EDGES or len(falls) < LOOP_EDGES:
        raise MeasureError(f"only {len(rises)} rising and {len(falls)} falling clock edges, "
                           f"fewer than {LOOP_EDGES}")
    if not np.any(np.abs(vout - vref) < 0.2):
        raise MeasureError("VOUT never came within 200 mV of VREF")

    judged = wrong = 0
    worst = 0.0
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        error = float(np.interp(rise, time, vout)) - vref
        held = float(np.interp(later[0] - 1e-9, time, dec)) > half
        if abs(error) >= LOOP_JUDGED_V:
            judged += 1
            if held != (error > 0):
                wrong += 1
                worst = max(worst, abs(error))

    dec_off = sum(1 for moment, _ in crossings(time, dec, half) if not _after(rises, moment, LOOP_DECISION_S))
    code_off = jumps = 0
    for moment, sense in sorted(move for level in range(64) for move in crossings(time, code, level + 0.5)):
        if not _after(falls, moment, LOOP_SHIFT_S):
            code_off += 1
            continue
        # the code must move the way DEC held it at that edge: down when DEC is high
        edge = falls[np.searchsorted(falls, moment, side="right") - 1]
        if (float(np.interp(edge, time, dec)) > half) == (sense > 0):
            jumps += 1
    for edge, following in zip(falls, list(falls[1:]) + [time[-1]]):
        before = float(np.interp(edge - 1e-9, time, code))
        after = float(np.interp(min(edge + LOOP_SHIFT_S, following), time, code))
        if abs(round(after) - round(before)) > 1:
            jumps += 1
    return {"decisions": judged, "wrong_decisions": wrong, "worst_wrong_mv": 1e3 * worst,
            "dec_off_edge": dec_off, "code_off_edge": code_off, "code_wrong_moves": jumps}


# SIGN-OFF POST SCRIPTS
# signoff runs these after each run of the deck, in the project's root, with SIGNOFF_DIR set to
# the run's folder. Nothing is printed for a run that cannot be measured, and the exit is 1.

def _run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"no {path}")
    return path.read_text()


def vco_tune(folder):
    print(f"nonlinearity_pct = {nonlinearity_pct(tune_frequencies(_run_log(folder))):.4g}")


def array_code(folder):
    figures = array_figures(_run_log(folder), kit_hold_ns(os.environ.get("SIGNOFF_PROCESS", "")))
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.5g}")


def loop_fixed(folder):
    from measolve import spice

    try:
        table = spice.read_table(Path(folder) / "loop_fixed.txt")
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    for name, value in loop_figures(table).items():
        print(f"{name} = {value:.5g}")


POSTS = {"vco_tune": vco_tune, "array_code": array_code, "loop_fixed": loop_fixed}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m measolve.measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measolve.measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        POSTS[argv[0]](folder)
    except MeasureError as error:
        print(f"measolve.measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
