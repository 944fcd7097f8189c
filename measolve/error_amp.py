import math

from measolve import devices, vco
from measolve.devices import TableError

N = "nfet_01v8"


# NETWORK
# A difference amplifier on four res_xhigh_po_0p69 strings of equal segments: R1 from N to the
# op-amp's inverting input and R2 from there to VCTRL, R1 from P to the non-inverting input and
# R2 from there to VB. With matched pairs
#     VCTRL = VB + (R2 / R1) (P - N),   G = R2 / R1 = feedback segments / input segments,
# and each input draws (P - VB) / (R1 + R2) at P = N. With a ratio error d between the pairs,
# P = N leaves VCTRL off VB by G (P - VB) d / (1 + G), which is (P - VB) d / (1 + G) at the input.

def input_current_a(vref_v, vb_v, input_segments, feedback_segments, segment_um, corner="tt"):
    segment = devices.resistance(corner, segment_um)
    return (vref_v - vb_v) / ((input_segments + feedback_segments) * segment)


def input_segments(vref_v, vb_v, gain, current_a, segment_um, corner="tt"):
    """Least input segments for which each input draws at most current_a."""
    if not gain > 0 or not current_a > 0:
        raise TableError(f"a gain of {gain!r} and an input current of {current_a!r} A")
    segment = devices.resistance(corner, segment_um)
    return max(1, math.ceil((vref_v - vb_v) / (current_a * (1 + gain) * segment) - 1e-9))


# TURN-ON AND VB
# The V-to-I device turns on where it carries turn_on_a. A replica of it, with its own
# degeneration, sits at a smaller current, so its gate (VB) lies below the turn-on by the
# weak-inversion slope times the log of the ratio. The replica's current is picked so that the
# gap is three sigma of the error path's offset at VCTRL.

def turn_on_v(vco_sizes, corner, current_a, low_v=0.0, high_v=1.4):
    """VCTRL at which the V-to-I device carries current_a."""
    if not current_a > 0:
        raise TableError(f"a turn-on current of {current_a!r} A")
    for _ in range(24):
        middle = (low_v + high_v) / 2
        if vco.bias(vco_sizes, corner, middle)["vtoi_a"] < current_a:
            low_v = middle
        else:
            high_v = middle
    return (low_v + high_v) / 2


# OFFSET
# Input-referred (at P - N) sigma of three independent terms:
#     op-amp input pair       sigma_pair (1 + G) / G
#     resistor ratio          (VREF - VB) d / (1 + G), d from the resistor pairs of R1 and R2
#     VB replica              sigma of the replica and V-to-I pair / G
# The pairs' sigmas come from the Pelgrom tables (devices.local_coefficient and
# devices.resistor_mismatch, the latter measured on the kit's own res_xhigh_po mismatch).

def pair_sigma_v(device, width_um, length_um):
    coefficient = devices.local_coefficient(device, width_um, length_um, "avt_mv_um")
    return 1e-3 * coefficient / math.sqrt(width_um * length_um)


def offset_budget(gain, pair_width_um, pair_length_um, vtoi_width_um, vtoi_length_um,
                  input_segments_, feedback_segments, segment_um, vref_v, vb_v):
    """Input-referred sigma (V) of each term and their sum in quadrature."""
    if not gain > 0:
        raise TableError(f"a gain of {gain!r}")
    amplifier = pair_sigma_v(N, pair_width_um, pair_length_um) * (1 + gain) / gain
    ratio = math.hypot(devices.resistor_mismatch(input_segments_ * segment_um),
                       devices.resistor_mismatch(feedback_segments * segment_um))
    resistors = (vref_v - vb_v) * ratio / (1 + gain)
    replica = pair_sigma_v(N, vtoi_width_um, vtoi_length_um) / gain
    return {"amplifier_v": amplifier, "resistors_v": resistors, "replica_v": replica,
            "total_v": math.sqrt(amplifier ** 2 + resistors ** 2 + replica ** 2)}


# GAIN
# With VB three sigma below the turn-on, an error e gives VCTRL = Von + G (e - 3 sigma_in), so
# the clock reaches f_aim at e_aim when G >= (V(f_aim) - Von) / (e_aim - 3 sigma_in).

def control_for(vco_sizes, corner, frequency_hz, low_v, high_v):
    """VCTRL at which the VCO runs at frequency_hz."""
    if not vco.frequency(vco_sizes, corner, low_v) < frequency_hz <= vco.frequency(vco_sizes, corner, high_v):
        raise TableError(f"{frequency_hz / 1e6:g} MHz lies outside the VCO's range at {corner}")
    for _ in range(24):
        middle = (low_v + high_v) / 2
        if vco.frequency(vco_sizes, corner, middle) < frequency_hz:
            low_v = middle
        else:
            high_v = middle
    return high_v


def least_gain(control_v, turn_on, error_v, sigma_in_v):
    margin = error_v - 3 * sigma_in_v
    if not margin > 0:
        raise TableError(f"three sigma of offset ({3e3 * sigma_in_v:.3g} mV) swallows the "
                         f"{1e3 * error_v:g} mV error")
    return (control_v - turn_on) / margin


# SIGN COMPARATOR
# SGN steers the abs stage, and while it is wrong the abs stage passes -abs(error). Its wrong
# zone is three sigma of its input offset plus half its hysteresis, in either sign. The input
# pair is a square nfet_01v8 pair, the least on the step whose zone fits. A side that no
# measured pair covers has no sigma, so it is passed over.

def sgn_zone_v(sigma_v, hysteresis_v):
    return 3 * sigma_v + hysteresis_v / 2


def sgn_pair(zone_v, hysteresis_v, step_um, least_um, greatest_um):
    """(side (um), sigma (V)) of the least square pair on the step whose wrong zone is within zone_v."""
    if not (zone_v > 0 and 0 < hysteresis_v < 2 * zone_v):
        raise TableError(f"an SGN wrong zone of {zone_v!r} V with {hysteresis_v!r} V of hysteresis")
    if not (step_um > 0 and 0 < least_um <= greatest_um):
        raise TableError(f"an SGN pair on a {step_um!r} um step from {least_um!r} to {greatest_um!r} um")
    best = None
    for steps in range(math.ceil(least_um / step_um - 1e-9), math.floor(greatest_um / step_um + 1e-9) + 1):
        side = round(steps * step_um, 6)
        try:
            sigma = pair_sigma_v(N, side, side)
        except devices.CoverageError:
            continue
        if sgn_zone_v(sigma, hysteresis_v) <= zone_v:
            return side, sigma
        if best is None or sigma < best[1]:
            best = (side, sigma)
    if best is None:
        raise TableError(f"no measured {N} pair covers a square pair from {least_um:g} to "
                         f"{greatest_um:g} um on a {step_um:g} um step")
    side, sigma = best
    raise TableError(f"no square {N} pair up to {greatest_um:g} um meets an SGN wrong zone of "
                     f"{1e3 * zone_v:g} mV, and the {side:g} x {side:g} um pair gives "
                     f"{1e3 * sgn_zone_v(sigma, hysteresis_v):.4g} mV")
