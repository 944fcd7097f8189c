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


def _numbers(line, words, count):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"cannot read the line '{line.strip()}'") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"cannot read the line '{line.strip()}'")
    return values


def array_samples(log):
    """The samples, the current after EN falls, the clock tree's edges and the clocking
    currents of an array_code log."""
    samples, enable_low, clock, clocking = {}, None, None, {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("sample", "enable_low", "clock", "clocking"):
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
            clock = _numbers(line, words[1:], 6)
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
    return samples, enable_low, clock, clocking


def array_figures(log):
    """Figures of an array_code run, after checking that the code moved one unit at each edge."""
    samples, enable_low, clock, clocking = array_samples(log)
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

    # a flip-flop can switch before its clock edge reaches VIN/2, so the hold slack may be negative
    branches, branch_clock, hold = clock[:4], clock[4], clock[5]
    if not all(edge > 0 for edge in clock[:5]) or not branch_clock > max(branches):
        raise MeasureError(f"the clock tree's edges {clock} are not in order")

    figures = {"units": UNITS, "full_1v6_ma": 1e3 * samples[UNITS][0]}
    steps = [samples[index][0] - samples[index - 1][0] for index in range(1, UNITS + 1)]
    figures["step_spread_pct"] = 100 * (max(steps) - min(steps)) / units_at[0]
    for units in CURVE_UNITS:
        for column, volts in enumerate(CURVE_VOLTS):
            figures[f"i{units}_{volts}_ma"] = 1e3 * samples[units][column]
    # a few nA of either sign remain once every unit is off, so the magnitude is printed
    figures["en_off_ua"] = 1e6 * abs(enable_low)
    figures["clock_skew_ns"] = 1e9 * (max(branches) - min(branches))
    figures["hold_slack_ns"] = 1e9 * hold
    for frequency, name in CLOCK_NAMES.items():
        supply, leak = clocking[frequency]
        figures[name] = -1e6 * (supply + leak)
        if not figures[name] > 0:
            raise MeasureError(f"a clocking current of {figures[name]:.3g} uA at {frequency:g} Hz")
    if not figures["iclk_8mhz_ua"] > figures["iclk_0p5mhz_ua"]:
        raise MeasureError("the clocking current at 8 MHz is not above that at 0.5 MHz")
    return figures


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
    for name, value in array_figures(_run_log(folder)).items():
        print(f"{name} = {value:.5g}")


POSTS = {"vco_tune": vco_tune, "array_code": array_code}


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
