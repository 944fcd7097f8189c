import math
from dataclasses import dataclass

from measolve import devices
from measolve.devices import TableError

N = "nfet_01v8"
P = "pfet_01v8"

# Kit Liberty, sky130_fd_sc_hd__tt_025C_1v80: delays (ns) at an input slew of about 0.05 ns,
# buf_1 and nand2_1 into about 5 fF, buf_4 into the 300 fF that DEC drives in dldo, and the
# input capacitance of buf_1 (fF). The path to a falling DEC passes both NANDs of the SR latch.
BUF1_NS = 0.08
NAND2_NS = 0.07
BUF4_NS = 0.64
BUF1_INPUT_FF = 2.1

# least drawn width of nfet_01v8 and pfet_01v8 in the kit
MIN_WIDTH_UM = 0.42

# threshold by constant current, ID = THRESHOLD_A x W/L
THRESHOLD_A = 100e-9


@dataclass
class Sizes:
    """Every device of the comparator. Lengths and widths in um, one finger each unless named."""
    pair_length_um: float
    vout_finger_width_um: float
    vref_finger_width_um: float
    pair_fingers: int
    load_segments: int
    tail_segments: int
    segment_length_um: float
    input_width_um: float
    input_length_um: float
    nlatch_width_um: float
    nlatch_length_um: float
    platch_width_um: float
    platch_length_um: float
    tail_width_um: float
    tail_length_um: float
    reset_width_um: float
    reset_length_um: float
    cap_side_um: float
    wiring_ff: float              # allowance on each latch node
    vin_v: float = 1.8
    vcm_v: float = 1.6

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise TableError(f"comparator size {name} = {value!r} must be a positive number")
        if self.vcm_v >= self.vin_v:
            raise TableError(f"common mode {self.vcm_v:g} V must lie below VIN {self.vin_v:g} V")


def threshold(device, corner, length_um, vds=0.9, vsb=0.0):
    """|VT| by constant current: the VGS at which ID/W = THRESHOLD_A / L."""
    return devices.lookup(device, corner, length_um, id_w=THRESHOLD_A / length_um, vds=vds,
                          vsb=vsb)["vgs_v"]


# PREAMPLIFIER
# Resistor-loaded differential pair with a resistor tail. The tail current is
# (VCM - VGS) / RT, where VGS carries the body effect of the common source at VSB = VCM - VGS,
# solved by fixed-point iteration. The gain is gm (RL || 1/gds).

def preamp(sizes, corner):
    width = sizes.pair_fingers * sizes.vout_finger_width_um
    load = sizes.load_segments * devices.resistance(corner, sizes.segment_length_um)
    tail = sizes.tail_segments * devices.resistance(corner, sizes.segment_length_um)
    common = sizes.vcm_v - 0.8
    for _ in range(60):
        current = common / tail
        out = sizes.vin_v - current / 2 * load
        if out <= common:
            raise TableError(f"preamplifier outputs at {out:.3g} V fall to its common source "
                             f"at {common:.3g} V ({corner})")
        bias = devices.lookup(N, corner, sizes.pair_length_um, id_w=current / 2 / width,
                              vds=out - common, vsb=common)
        step = sizes.vcm_v - bias["vgs_v"] - common
        common += 0.5 * step
        if abs(step) < 1e-6:
            break
    else:
        raise TableError(f"the preamplifier bias did not converge at {corner}")
    gm = bias["gm_w_s_per_um"] * width
    gds = bias["gds_w_s_per_um"] * width
    return {"tail_a": current, "common_v": common, "out_v": out, "vgs_v": bias["vgs_v"],
            "gm_s": gm, "gm_id_per_v": bias["gm_id_per_v"], "load_ohm": load, "tail_ohm": tail,
            "gain": gm / (1 / load + gds)}


# STRONGARM OPERATING POINT
# At the start of evaluation the clock switch (triode) and the two input devices share one
# tail node, found where I(switch) = 2 I(input) by bisection.

def latch_tail(sizes, corner, gate_v):
    def excess(node):
        switch = devices.lookup(N, corner, sizes.tail_length_um, vgs=sizes.vin_v, vds=node)
        pair = devices.lookup(N, corner, sizes.input_length_um, vgs=gate_v - node,
                              vds=sizes.vin_v - node, vsb=node)
        return (switch["id_w_a_per_um"] * sizes.tail_width_um
                - 2 * pair["id_w_a_per_um"] * sizes.input_width_um), pair
    low, high = min(devices.VDS_V), gate_v - 0.3
    if excess(low)[0] > 0:
        raise TableError(f"the latch tail node lies below {low:g} V, outside the tables ({corner})")
    for _ in range(30):
        middle = (low + high) / 2
        if excess(middle)[0] < 0:
            low = middle
        else:
            high = middle
    node = (low + high) / 2
    pair = excess(node)[1]
    return {"tail_v": node, "pair_current_a": pair["id_w_a_per_um"] * sizes.input_width_um,
            "gm_id_per_v": pair["gm_id_per_v"]}


# OFFSET
# Pelgrom, Duinmaijer and Welbers, "Matching properties of MOS transistors", IEEE JSSC 24(5),
# 1989: sigma(dVT) = AVT / sqrt(W L) and sigma(dbeta/beta) = Abeta / sqrt(W L) for each finger,
# with the coefficients of the measured pair nearest to the finger, and a device of n fingers
# averages them over n. A pair's input offset is sigma^2 = sigma(dVT)^2 + (sigma(dbeta/beta) ID/gm)^2.
# The load resistors add sigma(dR/R) ID/gm of the preamplifier pair.
# The StrongARM's cross-coupled pairs are referred to its input through the integration gain
# (gm/ID)_in |VTP|, the differential voltage that the outputs gain per volt of input while they
# fall by |VTP| (Razavi, "The StrongARM latch", IEEE Solid-State Circuits Magazine 7(2), 2015).
# Everything after the preamplifier is referred to the comparator input through its gain.

def pair_sigma(device, width_um, length_um, gm_id_per_v, fingers=1):
    area = width_um * length_um
    avt = devices.local_coefficient(device, width_um, length_um, "avt_mv_um")
    abeta = devices.local_coefficient(device, width_um, length_um, "abeta_pct_um")
    sigma_vt = 1e-3 * avt / math.sqrt(area)
    sigma_beta = 1e-2 * abeta / math.sqrt(area)
    return math.hypot(sigma_vt, sigma_beta / gm_id_per_v) / math.sqrt(fingers)


def integration_gain(sizes, corner):
    pre = preamp(sizes, corner)
    start = latch_tail(sizes, corner, pre["out_v"])
    return start["gm_id_per_v"] * threshold(P, corner, sizes.platch_length_um), pre, start


def offset_sigma(sizes, corner):
    """Input-referred offset sigma (V) and its parts."""
    gain, pre, start = integration_gain(sizes, corner)
    pair_v = pair_sigma(N, sizes.vout_finger_width_um, sizes.pair_length_um, pre["gm_id_per_v"],
                        sizes.pair_fingers)
    load_v = devices.resistor_mismatch(sizes.load_segments * sizes.segment_length_um) \
        / pre["gm_id_per_v"]
    preamp_v = math.hypot(pair_v, load_v)
    input_v = pair_sigma(N, sizes.input_width_um, sizes.input_length_um, start["gm_id_per_v"])
    # the cross-coupled pairs' VT mismatch alone: they switch, so beta plays little part
    nlatch_v = 1e-3 * devices.local_coefficient(N, sizes.nlatch_width_um, sizes.nlatch_length_um) \
        / math.sqrt(sizes.nlatch_width_um * sizes.nlatch_length_um)
    platch_v = 1e-3 * devices.local_coefficient(P, sizes.platch_width_um, sizes.platch_length_um) \
        / math.sqrt(sizes.platch_width_um * sizes.platch_length_um)
    latch_v = math.sqrt(input_v ** 2 + (nlatch_v ** 2 + platch_v ** 2) / gain ** 2)
    total = math.hypot(preamp_v, latch_v / pre["gain"])
    return {"sigma_v": total, "preamp_v": preamp_v, "pair_v": pair_v, "load_v": load_v,
            "latch_input_v": latch_v, "preamp_gain": pre["gain"], "integration_gain": gain}


# CAPACITANCES
# Every diffusion and gate is taken at VGS = VDS = VIN/2 from the tables, the middle of its swing.

def node_capacitances(sizes, corner):
    """Capacitance (F) of one latch output (outp), of one input drain node (dip) and of the
    clock's gates."""
    def cap(device, width, length, part):
        half = sizes.vin_v / 2
        return devices.lookup(device, corner, length, vgs=half, vds=half)[part] * width
    drains = (cap(N, sizes.nlatch_width_um, sizes.nlatch_length_um, "cdd_w_f_per_um")
              + cap(P, sizes.platch_width_um, sizes.platch_length_um, "cdd_w_f_per_um")
              + cap(P, sizes.reset_width_um, sizes.reset_length_um, "cdd_w_f_per_um"))
    gates = (cap(N, sizes.nlatch_width_um, sizes.nlatch_length_um, "cgg_w_f_per_um")
             + cap(P, sizes.platch_width_um, sizes.platch_length_um, "cgg_w_f_per_um"))
    output = drains + gates + 1e-15 * (BUF1_INPUT_FF + sizes.wiring_ff)
    middle = (cap(N, sizes.input_width_um, sizes.input_length_um, "cdd_w_f_per_um")
              + cap(N, sizes.nlatch_width_um, sizes.nlatch_length_um, "cdd_w_f_per_um")
              + cap(P, sizes.reset_width_um, sizes.reset_length_um, "cdd_w_f_per_um")
              + 1e-15 * sizes.wiring_ff)
    clock = (cap(N, sizes.tail_width_um, sizes.tail_length_um, "cgg_w_f_per_um")
             + 4 * cap(P, sizes.reset_width_um, sizes.reset_length_um, "cgg_w_f_per_um"))
    return {"output_f": output, "middle_f": middle, "clock_f": clock}


# DECISION TIME
# From the clock edge: the input drain nodes fall by VTN, then the outputs and those nodes fall
# together by |VTP| (integration, Razavi 2015), regeneration with the time constant
# tau = C_out / (gm_n + gm_p) of the cross-coupled pairs at VIN/2 grows the integrated difference
# to VIN/2, and the kit cells (buf_1, two nand2_1 and buf_4) carry it to DEC. The cells' tt delay
# is scaled by the ratio of the drive currents of the kit's minimum-length devices.

def drive_ratio(corner):
    def drive(device, at):
        return devices.lookup(device, at, 0.15, vgs=1.8, vds=1.8)["id_w_a_per_um"]
    return sum(drive(device, "tt") / drive(device, corner) for device in (N, P)) / 2


def decision_time(sizes, corner, overdrive_v):
    """Time (s) from the clock edge to DEC at a given input overdrive, and its parts."""
    if overdrive_v <= 0:
        raise TableError(f"overdrive {overdrive_v:g} V must be positive")
    gain, pre, start = integration_gain(sizes, corner)
    caps = node_capacitances(sizes, corner)
    vtn = threshold(N, corner, sizes.nlatch_length_um)
    vtp = threshold(P, corner, sizes.platch_length_um)
    current = start["pair_current_a"]
    integrate = (caps["middle_f"] * vtn + (caps["middle_f"] + caps["output_f"]) * vtp) / current
    initial = gain * pre["gain"] * overdrive_v
    swing = sizes.vin_v / 2
    gm = sum(devices.lookup(device, corner, length, vgs=swing, vds=swing)["gm_w_s_per_um"] * width
             for device, width, length in ((N, sizes.nlatch_width_um, sizes.nlatch_length_um),
                                           (P, sizes.platch_width_um, sizes.platch_length_um)))
    tau = caps["output_f"] / gm
    regenerate = tau * math.log(swing / initial) if initial < swing else 0.0
    logic = 1e-9 * (BUF1_NS + 2 * NAND2_NS + BUF4_NS) * drive_ratio(corner)
    return {"time_s": integrate + regenerate + logic, "integrate_s": integrate,
            "regenerate_s": regenerate, "logic_s": logic, "tau_s": tau, "initial_v": initial}


# ENERGY
# E = VIN^2 (2 C_middle + C_out + C_clock) + VIN |VTP| C_out per decision: both input drain
# nodes and the losing output swing fully, the winning output dips by |VTP| before the latch
# restores it, and the clock charges the switch and the four reset gates. The preamplifier's
# static current and a change of DEC are not counted.

def energy(sizes, corner):
    caps = node_capacitances(sizes, corner)
    vtp = threshold(P, corner, sizes.platch_length_um)
    vin = sizes.vin_v
    return (vin ** 2 * (2 * caps["middle_f"] + caps["output_f"] + caps["clock_f"])
            + vin * vtp * caps["output_f"])
