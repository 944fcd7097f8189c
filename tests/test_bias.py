import copy
import math

import pytest

from measolve import bias, devices, size

SIZES = bias.Sizes(n_width_um=4.0, n_length_um=4.0, ratio=8, p_width_um=4.0, p_length_um=4.0,
                   resistor_um=26.0)


# In weak inversion I = n VT ln(ratio) / R. The nfet's subthreshold swing of about 90 mV a
# decade gives n = 1.5, so 26 um of res_xhigh_po (82 kohm) gives about 0.98 uA.

def test_current_by_hand():
    resistor = devices.resistance("tt", SIZES.resistor_um)
    by_hand = 1.5 * 0.02585 * math.log(8) / resistor
    assert bias.current(SIZES, "tt") == pytest.approx(by_hand, rel=0.25)


def test_a_longer_resistor_gives_less_current():
    longer = bias.current(bias.Sizes(**{**SIZES.__dict__, "resistor_um": 52.0}), "tt")
    assert longer / bias.current(SIZES, "tt") == pytest.approx(0.5, rel=0.2)


@pytest.mark.parametrize("change", [{"resistor_um": 2.0}, {"ratio": 1}, {"resistor_um": 0.0},
                                    {"n_length_um": 9.0}])
def test_a_bias_outside_the_tables_is_refused(change):
    with pytest.raises(devices.TableError):
        bias.current(bias.Sizes(**{**SIZES.__dict__, **change}), "tt")


def test_size_bias_meets_its_aim():
    sizes, _, currents = size.size_bias(size.read_inputs())
    assert currents["tt"] == pytest.approx(1e-6, rel=0.03)
    assert sizes.resistor_um % 0.5 == pytest.approx(0)


@pytest.mark.parametrize("key, value", [("current_ua", 100.0), ("current_ua", 0.01),
                                        ("ratio", "eight")])
def test_size_bias_refuses_an_aim_out_of_reach_or_a_garbled_input(key, value):
    inputs = copy.deepcopy(size.read_inputs())
    inputs["bias"][key] = value
    with pytest.raises(size.SizeError):
        size.size_bias(inputs)


def test_size_bias_refuses_a_missing_input():
    inputs = copy.deepcopy(size.read_inputs())
    del inputs["bias"]["startup_kick_width_um"]
    with pytest.raises(size.SizeError):
        size.size_bias(inputs)


@pytest.mark.parametrize("key, value", [("ratio", 8.7), ("ratio", 1), ("resistor_step_um", 0.0),
                                        ("startup_kick_width_um", -0.42), ("n_width_um", 0.0),
                                        ("resistor_step_um", 7.0)])
def test_size_bias_refuses_a_bad_input(key, value):
    inputs = copy.deepcopy(size.read_inputs())
    inputs["bias"][key] = value
    with pytest.raises(size.SizeError):
        size.size_bias(inputs)


# the shortest resistor that the search tries (10 um) sets the largest current it can aim at
@pytest.mark.parametrize("factor, fails", [(0.98, False), (1.02, True)])
def test_size_bias_aim_just_inside_and_past_the_shortest_resistor(factor, fails):
    inputs = copy.deepcopy(size.read_inputs())
    largest = bias.current(bias.Sizes(**{**SIZES.__dict__, "resistor_um": 10.0}), "tt")
    inputs["bias"]["current_ua"] = factor * largest * 1e6
    inputs["bias"]["resistor_step_um"] = 0.05
    if fails:
        with pytest.raises(size.SizeError):
            size.size_bias(inputs)
    else:
        size.size_bias(inputs)


def test_a_supply_without_headroom_is_refused():
    with pytest.raises(devices.TableError):
        bias.current(bias.Sizes(**{**SIZES.__dict__, "vin_v": 1.2}), "tt")
