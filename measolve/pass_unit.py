import functools
import math
import os
import tempfile
from pathlib import Path

import numpy as np
import pandas as pd

from measolve import devices, spice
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


# UNIT CURVE
# The unit bench sweeps the drain of one unit from 0.10 V to 1.75 V and prints the current at
# each point as curve_ma_<VOUT>v. make unit-curves runs it on the schematic and on the extracted
# unit at every corner and collects both into one table for the loop model.

CURVE_TABLE = devices.TABLES / "unit_curve.csv"
CURVE_COLUMNS = ["netlist", "corner", "vout_v", "current_ma"]
NETLISTS = ("schematic", "layout")
CURVE_VOLTS = tuple(round(0.10 + 0.05 * step, 2) for step in range(34))
CURVE_VIN_V = 1.8
CURVE_VREF_V = 1.6
CURVE_MIN_POINTS = 10


def point_name(volts):
    return f"curve_ma_{volts:.2f}".replace(".", "p") + "v"


def _run_netlist(folder, netlist):
    """Refuses a run folder whose values file says the runs were on the other netlist."""
    path = folder / "spec" / "values.csv"
    table = devices.read_csv(path, ["row", "where", "value", "unit", "netlist"], ["value"])
    found = set(table.loc[table["row"] == "unit_current", "netlist"].astype(str))
    if found != {netlist}:
        shown = ", ".join(sorted(found)) or "no unit_current row"
        raise TableError(f"{path}: the unit runs are on {shown}, expected the {netlist} netlist")


def _run_points(log, corner):
    """{volts: mA} of one corner's run log, with unit_ma checked against the sweep at VREF."""
    if not log.is_file():
        raise TableError(f"{log}: no run log, so the run folder lacks {corner}")
    names = {point_name(volts): volts for volts in CURVE_VOLTS}
    points, unit = {}, []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text.startswith(("curve_ma_", "unit_ma")):
            continue
        match = spice.FIGURE.match(text)
        if not match or not spice.NUMBER.match(match.group(2)):
            raise TableError(f"{log}: line {number} cannot be read as a point ('{text}')")
        name, value = match.group(1), float(match.group(2))
        if name == "unit_ma":
            unit.append(value)
            continue
        if name not in names:
            raise TableError(f"{log}: line {number} prints {name}, which is no point of the sweep")
        volts = names[name]
        if volts in points:
            raise TableError(f"{log}: line {number} prints {name} a second time")
        if value <= 0 and volts < CURVE_VREF_V:
            raise TableError(f"{log}: {name} is {value:g} mA, which is not positive below "
                             f"{CURVE_VREF_V:g} V")
        points[volts] = value
    missing = [volts for volts in CURVE_VOLTS if volts not in points]
    if missing:
        raise TableError(f"{log}: no point at {missing[0]:.2f} V ({point_name(missing[0])})")

    # the op point and the sweep's point at VREF are one bias, so a mismatch means the sweep's
    # points are not where their names say
    at_vref = points[CURVE_VREF_V]
    if len(unit) != 1 or not math.isclose(unit[0], at_vref, rel_tol=1e-3, abs_tol=1e-9):
        shown = ", ".join(f"{value:g}" for value in unit) or "nothing"
        raise TableError(f"{log}: unit_ma is {shown}, not once the sweep's {at_vref:g} mA at "
                         f"{CURVE_VREF_V:g} V")
    return points


def read_run(folder, netlist):
    """{corner: {volts: mA}} from a signoff sim folder of the unit bench on one netlist."""
    folder = Path(folder)
    _run_netlist(folder, netlist)
    return {corner: _run_points(folder / "spec" / "unit" / corner / "run.log", corner)
            for corner in devices.CORNERS}


def write_curves(layout, schematic, out=CURVE_TABLE, command="measolve unit-curve"):
    """The unit curves of both run folders as one table, written through a temporary file."""
    runs = {"schematic": read_run(schematic, "schematic"), "layout": read_run(layout, "layout")}
    rows = [{"netlist": netlist, "corner": corner, "vout_v": volts, "current_ma": points[volts]}
            for netlist, curves in runs.items()
            for corner, points in curves.items() for volts in CURVE_VOLTS]
    comment = (f"Generated by {command} from the unit bench's drain sweep, signoff sim runs in "
               f"{schematic} (schematic) and {layout} (extracted); VIN {CURVE_VIN_V:g} V, gate at "
               "0 V, current out of the drain")

    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".tmp", dir=out.parent)
        os.close(handle)
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(out)) from None
    try:
        devices.write_csv(temporary, comment, pd.DataFrame(rows, columns=CURVE_COLUMNS))
        # mkstemp makes the file private, and the table is read like the other tables
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(out)) from None
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return out


def read_curve(netlist, corner, path=CURVE_TABLE):
    """(volts, amps) of one unit against VOUT for the loop model, rising in volts."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    stat = path.stat()
    volts, amps = _curve(str(path), stat.st_mtime_ns, stat.st_size, netlist, corner)
    return np.array(volts), np.array(amps)


# the loop study asks for the same few curves many times, so each version is parsed once
@functools.lru_cache(maxsize=32)
def _curve(path, modified, size, netlist, corner):
    table = devices.read_csv(path, CURVE_COLUMNS, ["vout_v", "current_ma"])
    for name in CURVE_COLUMNS:
        if table[name].isna().any():
            raise TableError(f"{path}: column {name} has a missing value")
    if netlist not in NETLISTS:
        raise TableError(f"{path}: no netlist '{netlist}' (one of {', '.join(NETLISTS)})")
    mine = table[table["netlist"].astype(str) == netlist]
    if mine.empty:
        raise TableError(f"{path}: no {netlist} curve")
    part = mine[mine["corner"].astype(str) == corner]
    if part.empty:
        raise TableError(f"{path}: no {netlist} curve at {corner}")
    if len(part) < CURVE_MIN_POINTS:
        raise TableError(f"{path}: the {netlist} curve at {corner} has {len(part)} points, fewer "
                         f"than {CURVE_MIN_POINTS}")
    volts = part["vout_v"].to_numpy(float)
    amps = 1e-3 * part["current_ma"].to_numpy(float)
    falls = np.flatnonzero(np.diff(volts) <= 0)
    if falls.size:
        raise TableError(f"{path}: the {netlist} curve at {corner} does not rise in vout_v after "
                         f"{volts[falls[0]]:g} V")

    # the unit carries nothing with no voltage across it
    if volts[-1] < CURVE_VIN_V - 1e-9:
        volts, amps = np.append(volts, CURVE_VIN_V), np.append(amps, 0.0)
    return tuple(volts), tuple(amps)
