import copy
import dataclasses
import functools
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pandas as pd
import pytest

from measolve import cli, comparator, devices, error_amp, pass_unit, size, spice, vco

needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                               reason="ngspice or the kit is not installed")

SIZES, UNIT, CONDITIONS = size.read_sizes()
VCO_SIZES, (BOTTOM, TOP) = size.read_vco()


@pytest.fixture(scope="module")
def inputs():
    return size.read_inputs()


@pytest.fixture(scope="module")
def error_path(inputs):
    return size.size_error_amp(inputs, VCO_SIZES)


@pytest.fixture(scope="module")
def timing(error_path):
    return size.decision_timing(SIZES, VCO_SIZES, error_path, TOP)


# PASS UNIT

def test_unit_width_by_hand():
    # the ss table row at VGS = 1.8 V, VDS = 0.2 V, L = 0.15 um of the 5 um device, and 10 mA
    # over three quarters of 64 units
    table = pd.read_csv(devices.table_path("pfet_01v8", "ss"), comment="#")
    row = table[(table["vsb_v"] == 0) & (table["vds_v"] == 0.2) & (table["l_um"] == 0.15)
                & (table["vgs_v"].round(3) == 1.8)]
    density = row["id_a"].item() / 5
    target = 10e-3 / 48
    assert pass_unit.width_for(target, "ss") == pytest.approx(math.ceil(target / density / 0.05) * 0.05)
    assert pass_unit.unit_current(4.3, "ss") == pytest.approx(4.3 * density, rel=1e-6)


def test_unit_series_resistance_holds_its_own_equation():
    width, series_ohm_um = 4.65, 172.0
    current = pass_unit.unit_current(width, "tt", series_ohm_um=series_ohm_um)
    series = series_ohm_um / width
    density = devices.lookup("pfet_01v8", "tt", 0.15, vgs=1.8 - current * series,
                             vds=0.2 - 2 * current * series)["id_w_a_per_um"]
    assert current == pytest.approx(width * density, rel=1e-6)
    assert current < pass_unit.unit_current(width, "tt")


@needs_kit
def test_unit_current_against_a_separate_run(tmp_path):
    # the unit with 37 ohm in its source and its drain, as 172 ohm um gives at 4.65 um
    body = """VIN vin 0 1.8
VOUT vout 0 1.6
RS vin s 36.99
RD d vout 36.99
X1 d 0 s vin sky130_fd_pr__pfet_01v8 W=4.65 L=0.15 nf=1
.control
op
let unit_ma = 1e3 * i(vout)
print unit_ma
.endc"""
    run = spice.run(body, tmp_path / "unit")
    predicted = 1e3 * pass_unit.unit_current(4.65, "tt", series_ohm_um=172.0)
    assert predicted == pytest.approx(run.figure("unit_ma"), rel=0.02)


@pytest.mark.parametrize("dropout", [0.0, -0.01, 1.8])
def test_unit_refuses_a_dropout_past_its_range(dropout):
    with pytest.raises(devices.TableError):
        pass_unit.unit_current(4.3, "tt", dropout_v=dropout)


def test_unit_refuses_a_dropout_below_the_tables():
    with pytest.raises(devices.TableError):
        pass_unit.unit_current(4.3, "tt", dropout_v=0.099)
    assert pass_unit.unit_current(4.3, "tt", dropout_v=0.1) > 0


@pytest.mark.parametrize("width, series", [(0.0, 0.0), (-1.0, 0.0), (4.65, -1.0)])
def test_unit_refuses_a_width_or_resistance_past_its_range(width, series):
    with pytest.raises(devices.TableError):
        pass_unit.unit_current(width, "tt", series_ohm_um=series)


def test_unit_current_rises_from_ss_through_tt_to_ff():
    currents = [pass_unit.unit_current(4.3, corner) for corner in ("ss", "tt", "ff")]
    assert currents == sorted(currents)
    assert currents[0] / currents[1] == pytest.approx(0.91, abs=0.02)


# COMPARATOR

def test_preamp_meets_its_own_equations():
    bias = comparator.preamp(SIZES, "tt")
    assert bias["tail_a"] * bias["tail_ohm"] == pytest.approx(bias["common_v"], rel=1e-4)
    assert bias["common_v"] + bias["vgs_v"] == pytest.approx(1.6, abs=2e-5)
    assert bias["out_v"] == pytest.approx(1.8 - bias["tail_a"] / 2 * bias["load_ohm"], rel=1e-9)
    assert bias["gain"] < bias["gm_s"] * bias["load_ohm"]


@needs_kit
def test_preamp_against_an_operating_point(tmp_path):
    # the preamplifier alone at tt, its gain from 1 mV of differential input
    fingers = "\n".join(
        f"XP{side}{index} out{side} in{side} ptail 0 sky130_fd_pr__nfet_01v8 "
        f"L={SIZES.pair_length_um:g} W={SIZES.vout_finger_width_um:g} nf=1"
        for side in "ab" for index in range(SIZES.pair_fingers))
    body = f"""VDD vin 0 1.8
VA ina 0 1.6005
VB inb 0 1.5995
{fingers}
XRA vin outa 0 sky130_fd_pr__res_xhigh_po_0p69 L=63.4 mult=1
XRB vin outb 0 sky130_fd_pr__res_xhigh_po_0p69 L=63.4 mult=1
XRT ptail 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=79.25 mult=1
.control
op
let ptail_v = v(ptail)
let gain = (v(outb) - v(outa)) / 1e-3
print ptail_v gain
.endc"""
    run = spice.run(body, tmp_path / "preamp")
    bias = comparator.preamp(SIZES, "tt")
    assert bias["common_v"] == pytest.approx(run.figure("ptail_v"), abs=0.015)
    assert bias["gain"] == pytest.approx(run.figure("gain"), rel=0.05)


def test_pair_sigma_by_hand():
    # one preamplifier finger of 1.5 x 4 um measured 2.278 mV and 0.0625 %, so four fingers a
    # side average that down by 2
    gm_id = 16.8
    expected = math.hypot(2.27819e-3, 0.0624655e-2 / gm_id) / 2
    assert comparator.pair_sigma("nfet_01v8", 1.5, 4.0, gm_id, fingers=4) == pytest.approx(expected, rel=1e-4)
    # a 1.15 um finger takes the same coefficient over its own area
    narrow = math.hypot(2.27819e-3 * math.sqrt(6 / 4.6), 0.0624655e-2 * math.sqrt(6 / 4.6) / gm_id) / 2
    assert comparator.pair_sigma("nfet_01v8", 1.15, 4.0, gm_id, fingers=4) == pytest.approx(narrow, rel=1e-4)


def test_load_mismatch_by_hand():
    # 6.50 % um over sqrt(0.69 x 63.4 um2), referred through gm/ID of the preamplifier pair
    parts = comparator.offset_sigma(SIZES, "tt")
    bias = comparator.preamp(SIZES, "tt")
    expected = 6.50274e-2 / math.sqrt(0.69 * 63.4) / bias["gm_id_per_v"]
    assert parts["load_v"] == pytest.approx(expected, rel=1e-4)
    assert parts["preamp_v"] == pytest.approx(math.hypot(parts["pair_v"], parts["load_v"]), rel=1e-9)


@pytest.mark.parametrize("width, length", [(0.74, 4.0), (1.5, 8.1), (2.0, 0.14)])
def test_a_device_past_the_measured_pairs_is_refused(width, length):
    with pytest.raises(devices.CoverageError):
        devices.local_coefficient("nfet_01v8", width, length)
    assert devices.local_coefficient("nfet_01v8", 0.76, 4.0) > 0


def test_offset_sigma_adds_the_latch_through_the_preamp_gain():
    parts = comparator.offset_sigma(SIZES, "tt")
    assert parts["sigma_v"] == pytest.approx(
        math.hypot(parts["preamp_v"], parts["latch_input_v"] / parts["preamp_gain"]), rel=1e-9)
    wider = dataclasses.replace(SIZES, vout_finger_width_um=2.0, vref_finger_width_um=2.0)
    assert comparator.offset_sigma(wider, "tt")["sigma_v"] < parts["sigma_v"]


def test_decision_time_follows_the_regeneration_law():
    # ten times the overdrive saves tau ln 10 of regeneration and nothing else
    small = comparator.decision_time(SIZES, "tt", 2e-3)
    large = comparator.decision_time(SIZES, "tt", 20e-3)
    assert small["time_s"] - large["time_s"] == pytest.approx(small["tau_s"] * math.log(10), rel=1e-6)
    assert small["logic_s"] == pytest.approx(0.86e-9, rel=1e-6)
    assert comparator.decision_time(SIZES, "ss", 2e-3)["logic_s"] > small["logic_s"]


def test_energy_by_hand():
    caps = comparator.node_capacitances(SIZES, "tt")
    vtp = comparator.threshold("pfet_01v8", "tt", 0.3)
    expected = 1.8 ** 2 * (2 * caps["middle_f"] + caps["output_f"] + caps["clock_f"]) \
        + 1.8 * vtp * caps["output_f"]
    assert comparator.energy(SIZES, "tt") == pytest.approx(expected, rel=1e-9)
    # a transient of the schematic comparator gave 0.121 pJ from VIN a decision at tt
    assert 1e12 * (expected - 1.8 ** 2 * caps["clock_f"]) == pytest.approx(0.121, rel=0.2)


@pytest.mark.parametrize("overdrive", [0.0, -1e-3])
def test_decision_time_refuses_an_overdrive_that_is_not_positive(overdrive):
    with pytest.raises(devices.TableError):
        comparator.decision_time(SIZES, "tt", overdrive)


@pytest.mark.parametrize("change", [{"input_width_um": 0.0}, {"pair_fingers": -4},
                                    {"wiring_ff": math.nan}, {"vcm_v": 1.8}])
def test_comparator_sizes_refuse_a_bad_value(change):
    with pytest.raises(devices.TableError):
        dataclasses.replace(SIZES, **change)


# SIZE

def test_size_reproduces_the_committed_sizes(tmp_path):
    size.size(out=tmp_path / "sizes.toml")
    assert (tmp_path / "sizes.toml").read_text() == size.SIZES.read_text()


def test_offset_aim_by_hand(inputs):
    assert size.offset_aim_v(inputs) == pytest.approx(4e-3 / (1 + 1.96 / math.sqrt(78)) / 1.3)


def test_finger_width_is_the_least_on_its_step_that_meets_the_aim(inputs):
    aim = size.offset_aim_v(inputs)
    worst = max(comparator.offset_sigma(SIZES, corner)["sigma_v"] for corner in devices.CORNERS)
    narrower = dataclasses.replace(SIZES, vout_finger_width_um=SIZES.vout_finger_width_um - 0.05,
                                   vref_finger_width_um=SIZES.vref_finger_width_um - 0.05)
    worse = max(comparator.offset_sigma(narrower, corner)["sigma_v"] for corner in devices.CORNERS)
    assert worst <= aim < worse


def test_a_tighter_offset_aim_widens_the_pair(inputs):
    tighter = copy.deepcopy(inputs)
    tighter["comparator"]["aims"]["offset_sigma_mv"] = 3.5
    assert size.size_comparator(tighter).vout_finger_width_um > SIZES.vout_finger_width_um


def test_a_decision_aim_just_under_the_prediction_is_refused(inputs):
    worst = max(comparator.decision_time(SIZES, corner, 2e-3)["time_s"] for corner in devices.CORNERS)
    tight = copy.deepcopy(inputs)
    tight["comparator"]["aims"]["decision_ns"] = 0.99 * worst * 1e9
    with pytest.raises(size.SizeError, match="decision time"):
        size.size_comparator(tight)


@pytest.mark.parametrize("reserve", [1.0, -0.1])
def test_unit_target_refuses_a_reserve_past_its_range(inputs, reserve):
    bad = copy.deepcopy(inputs)
    bad["pass_unit"]["reserve"] = reserve
    with pytest.raises(size.SizeError):
        size.unit_target_a(bad)


def test_unequal_vref_and_vout_are_refused(inputs):
    changed = copy.deepcopy(inputs)
    changed["vref_v"] = 1.5
    with pytest.raises(size.SizeError, match="must be equal"):
        size.size_comparator(changed)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(size.SizeError, match="no inputs"):
        size.read_inputs(tmp_path / "dldo.toml")
    (tmp_path / "dldo.toml").write_text("vin_v = = 1.8\n")
    with pytest.raises(size.SizeError):
        size.read_inputs(tmp_path / "dldo.toml")
    text = size.INPUTS.read_text().replace("tail_ua = 3.2", "tail_ua = \"3.2\"")
    (tmp_path / "dldo.toml").write_text(text)
    with pytest.raises(size.SizeError, match="tail_ua"):
        size.size(tmp_path / "dldo.toml", tmp_path / "sizes.toml")
    text = size.INPUTS.read_text().replace("reserve = 0.25\n", "")
    (tmp_path / "dldo.toml").write_text(text)
    with pytest.raises(size.SizeError, match="reserve"):
        size.size(tmp_path / "dldo.toml", tmp_path / "sizes.toml")


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(size.SizeError):
        size.read_sizes(tmp_path / "sizes.toml")
    text = size.SIZES.read_text().replace("width_um = 4.65\n", "")
    (tmp_path / "sizes.toml").write_text(text)
    with pytest.raises(size.SizeError, match="pass_unit.width_um"):
        size.read_sizes(tmp_path / "sizes.toml")


def test_tcl_sets_every_size():
    lines = size.tcl().splitlines()
    assert f"set sizes(comparator.vout_finger_width_um) {SIZES.vout_finger_width_um:g}" in lines
    assert "set sizes(pass_unit.width_um) 4.65" in lines
    assert "set sizes(vco.mirror_units) 4" in lines
    assert "set sizes(bias.ratio) 8" in lines
    assert "set sizes(sample_hold.cap_side_um) 12.0" in lines
    assert "set sizes(sgn.pair_width_um) 1.0" in lines and "set sizes(sgn.pair_length_um) 1.0" in lines
    assert len([line for line in lines if line.startswith("set sizes(")]) \
        == len(size.COMPARATOR_KEYS) + len(size.UNIT_KEYS) + len(size.VCO_KEYS) \
        + len(size.BIAS_KEYS) + len(size.BIAS_DEVICE_KEYS) + len(size.HOLD_KEYS) + len(size.HOLD_LOGIC_KEYS) \
        + len(size.SGN_KEYS)


def test_tcl_refuses_sizes_without_sgn(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(size.SIZES.read_text().replace("[sgn]\npair_width_um = 1.0\n", "[sgn]\n"))
    with pytest.raises(size.SizeError, match="no sgn.pair_width_um") as refused:
        size.tcl(path)
    assert str(refused.value).startswith(f"{size.shown(path)}: ")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_size_fails_on_a_missing_or_garbled_table(tmp_path, damage):
    for folder in ("measolve", "design", "tables"):
        shutil.copytree(size.ROOT / folder, tmp_path / folder)
    table = tmp_path / "tables" / "pfet_01v8_ss.csv"
    if damage == "missing":
        table.unlink()
    else:
        table.write_text(table.read_text().replace("0.15,", "0.15,abc", 1))
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    made = subprocess.run([sys.executable, "-m", "measolve", "size", "--out", "sizes.toml"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert made.returncode == 1
    assert "pfet_01v8_ss.csv" in made.stderr
    assert not (tmp_path / "sizes.toml").exists()


# SGN

def sgn_inputs(inputs, **changes):
    changed = copy.deepcopy(inputs)
    changed["error_amp"].update(changes)
    return changed


def test_sgn_pair_by_hand(inputs):
    # 1 x 1 um takes the 2 x 0.5 um pair's 6.056 mV um, and 0.5 x 0.5 um the 1 x 0.3 um pair's
    # 14.98 mV x sqrt(0.3 um2)
    sgn = size.size_sgn(inputs)
    assert (sgn["pair_width_um"], sgn["pair_length_um"]) == (1.0, 1.0)
    sigma = 6.05635e-3 * math.sqrt(2 * 0.5) / 1.0
    assert 1e-3 * sgn["offset_sigma_mv"] == pytest.approx(sigma, rel=1e-6)
    assert 1e-3 * sgn["wrong_zone_mv"] == pytest.approx(3 * sigma + 1e-3, rel=1e-6) and 3 * sigma + 1e-3 <= 20e-3
    smaller = 14.9837e-3 * math.sqrt(1 * 0.3) / 0.5
    assert error_amp.pair_sigma_v("nfet_01v8", 0.5, 0.5) == pytest.approx(smaller, rel=1e-6)
    assert 3 * smaller + 1e-3 > 20e-3
    assert (sgn["hysteresis_mv"], sgn["delay_aim_ns"]) == (2.0, 100.0)


def test_a_tighter_sgn_zone_takes_a_larger_pair(inputs):
    # 2 x 2 um measured 2.764 mV, and 1.5 x 1.5 um takes that pair's 5.528 mV um
    sgn = size.size_sgn(sgn_inputs(inputs, sgn_wrong_zone_mv=10.0))
    assert sgn["pair_width_um"] == sgn["pair_length_um"] == 2.0
    assert 3 * 2.76405 + 1 <= 10.0 < 3 * 2.76405 * 2 / 1.5 + 1


LARGEST_SGN_ZONE_MV = 3 * 0.934328 * math.sqrt(6 * 4) / 8 + 1  # 8 x 8 um on the 6 x 4 um pair


@pytest.mark.parametrize("factor, refused", [(1.000001, False), (0.999999, True)])
def test_an_sgn_zone_just_past_the_largest_pair_is_refused(inputs, factor, refused):
    changed = sgn_inputs(inputs, sgn_wrong_zone_mv=factor * LARGEST_SGN_ZONE_MV)
    if refused:
        with pytest.raises(size.SizeError, match=r"error_amp.sgn_wrong_zone_mv = .*no square nfet_01v8 pair "
                                                 r"up to 100 um .* the 8 x 8 um pair gives 2.716 mV") as caught:
            size.size_sgn(changed)
        assert "\n" not in str(caught.value)
    else:
        assert size.size_sgn(changed)["pair_width_um"] == 8.0


@pytest.mark.parametrize("sigmas, side", [({0.5: 1e-3, 1.0: 2e-3}, 0.5), ({0.5: 2e-3, 1.0: 1e-3}, 0.5),
                                          ({0.5: 9e-3, 1.0: 1e-3}, 1.0), ({0.5: None, 1.0: 2e-3}, 1.0)])
def test_the_least_sgn_side_is_picked_in_either_order(monkeypatch, sigmas, side):
    def sigma(device, width_um, length_um):
        assert width_um == length_um
        if sigmas[width_um] is None:
            raise devices.CoverageError("no pair")
        return sigmas[width_um]

    monkeypatch.setattr(error_amp, "pair_sigma_v", sigma)
    assert error_amp.sgn_pair(10e-3, 2e-3, 0.5, 0.42, 1.0) == (side, sigmas[side])


@pytest.mark.parametrize("sigmas, best", [({0.5: 5e-3, 1.0: 4e-3}, "1 x 1 um pair gives 12.5 mV"),
                                          ({0.5: 4e-3, 1.0: 5e-3}, "0.5 x 0.5 um pair gives 12.5 mV")])
def test_a_refused_sgn_zone_names_the_best_pair_in_either_order(monkeypatch, sigmas, best):
    monkeypatch.setattr(error_amp, "pair_sigma_v", lambda device, width_um, length_um: sigmas[width_um])
    with pytest.raises(devices.TableError, match=f"up to 1 um meets an SGN wrong zone of 2 mV, and the {best}"):
        error_amp.sgn_pair(2e-3, 1e-3, 0.5, 0.42, 1.0)


@pytest.mark.parametrize("zone, hysteresis, step, least, greatest", [
    (20e-3, 40e-3, 0.5, 0.42, 100.0), (0.0, 2e-3, 0.5, 0.42, 100.0), (math.nan, 2e-3, 0.5, 0.42, 100.0),
    (20e-3, 0.0, 0.5, 0.42, 100.0), (20e-3, 2e-3, 0.0, 0.42, 100.0), (20e-3, 2e-3, -0.5, 0.42, 100.0),
    (20e-3, 2e-3, 0.5, 1.0, 0.5)])
def test_sgn_pair_refuses_a_bad_value(zone, hysteresis, step, least, greatest):
    with pytest.raises(devices.TableError):
        error_amp.sgn_pair(zone, hysteresis, step, least, greatest)


def test_sgn_pair_fails_where_no_measured_pair_covers():
    with pytest.raises(devices.TableError, match="no measured nfet_01v8 pair covers"):
        error_amp.sgn_pair(20e-3, 2e-3, 0.5, 20.0, 30.0)


def test_sgn_pair_fails_on_a_pelgrom_table_without_its_pair(tmp_path, monkeypatch):
    text = (devices.TABLES / "pelgrom.csv").read_text()
    row = "nfet_01v8,pair,2,0.5,200,6.05635,0.141242,,,,\n"
    assert text.count(row) == 1
    (tmp_path / "pelgrom.csv").write_text(text.replace(row, ""))
    monkeypatch.setattr(devices, "local_coefficient",
                        functools.partial(devices.local_coefficient, folder=tmp_path))
    with pytest.raises(devices.TableError, match="no nfet_01v8 pair of 2 x 0.5 um"):
        error_amp.sgn_pair(20e-3, 2e-3, 0.5, 0.42, 100.0)


# DECISION TIMING

def test_liberty_figures_read_by_hand(timing):
    # mux2_1, X from S, the worst of the four arcs (the positive-unate cell_fall each time) at
    # input_net_transition 1.5 ns (tt_025C_1v80, ff_n40C_1v65) or 1.77477 ns (ss_n40C_1v60), the
    # point above buf_4's transition into 300 fF (0.81, 0.82 and 1.73 ns), and at 9.30174 fF
    # (tt, ff) or 11.8966 fF (ss). dfstp_1, D to CLK setup_rising fall_constraint at CLK 0.01 ns
    # and D 0.5 ns (tt, ff) or 2.5 ns (ss), the point above the mux's output transition.
    by_hand = {"tt": (0.8220282, 0.2406393), "ss": (1.8089976, 1.4517803), "ff": (0.8282250, 0.2674948)}
    for corner, (mux_ns, setup_ns) in by_hand.items():
        assert 1e9 * timing[corner]["mux_s"] == pytest.approx(mux_ns, abs=1e-4)
        assert 1e9 * timing[corner]["setup_s"] == pytest.approx(setup_ns, abs=1e-4)


def test_one_slack_by_hand(timing, error_path):
    # the least slack at tt lies at full scale, where VCTRL reaches the top of its range
    full_scale = (TOP - error_path["vb_v"]["tt"]) / error_path["gain"]
    half = 0.5 / vco.frequency(VCO_SIZES, "tt", TOP, wiring=False)
    decide = comparator.decision_time(SIZES, "tt", full_scale)["time_s"]
    row = timing["tt"]
    assert row["error_v"] == pytest.approx(full_scale, rel=1e-9)
    assert row["half_period_s"] == pytest.approx(half, rel=1e-9)
    assert row["slack_s"] == pytest.approx(half - decide - 0.8220e-9 - 0.2406e-9, rel=1e-9)
    # 30.30 ns of half period at 16.5 MHz, 0.967 ns to decide
    assert 1e9 * row["slack_s"] == pytest.approx(30.30 - 0.967 - 0.822 - 0.241, abs=0.01)
    for part in timing.values():
        assert part["slack_s"] == pytest.approx(
            part["half_period_s"] - part["decide_s"] - part["mux_s"] - part["setup_s"], rel=1e-9)


@pytest.mark.parametrize("slacks, least", [((1e-9, 3e-9), (1e-9, 0.01)), ((3e-9, 1e-9), (1e-9, 0.05))])
def test_least_slack_is_picked_in_either_order(slacks, least):
    errors = [0.01, 0.05]
    found = size.least_slack(errors, lambda error: float(np.interp(error, errors, slacks)))
    assert found == pytest.approx(least)


def test_least_slack_between_grid_points_is_found():
    found, at = size.least_slack(size.timing_errors(0.06), lambda error: 5e-9 + 1e-6 * abs(error - 0.0123))
    assert at == pytest.approx(0.0123, abs=1e-4)
    assert found == pytest.approx(5e-9, abs=1e-10)


def test_timing_errors_run_from_2_mv_to_full_scale():
    errors = size.timing_errors(0.0578)
    assert errors[0] == 2e-3 and errors[-1] == 0.0578
    assert np.all(np.diff(errors) > 0) and len(errors) >= 20


@pytest.mark.parametrize("margin_ns, refused", [(0.001, True), (-0.001, False)])
def test_a_slack_just_past_zero_is_refused(timing, error_path, margin_ns, refused):
    setup = dict(size.SETUP_NS, ss=size.SETUP_NS["ss"] + 1e9 * timing["ss"]["slack_s"] + margin_ns)
    tight = size.decision_timing(SIZES, VCO_SIZES, error_path, TOP, corners=("ss",), setup_ns=setup)
    assert 1e9 * tight["ss"]["slack_s"] == pytest.approx(-margin_ns, abs=1e-6)
    if refused:
        with pytest.raises(size.SizeError, match="decision timing at ss"):
            size.check_timing(tight)
    else:
        size.check_timing(tight)


def test_size_refuses_a_negative_slack_and_keeps_the_sizes(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(size.SETUP_NS, "ff", 40.0)
    out = tmp_path / "sizes.toml"
    out.write_text("kept\n")
    assert cli.main(["size", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"measolve size: {size.shown(size.INPUTS)}: decision timing at ff")
    assert error.count("\n") == 1
    assert out.read_text() == "kept\n"
    assert [path.name for path in tmp_path.iterdir()] == ["sizes.toml"]


@pytest.mark.parametrize("damage, message", [
    ({"mux_ns": {"tt": 0.822, "ff": 0.828}}, r"no MUX_NS\[ss\]"),
    ({"setup_ns": {"tt": 0.24, "ss": math.nan, "ff": 0.27}}, r"no SETUP_NS\[ss\]"),
    ({"vb_v": {"tt": 0.44, "ff": 0.43}}, "no VB at ss"),
    ({"gain": None}, "no gain of the error amplifier"),
    ({"top_v": 0.46}, "full scale")])
def test_a_missing_timing_input_fails(error_path, damage, message):
    error = dict(error_path)
    options = {key: value for key, value in damage.items() if key in ("mux_ns", "setup_ns")}
    for key in ("vb_v", "gain"):
        if key in damage:
            error[key] = damage[key]
    with pytest.raises(size.SizeError, match=message) as refused:
        size.decision_timing(SIZES, VCO_SIZES, error, damage.get("top_v", TOP), **options)
    assert "\n" not in str(refused.value)
