import copy
import dataclasses
import errno
import functools
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

import pytest

from measolve import cli, devices, loop, pass_unit, size, study

needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the kit is not installed")

SIZES, UNIT, _ = size.read_sizes()
VCO_SIZES, _ = size.read_vco()


def edited(tmp_path, old, new, name="dldo.toml"):
    """The committed inputs with one text edit."""
    text = size.INPUTS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def refused(path, match):
    with pytest.raises(size.SizeError, match=match) as caught:
        size.read_inputs(path)
    message = str(caught.value)
    assert message.startswith(f"{size.shown(path)}: ") and "\n" not in message
    return message


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return size.size(out=tmp_path_factory.mktemp("sized") / "sizes.toml")


@pytest.fixture(scope="module")
def inputs():
    return size.read_inputs()


@pytest.fixture
def canned(monkeypatch, sized):
    """size.size with the committed sizing done once, for tests of what surrounds it."""
    monkeypatch.setattr(size, "size_blocks", lambda inputs: dict(sized))


# KEYS

@pytest.mark.parametrize("old, new, match", [
    ("vin_v = 1.8\n", "vin_v = 1.8\nvinn_v = 1.8\n", r"unknown key vinn_v \(did you mean vin_v\?\)"),
    ("load_max_ma = 10.0", "load_max_mA = 10.0", r"unknown key load_max_mA \(did you mean load_max_ma\?\)"),
    ("[comparator.preamp]", "[comparater.preamp]",
     r"unknown section \[comparater.preamp\] \(did you mean comparator.preamp\?\)"),
    ("[vco.aims]\n", "[vco.aims]\nfmax_mhz = 16.0\n", "unknown key vco.aims.fmax_mhz"),
    ("[bias]\n", "[bias.extra]\nvalue = 1.0\n\n[bias]\n", r"unknown section \[bias.extra\]"),
    ("load_min_ma = 1.0\n", "", "no load_min_ma"),
    ("units = 64", 'units = "64"', "units = '64' is not a number"),
    ("[vco.devices]", "[vco.device]", r"unknown section \[vco.device\]")])
def test_a_key_or_section_the_sizing_does_not_read_is_refused(tmp_path, old, new, match):
    refused(edited(tmp_path, old, new), match)


def test_the_committed_inputs_hold_exactly_the_schema():
    def flat(table, prefix=""):
        for key, value in table.items():
            if isinstance(value, dict):
                yield from flat(value, f"{prefix}{key}.")
            else:
                yield f"{prefix}{key}"
    assert set(flat(tomllib.loads(size.INPUTS.read_text()))) == set(size.INPUT_KEYS)


def test_sizing_reads_every_key_of_the_schema(sized):
    assert sized["inputs"].read == set(size.INPUT_KEYS)


def test_a_key_outside_the_schema_cannot_be_read(inputs):
    with pytest.raises(KeyError):
        size._get(inputs, "vinn_v")


@pytest.mark.parametrize("old, new", [
    ("load_max_ma = 10.0", "load_max_mA = 10.0"),
    ("[comparator.preamp]", "[comparater.preamp]"),
    ("units = 64", "units = 2.5"),
    ("sgn_hysteresis_mv = 2.0", "sgn_hysteresis_mv = 40.0")])
def test_the_command_refuses_in_one_line_and_writes_nothing(tmp_path, capsys, old, new):
    path = edited(tmp_path, old, new)
    out = tmp_path / "sizes.toml"
    assert cli.main(["size", "--inputs", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"measolve size: {size.shown(path)}: ") and error.count("\n") == 1
    assert not out.exists()


# LOAD RANGE

@pytest.mark.parametrize("old, new, match", [
    ("load_min_ma = 1.0", "load_min_ma = 0.0", "load_min_ma = 0 must be positive"),
    ("load_min_ma = 1.0", "load_min_ma = -5.0", "load_min_ma = -5 must be positive"),
    ("load_min_ma = 1.0", "load_min_ma = 10.0", "load_min_ma = 10 must lie below load_max_ma = 10"),
    ("load_min_ma = 1.0", "load_min_ma = 50.0", "load_min_ma = 50 must lie below load_max_ma = 10"),
    ("load_max_ma = 10.0", "load_max_ma = 0", "load_max_ma = 0 must be positive")])
def test_a_load_range_that_is_not_a_range_is_refused(tmp_path, old, new, match):
    refused(edited(tmp_path, old, new), match)


def test_a_least_load_just_under_the_greatest_is_read(tmp_path):
    inputs = size.read_inputs(edited(tmp_path, "load_min_ma = 1.0", "load_min_ma = 9.99"))
    assert size.load_range(inputs) == (9.99e-3, 10e-3)


def test_the_loop_takes_its_loads_from_the_inputs(tmp_path):
    assert study.parts()["loads"] == (1e-3, 10e-3)
    design = study.parts(inputs_path=edited(tmp_path, "load_min_ma = 1.0", "load_min_ma = 2.0"))
    assert design["loads"] == (2e-3, 10e-3)
    assert {job[-1] for job in study.cases(design)} == {(2e-3, 10e-3)}


def test_load_step_length_takes_its_loads_from_the_inputs(monkeypatch, capsys):
    taken = []
    monkeypatch.setattr(loop, "bench", lambda regulator, low, high: taken.append((low, high)))
    assert cli.main(["load-step-length"]) == 0
    assert set(taken) == {(1e-3, 10e-3)} and len(taken) == 6
    assert capsys.readouterr().out.count("stopped") == 6


def test_load_step_length_refuses_a_unit_count_at_reading(tmp_path, monkeypatch, capsys):
    path = edited(tmp_path, "units = 64", "units = 0")
    monkeypatch.setattr(study, "parts", functools.partial(study.parts, inputs_path=path))
    assert cli.main(["load-step-length"]) == 1
    error = capsys.readouterr().err
    assert error == f"measolve load-step-length: {size.shown(path)}: units = 0 must be positive\n"


# LOADS THAT THE DESIGN CAN SERVE

def unit_inputs(inputs, load_max_ma, load_min_ma):
    changed = copy.deepcopy(inputs)
    changed["load_max_ma"], changed["load_min_ma"] = load_max_ma, load_min_ma
    return changed


def max_load_for(width_um):
    """The greatest load (mA) whose unit comes out width_um wide on the 0.05 um step."""
    density = pass_unit.unit_current(1.0, "ss", 0.15, 1.8, 0.2, 172.0)
    return 1e3 * 48 * density * (width_um - 0.01)


@pytest.mark.parametrize("width, fits", [(100.0, True), (100.05, False), (0.45, True), (0.4, False)])
def test_a_unit_just_past_the_kit_is_refused(inputs, width, fits):
    load = max_load_for(width)
    changed = unit_inputs(inputs, load, 0.5 * load)
    if fits:
        assert size.size_pass_unit(changed)["width_um"] == pytest.approx(width)
    else:
        bound = "widest pfet_01v8 finger of 100 um" if width > 1 else "least pfet_01v8 width of 0.42 um"
        with pytest.raises(size.SizeError, match=f"load_max_ma = {load:g} .* {width:g} um wide.*{bound}"):
            size.size_pass_unit(changed)


def test_ten_amperes_name_the_load_and_the_bound(inputs):
    with pytest.raises(size.SizeError, match=r"load_max_ma = 10000 needs a pass unit 4625.55 um wide, "
                                             r"past the kit's widest pfet_01v8 finger of 100 um"):
        size.size_pass_unit(unit_inputs(inputs, 10000.0, 5000.0))


@pytest.mark.parametrize("factor, fits", [(1.001, True), (0.999, False)])
def test_a_least_load_just_under_one_unit_is_refused(inputs, factor, fits):
    current, corner = size.strongest_unit(inputs, UNIT)
    assert corner == "ff"
    changed = unit_inputs(inputs, 10.0, factor * 1e3 * current)
    if fits:
        size.check_least_load(changed, UNIT)
    else:
        with pytest.raises(size.SizeError, match="load_min_ma = .* under one pass unit's 0.2509 mA at ff"):
            size.check_least_load(changed, UNIT)


@pytest.mark.parametrize("currents, strongest", [({"tt": 3e-4, "ss": 1e-4, "ff": 2e-4}, (3e-4, "tt")),
                                                 ({"tt": 2e-4, "ss": 1e-4, "ff": 3e-4}, (3e-4, "ff"))])
def test_the_strongest_unit_is_picked_in_either_order(inputs, monkeypatch, currents, strongest):
    monkeypatch.setattr(pass_unit, "unit_current", lambda width, corner, *rest: currents[corner])
    assert size.strongest_unit(inputs, UNIT) == strongest


# SGN

SGN_KEYS = ["sgn_wrong_zone_mv", "sgn_delay_ns", "sgn_hysteresis_mv", "sgn_length_step_um"]


def sgn_line(key):
    lines = [line for line in size.INPUTS.read_text().splitlines(keepends=True) if line.startswith(f"{key} =")]
    assert len(lines) == 1, key
    return lines[0]


@pytest.mark.parametrize("key", SGN_KEYS)
@pytest.mark.parametrize("change, match", [
    ("missing", "no error_amp.{key}$"),
    ("misspelt", r"unknown key error_amp.{key}s \(did you mean error_amp.{key}\?\)"),
    ("0", "error_amp.{key} = 0 must be positive"),
    ("-1.0", "error_amp.{key} = -1 must be positive"),
    ('"20"', "error_amp.{key} = '20' is not a number")])
def test_a_bad_sgn_key_is_refused(tmp_path, key, change, match):
    line = sgn_line(key)
    new = {"missing": "", "misspelt": line.replace(f"{key} =", f"{key}s =")}.get(change, f"{key} = {change}\n")
    refused(edited(tmp_path, line, new), match.format(key=key))


@pytest.mark.parametrize("hysteresis, fits", [(39.99, True), (40.0, False), (40.01, False)])
def test_sgn_hysteresis_at_twice_the_zone_is_refused(tmp_path, hysteresis, fits):
    path = edited(tmp_path, "sgn_hysteresis_mv = 2.0", f"sgn_hysteresis_mv = {hysteresis}")
    if fits:
        size.read_inputs(path)
    else:
        refused(path, f"error_amp.sgn_hysteresis_mv = {hysteresis:g} must lie below twice "
                      "error_amp.sgn_wrong_zone_mv = 20")


def test_a_zone_no_pair_meets_is_refused_by_the_command(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(size, "size_blocks", lambda inputs: {"sgn": size.size_sgn(inputs)})
    path = edited(tmp_path, "sgn_wrong_zone_mv = 20.0", "sgn_wrong_zone_mv = 2.5")
    out = tmp_path / "sizes.toml"
    assert cli.main(["size", "--inputs", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"measolve size: {size.shown(path)}: error_amp.sgn_wrong_zone_mv = 2.5: ")
    assert error.count("\n") == 1 and "no square nfet_01v8 pair up to 100 um" in error
    assert not out.exists()


# UNIT COUNT

def test_the_unit_count_is_the_arrays():
    schematic = (size.ROOT / "xschem" / "array.sch").read_text()
    buses = re.findall(r"^C \{ctrl_slice\.sym\} .*name=XS\[(\d+):(\d+)\]", schematic, re.MULTILINE)
    assert buses and sum(abs(int(high) - int(low)) + 1 for high, low in buses) == size.ARRAY_UNITS


@pytest.mark.parametrize("value, match", [("63", "units = 63 differs from the 64 slices"),
                                          ("65", "units = 65 differs from the 64 slices"),
                                          ("1000000", "units = 1e\\+06 differs from the 64 slices"),
                                          ("2.5", "units = 2.5 is not a whole number"),
                                          ("true", "units = True is not a number")])
def test_a_unit_count_other_than_the_arrays_is_refused(tmp_path, value, match):
    refused(edited(tmp_path, "units = 64", f"units = {value}"), match)


def test_a_second_pass_unit_finger_is_refused(tmp_path):
    refused(edited(tmp_path, "fingers = 1\nreserve", "fingers = 2\nreserve"), "pass_unit.fingers = 2, and the pass_unit layout")


# KIT LIMITS

SEGMENT = "segment_length_um = 15.85      # every res_xhigh_po_0p69 segment"


@pytest.mark.parametrize("old, value, match", [
    ("input_width_um = 2.0", "0.41", "least nfet_01v8 and pfet_01v8 width of 0.42 um"),
    ("input_width_um = 2.0", "100.5", "greatest nfet_01v8 and pfet_01v8 width of 100 um"),
    ("tail_length_um = 0.15", "0.14", "least nfet_01v8 and pfet_01v8 length of 0.15 um"),
    ("startup_p_length_um = 20.0", "100.5", "greatest nfet_01v8 and pfet_01v8 length of 100 um"),
    (SEGMENT, "0.49", "least res_xhigh_po_0p69 segment length of 0.5 um"),
    ("cap_side_um = 30.0", "1.9", "least cap_mim_m3_1 side of 2 um"),
    ("cap_side_um = 30.0", "30.5", "greatest cap_mim_m3_1 side of 30 um")])
def test_a_drawn_input_just_past_the_kit_is_refused(tmp_path, old, value, match):
    key = old.split(" =")[0]
    message = refused(edited(tmp_path, old, f"{key} = {value}"), match)
    assert f"{key} = {value} um" in message


@pytest.mark.parametrize("old, value", [("input_width_um = 2.0", "0.42"), ("input_width_um = 2.0", "100.0"),
                                        ("tail_length_um = 0.15", "0.15"),
                                        (SEGMENT, "0.5"),
                                        ("cap_side_um = 30.0", "2.0")])
def test_a_drawn_input_at_the_kit_limit_is_read(tmp_path, old, value):
    size.read_inputs(edited(tmp_path, old, f"{old.split(' =')[0]} = {value}"))


@pytest.mark.parametrize("values, match", [
    ({"vco.vtoi_resistor_um": 0.45}, "vco.vtoi_resistor_um = 0.45 um is below"),
    ({"pass_unit.width_um": 0.05}, "pass_unit.width_um = 0.05 um is below"),
    ({"comparator.vout_finger_width_um": 100.05}, "comparator.vout_finger_width_um = 100.05 um is above"),
    ({"sample_hold.cap_side_um": 30.5}, "sample_hold.cap_side_um = 30.5 um is above"),
    ({"bias.resistor_um": math.nan}, "bias.resistor_um = nan is not a number")])
def test_a_computed_size_past_the_kit_is_refused(values, match):
    with pytest.raises(size.SizeError, match=match):
        size.check_drawn(values)


def test_computed_sizes_at_the_kit_limits_pass(sized):
    size.check_drawn({"vco.vtoi_resistor_um": 0.5, "pass_unit.width_um": 0.42,
                      "comparator.vout_finger_width_um": 100.0, "sample_hold.cap_side_um": 2.0})
    assert {key for key, _ in size.chosen(sized)} >= set(size.COMPUTED)


def _kit_defaults(text, device):
    body = re.search(r"proc sky130::sky130_fd_pr__%s_defaults \{\} \{\s*return \{([^}]*)" % device, text)
    assert body, device
    words = body.group(1).replace("\\", " ").split()
    return {key: float(value) for key, value in zip(words, words[1:]) if key in ("wmin", "lmin", "wmax", "lmax")}


@needs_kit
def test_the_limits_are_the_kits():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
    magic = (kit / "libs.tech" / "magic" / "sky130A.tcl").read_text()
    for device in ("nfet_01v8", "pfet_01v8"):
        defaults = _kit_defaults(magic, device)
        assert (defaults["wmin"], defaults["lmin"]) == (size.DRAWN[size.WIDTH][0], size.DRAWN[size.LENGTH][0])
        model = (kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"sky130_fd_pr__{device}__tt.pm3.spice").read_text()
        for name, kind in (("wmax", size.WIDTH), ("lmax", size.LENGTH)):
            bins = [float(value) for value in re.findall(rf"\b{name}\s*=\s*([0-9.eE+-]+)", model)]
            assert bins and 1e6 * max(bins) == pytest.approx(size.DRAWN[kind][1])
    assert _kit_defaults(magic, "res_xhigh_po_0p69")["lmin"] == size.DRAWN[size.RESISTOR][0]
    capacitor = _kit_defaults(magic, "cap_mim_m3_1")
    assert (capacitor["wmin"], capacitor["wmax"]) == size.DRAWN[size.SIDE][:2]


# PELGROM PAIRS

def pelgrom_without(folder, row):
    folder.mkdir(exist_ok=True)
    text = (devices.TABLES / "pelgrom.csv").read_text()
    assert text.count(row) == 1
    (folder / "pelgrom.csv").write_text(text.replace(row, ""))
    return folder


def test_a_pelgrom_table_without_a_measured_pair_is_refused(tmp_path):
    folder = pelgrom_without(tmp_path, "nfet_01v8,pair,1.5,4,200,2.27819,0.0624655,,,,\n")
    with pytest.raises(devices.TableError, match=r"pelgrom.csv: no nfet_01v8 pair of 1.5 x 4 um"):
        devices.read_pairs("nfet_01v8", folder)
    with pytest.raises(devices.TableError, match="1.5 x 4 um"):
        devices.local_coefficient("nfet_01v8", 1.15, 4.0, folder=folder)
    devices.read_pairs("pfet_01v8", folder)


def test_sizing_refuses_a_pelgrom_table_without_a_pair_it_used(tmp_path):
    for folder in ("measolve", "design", "tables"):
        shutil.copytree(size.ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    pelgrom_without(tmp_path / "tables", "nfet_01v8,pair,1.5,4,200,2.27819,0.0624655,,,,\n")
    environment = dict(os.environ, PYTHONPATH=str(tmp_path), PYTHONDONTWRITEBYTECODE="1")
    made = subprocess.run([sys.executable, "-m", "measolve", "size", "--out", "sizes.toml"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert made.returncode == 1
    assert made.stderr.count("\n") == 1 and "pelgrom.csv: no nfet_01v8 pair of 1.5 x 4 um" in made.stderr
    assert not (tmp_path / "sizes.toml").exists()


def test_a_device_off_its_own_pair_is_noted(sized):
    assert sized["notes"] == [
        "comparator preamplifier pair, nfet_01v8 1.15 x 4 um, takes its mismatch from the 1.5 x 4 um pair",
        "error amplifier pair, nfet_01v8 8 x 4 um, takes its mismatch from the 6 x 4 um pair",
        "VB replica and V-to-I, nfet_01v8 8 x 2 um, takes its mismatch from the 6 x 4 um pair",
        "SGN input pair, nfet_01v8 1 x 1 um, takes its mismatch from the 2 x 0.5 um pair"]
    own = dataclasses.replace(SIZES, vout_finger_width_um=1.5, vref_finger_width_um=1.5)
    notes = size.mismatch_notes(own, VCO_SIZES, sized["error"], sized["sgn"])
    assert not any(note.startswith("comparator") for note in notes)
    square = dict(sized["sgn"], pair_width_um=2.0, pair_length_um=2.0)
    assert not any(note.startswith("SGN") for note in size.mismatch_notes(own, VCO_SIZES, sized["error"], square))


def test_the_noted_devices_are_those_whose_mismatch_is_read(monkeypatch, inputs):
    read = set()
    original = devices.local_coefficient

    def recorded(device, width_um, length_um, *rest, **options):
        read.add((device, width_um, length_um))
        return original(device, width_um, length_um, *rest, **options)

    monkeypatch.setattr(devices, "local_coefficient", recorded)
    from measolve import comparator
    for corner in devices.CORNERS:
        comparator.offset_sigma(SIZES, corner)
    error = size.size_error_amp(inputs, VCO_SIZES)
    before = set(read)
    sgn = size.size_sgn(inputs)
    chosen = ("nfet_01v8", sgn["pair_width_um"], sgn["pair_length_um"])
    # the smaller squares that the rule passed over are read too
    assert chosen in read and all(width == length < sgn["pair_width_um"] for _, width, length in read - before - {chosen})
    listed = {(device, width, length) for _, device, width, length
              in size.mismatch_devices(SIZES, VCO_SIZES, error, sgn)}
    assert before | {chosen} == listed


# MESSAGES

def test_equal_vout_and_vref_above_vin_name_vout_and_vin(tmp_path):
    path = edited(tmp_path, "vout_v = 1.6\nvref_v = 1.6", "vout_v = 2.0\nvref_v = 2.0")
    refused(path, r"vout_v = 2 V must lie below vin_v = 1.8 V")


def test_a_key_missing_from_the_sizes_file_names_it(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(size.SIZES.read_text().replace("width_um = 4.65\n", ""))
    for reader in (size.read_sizes, size.tcl):
        with pytest.raises(size.SizeError, match="no pass_unit.width_um") as caught:
            reader(path)
        assert str(caught.value).startswith(f"{size.shown(path)}: ")


def test_an_error_inside_the_sizing_names_the_inputs(tmp_path):
    path = edited(tmp_path, "decision_ns = 20.0", "decision_ns = 0.5")
    with pytest.raises(size.SizeError, match="decision time") as caught:
        size.size(path, tmp_path / "sizes.toml")
    assert str(caught.value).startswith(f"{size.shown(path)}: ")
    assert not (tmp_path / "sizes.toml").exists()


# OUTPUT

def test_an_output_that_is_the_inputs_is_refused_before_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "size_blocks", lambda inputs: pytest.fail("sized"))
    inputs = tmp_path / "dldo.toml"
    shutil.copy(size.INPUTS, inputs)
    before = inputs.read_text()
    (tmp_path / "link.toml").symlink_to(inputs)
    for out in (inputs, tmp_path / "link.toml", tmp_path / "." / "dldo.toml"):
        assert cli.main(["size", "--inputs", str(inputs), "--out", str(out)]) == 1
        assert "the output is the inputs file" in capsys.readouterr().err
    assert inputs.read_text() == before


@pytest.mark.parametrize("out, match", [("missing/sizes.toml", "no folder"), (".", "is a folder")])
def test_an_output_without_a_folder_is_refused_before_sizing(tmp_path, monkeypatch, capsys, out, match):
    monkeypatch.setattr(size, "size_blocks", lambda inputs: pytest.fail("sized"))
    assert cli.main(["size", "--out", str(tmp_path / out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and match in error


def test_an_output_among_the_tables_is_refused(monkeypatch):
    monkeypatch.setattr(size, "size_blocks", lambda inputs: pytest.fail("sized"))
    with pytest.raises(size.SizeError, match="device tables"):
        size.size(out=devices.TABLES / "pelgrom.csv")


def test_a_failed_write_leaves_the_old_sizes(tmp_path, monkeypatch, capsys, canned):
    out = tmp_path / "sizes.toml"
    out.write_text("kept\n")

    def full(self, *args, **options):
        raise OSError(errno.EFBIG, "File too large")

    monkeypatch.setattr(pathlib.Path, "write_text", full)
    assert cli.main(["size", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error == f"measolve size: {size.shown(out)}: cannot write it (File too large), so it is left as it was\n"
    assert out.read_text() == "kept\n"
    assert [path.name for path in tmp_path.iterdir()] == ["sizes.toml"]


def test_a_full_disk_leaves_the_old_sizes(tmp_path):
    out = tmp_path / "sizes.toml"
    shutil.copy(size.SIZES, out)
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    made = subprocess.run(
        [sys.executable, "-m", "measolve", "size", "--out", str(out)], cwd=size.ROOT, env=environment,
        capture_output=True, text=True,
        preexec_fn=lambda: resource.setrlimit(resource.RLIMIT_FSIZE, (2048, 2048)))
    assert made.returncode == 1
    assert made.stderr.count("\n") == 1 and "cannot write it (File too large)" in made.stderr
    assert out.read_text() == size.SIZES.read_text()
    assert [path.name for path in tmp_path.iterdir()] == ["sizes.toml"]


# WHAT THE COMMAND PRINTS

def test_the_command_prints_sizes_aims_and_whether_the_file_changed(tmp_path, capsys, canned):
    out = tmp_path / "sizes.toml"
    assert cli.main(["size", "--out", str(out)]) == 0
    first = capsys.readouterr().out.splitlines()
    assert first[0] == f"{size.shown(out)} written, no file before"
    assert out.read_text() == size.SIZES.read_text()
    for line in ("comparator.vout_finger_width_um = 1.15", "comparator.pair_fingers = 4",
                 "pass_unit.width_um = 4.65", "vco.vtoi_resistor_um = 3.65", "vco.minimum_segments = 48",
                 "vco.mirror_units = 4", "error_amp.gain = 16.5714", "sample_hold.cap_side_um = 12.0",
                 "bias.resistor_um = 26.0"):
        assert line in first
    assert first[1].startswith("note: comparator preamplifier pair")

    def row(figure, *parts):
        return any(line.split()[:1] == [figure] and all(part in line for part in parts) for line in first)

    assert row("decision_ns", "<= 20 ", "2 mV overdrive")
    assert row("unit_ma", ">= 0.2083 at ss", "200 mV dropout")
    assert row("f_error_mhz", ">= 3 at ss", "20 mV of error")
    assert row("vb_v") and row("iout_ua", "1 +- 0.05 at tt") and row("hold_cap_ff", ">= 273.8 at tt")
    assert row("sgn_zone_mv", "19.17", "<= 20 ", "1 x 1 um pair (18.2 mV)", "2 mV hysteresis")
    assert row("sgn_delay_ns", "-", "<= 100 ", "not predicted")
    assert row("error_sigma_mv", "op-amp pair 0.858", "SGN's 6.06 mV apart")
    assert "sgn.pair_width_um = 1.0" in first and "sgn.pair_length_um = 1.0" in first

    assert cli.main(["size", "--out", str(out)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"{size.shown(out)} unchanged"

    out.write_text(size.SIZES.read_text().replace("width_um = 4.65", "width_um = 4.7"))
    assert cli.main(["size", "--out", str(out)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"{size.shown(out)} changed: pass_unit.width_um"


def test_changed_keys_of_a_garbled_old_file_are_every_key():
    new = size.SIZES.read_text()
    assert size.changed_keys(new, new) == []
    assert len(size.changed_keys("width_um = = 1\n", new)) == len(size._flat(tomllib.loads(new)))
    assert size.changed_keys(new.replace("iout_ua = 0.9944", "iout_ua = 0.9"), new) == ["bias_prediction.ss.iout_ua"]


@pytest.mark.parametrize("values, relation, aim, corner, margin", [
    ({"tt": 1.0, "ss": 3.0, "ff": 2.0}, "<=", 4.0, None, 1.0),
    ({"tt": 3.0, "ss": 1.0, "ff": 2.0}, "<=", 4.0, None, 1.0),
    ({"tt": 1.0, "ss": 3.0, "ff": 2.0}, ">=", 0.5, None, 0.5),
    ({"tt": 3.0, "ss": 2.0, "ff": 1.0}, ">=", 0.5, None, 0.5),
    ({"tt": 1.0, "ss": 3.0, "ff": 2.0}, ">=", 2.5, "ss", 0.5),
    ({"tt": 1.02, "ss": 0.9, "ff": 1.1}, "+-", (1.0, 0.05), "tt", 0.03),
    ({"tt": 0.97, "ss": 1.0, "ff": 1.0}, "+-", (1.0, 0.05), None, 0.02),
    ({"tt": 1.0, "ss": 1.0, "ff": 0.97}, "+-", (1.0, 0.05), None, 0.02)])
def test_a_margin_is_taken_at_the_worst_corner_in_either_order(values, relation, aim, corner, margin):
    assert size.figure_row("x", values, "", relation, aim, corner)["margin"] == pytest.approx(margin)


def test_an_unknown_relation_fails():
    with pytest.raises(ValueError):
        size.figure_row("x", {"tt": 1.0}, "", "<", 1.0)
    with pytest.raises(ValueError):
        size.figure_row("x", {"tt": None}, "", "<", 1.0)


def test_an_aim_without_a_prediction_has_no_margin():
    assert size.figure_row("x", {"tt": None, "ss": None}, "", "<=", 300.0)["margin"] is None
    with pytest.raises(TypeError):
        size.figure_row("x", {"tt": None, "ss": 1.0}, "", "<=", 300.0)


def test_every_aim_of_the_committed_design_is_met(sized):
    rows = size.figures(sized)
    unpredicted = {row["figure"] for row in rows if row["relation"] and row["margin"] is None}
    assert unpredicted == {"sgn_delay_ns"}
    assert all(row["margin"] > 0 for row in rows if row["relation"] and row["figure"] not in unpredicted)
    assert {row["figure"] for row in rows} >= {"offset_sigma_mv", "decision_ns", "unit_ma", "f_bottom_mhz",
                                               "f_top_mhz", "f_error_mhz", "vb_v", "hold_cap_ff", "iout_ua",
                                               "slack_ns", "error_sigma_mv", "sgn_zone_mv", "sgn_delay_ns"}
