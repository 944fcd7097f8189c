import pytest

from measolve import devices, proof, size

HEADER = "row,where,value,unit,netlist"
# offset and unit current at three corners, two unit spreads, nine VCO points at three corners
# and their spreads at two
LINES = 3 + 3 + 2 + 27 + 18


@pytest.fixture(scope="module")
def predicted():
    sizes, unit, conditions = size.read_sizes()
    rows = size.predict(sizes, unit, conditions["vin_v"], conditions["vin_v"] - conditions["vout_v"],
                        conditions["overdrive_v"])
    result = {row["corner"]: row for row in rows}
    vco_sizes, vco_range = size.read_vco()
    for wiring, kind in ((False, "schematic"), (True, "layout")):
        for corner, frequencies in size.predict_vco(vco_sizes, *vco_range, wiring=wiring).items():
            result[corner][f"vco_{kind}"] = frequencies
    return result


def values(predicted, offset=None, unit=None, netlist="layout", samples=40, drop=None, extra=(),
           vco=None, vco_netlist="schematic", vco_point=None):
    """A values file whose figures are the predictions divided by the given factors. The VCO
    factors apply at every point, or at vco_point (1 to 9) alone."""
    offset = offset or {}
    unit = unit or {}
    vco = vco or {}
    lines = [HEADER]
    for corner in ("tt", "ss", "ff"):
        value = predicted[corner]["offset_sigma_mv"] / offset.get(corner, 1.0)
        lines.append(f'comp_offset_sigma,"{corner}, sigma of {samples} samples",{value!r},mV,{netlist}')
        lines.append(f"comp_decision_2mv,{corner},1.5,ns,{netlist}")
    for corner in ("tt", "ss", "ff"):
        value = predicted[corner]["unit_ma"] / unit.get(corner, 1.0)
        lines.append(f"unit_current,{corner},{value!r},mA,{netlist}")
    for corner in ("tt", "ss", "ff"):
        kind = vco_netlist[corner] if isinstance(vco_netlist, dict) else vco_netlist
        for index, (row, frequency) in enumerate(zip(proof.VCO_ROWS, predicted[corner][f"vco_{kind}"]),
                                                 start=1):
            factor = vco.get(corner, 1.0) if vco_point in (None, index) else 1.0
            lines.append(f"{row},{corner},{frequency / factor!r},MHz,{kind}")
    lines += list(extra)
    return [line for line in lines if drop is None or drop not in line]


def prove(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    printed = []
    code = proof.run(path, out=printed.append)
    return code, "\n".join(printed)


def test_predictions_equal_to_the_figures_pass(tmp_path, predicted):
    code, text = prove(tmp_path, values(predicted))
    assert code == 0
    assert f"PASS, {LINES} lines" in text


def test_committed_values_file_passes():
    assert proof.run(size.ROOT / "spec" / "values.csv", out=lambda line: None) == 0


# each bound, just inside and just past, with the prediction high and low

@pytest.mark.parametrize("ratio, code", [(1.295, 0), (1.305, 1), (0.705, 0), (0.695, 1)])
def test_offset_bound(tmp_path, predicted, ratio, code):
    assert prove(tmp_path, values(predicted, offset={"ss": ratio}))[0] == code


@pytest.mark.parametrize("ratio, code", [(1.099, 0), (1.101, 1), (0.901, 0), (0.899, 1)])
def test_unit_bound(tmp_path, predicted, ratio, code):
    # every corner moves together, so the spread lines stay within and only the unit lines fail
    factors = {corner: ratio for corner in ("tt", "ss", "ff")}
    code_, text = prove(tmp_path, values(predicted, unit=factors))
    assert code_ == code
    assert "outside: unit current spread" not in text
    if code:
        assert f"3 of {LINES} lines" in text


@pytest.mark.parametrize("shift, code", [(0.049, 0), (0.051, 1), (-0.049, 0), (-0.051, 1)])
def test_spread_bound(tmp_path, predicted, shift, code):
    # the measured ss current moves so that ss/tt moves by the given points
    ratio = predicted["ss"]["unit_ma"] / predicted["tt"]["unit_ma"]
    factor = ratio / (ratio - shift)
    code_, text = prove(tmp_path, values(predicted, unit={"ss": factor}))
    assert code_ == code
    if code:
        assert "outside: unit current spread ss/tt" in text


def test_one_line_outside_among_many_within_fails(tmp_path, predicted):
    code, text = prove(tmp_path, values(predicted, offset={"ff": 1.5}))
    assert code == 1
    assert "outside: offset sigma (mV) ff" in text
    assert f"1 of {LINES} lines" in text


# inputs that must fail

def test_missing_file_fails(tmp_path):
    assert proof.run(tmp_path / "values.csv", out=lambda line: None) == 1


@pytest.mark.parametrize("drop", ["unit_current,ff", '"tt, sigma', HEADER])
def test_missing_figure_or_header_fails(tmp_path, predicted, drop):
    code, text = prove(tmp_path, values(predicted, drop=drop))
    assert code == 1
    assert "cannot run" in text


@pytest.mark.parametrize("bad", ["unit_current,tt,nan,mA,layout", "unit_current,tt,abc,mA,layout",
                                 "unit_current,tt,-0.2,mA,layout", "unit_current,tt,0.23,mA",
                                 "unit_current,tt,229,uA,layout",
                                 "unit_current,tt,0.23,mA,layout"])
def test_garbled_or_repeated_figure_fails(tmp_path, predicted, bad):
    code, text = prove(tmp_path, values(predicted, extra=[bad]))
    assert code == 1
    assert "cannot run" in text


def test_schematic_figures_or_another_sample_count_fail(tmp_path, predicted):
    assert prove(tmp_path, values(predicted, netlist="schematic"))[0] == 1
    assert prove(tmp_path, values(predicted, samples=30))[0] == 1


# drawn sizes

def netlists(folder, change=None):
    """Netlists of the committed sizes, one device line each, with one W changed if asked."""
    sizes, unit, _ = size.read_sizes()
    vco_sizes, _ = size.read_vco()
    folder.mkdir(exist_ok=True)
    for cell, devices_ in proof.expected_devices(sizes, unit, vco_sizes).items():
        lines = [f".subckt {cell} a b c"]
        for index, (device, width, length) in enumerate(devices_):
            if change and index == 0 and cell == change[0]:
                width = change[1]
            size_text = f"L={length:g}" if width is None else f"L={length:g}\n+ W={width:g}"
            lines.append(f"X{index} a b c sky130_fd_pr__{device} {size_text} nf=1 m=1")
        lines.append(".ends")
        (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    return folder


def prove_with_netlists(tmp_path, predicted, folder):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(values(predicted)) + "\n")
    printed = []
    return proof.run(path, out=printed.append, netlists=folder), "\n".join(printed)


def test_netlists_with_the_sizes_pass(tmp_path, predicted):
    code, text = prove_with_netlists(tmp_path, predicted, netlists(tmp_path / "netlists"))
    assert code == 0
    assert "carry the sizes" in text


@pytest.mark.parametrize("change", [("comparator", 2.2), ("pass_unit", 4.3), ("vco", 1.0)])
def test_netlists_of_other_sizes_fail(tmp_path, predicted, change):
    code, text = prove_with_netlists(tmp_path, predicted, netlists(tmp_path / "netlists", change))
    assert code == 1
    assert "does not carry the sizes" in text


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_netlist_fails(tmp_path, predicted, damage):
    folder = netlists(tmp_path / "netlists")
    path = folder / "pass_unit.spice"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("W=4.65", "W=wide"))
    assert prove_with_netlists(tmp_path, predicted, folder)[0] == 1


def test_the_aim_takes_the_proof_bound_and_sample_count():
    inputs = size.read_inputs()
    assert inputs["comparator"]["aims"]["prediction_bound"] == proof.OFFSET_BOUND
    assert inputs["comparator"]["aims"]["offset_samples"] == proof.OFFSET_SAMPLES


# A listed miss: the nfet tables read at ss for tt move no proof line past its bound, because
# only the pfet unit has a spread line and the offset barely moves with the corner. The VCO's
# spread line (nfet V-to-I) is to catch it.

def test_nfet_ss_tables_as_tt_is_caught(monkeypatch):
    original = devices.table_path

    def swapped(device, corner, folder=devices.TABLES):
        return original(device, "ss" if device == "nfet_01v8" and corner == "tt" else corner, folder)

    monkeypatch.setattr(devices, "table_path", swapped)
    printed = []
    assert proof.run(size.ROOT / "spec" / "values.csv", out=printed.append) == 1
    assert any(line.startswith("measolve proof: outside: VCO f") and "spread" in line
               for line in printed), "\n".join(printed)


def test_missing_sizes_fail(tmp_path, predicted):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(values(predicted)) + "\n")
    assert proof.run(path, tmp_path / "sizes.toml", out=lambda line: None) == 1


# VCO LINES

@pytest.mark.parametrize("ratio, code", [(1.199, 0), (1.201, 1), (0.801, 0), (0.799, 1)])
def test_vco_bound(tmp_path, predicted, ratio, code):
    # every corner moves together, so the spread lines stay within
    factors = {corner: ratio for corner in ("tt", "ss", "ff")}
    code_, text = prove(tmp_path, values(predicted, vco=factors))
    assert code_ == code
    outside = [line for line in text.splitlines() if "outside:" in line]
    assert not any("spread" in line for line in outside)
    if code:
        assert f"27 of {LINES} lines" in text


@pytest.mark.parametrize("shift, code", [(0.049, 0), (0.051, 1), (-0.049, 0), (-0.051, 1)])
@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_vco_spread_bound(tmp_path, predicted, corner, shift, code):
    # the measured frequency at the fifth point moves so that its ratio to tt moves by the points
    ratio = predicted[corner]["vco_schematic"][4] / predicted["tt"]["vco_schematic"][4]
    factor = ratio / (ratio - shift)
    code_, text = prove(tmp_path, values(predicted, vco={corner: factor}, vco_point=5))
    assert code_ == code
    if code:
        assert f"outside: VCO f5 spread {corner}/tt" in text
        assert f"1 of {LINES} lines" in text


def test_vco_from_the_layout_is_predicted_with_wiring(tmp_path, predicted):
    assert prove(tmp_path, values(predicted, vco_netlist="layout"))[0] == 0
    # the schematic's figures held against the layout's prediction differ by the wiring alone
    wiring = predicted["tt"]["vco_layout"][4] / predicted["tt"]["vco_schematic"][4]
    assert 0.85 < wiring < 0.97


@pytest.mark.parametrize("kind", ["schematic", "layout"])
def test_vco_prediction_follows_the_netlist(tmp_path, predicted, kind):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(values(predicted, vco_netlist=kind)) + "\n")
    table = [line for line in proof.lines(path) if line.name.startswith("VCO f") and "spread" not in line.name]
    for corner in ("tt", "ss", "ff"):
        mine = [line.predicted for line in table if line.corner == corner]
        assert mine == pytest.approx(predicted[corner][f"vco_{kind}"], rel=1e-9)
        assert all(kind in line.name for line in table)


def test_vco_from_mixed_netlists_at_one_corner_fails(tmp_path, predicted):
    lines = values(predicted)
    lines = [line.replace(",schematic", ",layout") if line.startswith("vco_f4,ss") else line
             for line in lines]
    code, text = prove(tmp_path, lines)
    assert code == 1
    assert "cannot run" in text


@pytest.mark.parametrize("drop", ["vco_cell_fmin,ff", "vco_f7,tt", "vco_cell_ftop,ss"])
def test_missing_vco_point_fails(tmp_path, predicted, drop):
    code, text = prove(tmp_path, values(predicted, drop=drop))
    assert code == 1
    assert "cannot run" in text


@pytest.mark.parametrize("bad", ["vco_f3,tt,abc,MHz,schematic", "vco_f3,tt,3e6,Hz,schematic",
                                 "vco_f3,tt,2.0,MHz,schematic"])
def test_garbled_or_repeated_vco_point_fails(tmp_path, predicted, bad):
    code, text = prove(tmp_path, values(predicted, extra=[bad]))
    assert code == 1
    assert "cannot run" in text
