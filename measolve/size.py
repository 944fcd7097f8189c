import math
import tomllib
from pathlib import Path

from measolve import comparator, devices, pass_unit

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "design" / "dldo.toml"
SIZES = ROOT / "design" / "sizes.toml"

# two-sided 95 % point of the normal distribution, for the spread of a sample sigma
Z95 = 1.96

COMPARATOR_KEYS = [field for field in comparator.Sizes.__dataclass_fields__
                   if field not in ("vin_v", "vcm_v")]
UNIT_KEYS = ["width_um", "length_um", "fingers", "series_ohm_um"]
PREDICTIONS = ["offset_sigma_mv", "preamp_gain", "decision_ns", "energy_pj", "unit_ma"]


class SizeError(ValueError):
    pass


def _get(table, path):
    value = table
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise SizeError(f"no {path} in the inputs")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path} = {value!r} is not a number")
    return value


def read_inputs(path=INPUTS):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no inputs {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"cannot read {path}: {error}") from error


# COMPARATOR
# The preamplifier's finger width is the smallest on its step whose predicted offset sigma is
# within the aim at every corner. The aim leaves room for the 40-sample sigma's own spread
# (1.96 / sqrt(2 (n - 1)), two-sided 95 %) and for the proof's bound on the prediction.

def offset_aim_v(inputs):
    limit = _get(inputs, "comparator.aims.offset_sigma_mv") * 1e-3
    samples = _get(inputs, "comparator.aims.offset_samples")
    bound = _get(inputs, "comparator.aims.prediction_bound")
    if samples < 2:
        raise SizeError(f"{samples} offset samples give no sigma")
    return limit / (1 + Z95 / math.sqrt(2 * (samples - 1))) / (1 + bound)


def size_comparator(inputs, corners=devices.CORNERS):
    vin = _get(inputs, "vin_v")
    vref = _get(inputs, "vref_v")
    # the preamplifier is biased at VREF and proved at VOUT, which the loop makes equal
    if abs(vref - _get(inputs, "vout_v")) > 1e-9:
        raise SizeError(f"vref_v = {vref:g} V and vout_v = {_get(inputs, 'vout_v'):g} V must be equal")
    preamp = "comparator.preamp"
    latch = {key: _get(inputs, f"comparator.latch.{key}") for key in
             ("input_width_um", "input_length_um", "nlatch_width_um", "nlatch_length_um",
              "platch_width_um", "platch_length_um", "tail_width_um", "tail_length_um",
              "reset_width_um", "reset_length_um", "wiring_ff")}
    segment = _get(inputs, f"{preamp}.segment_length_um")
    tail_a = _get(inputs, f"{preamp}.tail_ua") * 1e-6
    drop = _get(inputs, f"{preamp}.load_drop_v")
    length = _get(inputs, f"{preamp}.pair_length_um")
    fingers = int(_get(inputs, f"{preamp}.pair_fingers"))
    step = _get(inputs, f"{preamp}.finger_step_um")
    aim = offset_aim_v(inputs)

    segment_ohm = devices.resistance("tt", segment)
    load_segments = max(1, round(drop / (tail_a / 2) / segment_ohm))

    def sizes(width, tail_segments):
        return comparator.Sizes(
            pair_length_um=length, vout_finger_width_um=width, vref_finger_width_um=width,
            pair_fingers=fingers, load_segments=load_segments, tail_segments=tail_segments,
            segment_length_um=segment, cap_side_um=_get(inputs, "comparator.filter.cap_side_um"),
            vin_v=vin, vcm_v=vref, **latch)

    # The tail resistor follows the pair's VGS, and so its width. The offset falls as the width
    # grows, so the least width on the grid is found by bisection over whole steps.
    def candidate(steps):
        width = round(steps * step, 6)
        bias = comparator.preamp(sizes(width, first_tail), "tt")
        tail_segments = max(1, round((vref - bias["vgs_v"]) / tail_a / segment_ohm))
        return sizes(width, tail_segments)

    # a width that no measured pair covers has no prediction, so it is not taken
    def meets(steps):
        trial = candidate(steps)
        try:
            worst = max(comparator.offset_sigma(trial, corner)["sigma_v"] for corner in corners)
        except devices.CoverageError:
            return False
        return worst <= aim

    first_tail = max(1, round((vref - vin / 2) / tail_a / segment_ohm))
    low = math.ceil(comparator.MIN_WIDTH_UM / step - 1e-9) - 1
    high = low + 1
    while not meets(high):
        low, high = high, 2 * high
        if high * step > 100:
            raise SizeError(f"no finger width up to 100 um meets the offset aim {aim * 1e3:.3g} mV")
    while high - low > 1:
        middle = (low + high) // 2
        if meets(middle):
            high = middle
        else:
            low = middle
    chosen = candidate(high)

    limit = _get(inputs, "comparator.aims.decision_ns") * 1e-9
    overdrive = _get(inputs, "comparator.aims.overdrive_mv") * 1e-3
    for corner in corners:
        time = comparator.decision_time(chosen, corner, overdrive)["time_s"]
        if time > limit:
            raise SizeError(f"predicted decision time {time * 1e9:.3g} ns at {corner} is over the "
                            f"aim of {limit * 1e9:g} ns")
    return chosen


# PASS UNIT

def unit_target_a(inputs):
    load = _get(inputs, "load_max_ma") * 1e-3
    units = _get(inputs, "units")
    reserve = _get(inputs, "pass_unit.reserve")
    if not 0 <= reserve < 1 or units < 1:
        raise SizeError(f"a reserve of {reserve:g} of {units:g} units leaves none for the load")
    return load / (units * (1 - reserve))


def size_pass_unit(inputs):
    vin = _get(inputs, "vin_v")
    dropout = vin - _get(inputs, "vout_v")
    length = _get(inputs, "pass_unit.length_um")
    series = _get(inputs, "pass_unit.series_ohm_um")
    width = pass_unit.width_for(unit_target_a(inputs), "ss", length, vin, dropout,
                                _get(inputs, "pass_unit.width_step_um"), series)
    return {"width_um": width, "length_um": length, "fingers": int(_get(inputs, "pass_unit.fingers")),
            "series_ohm_um": series}


# PREDICTIONS

def predict(sizes, unit, vin_v, dropout_v, overdrive_v, corners=devices.CORNERS):
    rows = []
    for corner in corners:
        rows.append({
            "corner": corner,
            "offset_sigma_mv": 1e3 * comparator.offset_sigma(sizes, corner)["sigma_v"],
            "preamp_gain": comparator.preamp(sizes, corner)["gain"],
            "decision_ns": 1e9 * comparator.decision_time(sizes, corner, overdrive_v)["time_s"],
            "energy_pj": 1e12 * comparator.energy(sizes, corner),
            "unit_ma": 1e3 * pass_unit.unit_current(unit["width_um"], corner, unit["length_um"],
                                                   vin_v, dropout_v, unit["series_ohm_um"]),
        })
    return rows


# SIZES FILE

def _value(value):
    """A TOML and Tcl number: integers as they are, floats always with a point or exponent."""
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text if "." in text or "e" in text else f"{text}.0"


def render(inputs, sizes, unit, rows):
    vin = _get(inputs, "vin_v")
    lines = ["# Generated by measolve size from design/dldo.toml and the device tables. Do not edit:",
             "# change the inputs and run make size.", "",
             f"vin_v = {_value(vin)}", f"vout_v = {_value(_get(inputs, 'vout_v'))}",
             f"overdrive_mv = {_value(_get(inputs, 'comparator.aims.overdrive_mv'))}", "",
             "[comparator]"]
    for key in COMPARATOR_KEYS:
        value = getattr(sizes, key)
        lines.append(f"{key} = {_value(int(value) if key.endswith(('fingers', 'segments')) else float(value))}")
    lines += ["", "[pass_unit]"]
    for key in UNIT_KEYS:
        lines.append(f"{key} = {_value(unit[key])}")
    for row in rows:
        lines += ["", "[[prediction]]", f'corner = "{row["corner"]}"']
        lines += [f"{key} = {row[key]:.4g}" for key in PREDICTIONS]
    return "\n".join(lines) + "\n"


def size(inputs_path=INPUTS, out=SIZES):
    inputs = read_inputs(inputs_path)
    sizes = size_comparator(inputs)
    unit = size_pass_unit(inputs)
    vin = _get(inputs, "vin_v")
    rows = predict(sizes, unit, vin, vin - _get(inputs, "vout_v"),
                   _get(inputs, "comparator.aims.overdrive_mv") * 1e-3)
    Path(out).write_text(render(inputs, sizes, unit, rows))
    return sizes, unit, rows


def read_sizes(path=SIZES):
    """The comparator sizes, the unit and the operating conditions from a sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no sizes {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"cannot read {path}: {error}") from error
    comparator_sizes = comparator.Sizes(
        vin_v=_get(table, "vin_v"), vcm_v=_get(table, "vout_v"),
        **{key: _get(table, f"comparator.{key}") for key in COMPARATOR_KEYS})
    unit = {key: _get(table, f"pass_unit.{key}") for key in UNIT_KEYS}
    return comparator_sizes, unit, {"vin_v": _get(table, "vin_v"), "vout_v": _get(table, "vout_v"),
                                    "overdrive_v": _get(table, "overdrive_mv") * 1e-3}


def tcl(path=SIZES):
    """Tcl that sets sizes(CELL.KEY) for every size, for the xschem and Magic generators."""
    sizes, unit, _ = read_sizes(path)
    lines = [f"# Generated by measolve tcl from {Path(path).name}."]
    for key in COMPARATOR_KEYS:
        lines.append(f"set sizes(comparator.{key}) {_value(getattr(sizes, key))}")
    for key in UNIT_KEYS:
        lines.append(f"set sizes(pass_unit.{key}) {_value(unit[key])}")
    return "\n".join(lines) + "\n"
