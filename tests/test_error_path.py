import math

import pytest

from measolve import devices, error_amp, sample_hold, size

VCO, (BOTTOM, TOP) = size.read_vco()


# ERROR AMPLIFIER BY HAND
# 7 input and 116 feedback segments of 50 kohm: G = 116/7, and at P = N = 1.6 V each input
# draws (1.6 - VB) / (123 x 50 kohm).

def test_gain_and_input_current_by_hand():
    segment = devices.resistance("tt", 15.85)
    assert segment == pytest.approx(50e3, rel=0.01)
    assert error_amp.input_current_a(1.6, 0.44, 7, 116, 15.85) == pytest.approx(1.16 / (123 * segment))
    assert error_amp.input_segments(1.6, 0.44, 116 / 7, 0.2e-6, 15.85) == 7
    assert error_amp.input_segments(1.6, 0.44, 116 / 7, 0.1e-6, 15.85) == 14


def test_offset_budget_by_hand():
    gain = 116 / 7
    budget = error_amp.offset_budget(gain, 8, 4, 8, 2, 7, 116, 15.85, 1.6, 0.44)
    pair = 1e-3 * devices.local_coefficient("nfet_01v8", 8, 4, "avt_mv_um") / math.sqrt(32)
    assert budget["amplifier_v"] == pytest.approx(pair * (1 + gain) / gain)
    ratio = math.hypot(devices.resistor_mismatch(7 * 15.85), devices.resistor_mismatch(116 * 15.85))
    assert budget["resistors_v"] == pytest.approx(1.16 * ratio / (1 + gain))
    assert budget["total_v"] == pytest.approx(
        math.sqrt(budget["amplifier_v"] ** 2 + budget["resistors_v"] ** 2 + budget["replica_v"] ** 2))
    # about 1 mV, so three sigma leaves most of the 20 mV of case 6.1
    assert 0.5e-3 < budget["total_v"] < 2e-3


def test_least_gain_by_hand():
    assert error_amp.least_gain(0.79, 0.51, 0.020, 1e-3) == pytest.approx(0.28 / 0.017)
    with pytest.raises(devices.TableError):
        error_amp.least_gain(0.79, 0.51, 0.020, 7e-3)


def test_turn_on_and_reach_bracket_the_vco():
    turn_on = error_amp.turn_on_v(VCO, "ss", 0.2e-6)
    reach = error_amp.control_for(VCO, "ss", 3e6, BOTTOM, TOP)
    assert 0.4 < turn_on < reach < TOP
    with pytest.raises(devices.TableError):
        error_amp.control_for(VCO, "ss", 40e6, BOTTOM, TOP)


def test_sized_error_path_meets_case_6_1():
    error = size.size_error_amp(size.read_inputs(), VCO)
    from measolve import vco
    control = error["vb_v"]["ss"] + error["gain"] * 0.020
    assert vco.frequency(VCO, "ss", control) >= 3e6 * 0.999
    assert error["gain"] == error["feedback_segments"] / error["input_segments"]
    current = error_amp.input_current_a(1.6, error["vb_v"]["tt"], error["input_segments"],
                                        error["feedback_segments"], 15.85)
    assert current <= 0.2e-6


# SAMPLE AND HOLD BY HAND

def test_noise_term_by_hand():
    terms, _ = sample_hold.hold_capacitance("tt", 0.42, 0.84, 0.5, 5e-6, 0.9, 0.95, 5e-3, 5e-3, 1e-3)
    assert terms["noise_f"] == pytest.approx(1.380649e-23 * 300.15 / 1e-6)


def test_droop_term_by_hand():
    leak = sample_hold.off_current_a("ff", 0.42, 0.84, 0.15, 0.9)
    terms, _ = sample_hold.hold_capacitance("ff", 0.42, 0.84, 0.15, 5e-6, 0.9, 0.95, 5e-3, 5e-3, 1e-3)
    assert terms["droop_f"] == pytest.approx(leak * 5e-6 / 5e-3)
    assert sample_hold.off_current_a("ff", 0.42, 0.84, 0.15, 0.9) > \
        sample_hold.off_current_a("ss", 0.42, 0.84, 0.15, 0.9)


def test_pedestal_by_hand():
    # half the channel charge, Cox W L (VGS - VT), of a 0.84 x 0.5 um pfet at about 1 V of
    # overdrive is near 1 fC; the nfet's share takes some of it back
    charge = sample_hold.injected_charge_c("tt", 0.42, 0.84, 0.5, 0.95)
    assert 0.1e-15 < charge < 2e-15


@pytest.mark.parametrize("which", ["droop", "pedestal", "noise"])
def test_the_largest_term_sets_the_size(which):
    values = {"droop": (1e-3, 1.0, 1.0), "pedestal": (1.0, 1e-6, 1.0), "noise": (1.0, 1.0, 1e-5)}[which]
    _, setting = sample_hold.hold_capacitance("ff", 0.42, 0.84, 0.15, 5e-6, 0.9, 0.95, *values)
    assert setting == f"{which}_f"


def test_mim_side_for_a_capacitance():
    side = sample_hold.side_for(53e-15)
    assert side == 5.0
    assert devices.mim_capacitance("tt", side, side) >= 53e-15 * 0.999
    with pytest.raises(devices.TableError):
        sample_hold.side_for(5e-12)


@pytest.mark.parametrize("bad", [{"hold_s": 0.0}, {"droop_v": -1e-3}, {"noise_v": 0.0}])
def test_bad_hold_inputs_are_refused(bad):
    values = dict(hold_s=5e-6, swing_v=0.9, level_v=0.95, droop_v=5e-3, pedestal_v=5e-3, noise_v=1e-3)
    values.update(bad)
    with pytest.raises(devices.TableError):
        sample_hold.hold_capacitance("tt", 0.42, 0.84, 0.5, **values)


def test_garbled_error_path_inputs_are_refused(tmp_path):
    for damage in (("turn_on_fraction = 0.5", "turn_on_fraction = 1.5"),
                   ("pair_width_um = 8.0", 'pair_width_um = "8"'),
                   ("droop_mv = 5.0", "droop_mv = 0.0")):
        (tmp_path / "dldo.toml").write_text(size.INPUTS.read_text().replace(*damage))
        with pytest.raises(size.SizeError):
            size.size(tmp_path / "dldo.toml", tmp_path / "sizes.toml")
