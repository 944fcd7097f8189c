import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from measolve import devices, size, vco
from measolve.devices import TableError

OFFSET_ROW = "comp_offset_sigma"
OFFSET_SAMPLES = 40
UNIT_ROW = "unit_current"
# the vco_tune frequencies, bottom to top
VCO_ROWS = ["vco_cell_fmin"] + [f"vco_f{index}" for index in range(2, 9)] + ["vco_cell_ftop"]
UNITS = {OFFSET_ROW: "mV", UNIT_ROW: "mA", **{row: "MHz" for row in VCO_ROWS}}
COLUMNS = ["row", "where", "value", "unit", "netlist"]

OFFSET_BOUND = 0.30
UNIT_BOUND = 0.10
VCO_BOUND = 0.20
SPREAD_BOUND_POINTS = 5.0


class ProofError(ValueError):
    pass


@dataclass
class Line:
    name: str
    corner: str
    predicted: float
    measured: float
    error: float        # relative, or in points for a spread
    bound: float
    points: bool = False

    @property
    def within(self):
        return abs(self.error) <= self.bound

    def text(self):
        if self.points:
            error = f"{self.error:+.1f} pt"
            bound = f"{self.bound:g} pt"
        else:
            error = f"{100 * self.error:+.1f} %"
            bound = f"{100 * self.bound:g} %"
        status = "within" if self.within else "OUTSIDE"
        return (f"{self.name:22} {self.corner:7} {self.predicted:10.4g} {self.measured:10.4g} "
                f"{error:>9} {bound:>6}  {status}")


# MEASURED FIGURES

def read_values(path):
    """{(row, corner): (value, where, netlist)} from a sign-off values file."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no values file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"cannot read {path}: {error}") from None

    # numbered as in the file, comment and blank lines counted
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            records.append((number, next(csv.reader([line], strict=True))))
        except csv.Error as error:
            raise ProofError(f"{path}: cannot read line {number} ({error})") from None
    if not records or records[0][1] != COLUMNS:
        header = ",".join(records[0][1]) if records else "nothing"
        raise ProofError(f"{path}: header {header}, expected {','.join(COLUMNS)}")
    values = {}
    for number, record in records[1:]:
        if len(record) != len(COLUMNS):
            raise ProofError(f"{path}: cannot read line {number} {record}")
        row, where, value, unit, netlist = record
        if row not in UNITS:
            continue
        corner = where.split(",")[0].strip()
        if unit != UNITS[row]:
            raise ProofError(f"{path}: line {number} gives {row} in '{unit}', not {UNITS[row]}")
        try:
            number_value = float(value)
        except ValueError:
            raise ProofError(f"{path}: line {number} gives {row} at {corner} as '{value}'") from None
        if not math.isfinite(number_value) or number_value <= 0:
            raise ProofError(f"{path}: line {number} gives {row} at {corner} as {value}")
        if (row, corner) in values:
            raise ProofError(f"{path}: line {number} gives {row} at {corner} a second time")
        values[row, corner] = (number_value, where, netlist)
    return values


def measured(values, row, corner, path, netlists=("layout",)):
    if (row, corner) not in values:
        raise ProofError(f"{path}: no {row} at {corner}")
    value, where, netlist = values[row, corner]
    if netlist not in netlists:
        raise ProofError(f"{path}: {row} at {corner} comes from the {netlist} netlist, not the "
                         "extracted layout")
    if row == OFFSET_ROW and f"sigma of {OFFSET_SAMPLES} samples" not in where:
        raise ProofError(f"{path}: {row} at {corner} is '{where}', not the sigma of "
                         f"{OFFSET_SAMPLES} samples")
    return value


# DRAWN SIZES
# The netlists that a sign-off run held its layouts to must carry the sizes that the proof
# predicts from, or the figures belong to another design.

KIT = "sky130_fd_pr__"
PARAMETER = re.compile(r"\b(W|L)\s*=\s*(\S+)", re.I)


def expected_devices(sizes, unit, vco_sizes=None):
    n, p = "nfet_01v8", "pfet_01v8"
    pair = sizes.pair_length_um
    comparator = (
        [(n, sizes.vout_finger_width_um, pair)] * sizes.pair_fingers
        + [(n, sizes.vref_finger_width_um, pair)] * sizes.pair_fingers
        + [(n, sizes.input_width_um, sizes.input_length_um)] * 2
        + [(n, sizes.nlatch_width_um, sizes.nlatch_length_um)] * 2
        + [(n, sizes.tail_width_um, sizes.tail_length_um)]
        + [(p, sizes.platch_width_um, sizes.platch_length_um)] * 2
        + [(p, sizes.reset_width_um, sizes.reset_length_um)] * 4
        + [(devices.RESISTOR, None, sizes.load_segments * sizes.segment_length_um)] * 2
        + [(devices.RESISTOR, None, sizes.tail_segments * sizes.segment_length_um)]
        + [("cap_mim_m3_1", sizes.cap_side_um, sizes.cap_side_um)])
    unit_devices = [(p, unit["width_um"], unit["length_um"])] * int(unit["fingers"])
    result = {"comparator": comparator, "pass_unit": unit_devices}
    if vco_sizes is not None:
        result["vco"] = vco_devices(vco_sizes)
    return result


def vco_devices(sizes):
    n, p = "nfet_01v8", "pfet_01v8"
    logic = sizes.logic_length_um
    stage = [(p, sizes.mirror_p_width_um, sizes.mirror_p_length_um),
             (p, sizes.switch_p_width_um, sizes.switch_p_length_um),
             (n, sizes.switch_n_width_um, sizes.switch_n_length_um),
             (n, sizes.mirror_n_width_um, sizes.mirror_n_length_um),
             ("cap_mim_m3_1", sizes.load_cap_side_um, sizes.load_cap_side_um)]
    return (
        [(p, sizes.logic_p_width_um, logic), (n, sizes.logic_n_width_um, logic)]
        + [(n, sizes.vtoi_width_um, sizes.vtoi_length_um),
           (devices.RESISTOR, None, sizes.vtoi_resistor_um),
           (n, sizes.off_switch_width_um, logic),
           (devices.RESISTOR, None, sizes.minimum_segments * sizes.segment_length_um),
           (n, sizes.logic_n_width_um, logic),
           (p, sizes.mirror_units * sizes.mirror_p_width_um, sizes.mirror_p_length_um),
           (p, sizes.mirror_p_width_um, sizes.mirror_p_length_um),
           (n, sizes.mirror_n_width_um, sizes.mirror_n_length_um),
           (p, sizes.logic_p_width_um, logic), (n, sizes.logic_n_width_um, logic)]
        + stage * vco.STAGES
        + [(p, sizes.logic_p_width_um, logic)]
        + [(p, sizes.buffer_p_width_um, sizes.buffer_length_um),
           (n, sizes.buffer_n_width_um, sizes.buffer_length_um),
           (p, sizes.logic_p_width_um, logic), (n, sizes.logic_n_width_um, logic),
           (p, 2 * sizes.logic_p_width_um, logic), (n, 2 * sizes.logic_n_width_um, logic)])


def drawn_devices(path):
    """(device, W, L) of every kit device in a SPICE netlist; W is None where none is given."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"no netlist {path}")
    try:
        text = re.sub(r"\n\+", " ", path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"cannot read {path}: {error}") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(word.startswith(KIT) for word in words):
            continue
        device = next(word for word in words if word.startswith(KIT))[len(KIT):]
        values = {}
        for name, value in PARAMETER.findall(line):
            try:
                values[name.upper()] = float(value)
            except ValueError:
                raise ProofError(f"{path}: cannot read {name}={value} of {words[0]}") from None
        if "L" not in values:
            raise ProofError(f"{path}: {words[0]} has no L")
        found.append((device, values.get("W"), values["L"]))
    return found


def _key(device):
    name, width, length = device
    return (name, -1.0 if width is None else round(width, 4), round(length, 4))


def check_netlists(folder, sizes, unit, vco_sizes):
    for cell, expected in expected_devices(sizes, unit, vco_sizes).items():
        drawn = sorted(map(_key, drawn_devices(Path(folder) / f"{cell}.spice")))
        if drawn != sorted(map(_key, expected)):
            raise ProofError(f"{folder}/{cell}.spice does not carry the sizes of the sizes file: "
                             f"{sorted(set(drawn) ^ set(map(_key, expected)))}")


# PROOF

def lines(values_path, sizes_path=size.SIZES, corners=devices.CORNERS, netlists=None):
    values = read_values(values_path)
    comparator_sizes, unit, conditions = size.read_sizes(sizes_path)
    vco_sizes, vco_range = size.read_vco(sizes_path)
    if netlists is not None:
        check_netlists(netlists, comparator_sizes, unit, vco_sizes)
    rows = {row["corner"]: row for row in
            size.predict(comparator_sizes, unit, conditions["vin_v"],
                         conditions["vin_v"] - conditions["vout_v"], conditions["overdrive_v"],
                         corners)}
    result = []
    for corner in corners:
        predicted = rows[corner]["offset_sigma_mv"]
        value = measured(values, OFFSET_ROW, corner, values_path)
        result.append(Line("offset sigma (mV)", corner, predicted, value, predicted / value - 1,
                           OFFSET_BOUND))
    for corner in corners:
        predicted = rows[corner]["unit_ma"]
        value = measured(values, UNIT_ROW, corner, values_path)
        result.append(Line("unit current (mA)", corner, predicted, value, predicted / value - 1,
                           UNIT_BOUND))
    typical = "tt"
    for corner in corners:
        if corner == typical:
            continue
        predicted = rows[corner]["unit_ma"] / rows[typical]["unit_ma"]
        value = measured(values, UNIT_ROW, corner, values_path) \
            / measured(values, UNIT_ROW, typical, values_path)
        result.append(Line("unit current spread", f"{corner}/{typical}", predicted, value,
                           100 * (predicted - value), SPREAD_BOUND_POINTS, points=True))

    # VCO: each point at each corner, predicted for the netlist that measured it. The VCO has no
    # layout yet, so its figures come from the schematic and are predicted without the wiring.
    points = vco.control_points(*vco_range)
    frequencies = {}
    for corner in corners:
        kinds = {values.get((row, corner), (None, None, None))[2] for row in VCO_ROWS}
        for row in VCO_ROWS:
            measured(values, row, corner, values_path, ("layout", "schematic"))
        if len(kinds) != 1:
            raise ProofError(f"{values_path}: the VCO frequencies at {corner} come from "
                             f"{' and '.join(sorted(kinds))} netlists")
        kind = kinds.pop()
        frequencies[corner] = [
            (1e-6 * vco.frequency(vco_sizes, corner, point, wiring=kind == "layout"),
             measured(values, row, corner, values_path, (kind,)), kind)
            for point, row in zip(points, VCO_ROWS)]
    for corner in corners:
        for index, (predicted, value, kind) in enumerate(frequencies[corner], start=1):
            result.append(Line(f"VCO f{index} {kind} (MHz)", corner, predicted, value,
                               predicted / value - 1, VCO_BOUND))
    for corner in corners:
        if corner == typical:
            continue
        for index, ((predicted, value, kind), (base, measured_base, _)) in enumerate(
                zip(frequencies[corner], frequencies[typical]), start=1):
            result.append(Line(f"VCO f{index} spread", f"{corner}/{typical}", predicted / base,
                               value / measured_base, 100 * (predicted / base - value / measured_base),
                               SPREAD_BOUND_POINTS, points=True))
    return result


def run(values_path, sizes_path=size.SIZES, out=print, netlists=None):
    """Print the proof table, and return 0 when every line is within its bound."""
    try:
        table = lines(values_path, sizes_path, netlists=netlists)
    except (ProofError, TableError, size.SizeError) as error:
        out(f"measolve proof: {error}")
        out("measolve proof: FAIL, the proof cannot run")
        return 1
    out(f"measolve proof: predictions from {sizes_path} against {values_path}")
    if netlists is None:
        out("measolve proof: the sizes were not checked against the run's netlists (no --netlists)")
    else:
        out(f"measolve proof: the netlists in {netlists} carry the sizes of {sizes_path}")
    out(f"{'line':22} {'corner':7} {'predicted':>10} {'measured':>10} {'error':>9} {'bound':>6}  status")
    for line in table:
        out(line.text())
    outside = [line for line in table if not line.within]
    if outside:
        for line in outside:
            out(f"measolve proof: outside: {line.name} {line.corner}")
        out(f"measolve proof: FAIL, {len(outside)} of {len(table)} lines outside their bounds")
        return 1
    out(f"measolve proof: PASS, {len(table)} lines within their bounds")
    return 0
