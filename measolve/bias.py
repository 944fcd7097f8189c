from dataclasses import dataclass

from scipy import optimize

from measolve import devices
from measolve.devices import TableError

N = "nfet_01v8"
P = "pfet_01v8"


@dataclass(frozen=True)
class Sizes:
    n_width_um: float
    n_length_um: float
    ratio: int
    p_width_um: float
    p_length_um: float
    resistor_um: float
    vin_v: float = 1.8


# BETA MULTIPLIER
# The nfet diode M1 (W) and M2 (ratio x W, its source on R to ground) carry equal currents, set
# by the pfet mirror above them, so VGS1(I) = VGS2(I, VSB = I R) + I R. In weak inversion that
# is I = n VT ln(ratio) / R. The pfet diode sits on M2's drain and M1's drain is its own gate,
# so M2's drain is VIN - VSG(I) and M1's is VGS1.

def _gate_n(sizes, corner, current_a, width_um, drain_v, body_v):
    # a drain below the tables means the mirror has no headroom, which the tables cannot judge
    if drain_v < devices.VDS_V[0]:
        raise TableError(f"an nfet drain at {drain_v:.3g} V, below the tables' {devices.VDS_V[0]:g} V")
    drain = min(drain_v, devices.VDS_V[-1])
    return devices.lookup(N, corner, sizes.n_length_um, id_w=current_a / width_um, vds=drain,
                          vsb=body_v)["vgs_v"]


def _source_gate_p(sizes, corner, current_a):
    return devices.lookup(P, corner, sizes.p_length_um, id_w=current_a / sizes.p_width_um,
                          vds=0.9)["vgs_v"]


def balance_v(sizes, corner, current_a):
    """VGS1 - VGS2 - I R at a trial current; zero at the operating point."""
    resistor = devices.resistance(corner, sizes.resistor_um)
    source = current_a * resistor
    if source > devices.VSB_V[-1]:
        raise TableError(f"{current_a:g} A puts M2's source at {source:.3g} V, past the table")
    diode = _gate_n(sizes, corner, current_a, sizes.n_width_um, 0.5, 0.0)
    diode = _gate_n(sizes, corner, current_a, sizes.n_width_um, diode, 0.0)
    drain = sizes.vin_v - _source_gate_p(sizes, corner, current_a) - source
    second = _gate_n(sizes, corner, current_a, sizes.ratio * sizes.n_width_um, drain, source)
    return diode - second - source


def current(sizes, corner, low_a=20e-9, high_a=4e-6):
    """The reference current (A) of the started beta multiplier."""
    if not sizes.ratio > 1 or sizes.resistor_um <= 0:
        raise TableError(f"a beta multiplier needs a ratio above 1 and a resistor, not {sizes}")
    # keep M2's source inside the tables' body bias, and the bracket's top where M2's drain
    # still has headroom
    high_a = min(high_a, 0.99 * devices.VSB_V[-1] / devices.resistance(corner, sizes.resistor_um))
    while True:
        try:
            balance_v(sizes, corner, high_a)
            break
        except TableError:
            high_a *= 0.9
            if high_a <= low_a:
                raise TableError(f"no bias between {low_a:g} and {high_a:g} A at {corner} that the "
                                 "tables cover") from None
    try:
        return optimize.brentq(lambda trial: balance_v(sizes, corner, trial), low_a, high_a,
                               xtol=1e-13, rtol=1e-9)
    except ValueError:
        raise TableError(f"no operating point between {low_a:g} and {high_a:g} A at {corner}") from None
