import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measolve import layoutcheck

ROOT = Path(__file__).resolve().parents[1]

PITCH = 600
LENGTH = 150
WIDTH = 1000
ROW_PITCH = 4000
FINGERS = 6


# LAYOUT BUILDER

def layer(layout, name):
    return layout.layer(*layoutcheck.LAYERS[name])


def boxes(cell, layout, names, box):
    for name in names:
        cell.shapes(layer(layout, name)).insert(box)


def contact_head(cell, layout, x, y):
    """Poly pad at (x, y) lower left, taken up to met1."""
    boxes(cell, layout, ["poly", "li1"], db.Box(x, y, x + 330, y + 330))
    boxes(cell, layout, ["licon1", "mcon"], db.Box(x + 80, y + 80, x + 250, y + 250))


def ring(cell, layout, outer, width, names, gap=False):
    left, bottom, right, top = outer
    sides = [
        db.Box(left, bottom, right, bottom + width),
        db.Box(left, top - width, right, top),
        db.Box(left, bottom, left + width, top),
    ]
    if gap:
        middle = (bottom + top) // 2
        sides += [db.Box(right - width, bottom, right, middle - 100),
                  db.Box(right - width, middle + 100, right, top)]
    else:
        sides.append(db.Box(right - width, bottom, right, top))
    for side in sides:
        boxes(cell, layout, names, side)


def build(path, pattern=("DABBAD", "DBAABD"), shift=None, drop=(), notch=None,
          guard="closed", labels=("VOUT", "VREF"), extra_cell=None, pmos_ring=None,
          rotate=False, mim=False):
    """Two NMOS rows, A gates strapped on met1 above each row and B gates below."""
    shift = shift or {}
    notch = notch or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    # rows and fingers
    for row, devices in enumerate(pattern):
        y0 = row * ROW_PITCH
        boxes(top, layout, ["diff", "nsdm"], db.Box(0, y0, FINGERS * PITCH, y0 + WIDTH))
        for finger, device in enumerate(devices):
            if (row, finger) in drop:
                continue
            x = 300 + finger * PITCH + shift.get((row, finger), 0)
            boxes(top, layout, ["poly"], db.Box(x, y0 - 130, x + LENGTH, y0 + WIDTH + 130))
            if (row, finger) in notch:
                boxes(top, layout, ["diff"], db.Box(x, y0 + WIDTH, x + LENGTH,
                                                    y0 + WIDTH + notch[(row, finger)]))
            if device == "A":
                boxes(top, layout, ["poly"], db.Box(x, y0 + WIDTH, x + LENGTH, y0 + 1300))
                contact_head(top, layout, x - 90, y0 + 1300)
            elif device == "B":
                boxes(top, layout, ["poly"], db.Box(x, y0 - 300, x + LENGTH, y0))
                contact_head(top, layout, x - 90, y0 - 630)

        # met1 straps, A reaching left and B reaching right
        boxes(top, layout, ["met1"], db.Box(-800, y0 + 1300, 3600, y0 + 1630))
        boxes(top, layout, ["met1"], db.Box(0, y0 - 630, 4400, y0 - 300))
        boxes(top, layout, ["via"], db.Box(-725, y0 + 1390, -575, y0 + 1540))
        boxes(top, layout, ["via"], db.Box(4175, y0 - 540, 4325, y0 - 390))

    # met2 joining the rows
    last = (len(pattern) - 1) * ROW_PITCH
    boxes(top, layout, ["met2"], db.Box(-800, 1300, -500, last + 1630))
    boxes(top, layout, ["met2"], db.Box(4100, -630, 4400, last - 300))

    text_layer = layout.layer(68, 5)
    for name, y in zip(labels, (1465, -465)):
        if name:
            top.shapes(text_layer).insert(db.Text(name, db.Trans(db.Vector(1800, y))))

    if guard:
        ring(top, layout, (-1800, -1500, 5400, last + 2500), 300, ["tap", "psdm"],
             gap=guard == "gap")
    if guard == "bar":
        boxes(top, layout, ["tap", "psdm"], db.Box(-1500, 2300, 5100, 2600))

    # a MIM whose met3 bottom plate is on VOUT and whose capm top plate is on VREF
    if mim:
        boxes(top, layout, ["via2"], db.Box(-725, 1400, -575, 1550))
        boxes(top, layout, ["met3"], db.Box(-800, 1300, 6000, 1650))
        boxes(top, layout, ["met3"], db.Box(6000, 0, 8000, 2000))
        boxes(top, layout, ["capm"], db.Box(6200, 200, 7800, 1800))
        boxes(top, layout, ["via3"], db.Box(6900, 900, 7100, 1100))
        boxes(top, layout, ["met4"], db.Box(6800, 800, 9200, 1200))
        boxes(top, layout, ["met3"], db.Box(8600, 700, 9200, 2800))
        boxes(top, layout, ["via3"], db.Box(8800, 900, 8950, 1050))
        boxes(top, layout, ["via2"], db.Box(8800, 2550, 8950, 2700))
        boxes(top, layout, ["met2"], db.Box(4100, 2500, 9200, 2800))

    # an A-connected gate in a subcell beside the rows
    if extra_cell:
        child = layout.create_cell(extra_cell)
        contact_head(child, layout, 3200, 1300)
        boxes(child, layout, ["poly"], db.Box(3290, 1630, 3440, 2600))
        boxes(child, layout, ["diff"], db.Box(3100, 1900, 3600, 2400))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    # one PMOS gate in its own well
    if pmos_ring is not None:
        boxes(top, layout, ["nwell"], db.Box(6000, 0, 9000, 3000))
        boxes(top, layout, ["diff", "psdm"], db.Box(6800, 1000, 8200, 2000))
        boxes(top, layout, ["poly"], db.Box(7400, 870, 7550, 2130))
        if pmos_ring:
            ring(top, layout, (6300, 300, 8700, 2700), 250, ["tap", "nsdm"])

    if rotate:
        top.transform(db.Trans(db.Trans.R90))
    layout.write(str(path))
    return path


def run(capsys, path, *options):
    code = layoutcheck.main([str(path), *options])
    lines = capsys.readouterr().out.strip().splitlines()
    values = dict(line.split(" = ", 1) for line in lines[:-1])
    return code, values, lines[-1]


# PASSING PAIR

@pytest.mark.parametrize("rotate", [False, True])
def test_common_centroid_pair_passes(tmp_path, capsys, rotate):
    code, values, verdict = run(capsys, build(tmp_path / "pair.gds", rotate=rotate))
    assert verdict == "layoutcheck: PASS"
    assert code == 0
    assert values["input_gates_a"] == "4"
    assert values["input_gates_b"] == "4"
    assert values["centroid_offset_um"] == "0.0000"
    assert values["rows_checked"] == "2"
    assert values["rows_missing_dummy"] == "0"
    assert values["guard_ring_closed"] == "1"


# CENTROID

# Shifting one finger by s dbu moves the centroid of its device by s / 4 dbu.
@pytest.mark.parametrize("shift, offset, passes", [
    ({(0, 1): 44}, "0.0110", False),
    ({(1, 1): -44}, "0.0110", False),
    ({(0, 1): 40}, "0.0100", True),
    ({(1, 1): -40}, "0.0100", True),
    ({(0, 1): -36}, "0.0090", True),
    ({(1, 1): 36}, "0.0090", True),
])
def test_centroid_limit(tmp_path, capsys, shift, offset, passes):
    code, values, verdict = run(capsys, build(tmp_path / "shift.gds", shift=shift))
    assert values["centroid_offset_um"] == offset
    assert (code == 0) is passes
    assert ("centroid mismatch" in verdict) is not passes


def test_centroid_offset_is_a_distance(tmp_path, capsys):
    # a taller A gate moves that centroid about 8 nm in y, and a shifted A gate 8 nm in x
    path = build(tmp_path / "diagonal.gds", notch={(0, 1): 21}, shift={(1, 2): 52})
    code, values, verdict = run(capsys, path)
    dx = abs(float(values["centroid_a_x_um"]) - float(values["centroid_b_x_um"]))
    dy = abs(float(values["centroid_a_y_um"]) - float(values["centroid_b_y_um"]))
    assert 0.007 < dx < 0.01 and 0.007 < dy < 0.01
    assert float(values["centroid_offset_um"]) == pytest.approx((dx * dx + dy * dy) ** 0.5, abs=2e-4)
    assert "centroid mismatch" in verdict
    assert code == 1


# AREA AND FINGERS

# A notch of n dbu under one finger adds 150 n dbu^2 to the 600,000 of its device, which is
# 0.1248 % for 5 dbu and 0.0999 % for 4 dbu. Finger (0, 1) is on VOUT and (0, 2) on VREF. Either
# notch moves a centroid by less than 2.5 nm, and the cases inside the limit must pass outright.
@pytest.mark.parametrize("notch, area_a, area_b, mismatch, passes", [
    ({(0, 1): 5}, "0.6008", "0.6000", "0.1248", False),
    ({(0, 2): 5}, "0.6000", "0.6008", "0.1248", False),
    ({(0, 1): 4}, "0.6006", "0.6000", "0.0999", True),
    ({(0, 2): 4}, "0.6000", "0.6006", "0.0999", True),
])
def test_gate_area_limit(tmp_path, capsys, notch, area_a, area_b, mismatch, passes):
    code, values, verdict = run(capsys, build(tmp_path / "area.gds", notch=notch))
    assert values["input_area_a_um2"] == area_a
    assert values["input_area_b_um2"] == area_b
    assert values["input_area_mismatch_pct"] == mismatch
    assert float(values["centroid_offset_um"]) < 0.0025
    if passes:
        assert verdict == "layoutcheck: PASS"
        assert code == 0
    else:
        assert verdict == (f"layoutcheck: FAIL gate area mismatch {mismatch} % between "
                           f"VOUT {area_a} um2 and VREF {area_b} um2 (limit 0.1 %)")
        assert code == 1


# One B finger or one A finger is drawn as a dummy instead.
@pytest.mark.parametrize("pattern, count_a, count_b", [
    (("DABDAD", "DBAABD"), 4, 3),
    (("DDBBAD", "DBAABD"), 3, 4),
])
def test_finger_count_must_match(tmp_path, capsys, pattern, count_a, count_b):
    code, values, verdict = run(capsys, build(tmp_path / "fingers.gds", pattern=pattern))
    assert values["input_gates_a"] == str(count_a)
    assert values["input_gates_b"] == str(count_b)
    assert (f"finger count mismatch between VOUT ({count_a} gates) and "
            f"VREF ({count_b} gates)") in verdict
    assert code == 1


# DUMMIES

@pytest.mark.parametrize("finger, end, rotate", [
    ((0, 0), "left", False),
    ((0, 5), "right", False),
    ((1, 0), "left", False),
    ((1, 5), "right", False),
    ((0, 0), "bottom", True),
    ((1, 5), "top", True),
])
def test_missing_dummy(tmp_path, capsys, finger, end, rotate):
    code, values, verdict = run(capsys, build(tmp_path / "dummy.gds", drop={finger}, rotate=rotate))
    assert "missing dummy" in verdict
    assert f"the {end} end" in verdict
    assert values["rows_missing_dummy"] == "1"
    assert code == 1


# GUARD RING

def test_ring_split_by_a_tap_bar_still_encloses(tmp_path, capsys):
    code, values, verdict = run(capsys, build(tmp_path / "bar.gds", guard="bar"))
    assert verdict == "layoutcheck: PASS"
    assert values["guard_ring_closed"] == "1"


def test_mim_top_plate_is_not_its_bottom_plate(tmp_path, capsys):
    code, values, verdict = run(capsys, build(tmp_path / "mim.gds", mim=True))
    assert verdict == "layoutcheck: PASS"
    assert values["input_gates_a"] == values["input_gates_b"] == "4"


@pytest.mark.parametrize("guard", [None, "gap"])
def test_guard_ring_must_be_closed(tmp_path, capsys, guard):
    code, values, verdict = run(capsys, build(tmp_path / "ring.gds", guard=guard))
    assert "no closed guard ring" in verdict
    assert values["guard_ring_closed"] == "0"
    assert code == 1


@pytest.mark.parametrize("pmos_ring, closed", [(True, "1"), (False, "0")])
def test_nwell_ring_is_reported_only(tmp_path, capsys, pmos_ring, closed):
    code, values, verdict = run(capsys, build(tmp_path / "nwell.gds", pmos_ring=pmos_ring))
    assert values["pmos_gates"] == "1"
    assert values["nwell_ring_closed"] == closed
    assert verdict == "layoutcheck: PASS"
    assert code == 0


# INPUT DEVICES

@pytest.mark.parametrize("name, passes", [("sky130_fd_sc_hd__inv_1", True), ("unit", False)])
def test_only_kit_cells_are_left_out(tmp_path, capsys, name, passes):
    code, values, verdict = run(capsys, build(tmp_path / "kit.gds", extra_cell=name))
    assert values["input_gates_a"] == ("4" if passes else "5")
    assert (code == 0) is passes


def test_input_nets_option(tmp_path, capsys):
    path = build(tmp_path / "names.gds", labels=("INP", "INN"))
    code, values, verdict = run(capsys, path, "--input-nets", "INP", "INN")
    assert verdict == "layoutcheck: PASS"
    code, values, verdict = run(capsys, path)
    assert "VOUT" in verdict and "VREF" in verdict
    assert code == 1


@pytest.mark.parametrize("labels, missing", [(("VOUT", None), "VREF"), ((None, "VREF"), "VOUT")])
def test_missing_label_fails(tmp_path, capsys, labels, missing):
    code, values, verdict = run(capsys, build(tmp_path / "label.gds", labels=labels))
    assert verdict.startswith("layoutcheck: FAIL")
    assert f"no label {missing}" in verdict
    assert code == 1


# UNREADABLE INPUT

def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    code, values, verdict = run(capsys, path)
    assert verdict.startswith("layoutcheck: FAIL")
    assert code != 0


def test_no_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, values, verdict = run(capsys, path)
    assert verdict.startswith("layoutcheck: FAIL")
    assert code != 0


def test_missing_file_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measolve.layoutcheck", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.strip().splitlines()[-1].startswith("layoutcheck: FAIL")
    assert result.returncode != 0
