import contextlib
import difflib
import math
import os
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

from measolve import bias, comparator, devices, error_amp, pass_unit, sample_hold, vco

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "design" / "dldo.toml"
SIZES = ROOT / "design" / "sizes.toml"

# two-sided 95 % point of the normal distribution, for the spread of a sample sigma
Z95 = 1.96

# ctrl_slice instances in the array's schematic
ARRAY_UNITS = 64

COMPARATOR_KEYS = [field for field in comparator.Sizes.__dataclass_fields__
                   if field not in ("vin_v", "vcm_v")]
UNIT_KEYS = ["width_um", "length_um", "fingers", "series_ohm_um"]
PREDICTIONS = ["offset_sigma_mv", "preamp_gain", "decision_ns", "energy_pj", "unit_ma"]
VCO_KEYS = [field for field in vco.Sizes.__dataclass_fields__ if field != "vin_v"]
HOLD_KEYS = ["switch_n_width_um", "switch_p_width_um", "switch_length_um", "cap_side_um"]
HOLD_LOGIC_KEYS = ["logic_n_width_um", "logic_p_width_um", "logic_length_um"]
SGN_KEYS = ["pair_width_um", "pair_length_um", "offset_sigma_mv", "wrong_zone_mv", "hysteresis_mv",
            "delay_aim_ns"]
BIAS_KEYS = [field for field in bias.Sizes.__dataclass_fields__ if field != "vin_v"]
BIAS_AIM_TOLERANCE = 0.05
BIAS_DEVICE_KEYS = ["startup_p_width_um", "startup_p_length_um", "startup_sense_width_um",
                    "startup_sense_length_um", "startup_kick_width_um", "startup_kick_length_um",
                    "logic_n_width_um", "logic_p_width_um", "logic_length_um"]
VCO_PICKED = ["vtoi_resistor_um", "minimum_segments", "mirror_units"]
VCO_RANGE = ["control_bottom_v", "control_top_v"]


class SizeError(ValueError):
    """A refusal, and the file that it concerns once that is known."""

    def __init__(self, message, path=None):
        super().__init__(message)
        self.message = message
        self.path = path

    def __str__(self):
        return self.message if self.path is None else f"{shown(self.path)}: {self.message}"


def shown(path):
    """A path as the user would type it from the current folder."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


@contextlib.contextmanager
def in_file(path):
    try:
        yield
    except SizeError as error:
        if error.path is None:
            error.path = path
        raise


# KIT LIMITS
# Least and greatest drawn sizes (um). The least width and length of nfet_01v8 and pfet_01v8 are
# the kit's Magic device defaults, the same as its DRC rules difftap.2 and poly.1a, and the
# greatest are the widest and longest bins of the kit's models (wmax and lmax of 100 um), past
# which ngspice finds no model. The res_xhigh_po_0p69 segment and the cap_mim_m3_1 side come
# from the Magic device defaults too.
WIDTH, LENGTH, RESISTOR, SIDE = "width", "length", "resistor", "side"
POSITIVE, NON_NEGATIVE, WHOLE = "positive", "non-negative", "whole"
DRAWN = {WIDTH: (comparator.MIN_WIDTH_UM, 100.0, "nfet_01v8 and pfet_01v8 width"),
         LENGTH: (0.15, 100.0, "nfet_01v8 and pfet_01v8 length"),
         RESISTOR: (0.5, math.inf, "res_xhigh_po_0p69 segment length"),
         SIDE: (2.0, 30.0, "cap_mim_m3_1 side")}


# INPUTS
# Every key of the inputs by section, and the kind of value that it takes. The sizing reads the
# inputs only through _get, which takes no key from outside this table.

def _fets(*names):
    return {name: WIDTH if name.endswith("width_um") else LENGTH for name in names}


SCHEMA = {
    "": {"vin_v": POSITIVE, "vout_v": POSITIVE, "vref_v": POSITIVE, "load_min_ma": POSITIVE,
         "load_max_ma": POSITIVE, "units": WHOLE},
    "comparator.aims": {"offset_sigma_mv": POSITIVE, "offset_samples": WHOLE,
                        "prediction_bound": NON_NEGATIVE, "decision_ns": POSITIVE,
                        "overdrive_mv": POSITIVE},
    "comparator.preamp": {"pair_length_um": LENGTH, "pair_fingers": WHOLE,
                          "finger_step_um": POSITIVE, "tail_ua": POSITIVE,
                          "load_drop_v": POSITIVE, "segment_length_um": RESISTOR},
    "comparator.latch": {**_fets("input_width_um", "input_length_um", "nlatch_width_um",
                                 "nlatch_length_um", "platch_width_um", "platch_length_um",
                                 "tail_width_um", "tail_length_um", "reset_width_um",
                                 "reset_length_um"),
                         "wiring_ff": POSITIVE},
    "comparator.filter": {"cap_side_um": SIDE},
    "pass_unit": {"length_um": LENGTH, "fingers": WHOLE, "reserve": NON_NEGATIVE,
                  "width_step_um": POSITIVE, "series_ohm_um": NON_NEGATIVE},
    "vco": {"control_bottom_v": POSITIVE, "control_top_v": POSITIVE, "wiring_ff": NON_NEGATIVE},
    "vco.aims": {"fmin_ss_mhz": POSITIVE, "fmin_ff_mhz": POSITIVE, "ftop_ss_mhz": POSITIVE,
                 "prediction_bound": NON_NEGATIVE, "vtoi_top_ua": POSITIVE,
                 "resistor_step_um": POSITIVE},
    "vco.devices": {**_fets("vtoi_width_um", "vtoi_length_um", "mirror_p_width_um",
                            "mirror_p_length_um", "mirror_n_width_um", "mirror_n_length_um",
                            "switch_n_width_um", "switch_n_length_um", "switch_p_width_um",
                            "switch_p_length_um", "buffer_n_width_um", "buffer_p_width_um",
                            "buffer_length_um", "off_switch_width_um", "logic_n_width_um",
                            "logic_p_width_um", "logic_length_um"),
                    "segment_length_um": RESISTOR, "load_cap_side_um": SIDE},
    "error_amp": {**_fets("pair_width_um", "pair_length_um"), "segment_length_um": RESISTOR,
                  "vref_current_ua": POSITIVE, "turn_on_fraction": POSITIVE,
                  "error_mv": POSITIVE, "error_mhz": POSITIVE, "sgn_wrong_zone_mv": POSITIVE,
                  "sgn_delay_ns": POSITIVE, "sgn_hysteresis_mv": POSITIVE,
                  "sgn_length_step_um": POSITIVE},
    "sample_hold": {**_fets("switch_n_width_um", "switch_p_width_um", "switch_length_um",
                            "logic_n_width_um", "logic_p_width_um", "logic_length_um"),
                    "floor_mhz": POSITIVE, "droop_mv": POSITIVE, "pedestal_mv": POSITIVE,
                    "noise_mv": POSITIVE, "side_step_um": POSITIVE},
    "bias": {**_fets("n_width_um", "n_length_um", "p_width_um", "p_length_um",
                     "startup_p_width_um", "startup_p_length_um", "startup_sense_width_um",
                     "startup_sense_length_um", "startup_kick_width_um", "startup_kick_length_um",
                     "logic_n_width_um", "logic_p_width_um", "logic_length_um"),
             "current_ua": POSITIVE, "ratio": WHOLE, "resistor_step_um": POSITIVE},
}
INPUT_KEYS = {f"{section}.{key}".lstrip("."): kind for section, keys in SCHEMA.items()
              for key, kind in keys.items()}
SECTIONS = {".".join(section.split(".")[:end]) for section in SCHEMA if section
            for end in range(1, section.count(".") + 2)}

# sizes that the sizing computes, each held to the kit's limits before it is written
COMPUTED = {"comparator.vout_finger_width_um": WIDTH, "comparator.vref_finger_width_um": WIDTH,
            "pass_unit.width_um": WIDTH, "vco.vtoi_resistor_um": RESISTOR,
            "sample_hold.cap_side_um": SIDE, "bias.resistor_um": RESISTOR,
            "sgn.pair_width_um": WIDTH, "sgn.pair_length_um": LENGTH}


class Inputs(dict):
    """The parsed inputs with their file, and every key that the sizing has read since."""

    def __init__(self, table, path):
        super().__init__(table)
        self.path = Path(path)
        self.read = set()


def _checked(path, value, kind, where=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path} = {value!r} is not a number", where)
    if kind == WHOLE and value != int(value):
        raise SizeError(f"{path} = {value:g} is not a whole number", where)
    if kind in DRAWN:
        least, greatest, what = DRAWN[kind]
        if value < least - 1e-9:
            raise SizeError(f"{path} = {value:g} um is below the kit's least {what} of {least:g} um",
                            where)
        if value > greatest + 1e-9:
            raise SizeError(f"{path} = {value:g} um is above the kit's greatest {what} of "
                            f"{greatest:g} um", where)
    elif kind == NON_NEGATIVE:
        if value < 0:
            raise SizeError(f"{path} = {value:g} must not be negative", where)
    elif not value > 0:
        raise SizeError(f"{path} = {value:g} must be positive", where)
    return int(value) if kind == WHOLE else value


def _get(table, path):
    where = getattr(table, "path", None)
    if isinstance(table, Inputs):
        if path not in INPUT_KEYS:
            raise KeyError(f"{path} is read but has no place in SCHEMA")
        table.read.add(path)
    value = table
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise SizeError(f"no {path}", where)
        value = value[key]
    if isinstance(table, Inputs):
        return _checked(path, value, INPUT_KEYS[path], where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path} = {value!r} is not a number", where)
    return value


def _unknown(table, prefix=""):
    """The first key or section of a parsed file that SCHEMA does not hold."""
    for key, value in table.items():
        path = f"{prefix}{key}"
        if path in SECTIONS:
            if not isinstance(value, dict):
                return f"{path} must be a section"
            found = _unknown(value, f"{path}.")
            if found:
                return found
        elif path not in INPUT_KEYS:
            known, what = (SECTIONS, "section") if isinstance(value, dict) else (INPUT_KEYS, "key")
            # a misspelt [a.b] header is a table that holds only the next one down
            while isinstance(value, dict) and len(value) == 1 \
                    and isinstance(next(iter(value.values())), dict):
                key, value = next(iter(value.items()))
                path = f"{path}.{key}"
            name = f"[{path}]" if what == "section" else path
            close = difflib.get_close_matches(path, known, n=1)
            hint = f" (did you mean {close[0]}?)" if close else ""
            return f"unknown {what} {name}{hint}"
    return None


def read_inputs(path=INPUTS):
    """The inputs, refused unless every key is known, present and in its range."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no inputs {shown(path)}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"cannot read {shown(path)}: {error}") from error
    unknown = _unknown(table)
    if unknown:
        raise SizeError(unknown, path)
    inputs = Inputs(table, path)
    for key in INPUT_KEYS:
        _get(inputs, key)
    with in_file(path):
        vin, vout, vref = (_get(inputs, key) for key in ("vin_v", "vout_v", "vref_v"))
        if not vout < vin:
            raise SizeError(f"vout_v = {vout:g} V must lie below vin_v = {vin:g} V")
        # the preamplifier is biased at VREF and proved at VOUT, which the loop makes equal
        if abs(vref - vout) > 1e-9:
            raise SizeError(f"vref_v = {vref:g} V and vout_v = {vout:g} V must be equal")
        load_range(inputs)
        array_units(inputs)
        unit_fingers(inputs)
        sgn_bounds(inputs)
    inputs.read.clear()
    return inputs


def load_range(inputs):
    """The least and the greatest load (A)."""
    low, high = (_get(inputs, key) for key in ("load_min_ma", "load_max_ma"))
    if not low < high:
        raise SizeError(f"load_min_ma = {low:g} must lie below load_max_ma = {high:g}")
    return low / 1e3, high / 1e3


def array_units(inputs):
    units = _get(inputs, "units")
    if units != ARRAY_UNITS:
        raise SizeError(f"units = {units:g} differs from the {ARRAY_UNITS} slices of the array")
    return int(units)


def unit_fingers(inputs):
    fingers = _get(inputs, "pass_unit.fingers")
    if fingers != 1:
        raise SizeError(f"pass_unit.fingers = {fingers:g}, and the pass_unit layout draws one finger")
    return int(fingers)


def check_drawn(values, where=None):
    """Refuses a computed size ({path: um}) outside the kit's limits for its kind."""
    for path, value in values.items():
        _checked(path, value, COMPUTED[path], where)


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
# The unit is the narrowest on its step that carries its share of the greatest load at ss. It
# must fit the kit (one pfet_01v8 finger of 0.42 to 100 um, the only finger that the pass_unit
# layout draws). The least load must need at least one unit at every corner, or the loop would
# cycle through code 0 with every unit off.

def unit_target_a(inputs):
    _, load = load_range(inputs)
    units = array_units(inputs)
    reserve = _get(inputs, "pass_unit.reserve")
    if not reserve < 1:
        raise SizeError(f"pass_unit.reserve = {reserve:g} leaves none of the {units} units for the load")
    return load / (units * (1 - reserve))


def size_pass_unit(inputs):
    vin = _get(inputs, "vin_v")
    dropout = vin - _get(inputs, "vout_v")
    length = _get(inputs, "pass_unit.length_um")
    series = _get(inputs, "pass_unit.series_ohm_um")
    width = pass_unit.width_for(unit_target_a(inputs), "ss", length, vin, dropout,
                                _get(inputs, "pass_unit.width_step_um"), series)
    least, greatest, _ = DRAWN[WIDTH]
    load = _get(inputs, "load_max_ma")
    if width > greatest + 1e-9:
        raise SizeError(f"load_max_ma = {load:g} needs a pass unit {width:g} um wide, past the "
                        f"kit's widest pfet_01v8 finger of {greatest:g} um")
    if width < least - 1e-9:
        raise SizeError(f"load_max_ma = {load:g} gives a pass unit {width:g} um wide, under the "
                        f"kit's least pfet_01v8 width of {least:g} um")
    unit = {"width_um": width, "length_um": length, "fingers": unit_fingers(inputs),
            "series_ohm_um": series}
    check_least_load(inputs, unit)
    return unit


def strongest_unit(inputs, unit, corners=devices.CORNERS):
    """(current (A), corner) of one unit where it carries the most."""
    vin = _get(inputs, "vin_v")
    dropout = vin - _get(inputs, "vout_v")
    currents = {corner: pass_unit.unit_current(unit["width_um"], corner, unit["length_um"], vin,
                                               dropout, unit["series_ohm_um"])
                for corner in corners}
    corner = max(currents, key=currents.get)
    return currents[corner], corner


def check_least_load(inputs, unit):
    low, _ = load_range(inputs)
    current, corner = strongest_unit(inputs, unit)
    if low < current:
        raise SizeError(f"load_min_ma = {1e3 * low:g} is under one pass unit's {1e3 * current:.4g} mA "
                        f"at {corner}, so the loop would cycle through code 0")


# VCO
# The V-to-I resistor gives the aimed current at the top of the control range at tt. The mirror
# ratio is then the largest that still reaches the top frequency at ss, and the minimum-current
# leg puts the bottom frequency at the geometric middle of its window at ss and ff. Each aim is
# tightened by the proof's bound, and every frequency includes the layout's wiring.

def _vco_sizes(inputs, resistor_um, segments, units):
    devices_table = {key: _get(inputs, f"vco.devices.{key}") for key in VCO_KEYS
                     if key not in VCO_PICKED and key != "wiring_ff"}
    return vco.Sizes(vtoi_resistor_um=resistor_um, minimum_segments=segments, mirror_units=units,
                     wiring_ff=_get(inputs, "vco.wiring_ff"), vin_v=_get(inputs, "vin_v"),
                     **devices_table)


def vco_range(inputs):
    bottom, top = (_get(inputs, f"vco.{key}") for key in VCO_RANGE)
    if not 0 < bottom < top < _get(inputs, "vin_v"):
        raise SizeError(f"the VCO's control range {bottom:g} V to {top:g} V must lie inside 0 V to VIN")
    return bottom, top


def vtoi_resistor_um(inputs):
    """Length of the V-to-I resistor for the aimed current at the top of the range, at tt."""
    _, top = vco_range(inputs)
    current = _get(inputs, "vco.aims.vtoi_top_ua") * 1e-6
    width = _get(inputs, "vco.devices.vtoi_width_um")
    length = _get(inputs, "vco.devices.vtoi_length_um")
    step = _get(inputs, "vco.aims.resistor_step_um")
    vin = _get(inputs, "vin_v")
    if not current > 0 or not step > 0:
        raise SizeError("the V-to-I's top current and the resistor step must be positive")
    source = top / 2
    for _ in range(100):
        gate = devices.lookup(vco.N, "tt", length,
                              id_w=current / width, vds=max(vin / 2 - source, devices.VDS_V[0]),
                              vsb=source)["vgs_v"]
        if abs(top - gate - source) < 1e-7:
            break
        source = top - gate
    if source <= 0:
        raise SizeError(f"the V-to-I cannot carry {current * 1e6:g} uA at {top:g} V")
    # the resistance table is linear in length, so its inverse gives the length
    end, per_um = devices.read_resistor("tt")
    return round(step * max(1, round((source / current - end) / per_um / step)), 6)


def vco_aims(inputs):
    """The bottom frequency's floor at ss and ceiling at ff and the top's floor at ss (Hz),
    each tightened by the proof's bound."""
    bound = _get(inputs, "vco.aims.prediction_bound")
    return (_get(inputs, "vco.aims.fmin_ss_mhz") * 1e6 * (1 + bound),
            _get(inputs, "vco.aims.fmin_ff_mhz") * 1e6 / (1 + bound),
            _get(inputs, "vco.aims.ftop_ss_mhz") * 1e6 * (1 + bound))


def size_vco(inputs):
    bottom, top = vco_range(inputs)
    floor, ceiling, top_aim = vco_aims(inputs)
    if not 0 < floor < ceiling:
        raise SizeError(f"no bottom frequency lies between {floor / 1e6:.3g} MHz at ss and "
                        f"{ceiling / 1e6:.3g} MHz at ff once the proof's bound is taken")
    resistor = vtoi_resistor_um(inputs)

    # The ring runs at a fraction 1/units of the master current, so the first guess is the
    # V-to-I's top current over the ring current that the top aim needs, I = f K C VIN. A
    # mirror too small for the V-to-I's headroom falls outside the tables and counts as short.
    start = 400
    def top_frequency(units, segments=start):
        try:
            return vco.frequency(_vco_sizes(inputs, resistor, segments, units), "ss", top)
        except devices.TableError:
            return 0.0
    charge = sum(vco.capacitances(_vco_sizes(inputs, resistor, start, 1), "ss")) \
        * _get(inputs, "vin_v") * vco.K
    units = max(1, math.floor(_get(inputs, "vco.aims.vtoi_top_ua") * 1e-6 / (top_aim * charge)))
    while units > 1 and top_frequency(units) < top_aim:
        units -= 1
    while top_frequency(units + 1) >= top_aim:
        units += 1
    if top_frequency(units) < top_aim:
        raise SizeError(f"the VCO reaches {top_frequency(units) / 1e6:.3g} MHz at ss with "
                        f"{units} mirror units, under the aim of {top_aim / 1e6:.3g} MHz")

    # The bottom frequency falls as the leg grows longer, toward the V-to-I's own floor.
    middle = math.sqrt(floor * ceiling)
    candidates = {}
    def centre(segments):
        if segments not in candidates:
            sizes = _vco_sizes(inputs, resistor, segments, units)
            candidates[segments] = [vco.frequency(sizes, corner, bottom) for corner in ("ss", "ff")]
        return math.sqrt(math.prod(candidates[segments]))
    low, high = 1, 2
    while centre(high) > middle:
        low, high = high, 2 * high
        if high > 1024:
            raise SizeError(f"no minimum-current leg brings the VCO's bottom frequency down to "
                            f"{middle / 1e6:.3g} MHz")
    while high - low > 1:
        half = (low + high) // 2
        low, high = (half, high) if centre(half) > middle else (low, half)
    segments = min((low, high), key=lambda count: abs(math.log(centre(count) / middle)))
    slow, fast = candidates[segments]
    chosen = _vco_sizes(inputs, resistor, segments, units)
    if slow < floor or fast > ceiling:
        raise SizeError(f"the VCO's bottom frequency is {slow / 1e6:.3g} MHz at ss and "
                        f"{fast / 1e6:.3g} MHz at ff, outside {floor / 1e6:.3g} to "
                        f"{ceiling / 1e6:.3g} MHz")
    reached = vco.frequency(chosen, "ss", top)
    if reached < top_aim:
        raise SizeError(f"the VCO reaches {reached / 1e6:.3g} MHz at ss, under the aim of "
                        f"{top_aim / 1e6:.3g} MHz")
    return chosen


def predict_vco(sizes, bottom_v, top_v, corners=devices.CORNERS, wiring=True):
    """{corner: [f (MHz) at each vco_tune point]}."""
    points = vco.control_points(bottom_v, top_v)
    return {corner: [1e-6 * float(vco.frequency(sizes, corner, point, wiring)) for point in points]
            for corner in corners}


# ERROR PATH
# The turn-on is where the V-to-I carries a fraction of the minimum leg's current. The gain
# and the offset depend on each other through the input segments, so they are solved in turn
# until the gain settles on whole segments. VB follows the turn-on at each corner, since the
# replica is a copy of the V-to-I device.

def size_error_amp(inputs, vco_sizes):
    bottom, top = vco_range(inputs)
    vref = _get(inputs, "vref_v")
    segment = _get(inputs, "error_amp.segment_length_um")
    width = _get(inputs, "error_amp.pair_width_um")
    length = _get(inputs, "error_amp.pair_length_um")
    current = _get(inputs, "error_amp.vref_current_ua") * 1e-6
    fraction = _get(inputs, "error_amp.turn_on_fraction")
    error = _get(inputs, "error_amp.error_mv") * 1e-3
    aim = _get(inputs, "error_amp.error_mhz") * 1e6
    if not 0 < fraction < 1 or not error > 0:
        raise SizeError("the turn-on fraction must lie between 0 and 1 and the error be positive")
    try:
        turn_on = {}
        for corner in devices.CORNERS:
            leg = vco.bias(vco_sizes, corner, bottom)["minimum_a"]
            turn_on[corner] = error_amp.turn_on_v(vco_sizes, corner, fraction * leg, 0.0, top)
        reach = error_amp.control_for(vco_sizes, "ss", aim, bottom, top)
        gain, vb = 10.0, turn_on["tt"]
        for _ in range(20):
            inputs_ = error_amp.input_segments(vref, vb, gain, current, segment)
            feedback = math.ceil(gain * inputs_ - 1e-9)
            budget = error_amp.offset_budget(feedback / inputs_, width, length, vco_sizes.vtoi_width_um,
                                             vco_sizes.vtoi_length_um, inputs_, feedback, segment,
                                             vref, vb)
            needed = error_amp.least_gain(reach, turn_on["ss"], error, budget["total_v"])
            vb = turn_on["tt"] - 3 * needed * budget["total_v"]
            if abs(needed - gain) < 1e-3:
                break
            gain = needed
        else:
            raise SizeError("the error amplifier's gain does not settle")
    except devices.TableError as error_:
        raise SizeError(f"error amplifier: {error_}") from error_
    gain = feedback / inputs_
    sigma_out = gain * budget["total_v"]
    return {"gain": gain, "input_segments": inputs_, "feedback_segments": feedback,
            "segment_length_um": segment, "pair_width_um": width, "pair_length_um": length,
            "offset_sigma_mv": 1e3 * budget["total_v"],
            "vb_v": {corner: turn_on[corner] - 3 * sigma_out for corner in devices.CORNERS},
            "turn_on_v": turn_on, "budget": budget}


# SIGN COMPARATOR
# SGN's pair is the least square nfet_01v8 pair whose wrong zone fits the loop study's bound.
# Its offset counts in the error path's budget in both signs, but not in the op-amp's offset at
# VCTRL, which sets VB.

def sgn_bounds(inputs):
    """The wrong zone (mV), the hysteresis (mV), the delay aim (ns) and the pair's step (um)."""
    zone = _get(inputs, "error_amp.sgn_wrong_zone_mv")
    hysteresis = _get(inputs, "error_amp.sgn_hysteresis_mv")
    if not hysteresis < 2 * zone:
        raise SizeError(f"error_amp.sgn_hysteresis_mv = {hysteresis:g} must lie below twice "
                        f"error_amp.sgn_wrong_zone_mv = {zone:g}, or three sigma has no room")
    delay = _get(inputs, "error_amp.sgn_delay_ns")
    return zone, hysteresis, delay, _get(inputs, "error_amp.sgn_length_step_um")


def size_sgn(inputs):
    zone, hysteresis, delay, step = sgn_bounds(inputs)
    least = max(DRAWN[WIDTH][0], DRAWN[LENGTH][0])
    greatest = min(DRAWN[WIDTH][1], DRAWN[LENGTH][1])
    try:
        side, sigma = error_amp.sgn_pair(1e-3 * zone, 1e-3 * hysteresis, step, least, greatest)
    except devices.TableError as error:
        raise SizeError(f"error_amp.sgn_wrong_zone_mv = {zone:g}: {error}") from error
    return {"pair_width_um": side, "pair_length_um": side, "offset_sigma_mv": 1e3 * sigma,
            "wrong_zone_mv": 1e3 * error_amp.sgn_zone_v(sigma, 1e-3 * hysteresis),
            "hysteresis_mv": hysteresis, "delay_aim_ns": delay, "wrong_zone_bound_mv": zone}


def size_sample_hold(inputs):
    """The capacitor that every term allows at every corner and at the bottom, middle and top of
    the control range."""
    vin = _get(inputs, "vin_v")
    bottom, top = vco_range(inputs)
    widths = (_get(inputs, "sample_hold.switch_n_width_um"), _get(inputs, "sample_hold.switch_p_width_um"))
    length = _get(inputs, "sample_hold.switch_length_um")
    hold = 1 / (2 * _get(inputs, "sample_hold.floor_mhz") * 1e6)
    terms = {}
    try:
        for corner in devices.CORNERS:
            for level in (bottom, (bottom + top) / 2, top):
                found, _ = sample_hold.hold_capacitance(
                    corner, *widths, length, hold, top - bottom, level,
                    _get(inputs, "sample_hold.droop_mv") * 1e-3,
                    _get(inputs, "sample_hold.pedestal_mv") * 1e-3,
                    _get(inputs, "sample_hold.noise_mv") * 1e-3, vin_v=vin)
                for key, value in found.items():
                    terms[key] = max(terms.get(key, 0.0), value)
        setting = max(terms, key=terms.get)
        side = sample_hold.side_for(terms[setting], step_um=_get(inputs, "sample_hold.side_step_um"))
    except devices.TableError as error:
        raise SizeError(f"sample and hold: {error}") from error
    return {"switch_n_width_um": widths[0], "switch_p_width_um": widths[1], "switch_length_um": length,
            "cap_side_um": side, "terms": terms, "setting": setting,
            **{key: _get(inputs, f"sample_hold.{key}") for key in HOLD_LOGIC_KEYS}}


def size_bias(inputs):
    """The beta multiplier's resistor, on its step, for the aimed current at tt, and the
    current that it gives at each corner."""
    fixed = {key: _get(inputs, f"bias.{key}") for key in BIAS_KEYS if key != "resistor_um"}
    devices_ = {key: _get(inputs, f"bias.{key}") for key in BIAS_DEVICE_KEYS}
    aim = _get(inputs, "bias.current_ua") * 1e-6
    step = _get(inputs, "bias.resistor_step_um")
    if fixed["ratio"] != int(fixed["ratio"]) or fixed["ratio"] < 2:
        raise SizeError(f"bias: the ratio must be a whole number of fingers from 2, not {fixed['ratio']}")
    fixed["ratio"] = int(fixed["ratio"])
    positive = {**fixed, **devices_, "resistor_step_um": step, "current_ua": aim}
    negative = [key for key, value in positive.items() if not value > 0]
    if negative:
        raise SizeError(f"bias: {', '.join(negative)} must be positive")
    # below 10 um the current leaves the tables of the 4 um devices
    low, high = 10.0, devices.RESISTOR_LENGTHS_UM[-1]

    def excess(length):
        return bias.current(bias.Sizes(resistor_um=length, vin_v=_get(inputs, "vin_v"), **fixed), "tt") - aim

    try:
        if not excess(high) < 0 < excess(low):
            raise SizeError(f"bias: {aim * 1e6:g} uA needs a resistor outside {low:g} to {high:g} um")
        length = step * round(optimize.brentq(excess, low, high, xtol=1e-6) / step)
        sizes = bias.Sizes(resistor_um=length, vin_v=_get(inputs, "vin_v"), **fixed)
        currents = {corner: bias.current(sizes, corner) for corner in devices.CORNERS}
    except devices.TableError as error:
        raise SizeError(f"bias: {error}") from error
    if abs(currents["tt"] / aim - 1) > BIAS_AIM_TOLERANCE:
        raise SizeError(f"bias: the {step:g} um step gives {currents['tt'] * 1e6:.3g} uA, more than "
                        f"{100 * BIAS_AIM_TOLERANCE:g} % from the {aim * 1e6:g} uA aim")
    return sizes, devices_, currents


# DECISION TIMING
# The comparator evaluates at the rising edge of CLK and every flip-flop takes its mux output at
# the falling edge, so DEC must pass mux2_1 from S to X and meet the setup of dfstp_1 within half
# a period. The clock is the VCO's at VCTRL = VB + G e without the layout's wiring, which runs
# faster than with it. Full scale is the error at which VCTRL reaches the top of its range. Above
# it the clock stays at its top frequency while the decision only gets faster.
#
# The kit's Liberty tables are read at the table point at or above the operating point, and each
# figure is the worst of the rising and falling arcs. S takes DEC's transition from buf_4 into
# 300 fF and X drives 9.3 fF (the D pin's 2.4 fF and the slice's wiring). D takes the mux's output
# transition there, and CLK 0.01 ns, where the setup is longest. tt reads tt_025C_1v80. ss and ff
# have no 1.8 V, 27 C file, so each takes the slower of its -40 C and 100 C files at the highest
# supply that both have at or below 1.8 V (ss_n40C_1v60 against ss_100C_1v60, ff_n40C_1v65
# against ff_100C_1v65). The two temperatures bracket 27 C, and the cells are faster at 1.8 V
# than at either supply.
MUX_NS = {"tt": 0.8220, "ss": 1.8090, "ff": 0.8282}
SETUP_NS = {"tt": 0.2406, "ss": 1.4518, "ff": 0.2675}
LEAST_ERROR_V = 2e-3
TIMING_POINTS = 24
TIMING = ["error_mv", "full_scale_mv", "t_decide_ns", "t_mux_ns", "t_setup_ns", "half_period_ns",
          "slack_ns"]


def timing_errors(full_scale_v, points=TIMING_POINTS):
    """Errors (V) from 2 mV to full scale, half of them even on a log scale, half on a linear one."""
    if not full_scale_v > LEAST_ERROR_V:
        raise SizeError(f"decision timing: full scale {full_scale_v * 1e3:.3g} mV lies below "
                        f"{LEAST_ERROR_V * 1e3:g} mV")
    half = max(2, points // 2)
    return np.unique(np.concatenate([np.geomspace(LEAST_ERROR_V, full_scale_v, half),
                                     np.linspace(LEAST_ERROR_V, full_scale_v, half)]))


def least_slack(errors_v, slack):
    """(least slack, error) over rising errors, refined between the least point's neighbours."""
    errors = [float(error) for error in errors_v]
    if not errors or any(high <= low for low, high in zip(errors, errors[1:])):
        raise SizeError("decision timing: the errors must rise")
    values = [slack(error) for error in errors]
    if not all(math.isfinite(value) for value in values):
        raise SizeError("decision timing: a slack is not a number")
    index = int(np.argmin(values))
    least = (values[index], errors[index])
    if len(errors) > 1:
        low, high = errors[max(index - 1, 0)], errors[min(index + 1, len(errors) - 1)]
        found = optimize.minimize_scalar(slack, bounds=(low, high), method="bounded",
                                         options={"xatol": 1e-4})
        if math.isfinite(found.fun) and found.fun < least[0]:
            least = (float(found.fun), float(found.x))
    return least


def _timing_number(table, key, name):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"decision timing: no {name}")
    return float(value)


def decision_timing(comparator_sizes, vco_sizes, error, top_v, corners=devices.CORNERS,
                    mux_ns=MUX_NS, setup_ns=SETUP_NS, points=TIMING_POINTS):
    """{corner: the least slack (s) over the errors and its parts at that error}."""
    gain = _timing_number(error, "gain", "gain of the error amplifier")
    if not gain > 0:
        raise SizeError(f"decision timing: the error amplifier's gain {gain:g} must be positive")
    inputs = {corner: (_timing_number(error.get("vb_v"), corner, f"VB at {corner}"),
                       1e-9 * _timing_number(mux_ns, corner, f"MUX_NS[{corner}], the mux2_1 S to X delay"),
                       1e-9 * _timing_number(setup_ns, corner, f"SETUP_NS[{corner}], the dfstp_1 setup time"))
              for corner in corners}

    results = {}
    for corner, (vb, mux, setup) in inputs.items():
        known = {}

        def parts(error_v):
            if error_v not in known:
                frequency = vco.frequency(vco_sizes, corner, vb + gain * error_v, wiring=False)
                if not frequency > 0:
                    raise SizeError(f"decision timing: the VCO gives {frequency:g} Hz at {corner}")
                known[error_v] = (0.5 / frequency,
                                  comparator.decision_time(comparator_sizes, corner, error_v)["time_s"])
            return known[error_v]

        def slack(error_v):
            half, decide = parts(error_v)
            return half - decide - mux - setup

        full_scale = (top_v - vb) / gain
        try:
            least, at = least_slack(timing_errors(full_scale, points), slack)
            half, decide = parts(at)
        except devices.TableError as error_:
            raise SizeError(f"decision timing at {corner}: {error_}") from error_
        results[corner] = {"slack_s": least, "error_v": at, "full_scale_v": full_scale,
                           "decide_s": decide, "mux_s": mux, "setup_s": setup, "half_period_s": half}
    return results


def check_timing(timing):
    """Refuses a negative slack at any corner, naming the corner, the error and the parts."""
    for corner, row in timing.items():
        if row["slack_s"] < 0:
            raise SizeError(
                f"decision timing at {corner}: {row['slack_s'] * 1e9:.3g} ns of slack at "
                f"{row['error_v'] * 1e3:.4g} mV of error, t_decide {row['decide_s'] * 1e9:.3g} + mux "
                f"{row['mux_s'] * 1e9:.3g} + setup {row['setup_s'] * 1e9:.3g} ns against half a "
                f"period of {row['half_period_s'] * 1e9:.3g} ns")


def timing_rows(timing):
    """The check's figures at each corner, named with their units."""
    return [{"corner": corner, "error_mv": 1e3 * row["error_v"],
             "full_scale_mv": 1e3 * row["full_scale_v"], "t_decide_ns": 1e9 * row["decide_s"],
             "t_mux_ns": 1e9 * row["mux_s"], "t_setup_ns": 1e9 * row["setup_s"],
             "half_period_ns": 1e9 * row["half_period_s"], "slack_ns": 1e9 * row["slack_s"]}
            for corner, row in timing.items()]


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


def render(inputs, sizes, unit, rows, vco_sizes=None, vco_rows=None, error=None, hold=None,
           biasing=None, sgn=None):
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
    if vco_sizes is not None:
        lines += ["", "[vco]"]
        lines += [f"{key} = {_value(_get(inputs, f'vco.{key}'))}" for key in VCO_RANGE]
        for key in VCO_KEYS:
            value = getattr(vco_sizes, key)
            lines.append(f"{key} = {_value(int(value) if key in ('minimum_segments', 'mirror_units') else float(value))}")
    if error is not None:
        lines += ["", "[error_amp]"]
        for key in ("gain", "input_segments", "feedback_segments", "segment_length_um",
                    "pair_width_um", "pair_length_um", "offset_sigma_mv"):
            lines.append(f"{key} = {_value(error[key])}")
    if sgn is not None:
        lines += ["", "[sgn]"]
        lines += [f"{key} = {_value(float(sgn[key]))}" for key in SGN_KEYS]
    if hold is not None:
        lines += ["", "[sample_hold]"]
        for key in HOLD_KEYS + HOLD_LOGIC_KEYS:
            lines.append(f"{key} = {_value(hold[key])}")
    if biasing is not None:
        bias_sizes, bias_devices, _ = biasing
        lines += ["", "[bias]"]
        for key in BIAS_KEYS:
            value = getattr(bias_sizes, key)
            lines.append(f"{key} = {_value(int(value) if key == 'ratio' else float(value))}")
        lines += [f"{key} = {_value(float(value))}" for key, value in bias_devices.items()]
    for row in rows:
        lines += ["", "[[prediction]]", f'corner = "{row["corner"]}"']
        lines += [f"{key} = {row[key]:.4g}" for key in PREDICTIONS]
    # the frequency at each vco_tune point, with the layout's wiring
    for corner, frequencies in (vco_rows or {}).items():
        lines += ["", "[[vco_prediction]]", f'corner = "{corner}"',
                  "f_mhz = [" + ", ".join(f"{value:.4g}" for value in frequencies) + "]"]
        if error is not None:
            lines += [f"turn_on_v = {error['turn_on_v'][corner]:.4g}", f"vb_v = {error['vb_v'][corner]:.4g}"]
    for corner, value in (biasing[2] if biasing is not None else {}).items():
        lines += ["", "[[bias_prediction]]", f'corner = "{corner}"', f"iout_ua = {1e6 * value:.4g}"]
    return "\n".join(lines) + "\n"


def size_blocks(inputs):
    """Every block's sizes and predictions from the inputs, checked against the kit."""
    sizes = size_comparator(inputs)
    unit = size_pass_unit(inputs)
    vin = _get(inputs, "vin_v")
    rows = predict(sizes, unit, vin, vin - _get(inputs, "vout_v"),
                   _get(inputs, "comparator.aims.overdrive_mv") * 1e-3)
    vco_sizes = size_vco(inputs)
    bottom, top = vco_range(inputs)
    vco_rows = predict_vco(vco_sizes, bottom, top)
    error = size_error_amp(inputs, vco_sizes)
    sgn = size_sgn(inputs)
    hold = size_sample_hold(inputs)
    biasing = size_bias(inputs)
    timing = decision_timing(sizes, vco_sizes, error, top)
    check_timing(timing)
    result = {"inputs": inputs, "comparator": sizes, "unit": unit, "rows": rows, "vco": vco_sizes,
              "vco_rows": vco_rows, "error": error, "sgn": sgn, "hold": hold, "bias": biasing,
              "timing": timing}
    check_drawn({key: value for key, value in chosen(result) if key in COMPUTED})
    result["notes"] = mismatch_notes(sizes, vco_sizes, error, sgn)
    return result


def check_output(inputs_path, out):
    """Refuses an output that would overwrite an input or that has no folder to go into."""
    out, inputs_path = Path(out), Path(inputs_path)
    if out.resolve() == inputs_path.resolve() or (out.exists() and inputs_path.exists()
                                                  and os.path.samefile(out, inputs_path)):
        raise SizeError("the output is the inputs file", out)
    if out.resolve().parent == devices.TABLES.resolve():
        raise SizeError("the output lies among the device tables, which the sizing reads", out)
    if out.is_dir():
        raise SizeError("the output is a folder", out)
    if not out.parent.is_dir():
        raise SizeError(f"no folder {shown(out.parent)} for the output", out)


def _write(out, text):
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, out)
    except OSError as error:
        raise SizeError(f"cannot write it ({error.strerror or error}), so it is left as it was",
                        out) from error
    finally:
        temporary.unlink(missing_ok=True)


def size(inputs_path=INPUTS, out=SIZES):
    """Sizes every block and writes the sizes file. The result holds what was sized and
    predicted, the file's text and its text before (None if there was no file)."""
    out = Path(out)
    check_output(inputs_path, out)
    inputs = read_inputs(inputs_path)
    with in_file(inputs.path):
        result = size_blocks(inputs)
    text = render(inputs, result["comparator"], result["unit"], result["rows"], result["vco"],
                  result["vco_rows"], result["error"], result["hold"], result["bias"], result["sgn"])
    try:
        previous = out.read_text() if out.is_file() else None
    except (OSError, UnicodeDecodeError):
        previous = ""
    _write(out, text)
    result.update(text=text, previous=previous)
    return result


def _flat(table, prefix=""):
    flat = {}
    for key, value in table.items():
        if isinstance(value, dict):
            flat.update(_flat(value, f"{prefix}{key}."))
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for index, item in enumerate(value):
                flat.update(_flat(item, f"{prefix}{key}.{item.get('corner', index)}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def changed_keys(old_text, new_text):
    """Keys of a sizes file whose values differ between two versions of it. An old text that
    does not parse counts as empty, so every key has changed."""
    try:
        old = _flat(tomllib.loads(old_text))
    except tomllib.TOMLDecodeError:
        old = {}
    new = _flat(tomllib.loads(new_text))
    return [key for key in list(new) + [key for key in old if key not in new]
            if old.get(key) != new.get(key)]


# REPORT

def chosen(result):
    """The sizes that the sizing picks, as (sizes file key, value)."""
    sizes, unit, vco_sizes, error = (result[key] for key in ("comparator", "unit", "vco", "error"))
    return [("comparator.vout_finger_width_um", sizes.vout_finger_width_um),
            ("comparator.vref_finger_width_um", sizes.vref_finger_width_um),
            ("comparator.pair_fingers", sizes.pair_fingers),
            ("comparator.load_segments", sizes.load_segments),
            ("comparator.tail_segments", sizes.tail_segments),
            ("pass_unit.width_um", unit["width_um"]),
            ("vco.vtoi_resistor_um", vco_sizes.vtoi_resistor_um),
            ("vco.minimum_segments", vco_sizes.minimum_segments),
            ("vco.mirror_units", vco_sizes.mirror_units),
            ("error_amp.gain", error["gain"]),
            ("error_amp.input_segments", error["input_segments"]),
            ("error_amp.feedback_segments", error["feedback_segments"]),
            ("sgn.pair_width_um", result["sgn"]["pair_width_um"]),
            ("sgn.pair_length_um", result["sgn"]["pair_length_um"]),
            ("sample_hold.cap_side_um", result["hold"]["cap_side_um"]),
            ("bias.resistor_um", result["bias"][0].resistor_um)]


def figure_row(figure, values, condition, relation=None, aim=None, corner=None):
    """One figure at each corner against its aim. relation is "<=", ">=" or "+-" (aim is then
    (centre, half width)), at one corner or at every corner, and a positive margin meets it. An
    aim that the sizing does not predict has None at every corner and no margin."""
    judged = [values[corner]] if corner else list(values.values())
    if relation not in ("<=", ">=", "+-", None):
        raise ValueError(f"no relation {relation!r}")
    if all(value is None for value in judged):
        margin = None
    elif relation == "<=":
        margin = aim - max(judged)
    elif relation == ">=":
        margin = min(judged) - aim
    elif relation == "+-":
        margin = aim[1] - max(abs(value - aim[0]) for value in judged)
    else:
        margin = None
    return {"figure": figure, "values": values, "condition": condition, "relation": relation,
            "aim": aim, "corner": corner, "margin": margin}


def figures(result):
    """Every block's predictions beside its aims, with the conditions they hold at."""
    inputs = result["inputs"]
    vin, vout = _get(inputs, "vin_v"), _get(inputs, "vout_v")
    corners = [row["corner"] for row in result["rows"]]

    def by_corner(key):
        return {row["corner"]: row[key] for row in result["rows"]}

    offset = "comparator.aims"
    samples = _get(inputs, f"{offset}.offset_samples")
    bound = _get(inputs, f"{offset}.prediction_bound")
    reserve = _get(inputs, "pass_unit.reserve")
    low, _ = load_range(inputs)
    rows = [
        figure_row("offset_sigma_mv", by_corner("offset_sigma_mv"),
                   f"at {vout:g} V, {_get(inputs, f'{offset}.offset_sigma_mv'):g} mV less the spread of "
                   f"{samples} samples and the proof's {100 * bound:g} %", "<=", 1e3 * offset_aim_v(inputs)),
        figure_row("preamp_gain", by_corner("preamp_gain"), f"preamplifier at {vout:g} V"),
        figure_row("decision_ns", by_corner("decision_ns"),
                   f"{_get(inputs, f'{offset}.overdrive_mv'):g} mV overdrive", "<=",
                   _get(inputs, f"{offset}.decision_ns")),
        figure_row("energy_pj", by_corner("energy_pj"), "a decision, without the preamplifier"),
        figure_row("unit_ma", by_corner("unit_ma"),
                   f"{1e3 * (vin - vout):g} mV dropout, load_max_ma over "
                   f"{array_units(inputs) * (1 - reserve):g} units", ">=", 1e3 * unit_target_a(inputs), "ss"),
        figure_row("unit_ma", by_corner("unit_ma"), "under load_min_ma, so code 0 is never needed",
                   "<=", 1e3 * low)]

    vco_rows = result["vco_rows"]
    bottom, top = vco_range(inputs)
    floor, ceiling, top_aim = vco_aims(inputs)
    tightened = f"aim tightened by the proof's {100 * _get(inputs, 'vco.aims.prediction_bound'):g} %"
    rows += [
        figure_row("f_bottom_mhz", {corner: vco_rows[corner][0] for corner in corners},
                   f"VCTRL {bottom:g} V with wiring, {tightened}", ">=", 1e-6 * floor, "ss"),
        figure_row("f_bottom_mhz", {corner: vco_rows[corner][0] for corner in corners},
                   f"VCTRL {bottom:g} V with wiring, {tightened}", "<=", 1e-6 * ceiling, "ff"),
        figure_row("f_top_mhz", {corner: vco_rows[corner][-1] for corner in corners},
                   f"VCTRL {top:g} V with wiring, {tightened}", ">=", 1e-6 * top_aim, "ss")]

    error = result["error"]
    error_v = _get(inputs, "error_amp.error_mv") * 1e-3
    reached = {corner: 1e-6 * vco.frequency(result["vco"], corner,
                                             min(error["vb_v"][corner] + error["gain"] * error_v, top))
               for corner in corners}
    sigma_out = error["gain"] * error["offset_sigma_mv"]
    rows += [
        figure_row("vb_v", {corner: error["vb_v"][corner] for corner in corners},
                   f"3 sigma ({3 * sigma_out:.3g} mV) below the V-to-I's turn-on"),
        figure_row("f_error_mhz", reached, f"{1e3 * error_v:g} mV of error, VCTRL = VB + G e",
                   ">=", _get(inputs, "error_amp.error_mhz"), "ss")]

    sgn, budget = result["sgn"], error["budget"]
    rows += [
        figure_row("error_sigma_mv", {corner: error["offset_sigma_mv"] for corner in corners},
                   f"op-amp pair {1e3 * budget['amplifier_v']:.3g}, resistor ratio "
                   f"{1e3 * budget['resistors_v']:.3g} and VB replica {1e3 * budget['replica_v']:.3g} mV "
                   f"in quadrature, and SGN's {sgn['offset_sigma_mv']:.3g} mV apart in either sign"),
        figure_row("sgn_zone_mv", {corner: sgn["wrong_zone_mv"] for corner in corners},
                   f"3 sigma of the {sgn['pair_width_um']:g} x {sgn['pair_length_um']:g} um pair "
                   f"({3 * sgn['offset_sigma_mv']:.3g} mV) and half of {sgn['hysteresis_mv']:g} mV "
                   "hysteresis, in either sign", "<=", sgn["wrong_zone_bound_mv"]),
        figure_row("sgn_delay_ns", {corner: None for corner in corners},
                   "from a crossing of VREF to SGN, not predicted by the sizing", "<=",
                   sgn["delay_aim_ns"])]

    hold = result["hold"]
    side = hold["cap_side_um"]
    levels = ", ".join(f"{key} {_get(inputs, f'sample_hold.{key}_mv'):g}"
                       for key in ("droop", "pedestal", "noise"))
    rows.append(figure_row(
        "hold_cap_ff", {corner: 1e15 * devices.mim_capacitance(corner, side, side) for corner in corners},
        f"{side:g} um side, set by {hold['setting'].removesuffix('_f')} ({levels} mV)", ">=",
        1e15 * hold["terms"][hold["setting"]], "tt"))

    bias_sizes, _, currents = result["bias"]
    aim = _get(inputs, "bias.current_ua")
    rows.append(figure_row("iout_ua", {corner: 1e6 * currents[corner] for corner in corners},
                           f"bias resistor {bias_sizes.resistor_um:g} um", "+-",
                           (aim, BIAS_AIM_TOLERANCE * aim), "tt"))
    rows.append(figure_row("slack_ns", {corner: 1e9 * result["timing"][corner]["slack_s"]
                                        for corner in corners},
                           "decision, mux and setup in half a period, least from 2 mV to full scale",
                           ">=", 0.0))
    return rows


# MISMATCH PAIRS
# Every device whose mismatch the sizing takes from the Pelgrom table, as the comparator's offset,
# the error amplifier's offset budget and SGN's pair take it.

def mismatch_devices(comparator_sizes, vco_sizes, error, sgn):
    """(name, device, W, L) of each."""
    return [("comparator preamplifier pair", comparator.N, comparator_sizes.vout_finger_width_um,
             comparator_sizes.pair_length_um),
            ("comparator latch input pair", comparator.N, comparator_sizes.input_width_um,
             comparator_sizes.input_length_um),
            ("comparator nfet latch", comparator.N, comparator_sizes.nlatch_width_um,
             comparator_sizes.nlatch_length_um),
            ("comparator pfet latch", comparator.P, comparator_sizes.platch_width_um,
             comparator_sizes.platch_length_um),
            ("error amplifier pair", error_amp.N, error["pair_width_um"], error["pair_length_um"]),
            ("VB replica and V-to-I", error_amp.N, vco_sizes.vtoi_width_um, vco_sizes.vtoi_length_um),
            ("SGN input pair", error_amp.N, sgn["pair_width_um"], sgn["pair_length_um"])]


def mismatch_notes(comparator_sizes, vco_sizes, error, sgn):
    """A line for each device whose mismatch comes from a pair of another size."""
    notes = []
    for name, device, width, length in mismatch_devices(comparator_sizes, vco_sizes, error, sgn):
        pair = devices.nearest_pair(device, width, length)
        if abs(pair["w_um"] - width) > 1e-9 or abs(pair["l_um"] - length) > 1e-9:
            notes.append(f"{name}, {device} {width:g} x {length:g} um, takes its mismatch from the "
                         f"{pair['w_um']:g} x {pair['l_um']:g} um pair")
    return notes


class _SizesFile(dict):
    def __init__(self, table, path):
        super().__init__(table)
        self.path = Path(path)


def _sizes_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no sizes {shown(path)}")
    try:
        return _SizesFile(tomllib.loads(path.read_text()), path)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"cannot read {shown(path)}: {error}") from error


def read_sizes(path=SIZES):
    """The comparator sizes, the unit and the operating conditions from a sizes file."""
    table = _sizes_table(path)
    with in_file(path):
        try:
            comparator_sizes = comparator.Sizes(
                vin_v=_get(table, "vin_v"), vcm_v=_get(table, "vout_v"),
                **{key: _get(table, f"comparator.{key}") for key in COMPARATOR_KEYS})
        except devices.TableError as error:
            raise SizeError(str(error)) from error
        unit = {key: _get(table, f"pass_unit.{key}") for key in UNIT_KEYS}
        return comparator_sizes, unit, {"vin_v": _get(table, "vin_v"), "vout_v": _get(table, "vout_v"),
                                        "overdrive_v": _get(table, "overdrive_mv") * 1e-3}


def read_vco(path=SIZES):
    """The VCO's sizes and its control range (V) from a sizes file."""
    table = _sizes_table(path)
    with in_file(path):
        try:
            sizes = vco.Sizes(vin_v=_get(table, "vin_v"),
                              **{key: _get(table, f"vco.{key}") for key in VCO_KEYS})
        except devices.TableError as error:
            raise SizeError(str(error)) from error
        return sizes, vco_range(table)


def tcl(path=SIZES):
    """Tcl that sets sizes(CELL.KEY) for every size, for the xschem and Magic generators."""
    sizes, unit, _ = read_sizes(path)
    lines = [f"# Generated by measolve tcl from {Path(path).name}."]
    for key in COMPARATOR_KEYS:
        lines.append(f"set sizes(comparator.{key}) {_value(getattr(sizes, key))}")
    for key in UNIT_KEYS:
        lines.append(f"set sizes(pass_unit.{key}) {_value(unit[key])}")
    vco_sizes, _ = read_vco(path)
    for key in VCO_KEYS:
        lines.append(f"set sizes(vco.{key}) {_value(getattr(vco_sizes, key))}")
    table = _sizes_table(path)
    with in_file(path):
        for key in BIAS_KEYS + BIAS_DEVICE_KEYS:
            lines.append(f"set sizes(bias.{key}) {_value(_get(table, f'bias.{key}'))}")
        for key in HOLD_KEYS + HOLD_LOGIC_KEYS:
            lines.append(f"set sizes(sample_hold.{key}) {_value(_get(table, f'sample_hold.{key}'))}")
        for key in SGN_KEYS:
            lines.append(f"set sizes(sgn.{key}) {_value(_get(table, f'sgn.{key}'))}")
    return "\n".join(lines) + "\n"
