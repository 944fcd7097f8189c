import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from measolve import devices
from measolve.devices import TableError

N = "nfet_01v8"
P = "pfet_01v8"
STAGES = 5

# A stage's output starts to move only once its input has passed the opposing switch's
# threshold, and while both switches conduct part of the starving current flows straight
# through, so each edge takes longer than C (VIN/2) / I. K is the ratio of the period of a
# schematic ring with these switches and load capacitors to that of the ideal ring (K = 1). It
# came out between 1.11 and 1.19 at 0.45 V and 1.25 V of control at tt, ss and ff.
K = 1.15


@dataclass
class Sizes:
    """Every device of the VCO. Lengths and widths in um, one finger each unless named."""
    vtoi_width_um: float
    vtoi_length_um: float
    vtoi_resistor_um: float
    minimum_segments: int
    segment_length_um: float
    mirror_units: int                # fingers of the master diode, each one starving device wide
    mirror_p_width_um: float
    mirror_p_length_um: float
    mirror_n_width_um: float
    mirror_n_length_um: float
    switch_n_width_um: float
    switch_n_length_um: float
    switch_p_width_um: float
    switch_p_length_um: float
    load_cap_side_um: float
    buffer_n_width_um: float
    buffer_p_width_um: float
    buffer_length_um: float
    off_switch_width_um: float
    logic_n_width_um: float
    logic_p_width_um: float
    logic_length_um: float
    wiring_ff: float                 # each ring node, from the layout
    vin_v: float = 1.8

    def __post_init__(self):
        for name, value in vars(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0 or (value == 0 and name != "wiring_ff"):
                raise TableError(f"VCO size {name} = {value!r} must be a positive number")
        for name in ("minimum_segments", "mirror_units"):
            if int(getattr(self, name)) != getattr(self, name):
                raise TableError(f"VCO size {name} = {getattr(self, name)!r} must be a whole number")


def _diode(device, corner, current_a, width_um, length_um):
    """VGS of a diode-connected device (VDS = VGS) carrying current_a."""
    vgs = 0.9
    for _ in range(100):
        update = devices.lookup(device, corner, length_um, id_w=current_a / width_um, vds=vgs)["vgs_v"]
        if abs(update - vgs) < 1e-7:
            return update
        vgs = update
    raise TableError(f"no diode voltage found for {device} at {current_a:g} A ({corner})")


# BIAS
# The V-to-I device carries I = (VCTRL - VGS(I)) / RVI with VGS from the tables at its source
# voltage I RVI (VSB) and its drain on the master diode, so the same solve covers the device's
# turn-on and the linear part above it. The minimum-current leg is a res_xhigh_po string from the
# master diode's gate to ground, I = V(pbias) / RMIN. The master diode has mirror_units fingers,
# and each starving PMOS is one finger, so the ring runs on 1 / mirror_units of the sum. The
# power-down switches in both legs are left out (16 mV at 40 uA in the V-to-I leg).

def _vtoi_current(sizes, corner, vctrl_v, pbias_v, resistor_ohm):
    def current(trial):
        source = trial * resistor_ohm
        gate = vctrl_v - source
        if gate <= 0:
            return 0.0
        drain = min(max(pbias_v - source, devices.VDS_V[0]), devices.VDS_V[-1])
        body = min(source, devices.VSB_V[-1])
        return sizes.vtoi_width_um * devices.lookup(N, corner, sizes.vtoi_length_um, vgs=gate,
                                                    vds=drain, vsb=body)["id_w_a_per_um"]

    high = max(vctrl_v, 0.0) / resistor_ohm
    if current(1e-15) <= 1e-15 or high == 0:
        return 0.0
    solution = optimize.brentq(lambda trial: current(trial) - trial, 1e-15, high, xtol=1e-15,
                               rtol=1e-10)
    # the point itself must lie inside the tables; only the bracketing may clip
    source = solution * resistor_ohm
    if solution > 0 and vctrl_v - source > 0:
        devices.lookup(N, corner, sizes.vtoi_length_um, vgs=vctrl_v - source,
                       vds=pbias_v - source, vsb=source)
    return solution


def bias(sizes, corner, vctrl_v):
    """Currents (A) and bias voltages (V) of the VCO at one control voltage."""
    vtoi_ohm = devices.resistance(corner, sizes.vtoi_resistor_um)
    minimum_ohm = sizes.minimum_segments * devices.resistance(corner, sizes.segment_length_um)
    units = int(sizes.mirror_units)
    master_width = units * sizes.mirror_p_width_um
    total = 0.5 * sizes.vin_v / minimum_ohm
    for _ in range(200):
        vsg = _diode(P, corner, total, master_width, sizes.mirror_p_length_um)
        pbias = sizes.vin_v - vsg
        minimum = pbias / minimum_ohm
        vtoi = _vtoi_current(sizes, corner, vctrl_v, pbias, vtoi_ohm)
        if abs(vtoi + minimum - total) <= 1e-9 * total:
            break
        total = vtoi + minimum
    else:
        raise TableError(f"the VCO bias does not settle at {vctrl_v:g} V ({corner})")

    p_unit = sizes.mirror_p_width_um * devices.lookup(
        P, corner, sizes.mirror_p_length_um, vgs=vsg, vds=sizes.vin_v / 2)["id_w_a_per_um"]
    nbias = 0.6
    for _ in range(100):
        branch = sizes.mirror_p_width_um * devices.lookup(
            P, corner, sizes.mirror_p_length_um, vgs=vsg, vds=sizes.vin_v - nbias)["id_w_a_per_um"]
        update = devices.lookup(N, corner, sizes.mirror_n_length_um,
                                id_w=branch / sizes.mirror_n_width_um, vds=nbias)["vgs_v"]
        if abs(update - nbias) < 1e-7:
            break
        nbias = update
    else:
        raise TableError(f"the VCO's NMOS bias does not settle at {vctrl_v:g} V ({corner})")
    n_unit = sizes.mirror_n_width_um * devices.lookup(
        N, corner, sizes.mirror_n_length_um, vgs=update, vds=sizes.vin_v / 2)["id_w_a_per_um"]
    return {"vtoi_a": vtoi, "minimum_a": minimum, "pbias_v": pbias, "nbias_v": update,
            "p_unit_a": p_unit, "n_unit_a": n_unit, "branch_a": branch}


# CAPACITANCE
# Each ring node carries its load capacitor, the gates of the next stage's switches, the drains
# of its own switches and the wiring. A gate's charge is the average of cgg over VGS from 0 to
# VIN (its drain at VIN/2). A drain's is the average of cdd over VDS, half the time with the
# device off and half with it fully on. The node that feeds the buffer also carries the
# buffer's gates and the drain of the power-down hold device.

def gate_capacitance(device, corner, width_um, length_um, vin_v=1.8):
    points = devices.curve(None, length_um, vin_v / 2, parts=devices.table_slices(device, corner))
    points = points[points["vgs_v"] <= vin_v + 1e-9]
    gate = points["vgs_v"].to_numpy()
    if gate[-1] < vin_v - 1e-6:
        raise TableError(f"the {device} table stops at VGS = {gate[-1]:g} V, below VIN")
    average = np.trapezoid(points["cgg_f"].to_numpy(), gate) / (gate[-1] - gate[0])
    return width_um / devices.WIDTH_UM * average


def drain_capacitance(device, corner, width_um, length_um, vin_v=1.8):
    drains = np.array(devices.VDS_V)
    total = 0.0
    for gate in (0.0, vin_v):
        values = [devices.lookup(device, corner, length_um, vgs=gate, vds=drain)["cdd_w_f_per_um"]
                  for drain in drains]
        total += np.trapezoid(values, drains) / (drains[-1] - drains[0]) / 2
    return width_um * total


def capacitances(sizes, corner, wiring=True):
    """Capacitance (F) of each ring node, the buffer's node first."""
    vin = sizes.vin_v
    load = devices.mim_capacitance(corner, sizes.load_cap_side_um, sizes.load_cap_side_um)
    gates = (gate_capacitance(N, corner, sizes.switch_n_width_um, sizes.switch_n_length_um, vin)
             + gate_capacitance(P, corner, sizes.switch_p_width_um, sizes.switch_p_length_um, vin))
    drains = (drain_capacitance(N, corner, sizes.switch_n_width_um, sizes.switch_n_length_um, vin)
              + drain_capacitance(P, corner, sizes.switch_p_width_um, sizes.switch_p_length_um, vin))
    node = load + gates + drains + (sizes.wiring_ff * 1e-15 if wiring else 0.0)
    buffer = (gate_capacitance(N, corner, sizes.buffer_n_width_um, sizes.buffer_length_um, vin)
              + gate_capacitance(P, corner, sizes.buffer_p_width_um, sizes.buffer_length_um, vin)
              + drain_capacitance(P, corner, sizes.logic_p_width_um, sizes.logic_length_um, vin))
    return [node + buffer] + [node] * (STAGES - 1)


# FREQUENCY
# Each node is charged by the PMOS starving current and discharged by the NMOS one, and the
# next stage switches once the node is halfway, so a period is the sum over the nodes of
# C VIN / 2 (1 / Ip + 1 / In), times K. With equal currents this is f = I / (N C VIN K).

def frequency(sizes, corner, vctrl_v, wiring=True):
    """Frequency (Hz) at one control voltage; wiring=False for the schematic."""
    currents = bias(sizes, corner, vctrl_v)
    charge = sum(capacitances(sizes, corner, wiring)) * sizes.vin_v / 2
    period = K * charge * (1 / currents["p_unit_a"] + 1 / currents["n_unit_a"])
    return float(1 / period)


def control_points(bottom_v, top_v, steps=9):
    """The vco_tune bench's control voltages: steps equal steps from bottom to top."""
    if not top_v > bottom_v or steps < 2:
        raise TableError(f"a control range from {bottom_v!r} V to {top_v!r} V in {steps} steps")
    return [bottom_v + (top_v - bottom_v) * index / (steps - 1) for index in range(steps)]
