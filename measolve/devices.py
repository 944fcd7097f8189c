import functools
import math
import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
from scipy import stats

from measolve import spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"

POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1}
CORNERS = ("tt", "ss", "ff")
WIDTH_UM = 5.0
LENGTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
VDS_V = (0.1, 0.2, 0.45, 0.9, 1.35, 1.8)
VSB_V = (0.0, 0.5, 1.0)
VGS_STEP_V = 0.025
VGS_MAX_V = 1.8
TEMP_C = 27

# the files hold what ngspice gives, and the ratios are derived on reading
STORED = ["vsb_v", "vgs_v", "vds_v", "l_um", "id_a", "gm_s", "gds_s", "cgg_f", "cdd_f"]
COLUMNS = STORED + ["gm_id_per_v", "id_w_a_per_um", "ft_hz", "gm_gds"]
QUANTITIES = ["id_w_a_per_um", "ft_hz", "gm_gds", "gm_id_per_v", "vgs_v", "gm_s", "gds_s",
              "cgg_f", "cdd_f"]

# drain and source area and perimeter as the xschem symbols give them for nf = 1
DIFFUSION_UM = 0.29

# Monte Carlo pairs: W x L in um, pairs per area, and the biases that dVT and dbeta/beta are
# taken at (VDS 50 mV, so the pair sits in the linear region and DIBL plays no part)
# the last two are the StrongARM's devices and one preamplifier finger
PAIR_SIZES_UM = ((0.5, 0.15), (1.0, 0.3), (2.0, 0.5), (2.0, 2.0), (4.0, 4.0), (6.0, 4.0),
                 (2.0, 0.3), (1.5, 4.0))
PAIRS = 200
PAIR_VDS_V = 0.05
PAIR_CURRENT_A_PER_SQUARE = 20e-9
PAIR_STRONG_VGS_V = 1.2
PAIR_VGS_STEP_V = 0.01
MIN_AREAS = 5
MIN_PAIRS = 200


class TableError(ValueError):
    pass


class CoverageError(TableError):
    """A device that no measured pair covers."""


def model(device):
    if device not in POLARITY:
        raise TableError(f"unknown device {device!r} (one of {', '.join(POLARITY)})")
    return f"sky130_fd_pr__{device}"


def probe(device, instance, parameter):
    return f"@m.{instance}.m{model(device)}[{parameter}]"


# SWEEPS

def sweep_deck(device, lengths_um=LENGTHS_UM, vds_v=VDS_V, width_um=WIDTH_UM,
               vgs_step_v=VGS_STEP_V, vgs_max_v=VGS_MAX_V, vsb_v=VSB_V):
    """One device of each length on shared gate, drain and bulk sources, swept in VGS at each
    VDS and source-bulk voltage."""
    model(device)
    sign = POLARITY[device]
    area = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    lines = ["VG g 0 0", "VD d 0 0", "VB b 0 0"]
    saves = []
    for index, length in enumerate(lengths_um):
        instance = f"xl{index}"
        lines.append(f"{instance} d g 0 b {model(device)} W={width_um:g} L={length:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        saves += [probe(device, instance, name) for name in
                  ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd")]
    lines += [f".save {name}" for name in saves]
    names = []
    lines.append(".control")
    for vsb_index, vsb in enumerate(vsb_v):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for vds in vds_v:
            name = f"sweep_{vsb_index}_{vds:g}"
            names.append((vsb, vds, name))
            lines += [f"alter vd dc = {sign * vds:g}",
                      f"dc vg 0 {sign * vgs_max_v:g} {sign * vgs_step_v:g}",
                      f"wrdata {name} {' '.join(saves)}"]
    lines.append(".endc")
    return "\n".join(lines), names


def sweep(device, corner, folder, lengths_um=LENGTHS_UM, vds_v=VDS_V, width_um=WIDTH_UM,
          vgs_step_v=VGS_STEP_V, vgs_max_v=VGS_MAX_V, vsb_v=VSB_V):
    """The device table of one device and corner, from one ngspice run in folder."""
    body, names = sweep_deck(device, lengths_um, vds_v, width_um, vgs_step_v, vgs_max_v, vsb_v)
    result = spice.run(body, folder, title=f"{device} sweep at {corner}", corner=corner,
                       temp=TEMP_C, tables=[name for *_, name in names])
    frames = []
    for vsb, vds, name in names:
        raw = result.tables[name]
        for index, length in enumerate(lengths_um):
            def column(parameter):
                key = probe(device, f"xl{index}", parameter)
                if key not in raw:
                    raise spice.SpiceError(f"{folder}: {name} has no column {key}")
                return raw[key].to_numpy()
            # The drain sees its junction, the gate overlap and the intrinsic charge.
            frame = pd.DataFrame({
                "vsb_v": vsb,
                "vgs_v": np.abs(raw["v-sweep"].to_numpy()),
                "vds_v": vds,
                "l_um": length,
                "id_a": np.abs(column("id")),
                "gm_s": np.abs(column("gm")),
                "gds_s": np.abs(column("gds")),
                "cgg_f": column("cgg") + column("cgso") + column("cgdo") + column("cgbo"),
                "cdd_f": column("cdd") + column("cgdo") + column("capbd"),
            })
            frames.append(frame)
    table = pd.concat(frames, ignore_index=True)
    return derive(table, width_um)


def derive(table, width_um=WIDTH_UM):
    table = table.copy()
    with np.errstate(divide="ignore", invalid="ignore"):
        table["gm_id_per_v"] = table["gm_s"] / table["id_a"]
        table["id_w_a_per_um"] = table["id_a"] / width_um
        table["ft_hz"] = table["gm_s"] / (2 * math.pi * table["cgg_f"])
        table["gm_gds"] = table["gm_s"] / table["gds_s"]
    return table[COLUMNS]


# TABLE FILES

def table_path(device, corner, folder=TABLES):
    return Path(folder) / f"{device}_{corner}.csv"


def read_csv(path, columns, numeric):
    """A table file whose header is exactly columns and whose numeric columns hold numbers.
    Anything pandas cannot parse is a TableError that names the file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        table = pd.read_csv(path, comment="#")
    except pd.errors.EmptyDataError:
        raise TableError(f"{path}: no header and no rows") from None
    except (pd.errors.ParserError, UnicodeDecodeError, OSError) as error:
        # pandas ends some messages with a line break
        raise TableError(f"cannot read {path}: {' '.join(str(error).split())}") from None
    if list(table.columns) != list(columns):
        raise TableError(f"{path}: columns {', '.join(map(str, table.columns))}, expected "
                         f"{', '.join(columns)}")
    if table.empty:
        raise TableError(f"{path}: a header and no rows")
    for name in numeric:
        column = table[name]
        if pd.api.types.is_bool_dtype(column) or not pd.api.types.is_numeric_dtype(column):
            numbers = pd.to_numeric(column, errors="coerce")
            bad = column[numbers.isna() & column.notna()]
            shown = bad.iloc[0] if len(bad) else column.iloc[0]
            raise TableError(f"{path}: column {name} holds '{shown}', which is not a number")
        if np.isinf(column.to_numpy(float)).any():
            raise TableError(f"{path}: column {name} holds an infinite value")
    return table


def write_csv(path, comment, frame):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w") as stream:
            stream.write(f"# {comment}\n")
            frame.to_csv(stream, index=False, float_format="%.6g")
    except OSError as error:
        # a failed write() carries no file name, and the message must give one
        raise OSError(error.errno, error.strerror, str(path)) from None


def write_table(table, path, command):
    write_csv(path, f"Generated by {command}; W = {WIDTH_UM:g} um, nf = 1, {TEMP_C} C, source at 0 V, "
              "magnitudes of VSB, VGS, VDS and ID for the pfet", table[STORED])


def _version(device, corner, folder):
    """The table's path with its modification time and size, which key the parsed copies."""
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise TableError(f"no table {path}")
    stat = path.stat()
    return str(path), stat.st_mtime_ns, stat.st_size


def read_table(device, corner, folder=TABLES):
    return _parse_table(*_version(device, corner, folder)).copy()


# sizing reads the same six tables many times, so each version of a file is parsed once
@functools.lru_cache(maxsize=32)
def _parse_table(path, modified, size):
    table = read_csv(path, STORED, STORED)
    missing = [name for name in STORED if table[name].isna().any()]
    if missing:
        raise TableError(f"{path}: column {missing[0]} has a missing value")
    if len(table) < 4:
        raise TableError(f"{path}: {len(table)} rows, too few for a table")
    # lengths are blended in log, and the rest are magnitudes
    if not (table["l_um"] > 0).all():
        raise TableError(f"{path}: column l_um holds a length that is not positive")
    negative = [name for name in ("vsb_v", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s")
                if (table[name] < 0).any()]
    if negative:
        raise TableError(f"{path}: column {negative[0]} holds a negative value")
    # every curve must hold the same gate voltages, or a lookup would blend unequal curves
    grids = table.groupby(["l_um", "vds_v", "vsb_v"])["vgs_v"].apply(lambda vgs: tuple(vgs.round(6)))
    if grids.nunique() != 1:
        raise TableError(f"{path}: the curves do not share one VGS grid")
    if len(grids) != table["l_um"].nunique() * table["vds_v"].nunique() * table["vsb_v"].nunique():
        raise TableError(f"{path}: a curve of some L, VDS and VSB is missing")
    return derive(table)


# LOOKUP

def _bracket(values, value, name):
    values = sorted(set(values))
    if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
        raise TableError(f"{name} = {value:g} is outside the table ({values[0]:g} to {values[-1]:g})")
    upper = min(np.searchsorted(values, value - 1e-12), len(values) - 1)
    lower = max(upper - 1, 0)
    if abs(values[upper] - value) < 1e-9 or upper == 0:
        return values[upper], values[upper], 0.0
    return values[lower], values[upper], (value - values[lower]) / (values[upper] - values[lower])


def slices(table):
    """The table split into curves against VGS, keyed by (L, VDS, VSB), each a dict of arrays."""
    return {tuple(float(value) for value in key):
            {name: part.sort_values("vgs_v")[name].to_numpy() for name in STORED}
            for key, part in table.groupby(["l_um", "vds_v", "vsb_v"])}


@functools.lru_cache(maxsize=32)
def _file_slices(path, modified, size):
    return slices(_parse_table(path, modified, size))


def table_slices(device, corner, folder=TABLES):
    return _file_slices(*_version(device, corner, folder))


def _derived(values, width_um=WIDTH_UM):
    result = dict(values)
    with np.errstate(divide="ignore", invalid="ignore"):
        result["gm_id_per_v"] = values["gm_s"] / values["id_a"]
        result["id_w_a_per_um"] = values["id_a"] / width_um
        result["ft_hz"] = values["gm_s"] / (2 * math.pi * values["cgg_f"])
        result["gm_gds"] = values["gm_s"] / values["gds_s"]
    return result


def curve_values(parts, length_um, vds_v, vsb_v=0.0):
    """curve() as a dict of arrays, for lookups in a loop."""
    l0, l1, _ = _bracket([key[0] for key in parts], length_um, "L (um)")
    v0, v1, fraction_v = _bracket([key[1] for key in parts], vds_v, "VDS (V)")
    b0, b1, fraction_b = _bracket([key[2] for key in parts], vsb_v, "VSB (V)")
    fraction_l = 0.0 if l0 == l1 else math.log(length_um / l0) / math.log(l1 / l0)

    # VDS blends linearly, as a triode current does, then L and VSB blend in log for currents
    # and conductances, which span decades across them
    def at_vds(length, vsb):
        low, high = ((length, v, vsb) for v in (v0, v1))
        for key in (low, high):
            if key not in parts:
                raise TableError(f"the table has no curve at L = {key[0]:g} um, "
                                 f"VDS = {key[1]:g} V, VSB = {key[2]:g} V")
        return {name: (1 - fraction_v) * np.asarray(parts[low][name])
                + fraction_v * np.asarray(parts[high][name]) for name in STORED}

    blends = [(at_vds(length, vsb), wl * wb)
              for length, wl in ((l0, 1 - fraction_l), (l1, fraction_l))
              for vsb, wb in ((b0, 1 - fraction_b), (b1, fraction_b)) if wl * wb > 0]
    grid = blends[0][0]["vgs_v"]
    result = {"vsb_v": np.full_like(grid, vsb_v), "vgs_v": grid,
              "vds_v": np.full_like(grid, vds_v), "l_um": np.full_like(grid, length_um)}
    for name in ["id_a", "gm_s", "gds_s", "cgg_f", "cdd_f"]:
        if name in ("id_a", "gm_s", "gds_s"):
            logs = sum(weight * np.log(np.maximum(part[name], 1e-30)) for part, weight in blends)
            result[name] = np.exp(logs)
        else:
            result[name] = sum(weight * part[name] for part, weight in blends)
    return _derived({name: result[name] for name in STORED})


def curve(table, length_um, vds_v, vsb_v=0.0, parts=None):
    """Every quantity against VGS at one length, VDS and VSB, interpolated linearly in VDS, and
    in log L and linearly in VSB with currents and conductances in log. parts, from slices(),
    saves splitting the table again."""
    parts = slices(table) if parts is None else parts
    return pd.DataFrame(curve_values(parts, length_um, vds_v, vsb_v))[COLUMNS]


def per_width(values):
    """Table quantities of the W = WIDTH_UM device, with the extensive ones per um of width."""
    result = dict(values)
    for name, scaled in (("gm_s", "gm_w_s_per_um"), ("gds_s", "gds_w_s_per_um"),
                         ("cgg_f", "cgg_w_f_per_um"), ("cdd_f", "cdd_w_f_per_um")):
        result[scaled] = result.pop(name) / WIDTH_UM
    return result


def lookup(device, corner, length_um, gm_id=None, vgs=None, id_w=None, vds=0.9, vsb=0.0,
           folder=TABLES):
    """ID/W, ft, gm/gds, gm/ID, VGS, and gm, gds, cgg and cdd per um of width at one bias given
    by gm/ID, by VGS or by ID/W (A/um)."""
    if sum(value is not None for value in (gm_id, vgs, id_w)) != 1:
        raise TableError("give exactly one of gm_id, vgs and id_w")
    model(device)
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r} (one of {', '.join(CORNERS)})")
    points = curve_values(table_slices(device, corner, folder), length_um, vds, vsb)
    if id_w is not None:
        density = points["id_w_a_per_um"]
        rising = np.all(np.diff(density) > 0)
        if not rising or not density[0] <= id_w <= density[-1]:
            raise TableError(f"ID/W = {id_w:g} A/um is outside the table ({density[0]:.3g} to "
                             f"{density[-1]:.3g} A/um at L = {length_um:g} um)")
        vgs = float(np.interp(math.log(id_w), np.log(density), points["vgs_v"]))
    if vgs is not None:
        grid = points["vgs_v"]
        if not grid[0] - 1e-6 <= vgs <= grid[-1] + 1e-6:
            raise TableError(f"VGS = {vgs:g} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
        vgs = min(max(vgs, grid[0]), grid[-1])
        return per_width({name: float(np.interp(vgs, grid, points[name])) for name in QUANTITIES})

    # gm/ID falls with VGS above its weak-inversion plateau, but the pfet model has a small
    # hump near 0.95 V, so the bias is taken only where one VGS gives the gm/ID asked for
    points = pd.DataFrame(points)
    points = points[points["id_w_a_per_um"] > 1e-12].reset_index(drop=True)
    branch = points.iloc[int(np.argmax(points["gm_id_per_v"].to_numpy())):].reset_index(drop=True)
    ratio = branch["gm_id_per_v"].to_numpy()
    if not ratio.min() <= gm_id <= ratio.max():
        raise TableError(f"gm/ID = {gm_id:g} /V is outside the table ({ratio.min():.3g} to "
                         f"{ratio.max():.3g} /V at L = {length_um:g} um)")
    crossings = [index for index in range(len(ratio) - 1)
                 if ratio[index] == gm_id or (ratio[index] - gm_id) * (ratio[index + 1] - gm_id) < 0]
    if ratio[-1] == gm_id:
        crossings.append(len(ratio) - 2)
    if len(crossings) != 1:
        raise TableError(f"gm/ID = {gm_id:g} /V is reached at {len(crossings)} gate voltages "
                         f"at L = {length_um:g} um")
    index = crossings[0]
    fraction = (gm_id - ratio[index]) / (ratio[index + 1] - ratio[index])
    return per_width({name: float(branch[name][index]
                                  + fraction * (branch[name][index + 1] - branch[name][index]))
                      for name in QUANTITIES})


# MISMATCH PAIRS

def pair_deck(device, width_um, length_um, pairs, vgs_step_v=PAIR_VGS_STEP_V):
    model(device)
    sign = POLARITY[device]
    lines = ["VG g 0 0", f"VD d 0 {sign * PAIR_VDS_V:g}"]
    for index in range(2 * pairs):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {model(device)} W={width_um:g} L={length_um:g} nf=1")
    currents = " ".join(f"i(vm{index})" for index in range(2 * pairs))
    lines += [".control", f"dc vg 0 {sign * VGS_MAX_V:g} {sign * vgs_step_v:g}",
              f"wrdata pairs.txt {currents}", ".endc"]
    return "\n".join(lines)


def pair_mismatch(currents, vgs_v, width_um, length_um):
    """dVT (V) and dbeta/beta of each pair from the drain currents of its two devices.

    The gate voltages at PAIR_CURRENT_A_PER_SQUARE x W/L, in weak to moderate inversion, differ by
    dVT - dbeta/beta / (gm/ID)_weak, and the currents at PAIR_STRONG_VGS_V by
    dbeta/beta - (gm/ID)_strong dVT, since ID = beta f(VGS - VT). Both are solved for the pair.
    """
    currents = np.abs(np.asarray(currents, dtype=float))
    vgs_v = np.asarray(vgs_v, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != len(vgs_v) or currents.shape[1] % 2:
        raise TableError("pair currents must be a table of VGS points by an even number of devices")
    if not np.all(np.isfinite(currents)) or not np.all(np.diff(vgs_v) > 0):
        raise TableError("pair currents hold a value that is not a number, or VGS is not rising")
    target = PAIR_CURRENT_A_PER_SQUARE * width_um / length_um
    strong = int(np.argmin(abs(vgs_v - PAIR_STRONG_VGS_V)))
    gate, weak = [], []
    level = math.log(target)
    for device in currents.T:
        logs = np.log(np.maximum(device, 1e-30))
        above = np.nonzero(logs > level)[0]
        # leakage can make the current flat or uneven near 0 V, so only the crossing counts
        if not len(above) or above[0] == 0 or np.any(logs[above[0]:] <= level):
            raise TableError(f"a device does not pass {target:.3g} A once with rising current")
        upper = above[0]
        fraction = (level - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
        gate.append(vgs_v[upper - 1] + fraction * (vgs_v[upper] - vgs_v[upper - 1]))
        weak.append((logs[upper] - logs[upper - 1]) / (vgs_v[upper] - vgs_v[upper - 1]))
    gate, weak = np.array(gate), np.array(weak)
    gate_step = gate[0::2] - gate[1::2]
    weak_gm_id = (weak[0::2] + weak[1::2]) / 2
    first, second = currents[strong, 0::2], currents[strong, 1::2]
    mean = (first + second) / 2
    gradient = np.gradient(currents, vgs_v, axis=0)[strong]
    strong_gm_id = (gradient[0::2] + gradient[1::2]) / 2 / mean
    dbeta = ((first - second) / mean + strong_gm_id * gate_step) / (1 - strong_gm_id / weak_gm_id)
    dvt = gate_step + dbeta / weak_gm_id
    return dvt, dbeta


def pair_run(device, width_um, length_um, pairs, folder, seed):
    result = spice.run(pair_deck(device, width_um, length_um, pairs), folder,
                       title=f"{device} pairs W={width_um:g} L={length_um:g}", corner="tt",
                       seed=seed, temp=TEMP_C, mismatch=True, tables=["pairs.txt"])
    raw = result.tables["pairs.txt"]
    vgs = np.abs(raw["v-sweep"].to_numpy())
    names = [f"i(vm{index})" for index in range(2 * pairs)]
    missing = [name for name in names if name not in raw]
    if missing:
        raise spice.SpiceError(f"{folder}: pairs.txt has no column {missing[0]}")
    return pair_mismatch(raw[names].to_numpy(), vgs, width_um, length_um)


# PELGROM FIT

def pelgrom_fit(areas_um2, sigmas, pairs):
    """Fit sigma = A / sqrt(W L) by least squares weighted by 1 / sigma^2, so each area counts
    with its relative error. Returns A and its 95 % confidence interval."""
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    pairs = np.asarray(pairs)
    if not (areas.shape == sigmas.shape == pairs.shape) or areas.ndim != 1:
        raise TableError("areas, sigmas and pair counts must be lists of one length")
    if len(areas) < MIN_AREAS:
        raise TableError(f"{len(areas)} areas, the fit needs at least {MIN_AREAS}")
    if np.any(pairs < MIN_PAIRS):
        raise TableError(f"an area has {pairs.min()} pairs, the fit needs at least {MIN_PAIRS}")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))) or np.any(areas <= 0) \
            or np.any(sigmas <= 0):
        raise TableError("areas and sigmas must be positive numbers")
    x = 1 / np.sqrt(areas)
    weights = 1 / sigmas ** 2
    coefficient = np.sum(weights * x * sigmas) / np.sum(weights * x * x)
    residual = np.sum(weights * (sigmas - coefficient * x) ** 2) / (len(areas) - 1)
    error = math.sqrt(residual / np.sum(weights * x * x))
    half = stats.t.ppf(0.975, len(areas) - 1) * error
    return coefficient, coefficient - half, coefficient + half


# LOCAL MISMATCH COEFFICIENTS
# The kit's mismatch follows neither 1/sqrt(W L) at short lengths (the nfet pairs give 16.5 mV um
# at 0.15 um against a fit of 5.6) nor at narrow widths (a 2 x 0.3 um pair gives less than
# a 1 x 0.3 um pair scaled by its area). A device is therefore given the coefficient of the
# measured pair nearest to it in log W and log L, and one more than a factor of 2 away from every
# measured pair in W or in L is refused.

def nearest_pair(device, width_um, length_um, folder=TABLES):
    """The row of the measured pair nearest to a device of width_um x length_um."""
    if not (width_um > 0 and length_um > 0):
        raise TableError(f"a device of {width_um!r} x {length_um!r} um")
    pairs = read_pairs(device, folder)
    width_step = np.abs(np.log(pairs["w_um"].to_numpy(float) / width_um))
    length_step = np.abs(np.log(pairs["l_um"].to_numpy(float) / length_um))
    distance = np.hypot(width_step, length_step)
    nearest = int(np.argmin(distance))
    if width_step[nearest] > math.log(2) + 1e-9 or length_step[nearest] > math.log(2) + 1e-9:
        raise CoverageError(f"no measured {device} pair within a factor of 2 of {width_um:g} x "
                            f"{length_um:g} um")
    return pairs.iloc[nearest]


def local_coefficient(device, width_um, length_um, kind="avt_mv_um", folder=TABLES):
    """sigma x sqrt(W L) of the nearest measured pair: mV um for dVT, % um for dbeta/beta."""
    column = {"avt_mv_um": "sigma_dvt_mv", "abeta_pct_um": "sigma_dbeta_pct"}[kind]
    row = nearest_pair(device, width_um, length_um, folder)
    return float(row[column] * math.sqrt(row["w_um"] * row["l_um"]))


PELGROM_COLUMNS = ["device", "kind", "w_um", "l_um", "pairs", "sigma_dvt_mv", "sigma_dbeta_pct",
                   "sigma_dr_pct", "value", "low", "high"]


def _pelgrom_table(folder):
    path = Path(folder) / "pelgrom.csv"
    return path, read_csv(path, PELGROM_COLUMNS, PELGROM_COLUMNS[2:])


def read_pairs(device, folder=TABLES):
    path, table = _pelgrom_table(folder)
    pairs = table[(table["device"] == device) & (table["kind"] == "pair")]
    columns = ["w_um", "l_um", "sigma_dvt_mv", "sigma_dbeta_pct"]
    if len(pairs) < MIN_AREAS or pairs[columns].isna().any().any() \
            or not (pairs[columns] > 0).all().all():
        raise TableError(f"{path}: fewer than {MIN_AREAS} measured pairs of {device}, or a "
                         "missing value")
    # a pair missing from the set that the tables measure would move a device to the next pair
    for width, length in PAIR_SIZES_UM:
        if not ((pairs["w_um"] - width).abs().lt(1e-9) & (pairs["l_um"] - length).abs().lt(1e-9)).any():
            raise TableError(f"{path}: no {device} pair of {width:g} x {length:g} um, one of those "
                             "that measolve tables measures")
    return pairs


# RESISTORS
# res_xhigh_po_0p69 is nominal at every fet corner of the kit, and a table per corner keeps
# that visible.

RESISTOR = "res_xhigh_po_0p69"
RESISTOR_LENGTHS_UM = (2.0, 5.0, 10.0, 20.0, 40.0, 80.0)
RESISTOR_VOLTS = 0.3
RESISTOR_WIDTH_UM = 0.69


def resistor_deck(lengths_um=RESISTOR_LENGTHS_UM):
    lines = [f"V1 a 0 {RESISTOR_VOLTS:g}"]
    for index, length in enumerate(lengths_um):
        lines.append(f"vm{index} a r{index} 0")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__{RESISTOR} L={length:g} mult=1")
    lines += [".control", "op"]
    for index in range(len(lengths_um)):
        lines += [f"let r{index}_ohm = {RESISTOR_VOLTS:g} / abs(i(vm{index}))", f"print r{index}_ohm"]
    lines.append(".endc")
    return "\n".join(lines)


def resistor_sweep(corner, folder, lengths_um=RESISTOR_LENGTHS_UM):
    run = spice.run(resistor_deck(lengths_um), folder, title=f"{RESISTOR} at {corner}",
                    corner=corner, temp=TEMP_C)
    return pd.DataFrame({"corner": corner, "l_um": lengths_um,
                         "r_ohm": [run.figure(f"r{index}_ohm") for index in range(len(lengths_um))]})


def _passive_table(path, corner, size, value):
    """The rows of one corner of a resistor or capacitor table: three sizes or more, each with a
    positive value."""
    table = read_csv(path, ["corner", size, value], [size, value])
    part = table[table["corner"] == corner]
    if len(part) < 3 or part[[size, value]].isna().any().any() or (part[value] <= 0).any():
        raise TableError(f"{path}: fewer than three sizes at {corner}, or a missing value")
    return part


def read_resistor(corner, folder=TABLES):
    """End resistance (ohm) and resistance per um of length (ohm/um) of res_xhigh_po_0p69 at
    one corner, fitted to the table."""
    part = _passive_table(Path(folder) / f"{RESISTOR}.csv", corner, "l_um", "r_ohm")
    slope, end = np.polyfit(part["l_um"].to_numpy(float), part["r_ohm"].to_numpy(float), 1)
    return float(end), float(slope)


def resistance(corner, length_um, folder=TABLES):
    end, per_um = read_resistor(corner, folder)
    low, high = RESISTOR_LENGTHS_UM[0], RESISTOR_LENGTHS_UM[-1]
    if not low - 1e-9 <= length_um <= high + 1e-9:
        raise TableError(f"a resistor length of {length_um:g} um is outside the table "
                         f"({low:g} to {high:g} um)")
    return end + per_um * length_um


# RESISTOR MISMATCH
# Pairs of equal res_xhigh_po_0p69 strips on tt_mm, each with 0.3 V across; dR/R of a pair is
# the difference of its two currents over their mean.

RESISTOR_PAIR_LENGTHS_UM = (2.0, 5.0, 15.85, 40.0, 63.4)


def resistor_pair_deck(length_um, pairs):
    lines = [f"V1 a 0 {RESISTOR_VOLTS:g}"]
    for index in range(2 * pairs):
        lines.append(f"vm{index} a r{index} 0")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__{RESISTOR} L={length_um:g} mult=1")
    currents = " ".join(f"i(vm{index})" for index in range(2 * pairs))
    lines += [".control", "op", f"wrdata pairs.txt {currents}", ".endc"]
    return "\n".join(lines)


def resistor_pair_run(length_um, pairs, folder, seed):
    result = spice.run(resistor_pair_deck(length_um, pairs), folder,
                       title=f"{RESISTOR} pairs L={length_um:g}", corner="tt", seed=seed,
                       temp=TEMP_C, mismatch=True, tables=["pairs.txt"])
    raw = result.tables["pairs.txt"]
    names = [f"i(vm{index})" for index in range(2 * pairs)]
    missing = [name for name in names if name not in raw]
    if missing:
        raise spice.SpiceError(f"{folder}: pairs.txt has no column {missing[0]}")
    currents = np.abs(raw[names].to_numpy()[0])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise TableError(f"{folder}: a resistor current is not a positive number")
    first, second = currents[0::2], currents[1::2]
    # the resistances are the inverse of the currents
    return (second - first) / ((first + second) / 2)


def resistor_mismatch(length_um, folder=TABLES):
    """sigma of dR/R of a pair of res_xhigh_po_0p69 strips of one length, from the fit."""
    path, table = _pelgrom_table(folder)
    fit = table[(table["device"] == RESISTOR) & (table["kind"] == "ar_pct_um")]
    if len(fit) != 1 or not np.isfinite(fit["value"].item()) or fit["value"].item() <= 0:
        raise TableError(f"{path}: no ar_pct_um for {RESISTOR}")
    if not length_um > 0:
        raise TableError(f"a resistor length of {length_um!r} um")
    return 1e-2 * fit["value"].item() / math.sqrt(RESISTOR_WIDTH_UM * length_um)


# MIM CAPACITOR
# cap_mim_m3_1 squares at 1 MHz, the top plate driven and the bottom plate on ground. The
# capacitance is fitted as C = CA W L + CP 2 (W + L) at each corner.

CAPACITOR = "cap_mim_m3_1"
CAPACITOR_SIDES_UM = (2.0, 5.0, 10.0, 20.0, 30.0)
CAPACITOR_HZ = 1e6


def capacitor_deck(sides_um=CAPACITOR_SIDES_UM):
    lines = []
    for index, side in enumerate(sides_um):
        lines.append(f"v{index} t{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} t{index} 0 sky130_fd_pr__{CAPACITOR} W={side:g} L={side:g} MF=1")
    lines += [".control", f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}"]
    for index in range(len(sides_um)):
        lines += [f"let c{index}_f = abs(imag(i(v{index}))) / (2 * pi * {CAPACITOR_HZ:g})",
                  f"print c{index}_f"]
    lines.append(".endc")
    return "\n".join(lines)


def capacitor_sweep(corner, folder, sides_um=CAPACITOR_SIDES_UM):
    run = spice.run(capacitor_deck(sides_um), folder, title=f"{CAPACITOR} at {corner}",
                    corner=corner, temp=TEMP_C)
    return pd.DataFrame({"corner": corner, "side_um": sides_um,
                         "c_f": [run.figure(f"c{index}_f") for index in range(len(sides_um))]})


def read_capacitor(corner, folder=TABLES):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_mim_m3_1 at one corner, and the
    range of sides measured, fitted to the table."""
    part = _passive_table(Path(folder) / f"{CAPACITOR}.csv", corner, "side_um", "c_f")
    side = part["side_um"].to_numpy(float)
    (area, perimeter), *_ = np.linalg.lstsq(np.column_stack([side * side, 4 * side]),
                                            part["c_f"].to_numpy(float), rcond=None)
    return float(area), float(perimeter), (float(side.min()), float(side.max()))


def mim_capacitance(corner, width_um, length_um, folder=TABLES):
    area, perimeter, (low, high) = read_capacitor(corner, folder)
    for name, value in (("width", width_um), ("length", length_um)):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TableError(f"{CAPACITOR} {name} {value:g} um is outside the table ({low:g} to {high:g} um)")
    return area * width_um * length_um + perimeter * 2 * (width_um + length_um)


# REGENERATION

def regenerate(out=TABLES, work=ROOT / "build" / "tables", jobs=1,
               command="measolve tables"):
    """Every device table and the Pelgrom coefficients. Each ngspice run has its own folder."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs = {jobs!r} must be a positive whole number")
    out = Path(out)
    if out.exists() and not (out.is_dir() and os.access(out, os.W_OK)):
        raise TableError(f"{out} is not a folder that can be written")
    out.parent.mkdir(parents=True, exist_ok=True)

    # The set is written into a folder beside out and moved in only once every table is done, so
    # a run that stops part way leaves out as it was.
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        _write_tables(staging, Path(work), jobs, command)
        out.mkdir(exist_ok=True)
        made = sorted(staging.iterdir())
        blocked = [out / path.name for path in made if (out / path.name).is_dir()]
        if blocked:
            raise TableError(f"{blocked[0]} is a folder, so the table cannot replace it")
        for path in made:
            os.replace(path, out / path.name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return out / "pelgrom.csv"


def _write_tables(out, work, jobs, command):
    sweeps = [(device, corner) for device in POLARITY for corner in CORNERS]
    pair_jobs = [(device, index, size) for device in POLARITY
                 for index, size in enumerate(PAIR_SIZES_UM)]

    def run_sweep(job):
        device, corner = job
        table = sweep(device, corner, work / f"{device}_{corner}")
        write_table(table, table_path(device, corner, out), command)
        return job

    def run_pairs(job):
        device, index, (width, length) = job
        dvt, dbeta = pair_run(device, width, length, PAIRS, work / f"pairs_{device}_{index}",
                              seed=1000 + 10 * index + (0 if device == "nfet_01v8" else 1))
        return device, width, length, dvt, dbeta

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run_sweep, sweeps))
        resistors = list(pool.map(lambda corner: resistor_sweep(corner, work / f"{RESISTOR}_{corner}"),
                                  CORNERS))
        capacitors = list(pool.map(
            lambda corner: capacitor_sweep(corner, work / f"{CAPACITOR}_{corner}"), CORNERS))
        results = list(pool.map(run_pairs, pair_jobs))
        resistor_pairs = list(pool.map(
            lambda job: resistor_pair_run(job[1], PAIRS, work / f"pairs_{RESISTOR}_{job[0]}",
                                          seed=2000 + 10 * job[0]),
            enumerate(RESISTOR_PAIR_LENGTHS_UM)))
    write_csv(out / f"{RESISTOR}.csv",
              f"Generated by {command}; {TEMP_C} C, {RESISTOR_VOLTS:g} V across, bulk at the low end",
              pd.concat(resistors, ignore_index=True))
    write_csv(out / f"{CAPACITOR}.csv",
              f"Generated by {command}; {TEMP_C} C, {CAPACITOR_HZ:g} Hz, bottom plate on ground",
              pd.concat(capacitors, ignore_index=True))

    rows = []
    for device in POLARITY:
        mine = [item for item in results if item[0] == device]
        areas = [width * length for _, width, length, _, _ in mine]
        sigma_vt = [np.std(dvt, ddof=1) for *_, dvt, _ in mine]
        sigma_beta = [np.std(dbeta, ddof=1) for *_, dbeta in mine]
        counts = [len(dvt) for *_, dvt, _ in mine]
        avt = pelgrom_fit(areas, sigma_vt, counts)
        abeta = pelgrom_fit(areas, sigma_beta, counts)
        for (_, width, length, dvt, dbeta), s_vt, s_beta in zip(mine, sigma_vt, sigma_beta):
            rows.append({"device": device, "kind": "pair", "w_um": width, "l_um": length,
                         "pairs": len(dvt), "sigma_dvt_mv": 1e3 * s_vt,
                         "sigma_dbeta_pct": 100 * s_beta})
        rows.append({"device": device, "kind": "avt_mv_um", "value": 1e3 * avt[0],
                     "low": 1e3 * avt[1], "high": 1e3 * avt[2]})
        rows.append({"device": device, "kind": "abeta_pct_um", "value": 100 * abeta[0],
                     "low": 100 * abeta[1], "high": 100 * abeta[2]})
    areas = [RESISTOR_WIDTH_UM * length for length in RESISTOR_PAIR_LENGTHS_UM]
    sigma_r = [np.std(mismatch, ddof=1) for mismatch in resistor_pairs]
    for length, mismatch, sigma in zip(RESISTOR_PAIR_LENGTHS_UM, resistor_pairs, sigma_r):
        rows.append({"device": RESISTOR, "kind": "pair", "w_um": RESISTOR_WIDTH_UM, "l_um": length,
                     "pairs": len(mismatch), "sigma_dr_pct": 100 * sigma})
    ar = pelgrom_fit(areas, sigma_r, [len(mismatch) for mismatch in resistor_pairs])
    rows.append({"device": RESISTOR, "kind": "ar_pct_um", "value": 100 * ar[0],
                 "low": 100 * ar[1], "high": 100 * ar[2]})
    write_csv(out / "pelgrom.csv",
              f"Generated by {command}; tt_mm, {TEMP_C} C, {PAIRS} pairs an area, "
              "fit sigma = A / sqrt(W L) with 95 % intervals",
              pd.DataFrame(rows, columns=PELGROM_COLUMNS))


def read_pelgrom(folder=TABLES):
    path, table = _pelgrom_table(folder)
    fits = {}
    for _, row in table[table["kind"] != "pair"].iterrows():
        fits[row["device"], row["kind"]] = (row["value"], row["low"], row["high"])
    for device in POLARITY:
        for kind in ("avt_mv_um", "abeta_pct_um"):
            if (device, kind) not in fits or not all(np.isfinite(fits[device, kind])):
                raise TableError(f"{path}: no {kind} for {device}")
    return fits
