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


# SIGN-OFF POST SCRIPTS
# signoff runs these after each run of the deck, in the project's root, with SIGNOFF_DIR set to
# the run's folder. Nothing is printed for a run that cannot be measured, and the exit is 1.

def vco_tune(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"no {path}")
    print(f"nonlinearity_pct = {nonlinearity_pct(tune_frequencies(path.read_text())):.4g}")


POSTS = {"vco_tune": vco_tune}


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
