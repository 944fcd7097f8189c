import math

from measolve import devices
from measolve.devices import TableError

N = "nfet_01v8"
P = "pfet_01v8"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


# HOLD CAPACITOR
# A transmission gate (nfet and pfet) samples VCTRL onto a cap_mim_m3_1 and opens while CLK is
# high, which lasts half a period, longest at fmin. Three terms bound the capacitor from below:
# - droop: both devices off, with the full swing across them, leak I_off for the hold, so
#   C >= I_off t_hold / droop;
# - pedestal: as the gate opens each device returns half its channel charge, Cox W L (VGS - VT),
#   and its gate-drain overlap couples the clock's swing, and the nfet's and pfet's shares cancel
#   only in part, so C >= |Q_n - Q_p| / pedestal;
# - kT/C noise: C >= k T / noise^2.
# Cox W L comes from the tables as the device's cgg at VGS = VIN, and the overlap as its cgg at
# VGS = 0 over two.

def off_current_a(corner, width_n_um, width_p_um, length_um, swing_v):
    """Leakage of both off devices with swing_v across them."""
    drain = min(max(swing_v, devices.VDS_V[0]), devices.VDS_V[-1])
    leak_n = width_n_um * devices.lookup(N, corner, length_um, vgs=0.0, vds=drain)["id_w_a_per_um"]
    leak_p = width_p_um * devices.lookup(P, corner, length_um, vgs=0.0, vds=drain)["id_w_a_per_um"]
    return leak_n + leak_p


def injected_charge_c(corner, width_n_um, width_p_um, length_um, level_v, vin_v=1.8):
    """Net charge (C) that the opening gate leaves on the capacitor at level_v."""
    shares = []
    for device, width, overdrive in ((N, width_n_um, vin_v - level_v), (P, width_p_um, level_v)):
        on = devices.lookup(device, corner, length_um, vgs=vin_v, vds=devices.VDS_V[0])
        off = devices.lookup(device, corner, length_um, vgs=0.0, vds=devices.VDS_V[0])
        threshold = devices.lookup(device, corner, length_um, id_w=1e-7 / length_um,
                                   vds=devices.VDS_V[0])["vgs_v"]
        channel = width * on["cgg_w_f_per_um"] * max(overdrive - threshold, 0.0) / 2
        overlap = width * off["cgg_w_f_per_um"] / 2 * vin_v
        shares.append(channel + overlap)
    # the nfet's gate falls and pulls charge off the node, the pfet's rises and puts it back
    return abs(shares[0] - shares[1])


def hold_capacitance(corner, width_n_um, width_p_um, length_um, hold_s, swing_v, level_v,
                     droop_v, pedestal_v, noise_v, temp_c=27.0, vin_v=1.8):
    """The least capacitance (F) that each term allows, and which term sets it."""
    for name, value in (("hold", hold_s), ("droop", droop_v), ("pedestal", pedestal_v),
                        ("noise", noise_v)):
        if not value > 0:
            raise TableError(f"a {name} of {value!r}")
    terms = {
        "droop_f": off_current_a(corner, width_n_um, width_p_um, length_um, swing_v) * hold_s / droop_v,
        "pedestal_f": injected_charge_c(corner, width_n_um, width_p_um, length_um, level_v, vin_v)
        / pedestal_v,
        "noise_f": BOLTZMANN * (temp_c + KELVIN) / noise_v ** 2,
    }
    setting = max(terms, key=terms.get)
    return terms, setting


def side_for(capacitance_f, corner="tt", step_um=0.5):
    """Side of the least square cap_mim_m3_1, on a step, of at least capacitance_f."""
    area, perimeter, (low, high) = devices.read_capacitor(corner)
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance_f)) / (2 * area)
    side = max(low, step_um * math.ceil(side / step_um - 1e-9))
    if side > high:
        raise TableError(f"a MIM of {capacitance_f * 1e15:.3g} fF needs a side of {side:g} um, "
                         f"past the table's {high:g} um")
    return side


# TRACKING
# While the switch is closed the capacitor follows the error amplifier's output through the
# gate's on-resistance, taken at the tables' least VDS (0.1 V) with each device's body at its
# rail. The nfet's source sits at the level and the pfet's at VIN - level from its body, so each
# device's body effect grows toward the end of the range where the other carries the current.

def switch_on_ohm(corner, width_n_um, width_p_um, length_um, level_v, vin_v=1.8):
    """On-resistance of the transmission gate with both sides at level_v."""
    drain = devices.VDS_V[0]
    largest_vsb = devices.VSB_V[-1]
    current = 0.0
    for device, width, vgs, vsb in ((N, width_n_um, vin_v - level_v, level_v),
                                    (P, width_p_um, level_v, vin_v - level_v)):
        if vgs > devices.VGS_STEP_V:
            point = devices.lookup(device, corner, length_um, vgs=min(vgs, devices.VGS_MAX_V),
                                   vds=drain, vsb=min(max(vsb, 0.0), largest_vsb))
            current += width * point["id_w_a_per_um"]
    if not current > 0:
        raise TableError(f"the S/H switch is off at {level_v:g} V ({corner})")
    return drain / current

