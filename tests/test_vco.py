import copy
import dataclasses
import math

import pytest

from measolve import devices, size, vco

SIZES, (BOTTOM, TOP) = size.read_vco()


@pytest.fixture(scope="module")
def inputs():
    return size.read_inputs()


# EQUATION BY HAND
# At the top of the range at tt: the V-to-I device carries (VCTRL - VGS) / RVI, the ring a
# quarter of that and of the leg's current, and each node holds the MIM (2 fF/um2 and
# 0.19 fF/um of the kit's typical corner), the next switches' gates (about 6 fF/um2 averaged
# over the swing), their drains and the wiring. f = I / (5 C VIN K).

def test_mim_capacitance_by_hand():
    assert devices.mim_capacitance("tt", 5, 5) == pytest.approx(2.0e-15 * 25 + 0.19e-15 * 20, rel=0.03)


def test_top_frequency_by_hand():
    bias = vco.bias(SIZES, "tt", TOP)
    resistor = devices.resistance("tt", SIZES.vtoi_resistor_um)
    source = bias["vtoi_a"] * resistor
    gate = devices.lookup(vco.N, "tt", SIZES.vtoi_length_um, id_w=bias["vtoi_a"] / SIZES.vtoi_width_um,
                          vds=bias["pbias_v"] - source, vsb=source)["vgs_v"]
    assert bias["vtoi_a"] == pytest.approx((TOP - gate) / resistor, rel=1e-3)

    unit = (bias["vtoi_a"] + bias["minimum_a"]) / SIZES.mirror_units
    switches = SIZES.switch_n_width_um * SIZES.switch_n_length_um \
        + SIZES.switch_p_width_um * SIZES.switch_p_length_um
    node = 53.8e-15 + 6e-15 * switches + 1.5e-15 + SIZES.wiring_ff * 1e-15
    hand = unit / (5 * node * SIZES.vin_v * vco.K)
    assert vco.frequency(SIZES, "tt", TOP) == pytest.approx(hand, rel=0.1)


def test_frequency_is_the_period_of_the_two_currents():
    bias = vco.bias(SIZES, "ss", 0.9)
    nodes = vco.capacitances(SIZES, "ss")
    period = vco.K * sum(nodes) * SIZES.vin_v / 2 * (1 / bias["p_unit_a"] + 1 / bias["n_unit_a"])
    assert vco.frequency(SIZES, "ss", 0.9) == pytest.approx(1 / period, rel=1e-9)
    assert len(nodes) == 5 and nodes[0] > nodes[1] == nodes[4]


def test_wiring_and_corners_move_the_frequency_the_right_way():
    middle = (BOTTOM + TOP) / 2
    frequency = {corner: vco.frequency(SIZES, corner, middle) for corner in devices.CORNERS}
    assert frequency["ss"] < frequency["tt"] < frequency["ff"]
    assert vco.frequency(SIZES, "tt", middle, wiring=False) > frequency["tt"]
    points = [vco.frequency(SIZES, "tt", point) for point in vco.control_points(BOTTOM, TOP)]
    assert points == sorted(points)


def test_bottom_frequency_comes_from_the_leg_and_the_device_turning_on():
    bias = vco.bias(SIZES, "tt", BOTTOM)
    assert 0.1 < bias["vtoi_a"] / bias["minimum_a"] < 3
    assert bias["minimum_a"] == pytest.approx(
        bias["pbias_v"] / (SIZES.minimum_segments * devices.resistance("tt", SIZES.segment_length_um)))


# REQUESTS OUTSIDE THE TABLES

@pytest.mark.parametrize("change", [{"vtoi_length_um": 8.0}, {"load_cap_side_um": 40.0},
                                    {"mirror_n_length_um": 6.0}, {"switch_p_length_um": 0.1},
                                    {"vtoi_resistor_um": 1.0}, {"segment_length_um": 200.0}])
def test_a_request_outside_the_tables_is_refused(change):
    with pytest.raises(devices.TableError):
        vco.frequency(dataclasses.replace(SIZES, **change), "tt", TOP)


@pytest.mark.parametrize("change", [{"mirror_units": 2.5}, {"minimum_segments": 0},
                                    {"switch_n_width_um": float("nan")}, {"vtoi_width_um": True}])
def test_sizes_refuse_a_bad_value(change):
    with pytest.raises(devices.TableError):
        dataclasses.replace(SIZES, **change)


def test_control_points_are_nine_equal_steps():
    points = vco.control_points(0.5, 1.4)
    assert points[0] == 0.5 and points[-1] == pytest.approx(1.4) and len(points) == 9
    assert points[1] - points[0] == pytest.approx(0.1125)
    with pytest.raises(devices.TableError):
        vco.control_points(1.4, 0.5)


# SIZING

def test_mirror_is_the_largest_that_reaches_the_top_aim(inputs):
    aim = 10e6 * 1.2
    assert vco.frequency(SIZES, "ss", TOP) >= aim
    fewer = dataclasses.replace(SIZES, mirror_units=SIZES.mirror_units + 1)
    assert vco.frequency(fewer, "ss", TOP) < aim


def test_leg_centres_the_bottom_frequency(inputs):
    middle = math.sqrt(0.15e6 * 1.2 * 0.5e6 / 1.2)

    def distance(segments):
        sizes = dataclasses.replace(SIZES, minimum_segments=segments)
        centre = math.sqrt(vco.frequency(sizes, "ss", BOTTOM) * vco.frequency(sizes, "ff", BOTTOM))
        return abs(math.log(centre / middle))

    chosen = SIZES.minimum_segments
    assert distance(chosen) <= distance(chosen - 1) and distance(chosen) <= distance(chosen + 1)
    assert vco.frequency(SIZES, "ss", BOTTOM) >= 0.15e6 * 1.2
    assert vco.frequency(SIZES, "ff", BOTTOM) <= 0.5e6 / 1.2


def test_vtoi_resistor_gives_the_aimed_top_current(inputs):
    bias = vco.bias(SIZES, "tt", TOP)
    assert bias["vtoi_a"] == pytest.approx(40e-6, rel=0.05)


# the first two stop before the leg is sized; the third fits the window at ss and ff, but the
# spread between the corners is wider than the window
@pytest.mark.parametrize("aims", [{"fmin_ss_mhz": 0.4}, {"ftop_ss_mhz": 40.0},
                                  {"fmin_ss_mhz": 0.25, "fmin_ff_mhz": 0.4}])
def test_aims_out_of_reach_are_refused(inputs, aims):
    changed = copy.deepcopy(inputs)
    changed["vco"]["aims"].update(aims)
    with pytest.raises(size.SizeError):
        size.size_vco(changed)


@pytest.mark.parametrize("damage", [
    ("vtoi_width_um = 8.0", 'vtoi_width_um = "eight"'),
    ("control_top_v = 1.4", "control_top_v = 0.4"),
    ("[vco.aims]", "[vco.goals]"),
    ("load_cap_side_um = 5.0", "load_cap_side_um = 5.0.0")])
def test_a_garbled_design_file_is_refused(tmp_path, damage):
    (tmp_path / "dldo.toml").write_text(size.INPUTS.read_text().replace(*damage))
    with pytest.raises(size.SizeError):
        size.size(tmp_path / "dldo.toml", tmp_path / "sizes.toml")
    assert not (tmp_path / "sizes.toml").exists()


def test_a_garbled_sizes_file_is_refused(tmp_path):
    (tmp_path / "sizes.toml").write_text(size.SIZES.read_text().replace("mirror_units = 4", "mirror_units = 4.5"))
    with pytest.raises(size.SizeError, match="mirror_units"):
        size.read_vco(tmp_path / "sizes.toml")


def test_a_control_past_the_tables_is_refused():
    with pytest.raises(devices.TableError):
        vco.frequency(SIZES, "tt", 3.0)


def test_bench_steps_over_the_sized_range():
    deck = (size.ROOT / "benches" / "vco_tune.sp").read_text()
    assert f"let bottom = {BOTTOM:g}\n" in deck
    assert f"let top = {TOP:g}\n" in deck
    assert "while index < 9" in deck and "index / 8" in deck
