import argparse
import math
import os
import sys

import klayout.db as db

CENTROID_LIMIT_UM = 0.01
AREA_MISMATCH_LIMIT = 0.001  # relative, of the larger input gate area
KIT_CELLS = "sky130_fd_sc_*"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABELLED = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
LABEL_DATATYPES = (5, 16)
PIN_DATATYPE = 16

# Poly and diff never join directly, only through licon1. A via3 on a MIM's top plate (capm)
# reaches capm and met4 but not the met3 bottom plate under it, so via3 is split in two.
CONNECTIONS = [
    ("poly", "licon1"), ("diff", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
    ("capm", "via3_capm"), ("via3_capm", "met4"),
]


# READING

def read_top(path, cell_name=None):
    if not os.path.isfile(path):
        raise ValueError(f"cannot read {path}")
    layout = db.Layout()
    layout.read(path)
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise ValueError(f"no cell {cell_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise ValueError(f"no top cell in {path}")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops)
        raise ValueError(f"several top cells in {path} ({names}), choose one with --cell")
    return layout, tops[0]


def shapes_of(layout, top, layer, datatype, top_only=False):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.RecursiveShapeIterator()
    shapes = db.RecursiveShapeIterator(layout, top, index)
    shapes.unselect_cells(KIT_CELLS)
    if top_only:
        shapes.max_depth = 0
    return shapes


def flatten(layout, top):
    """Flat regions per layer without kit cells, and the top cell's labels per conductor."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = db.Region(shapes_of(layout, top, layer, datatype))
    regions["via3_capm"] = regions["via3"] & regions["capm"]
    regions["via3"] -= regions["capm"]
    labels = {}
    for name, layer in LABELLED.items():
        regions[name] += db.Region(shapes_of(layout, top, layer, PIN_DATATYPE))
        labels[name] = db.Texts()
        for datatype in LABEL_DATATYPES:
            labels[name] += db.Texts(shapes_of(layout, top, layer, datatype, top_only=True))
    return regions, labels


# NETS

def extract(regions, labels, dbu):
    """Poly of each labelled net, keyed by label text."""
    flat = db.Layout()
    flat.dbu = dbu
    cell = flat.create_cell("FLAT")
    for name, region in regions.items():
        cell.shapes(flat.layer(db.LayerInfo(name))).insert(region)
    text_indexes = {}
    for name, texts in labels.items():
        text_indexes[name] = flat.layer(db.LayerInfo(name + "_text"))
        cell.shapes(text_indexes[name]).insert(texts)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    conductors = {name for pair in CONNECTIONS for name in pair}
    layers = {name: netlist.make_polygon_layer(flat.layer(db.LayerInfo(name)), name) for name in conductors}
    for name in layers:
        netlist.connect(layers[name])
    for lower, upper in CONNECTIONS:
        netlist.connect(layers[lower], layers[upper])
    for name, index in text_indexes.items():
        netlist.connect(layers[name], netlist.make_text_layer(index, name + "_label"))
    netlist.extract_netlist()

    # KLayout joins the labels of one net with commas
    poly_of_net = {}
    circuit = netlist.netlist().circuit_by_name("FLAT")
    for net in circuit.each_net():
        for name in net.name.split(",") if net.name else []:
            poly = netlist.shapes_of_net(net, layers["poly"])
            poly_of_net[name] = poly_of_net.get(name, db.Region()) + poly
    return poly_of_net


# GEOMETRY

def centroid(region):
    """Area in dbu^2 and area-weighted centroid in dbu."""
    area = moment_x = moment_y = 0.0
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            signed = cx = cy = 0.0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                signed += cross
                cx += (first.x + second.x) * cross
                cy += (first.y + second.y) * cross
            if signed:
                piece_area = abs(signed) / 2
                area += piece_area
                moment_x += piece_area * cx / (3 * signed)
                moment_y += piece_area * cy / (3 * signed)
    if not area:
        return 0.0, math.nan, math.nan
    return area, moment_x / area, moment_y / area


def ring_encloses(taps, gates):
    """True when the holes of one tap polygon hold every gate. A bar across the ring splits
    its inside into several holes, which still counts as one closed ring."""
    if gates.is_empty():
        return False
    for polygon in taps.merged().each():
        inside = db.Region()
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        if polygon.holes() and (gates - inside).is_empty():
            return True
    return False


def row_ends(row_gates):
    """Gates of one row in channel-length order, and the names of its two ends."""
    centres = [gate.bbox().center() for gate in row_gates]
    spread_x = max(c.x for c in centres) - min(c.x for c in centres)
    spread_y = max(c.y for c in centres) - min(c.y for c in centres)
    if spread_x >= spread_y:
        ordered = sorted(row_gates, key=lambda gate: gate.bbox().center().x)
        return ordered, ("left", "right")
    ordered = sorted(row_gates, key=lambda gate: gate.bbox().center().y)
    return ordered, ("bottom", "top")


# CHECK

def check(path, input_nets, cell_name=None):
    layout, top = read_top(path, cell_name)
    dbu = layout.dbu
    regions, labels = flatten(layout, top)
    values = {}
    failures = []

    # input devices
    label_texts = {text.string for texts in labels.values() for text in texts.each()}
    poly_of_net = extract(regions, labels, dbu)
    gates = regions["poly"] & regions["diff"]
    nmos_gates = gates.outside(regions["nwell"])
    pmos_gates = gates.inside(regions["nwell"])
    inputs = []
    for suffix, net in zip("ab", input_nets):
        if net not in label_texts:
            failures.append(f"no label {net} in the top cell")
        net_gates = nmos_gates.overlapping(poly_of_net.get(net, db.Region()))
        if net in label_texts and net_gates.is_empty():
            failures.append(f"no NMOS gate on net {net}")
        values[f"input_gates_{suffix}"] = net_gates.count()
        inputs.append(net_gates)
    gates_a, gates_b = inputs
    if not (gates_a & gates_b).is_empty():
        failures.append(f"{input_nets[0]} and {input_nets[1]} are one net")

    # fingers, area and centroid
    if not gates_a.is_empty() and not gates_b.is_empty():
        count_a, count_b = gates_a.count(), gates_b.count()
        if count_a != count_b:
            failures.append(f"finger count mismatch between {input_nets[0]} ({count_a} gates) and "
                            f"{input_nets[1]} ({count_b} gates)")

        area_a, ax, ay = centroid(gates_a)
        area_b, bx, by = centroid(gates_b)
        area_a_um2 = f"{area_a * dbu * dbu:.4f}"
        area_b_um2 = f"{area_b * dbu * dbu:.4f}"
        mismatch = abs(area_a - area_b) / max(area_a, area_b)
        values["input_area_a_um2"] = area_a_um2
        values["input_area_b_um2"] = area_b_um2
        values["input_area_mismatch_pct"] = f"{mismatch * 100:.4f}"
        if mismatch > AREA_MISMATCH_LIMIT:
            failures.append(f"gate area mismatch {mismatch * 100:.4f} % between {input_nets[0]} "
                            f"{area_a_um2} um2 and {input_nets[1]} {area_b_um2} um2 "
                            f"(limit {AREA_MISMATCH_LIMIT * 100:g} %)")

        offset = math.hypot(ax - bx, ay - by) * dbu
        values["centroid_a_x_um"] = f"{ax * dbu:.4f}"
        values["centroid_a_y_um"] = f"{ay * dbu:.4f}"
        values["centroid_b_x_um"] = f"{bx * dbu:.4f}"
        values["centroid_b_y_um"] = f"{by * dbu:.4f}"
        values["centroid_offset_um"] = f"{offset:.4f}"
        # a small slack keeps an offset of exactly the limit from failing on rounding
        if offset > CENTROID_LIMIT_UM + 1e-9:
            failures.append(f"centroid mismatch {offset:.4f} um between {input_nets[0]} and "
                            f"{input_nets[1]} (limit {CENTROID_LIMIT_UM} um)")

    # dummies
    input_gates = set(gates_a.each()) | set(gates_b.each())
    rows_checked = rows_missing = 0
    for row in regions["diff"].merged().each():
        row_gates = list(gates.overlapping(db.Region(row)).each())
        if not input_gates.intersection(row_gates):
            continue
        rows_checked += 1
        ordered, end_names = row_ends(row_gates)
        corner = row.bbox().p1
        missing = [end for end, gate in zip(end_names, (ordered[0], ordered[-1]))
                   if gate in input_gates]
        if missing:
            rows_missing += 1
            where = f"({corner.x * dbu:.3f}, {corner.y * dbu:.3f}) um"
            ends = " and ".join(f"the {end} end" for end in missing)
            failures.append(f"missing dummy at {ends} of the row at {where}")
    values["rows_checked"] = rows_checked
    values["rows_missing_dummy"] = rows_missing

    # guard rings
    ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    ntap = regions["tap"] & regions["nsdm"] & regions["nwell"]
    ring = ring_encloses(ptap, gates_a + gates_b)
    values["guard_ring_closed"] = int(ring)
    if not ring:
        failures.append("no closed guard ring around the input devices")
    values["pmos_gates"] = pmos_gates.count()
    values["nwell_ring_closed"] = int(ring_encloses(ntap, pmos_gates))
    return values, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measolve.layoutcheck",
                                     description="Check the input pair, dummies and guard ring in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--input-nets", nargs=2, metavar=("A", "B"), default=["VOUT", "VREF"])
    parser.add_argument("--cell", help="cell to check when the GDS has several top cells")
    args = parser.parse_args(argv)
    try:
        values, failures = check(args.gds, args.input_nets, args.cell)
    except Exception as error:
        print(f"layoutcheck: FAIL {error}")
        return 2
    for name, value in values.items():
        print(f"{name} = {value}")
    if failures:
        print("layoutcheck: FAIL " + "; ".join(failures))
        return 1
    print("layoutcheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
