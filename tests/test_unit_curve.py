import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measolve import cli, devices, pass_unit, proof, size
from measolve.devices import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "unit_curve_small.csv"
VREF = pass_unit.CURVE_VREF_V


def refusal(capsys):
    error = capsys.readouterr().err
    assert error.startswith("measolve unit-curve: ") and error.count("\n") == 1, error
    assert "Traceback" not in error
    return error


def at_vref(netlist, corner, path=pass_unit.CURVE_TABLE):
    volts, amps = pass_unit.read_curve(netlist, corner, path)
    return amps[np.isclose(volts, VREF)].item()


# COMMITTED TABLE

@pytest.mark.parametrize("corner", devices.CORNERS)
def test_layout_curve_at_vref_is_the_signoff_unit_current(corner):
    # the row and the curve come from the same extracted unit and the same bench
    value, _, netlist = proof.read_values(ROOT / "spec" / "values.csv")[proof.UNIT_ROW, corner]
    assert netlist == "layout"
    assert 1e3 * at_vref("layout", corner) == pytest.approx(value, rel=5e-3)


def test_schematic_curve_at_vref_tt():
    assert 0.20e-3 < at_vref("schematic", "tt") < 0.24e-3


@pytest.mark.parametrize("netlist", pass_unit.NETLISTS)
@pytest.mark.parametrize("corner", devices.CORNERS)
def test_curve_shape(netlist, corner):
    volts, amps = pass_unit.read_curve(netlist, corner)
    assert volts.dtype == amps.dtype == np.float64
    assert np.all(np.diff(volts) > 0)
    assert (volts[0], volts[-1], amps[-1]) == (pytest.approx(0.10), 1.8, 0.0)
    assert len(volts) == len(pass_unit.CURVE_VOLTS) + 1
    assert np.all(np.diff(amps[volts >= 1.2]) < 0)
    assert np.all(amps[:-1] > 0)


@pytest.mark.parametrize("netlist", pass_unit.NETLISTS)
def test_corner_order_at_vref(netlist):
    assert at_vref(netlist, "ss") < at_vref(netlist, "tt") < at_vref(netlist, "ff")


def test_layout_curve_by_hand():
    _, unit, conditions = size.read_sizes()
    predicted = pass_unit.unit_current(unit["width_um"], "tt", unit["length_um"], 1.8, 0.2,
                                       unit["series_ohm_um"])
    assert conditions["vin_v"] == 1.8 and conditions["vout_v"] == VREF
    assert at_vref("layout", "tt") == pytest.approx(predicted, rel=0.05)


def test_returned_arrays_are_copies():
    volts, amps = pass_unit.read_curve("layout", "tt")
    amps[:] = 0
    assert pass_unit.read_curve("layout", "tt")[1][0] > 0


# READER ON SMALL TABLES

def damaged(tmp_path, old, new, count=1):
    text = SMALL.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "unit_curve.csv"
    path.write_text(text.replace(old, new))
    return path


def test_small_table_reads_in_volts_and_amps():
    volts, amps = pass_unit.read_curve("schematic", "tt", SMALL)
    assert volts == pytest.approx([1.30, 1.35, 1.40, 1.45, 1.50, 1.55, 1.60, 1.65, 1.70, 1.75, 1.8])
    assert amps[0] == pytest.approx(0.5e-3) and amps[-1] == 0.0
    layout = pass_unit.read_curve("layout", "tt", SMALL)[1]
    assert layout[0] == pytest.approx(0.55e-3)


@pytest.mark.parametrize("last, appended", [(1.79, True), (1.8, False), (1.85, False)])
def test_vin_point_only_when_short(tmp_path, last, appended):
    path = damaged(tmp_path, "schematic,tt,1.75,0.06", f"schematic,tt,{last:g},0.06")
    volts, amps = pass_unit.read_curve("schematic", "tt", path)
    assert len(volts) == 10 + appended
    assert volts[-1] == pytest.approx(1.8 if appended else last)
    assert amps[-1] == (0.0 if appended else pytest.approx(0.06e-3))


def test_ten_points_are_enough_and_nine_are_refused(tmp_path):
    assert len(pass_unit.read_curve("layout", "tt", SMALL)[0]) == 11
    path = damaged(tmp_path, "layout,tt,1.75,0.066\n", "")
    with pytest.raises(TableError, match=r"unit_curve.csv: the layout curve at tt has 9 points, fewer than 10$"):
        pass_unit.read_curve("layout", "tt", path)


@pytest.mark.parametrize("old, new, message", [
    ("schematic,tt,1.5,0.33", "schematic,tt,1.5,0.3x3", "column current_ma holds '0.3x3', which is not a number"),
    ("schematic,tt,1.5,0.33", "schematic,tt,1.5,", "column current_ma has a missing value"),
    ("schematic,tt,1.5,0.33", "schematic,tt,1p5,0.33", "column vout_v holds '1p5', which is not a number"),
    ("netlist,corner,vout_v,current_ma", "netlist,corner,vout_v,current_a", "columns netlist, corner, vout_v, current_a"),
    ("schematic,tt,1.5,0.33", "schematic,tt,1.5,0.33,1", "cannot read"),
])
def test_garbled_table_is_refused(tmp_path, old, new, message):
    path = damaged(tmp_path, old, new)
    with pytest.raises(TableError, match=re.escape(message)) as error:
        pass_unit.read_curve("schematic", "tt", path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("where", ["before", "equal"])
def test_volts_that_do_not_rise_are_refused(tmp_path, where):
    new = {"before": "schematic,tt,1.3,0.37", "equal": "schematic,tt,1.35,0.37"}[where]
    path = damaged(tmp_path, "schematic,tt,1.4,0.37", new)
    with pytest.raises(TableError, match=r"the schematic curve at tt does not rise in vout_v after 1.35 V$"):
        pass_unit.read_curve("schematic", "tt", path)


def test_missing_file_netlist_and_corner_are_refused(tmp_path):
    with pytest.raises(TableError, match=r"^no table .*nothing.csv$"):
        pass_unit.read_curve("layout", "tt", tmp_path / "nothing.csv")
    with pytest.raises(TableError, match=r"unit_curve_small.csv: no layout curve at ss$"):
        pass_unit.read_curve("layout", "ss", SMALL)
    with pytest.raises(TableError, match=r"unit_curve_small.csv: no netlist 'rc' \(one of schematic, layout\)$"):
        pass_unit.read_curve("rc", "tt", SMALL)
    path = damaged(tmp_path, "layout,", "schematic,", count=10)
    with pytest.raises(TableError, match=r"unit_curve.csv: no layout curve$"):
        pass_unit.read_curve("layout", "tt", path)


def test_edited_table_is_read_again(tmp_path):
    path = tmp_path / "unit_curve.csv"
    shutil.copy(SMALL, path)
    assert pass_unit.read_curve("layout", "tt", path)[1][0] == pytest.approx(0.55e-3)
    text = path.read_text().replace("layout,tt,1.3,0.55", "layout,tt,1.3,0.555")
    path.write_text(text)
    assert pass_unit.read_curve("layout", "tt", path)[1][0] == pytest.approx(0.555e-3)


# COMMAND ON SMALL RUN FOLDERS
# The folders have the layout that signoff sim leaves (spec/values.csv and
# spec/unit/CORNER/run.log), with made-up currents that differ by netlist and corner.

SCALE = {("schematic", "tt"): 1.0, ("schematic", "ss"): 0.9, ("schematic", "ff"): 1.1,
         ("layout", "tt"): 1.03, ("layout", "ss"): 0.93, ("layout", "ff"): 1.13}


def made_up_ma(netlist, corner, volts):
    return round(SCALE[netlist, corner] * 0.5 * (1.8 - volts) * (2.0 - volts), 10)


def run_log(netlist, corner):
    lines = ["", "Circuit: * run at " + corner, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1", f"unit_ma = {made_up_ma(netlist, corner, VREF):.10e}",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 34"]
    lines += [f"{pass_unit.point_name(volts)} = {made_up_ma(netlist, corner, volts):.10e}"
              for volts in pass_unit.CURVE_VOLTS]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def run_folder(folder, netlist):
    rows = ["row,where,value,unit,netlist"]
    for corner in devices.CORNERS:
        log = folder / "spec" / "unit" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(run_log(netlist, corner))
        rows.append(f"unit_current,{corner},{made_up_ma(netlist, corner, VREF)},mA,{netlist}")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


@pytest.fixture
def runs(tmp_path):
    layout = run_folder(tmp_path / "runs" / "layout", "layout")
    schematic = run_folder(tmp_path / "runs" / "schematic", "schematic")
    out = tmp_path / "tables" / "unit_curve.csv"
    return layout, schematic, out


def command(runs, *extra):
    layout, schematic, out = runs
    return cli.main(["unit-curve", "--layout", str(layout), "--schematic", str(schematic),
                     "--out", str(out), *extra])


def edit_log(folder, corner, old, new):
    log = folder / "spec" / "unit" / corner / "run.log"
    text = log.read_text()
    assert text.count(old) == 1, old
    log.write_text(text.replace(old, new))
    return log


def point_line(netlist, corner, volts):
    return f"{pass_unit.point_name(volts)} = {made_up_ma(netlist, corner, volts):.10e}\n"


def test_command_writes_both_netlists_at_every_corner(runs, capsys):
    assert command(runs) == 0
    out = runs[2]
    assert capsys.readouterr().out.startswith(f"wrote {out}\n")
    first = out.read_text().splitlines()[0]
    assert first.startswith("# Generated by make unit-curves") and str(runs[0]) in first and str(runs[1]) in first
    assert out.read_text().splitlines()[1] == "netlist,corner,vout_v,current_ma"
    assert sorted(path.name for path in out.parent.iterdir()) == ["unit_curve.csv"]
    for netlist in pass_unit.NETLISTS:
        for corner in devices.CORNERS:
            volts, amps = pass_unit.read_curve(netlist, corner, out)
            assert volts[:-1] == pytest.approx(pass_unit.CURVE_VOLTS)
            expected = [1e-3 * made_up_ma(netlist, corner, value) for value in pass_unit.CURVE_VOLTS]
            assert amps[:-1] == pytest.approx(expected, rel=1e-5)
            assert (volts[-1], amps[-1]) == (1.8, 0.0)


def test_swapped_folders_are_refused(runs, capsys):
    layout, schematic, out = runs
    assert cli.main(["unit-curve", "--layout", str(schematic), "--schematic", str(layout),
                     "--out", str(out)]) == 1
    error = refusal(capsys)
    assert f"{layout}/spec/values.csv: the unit runs are on layout, expected the schematic netlist" in error
    assert not out.exists()


@pytest.mark.parametrize("netlist", pass_unit.NETLISTS)
@pytest.mark.parametrize("corner", devices.CORNERS)
def test_run_folder_without_a_corner_is_refused(runs, capsys, netlist, corner):
    folder = {"layout": runs[0], "schematic": runs[1]}[netlist]
    shutil.rmtree(folder / "spec" / "unit" / corner)
    assert command(runs) == 1
    assert f"{folder}/spec/unit/{corner}/run.log: no run log, so the run folder lacks {corner}" in refusal(capsys)
    assert not runs[2].exists()


def test_missing_point_is_refused(runs, capsys):
    log = edit_log(runs[0], "ss", point_line("layout", "ss", 0.55), "")
    assert command(runs) == 1
    assert f"{log}: no point at 0.55 V (curve_ma_0p55v)" in refusal(capsys)


@pytest.mark.parametrize("value", ["nan", "7.3e-01x", "", "-"])
def test_unparsed_point_is_refused(runs, capsys, value):
    old = point_line("schematic", "ff", 0.55)
    log = edit_log(runs[1], "ff", old, f"curve_ma_0p55v = {value}\n")
    assert command(runs) == 1
    assert f"{log}: line " in refusal(capsys)
    assert not runs[2].exists()


def test_point_printed_twice_is_refused(runs, capsys):
    old = point_line("layout", "tt", 1.0)
    log = edit_log(runs[0], "tt", old, old + old)
    assert command(runs) == 1
    assert f"{log}: line 27 prints curve_ma_1p00v a second time" in refusal(capsys)


def test_point_off_the_sweep_is_refused(runs, capsys):
    old = point_line("layout", "tt", 1.75)
    log = edit_log(runs[0], "tt", old, old + "curve_ma_1p80v = 1.0e-03\n")
    assert command(runs) == 1
    assert f"{log}: line 42 prints curve_ma_1p80v, which is no point of the sweep" in refusal(capsys)


@pytest.mark.parametrize("value", ["0.0000000000e+00", "-1.0000000000e-04"])
def test_current_not_positive_below_vref_is_refused(runs, capsys, value):
    log = edit_log(runs[1], "tt", point_line("schematic", "tt", 1.55), f"curve_ma_1p55v = {value}\n")
    assert command(runs) == 1
    assert f"{log}: curve_ma_1p55v is {float(value):g} mA, which is not positive below 1.6 V" in refusal(capsys)


def test_small_current_below_vref_and_zero_at_vref_pass(runs, capsys):
    edit_log(runs[1], "tt", point_line("schematic", "tt", 1.55), "curve_ma_1p55v = 1e-9\n")
    edit_log(runs[1], "tt", point_line("schematic", "tt", 1.6), "curve_ma_1p60v = 0\n")
    edit_log(runs[1], "tt", f"unit_ma = {made_up_ma('schematic', 'tt', VREF):.10e}", "unit_ma = 0")
    assert command(runs) == 0
    volts, amps = pass_unit.read_curve("schematic", "tt", runs[2])
    assert amps[np.isclose(volts, 1.55)].item() == pytest.approx(1e-12)
    assert amps[np.isclose(volts, 1.6)].item() == 0.0


@pytest.mark.parametrize("damage", ["apart", "missing", "twice"])
def test_unit_ma_apart_from_the_sweep_is_refused(runs, capsys, damage):
    line = f"unit_ma = {made_up_ma('layout', 'ff', VREF):.10e}"
    apart = f"unit_ma = {1.0011 * made_up_ma('layout', 'ff', VREF):.10e}"
    log = edit_log(runs[0], "ff", line, {"apart": apart, "missing": "", "twice": f"{line}\n{line}"}[damage])
    assert command(runs) == 1
    assert f"{log}: unit_ma is " in refusal(capsys)


def test_unit_ma_just_inside_the_tolerance_passes(runs):
    value = 1.0009 * made_up_ma("layout", "ff", VREF)
    edit_log(runs[0], "ff", f"unit_ma = {made_up_ma('layout', 'ff', VREF):.10e}", f"unit_ma = {value:.10e}")
    assert command(runs) == 0


@pytest.mark.parametrize("damage", ["missing", "no unit row", "garbled"])
def test_bad_values_file_is_refused(runs, capsys, damage):
    path = runs[1] / "spec" / "values.csv"
    if damage == "missing":
        path.unlink()
    elif damage == "no unit row":
        path.write_text("row,where,value,unit,netlist\nvco_f2,tt,1.0,MHz,schematic\n")
    else:
        path.write_text("row;where\n\x00\x01")
    assert command(runs) == 1
    assert str(path) in refusal(capsys)


def test_refusal_leaves_the_table_as_it_was(runs, capsys):
    out = runs[2]
    out.parent.mkdir()
    out.write_text("old\n")
    edit_log(runs[0], "ss", point_line("layout", "ss", 0.55), "")
    assert command(runs) == 1
    refusal(capsys)
    assert out.read_text() == "old\n"
    assert sorted(path.name for path in out.parent.iterdir()) == ["unit_curve.csv"]


def test_unwritable_out_names_the_table(runs, capsys, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    out = blocker / "unit_curve.csv"
    assert command((runs[0], runs[1], out)) == 1
    assert refusal(capsys).startswith(f"measolve unit-curve: {out}: ")
    assert blocker.read_text() == ""


@pytest.mark.parametrize("option, message", [
    ("--layout", "--layout {path} is not a folder"),
    ("--schematic", "--schematic {path} is not a folder"),
    ("--out", "--out {path} must name a .csv file"),
    ("--out folder", "--out {path} must name a .csv file"),
    ("same", "--layout and --schematic both name {path}"),
])
def test_bad_options_are_refused(runs, capsys, tmp_path, option, message):
    layout, schematic, out = runs
    if option == "--layout":
        layout = path = tmp_path / "nowhere"
    elif option == "--schematic":
        schematic = path = tmp_path / "runs" / "schematic" / "spec" / "values.csv"
    elif option == "--out":
        out = path = tmp_path / "unit_curve.txt"
    elif option == "--out folder":
        out = path = tmp_path / "runs"
    else:
        schematic = path = layout
    assert command((layout, schematic, out)) == 1
    assert message.format(path=path) in refusal(capsys)
    assert not (tmp_path / "tables").exists()


# DECK AND MAKE TARGET

def test_deck_names_each_sweep_point_by_its_voltage():
    text = (ROOT / "benches" / "unit.sp").read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0].startswith("* unit:")
    assert lines.index("print unit_ma") < lines.index("dc VDRAIN 0.1 1.75 0.05")
    points = re.findall(r"^let (curve_ma_\w+) = 1e3 \* i\(vdrain\)\[(\d+)\]$", text, re.M)
    assert points == [(pass_unit.point_name(volts), str(index))
                      for index, volts in enumerate(pass_unit.CURVE_VOLTS)]
    printed = [name for line in lines if line.startswith("print curve_ma_") for name in line.split()[1:]]
    assert printed == [name for name, _ in points]


def test_make_target_runs_both_netlists_then_the_command():
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    result = subprocess.run(["make", "-n", "-C", str(ROOT), "unit-curves", "JOBS=2", "SIGNOFF=signoff",
                             "PYTHON=python3"], env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    lines = [line for line in result.stdout.splitlines()
             if line.startswith(("signoff sim", "python3 -m measolve unit-curve"))]
    assert lines == [
        "signoff sim signoff/dldo.toml unit --corner tt,ss,ff -j 2 --out build/unit_curve/layout",
        "signoff sim signoff/dldo.toml unit --corner tt,ss,ff --schematic -j 2 --out build/unit_curve/schematic",
        "python3 -m measolve unit-curve --layout build/unit_curve/layout --schematic build/unit_curve/schematic "
        "--out tables/unit_curve.csv",
    ]
