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

COMPARATOR_KEYS = [field for field in comparator.Sizes.__dataclass_fields__
                   if field not in ("vin_v", "vcm_v")]
UNIT_KEYS = ["width_um", "length_um", "fingers", "series_ohm_um"]
PREDICTIONS = ["offset_sigma_mv", "preamp_gain", "decision_ns", "energy_pj", "unit_ma"]
VCO_KEYS = [field for field in vco.Sizes.__dataclass_fields__ if field != "vin_v"]
HOLD_KEYS = ["switch_n_width_um", "switch_p_width_um", "switch_length_um", "cap_side_um"]
HOLD_LOGIC_KEYS = ["logic_n_width_um", "logic_p_width_um", "logic_length_um"]
BIAS_KEYS = [field for field in bias.Sizes.__dataclass_fields__ if field != "vin_v"]
BIAS_AIM_TOLERANCE = 0.05
BIAS_DEVICE_KEYS = ["startup_p_width_um", "startup_p_length_um", "startup_sense_width_um",
                    "startup_sense_length_um", "startup_kick_width_um", "startup_kick_length_um",
                    "logic_n_width_um", "logic_p_width_um", "logic_length_um"]
VCO_PICKED = ["vtoi_resistor_um", "minimum_segments", "mirror_units"]
VCO_RANGE = ["control_bottom_v", "control_top_v"]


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


def size_vco(inputs):
    bottom, top = vco_range(inputs)
    bound = _get(inputs, "vco.aims.prediction_bound")
    floor = _get(inputs, "vco.aims.fmin_ss_mhz") * 1e6 * (1 + bound)
    ceiling = _get(inputs, "vco.aims.fmin_ff_mhz") * 1e6 / (1 + bound)
    top_aim = _get(inputs, "vco.aims.ftop_ss_mhz") * 1e6 * (1 + bound)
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
           biasing=None):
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


def size(inputs_path=INPUTS, out=SIZES):
    inputs = read_inputs(inputs_path)
    sizes = size_comparator(inputs)
    unit = size_pass_unit(inputs)
    vin = _get(inputs, "vin_v")
    rows = predict(sizes, unit, vin, vin - _get(inputs, "vout_v"),
                   _get(inputs, "comparator.aims.overdrive_mv") * 1e-3)
    vco_sizes = size_vco(inputs)
    vco_rows = predict_vco(vco_sizes, *vco_range(inputs))
    error = size_error_amp(inputs, vco_sizes)
    hold = size_sample_hold(inputs)
    biasing = size_bias(inputs)
    timing = decision_timing(sizes, vco_sizes, error, vco_range(inputs)[1])
    check_timing(timing)

    out = Path(out)
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(render(inputs, sizes, unit, rows, vco_sizes, vco_rows, error, hold,
                                    biasing))
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return sizes, unit, rows, vco_sizes, vco_rows, timing


def _sizes_table(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no sizes {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"cannot read {path}: {error}") from error


def read_sizes(path=SIZES):
    """The comparator sizes, the unit and the operating conditions from a sizes file."""
    table = _sizes_table(path)
    comparator_sizes = comparator.Sizes(
        vin_v=_get(table, "vin_v"), vcm_v=_get(table, "vout_v"),
        **{key: _get(table, f"comparator.{key}") for key in COMPARATOR_KEYS})
    unit = {key: _get(table, f"pass_unit.{key}") for key in UNIT_KEYS}
    return comparator_sizes, unit, {"vin_v": _get(table, "vin_v"), "vout_v": _get(table, "vout_v"),
                                    "overdrive_v": _get(table, "overdrive_mv") * 1e-3}


def read_vco(path=SIZES):
    """The VCO's sizes and its control range (V) from a sizes file."""
    table = _sizes_table(path)
    try:
        sizes = vco.Sizes(vin_v=_get(table, "vin_v"),
                          **{key: _get(table, f"vco.{key}") for key in VCO_KEYS})
    except devices.TableError as error:
        raise SizeError(f"{path}: {error}") from error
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
    for key in BIAS_KEYS + BIAS_DEVICE_KEYS:
        lines.append(f"set sizes(bias.{key}) {_value(_get(table, f'bias.{key}'))}")
    for key in HOLD_KEYS + HOLD_LOGIC_KEYS:
        lines.append(f"set sizes(sample_hold.{key}) {_value(_get(table, f'sample_hold.{key}'))}")
    return "\n".join(lines) + "\n"
