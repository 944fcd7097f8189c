import math

from measolve import devices
from measolve.devices import TableError

DEVICE = "pfet_01v8"


# UNIT CURRENT
# ID = (ID/W)(VGS', VDS', VSB = 0) x W from the pfet tables, with the unit's source and well on
# VIN, its drain on VOUT and its gate at 0 V. The source and drain each see a series resistance
# R = series_ohm_um / W (diffusion, contacts and straps of the drawn unit), so
# VGS' = VIN - ID R and VDS' = dropout - 2 ID R, solved by bisection on ID.

def unit_current(width_um, corner, length_um=0.15, vin_v=1.8, dropout_v=0.2, series_ohm_um=0.0):
    """Current (A) of a unit of total width width_um."""
    if not width_um > 0:
        raise TableError(f"unit width {width_um!r} um must be positive")
    if not 0 < dropout_v < vin_v:
        raise TableError(f"dropout {dropout_v!r} V must lie between 0 and VIN ({vin_v:g} V)")
    if not series_ohm_um >= 0:
        raise TableError(f"series resistance {series_ohm_um!r} ohm um must not be negative")
    series = series_ohm_um / width_um

    def current(drain):
        gate = vin_v - drain * series
        vds = dropout_v - 2 * drain * series
        return width_um * devices.lookup(DEVICE, corner, length_um, vgs=gate, vds=vds)["id_w_a_per_um"]

    low, high = 0.0, current(0.0)
    if series == 0:
        return high
    for _ in range(40):
        middle = (low + high) / 2
        if current(middle) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def width_for(current_a, corner, length_um=0.15, vin_v=1.8, dropout_v=0.2, step_um=0.05,
              series_ohm_um=0.0):
    """Smallest width on a step_um grid that gives at least current_a at that corner. With the
    resistance scaling as 1/W the current is proportional to W, so one solve at 1 um serves."""
    if not current_a > 0:
        raise TableError(f"unit current {current_a!r} A must be positive")
    if not step_um > 0:
        raise TableError(f"width step {step_um!r} um must be positive")
    density = unit_current(1.0, corner, length_um, vin_v, dropout_v, series_ohm_um)
    return step_um * math.ceil(current_a / density / step_um - 1e-9)
