import math
import os
import shutil

import numpy as np
import pytest

from measolve import devices, spice

needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                               reason="ngspice or the kit is not installed")
UT = 0.02585  # kT/q at 27 C


# SMOKE RUNS OF THE TABLE CODE PATH

@needs_kit
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_one_point_sweep(tmp_path, device):
    table = devices.sweep(device, "tt", tmp_path / "run", lengths_um=(0.5,), vds_v=(0.9,),
                          vgs_step_v=0.3, vsb_v=(0.0,))
    assert list(table.columns) == devices.COLUMNS
    assert table["vgs_v"].tolist() == pytest.approx([0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8])
    assert (table["id_a"].diff().iloc[1:] > 0).all()
    devices.write_table(table, devices.table_path(device, "tt", tmp_path), "a test")
    again = devices.read_table(device, "tt", tmp_path)
    assert again["id_a"].to_numpy() == pytest.approx(table["id_a"].to_numpy(), rel=1e-5)


@needs_kit
def test_pair_run_smoke(tmp_path):
    dvt, dbeta = devices.pair_run("nfet_01v8", 1.0, 0.3, 4, tmp_path / "pairs", seed=5)
    assert len(dvt) == len(dbeta) == 4
    assert 0 < np.std(dvt) < 0.1


# HAND CALCULATIONS ON THE COMMITTED TABLES

def test_weak_inversion_gm_id_is_one_over_n_ut():
    # n from the slope of ln ID against VGS, 0.2 to 0.3 V, at L = 1 um and VDS = 0.9 V
    table = devices.read_table("nfet_01v8", "tt")
    part = table[(table["l_um"] == 1.0) & (table["vds_v"] == 0.9) & (table["vsb_v"] == 0)]
    part = part.set_index("vgs_v")
    slope = (math.log(part.loc[0.3, "id_a"]) - math.log(part.loc[0.2, "id_a"])) / 0.1
    n = slope ** -1 / UT
    assert 1.1 < n < 1.8
    assert part.loc[0.25, "gm_id_per_v"] == pytest.approx(1 / (n * UT), rel=0.03)


@needs_kit
def test_ft_against_a_separate_operating_point(tmp_path):
    # gm and the gate capacitance (intrinsic and overlaps) from an op point, and the unity
    # current gain frequency from an AC run with the drain at AC ground
    body = """VG g 0 dc 0.8 ac 1
VD d 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
.control
op
let gm = @m.x1.msky130_fd_pr__nfet_01v8[gm]
let cgg = @m.x1.msky130_fd_pr__nfet_01v8[cgg] + @m.x1.msky130_fd_pr__nfet_01v8[cgso] + @m.x1.msky130_fd_pr__nfet_01v8[cgdo] + @m.x1.msky130_fd_pr__nfet_01v8[cgbo]
let ft_op_hz = gm / (2 * pi * cgg)
print ft_op_hz
ac dec 40 1e8 1e11
let gain = abs(i(vd)) / abs(i(vg))
meas ac ft_ac_hz when gain=1
.endc"""
    run = spice.run(body, tmp_path / "op")
    table_ft = devices.lookup("nfet_01v8", "tt", 0.5, vgs=0.8, vds=0.9)["ft_hz"]
    assert table_ft == pytest.approx(run.figure("ft_op_hz"), rel=0.01)
    assert table_ft == pytest.approx(run.figure("ft_ac_hz"), rel=0.15)


@needs_kit
def test_current_density_scales_with_width(tmp_path):
    table = devices.sweep("nfet_01v8", "tt", tmp_path / "wide", lengths_um=(0.5,), vds_v=(0.9,),
                          width_um=10.0, vgs_step_v=0.3, vsb_v=(0.0,))
    direct = table.set_index("vgs_v").loc[0.9, "id_a"] / 10.0
    committed = devices.lookup("nfet_01v8", "tt", 0.5, vgs=0.9, vds=0.9)["id_w_a_per_um"]
    # the model gives the 10 um device about 5 % more current per um (narrow-width effect)
    assert committed == pytest.approx(direct, rel=0.1)
    assert committed < direct


# LOOKUP

def test_lookup_by_gm_id_returns_the_bias_of_that_gm_id():
    at_vgs = devices.lookup("nfet_01v8", "ss", 0.5, vgs=0.75, vds=0.9)
    at_ratio = devices.lookup("nfet_01v8", "ss", 0.5, gm_id=at_vgs["gm_id_per_v"], vds=0.9)
    assert at_ratio["vgs_v"] == pytest.approx(0.75, abs=0.005)
    assert at_ratio["id_w_a_per_um"] == pytest.approx(at_vgs["id_w_a_per_um"], rel=0.05)


def test_lookup_between_lengths_lies_between_them():
    short = devices.lookup("pfet_01v8", "tt", 1.0, vgs=1.0, vds=0.9)["id_w_a_per_um"]
    middle = devices.lookup("pfet_01v8", "tt", 1.5, vgs=1.0, vds=0.9)["id_w_a_per_um"]
    long = devices.lookup("pfet_01v8", "tt", 2.0, vgs=1.0, vds=0.9)["id_w_a_per_um"]
    assert long < middle < short


def test_corners_order_the_current():
    current = {corner: devices.lookup("nfet_01v8", corner, 0.5, vgs=0.9, vds=0.9)["id_w_a_per_um"]
               for corner in devices.CORNERS}
    assert current["ss"] < current["tt"] < current["ff"]


@pytest.mark.parametrize("request_", [
    dict(length_um=4.1, vgs=0.9), dict(length_um=0.14, vgs=0.9), dict(length_um=0.5, vgs=1.81),
    dict(length_um=0.5, vgs=0.9, vds=1.85), dict(length_um=0.5, vgs=0.9, vds=0.05),
    dict(length_um=0.5, gm_id=40.0), dict(length_um=0.5, gm_id=0.5),
    dict(length_um=0.5), dict(length_um=0.5, vgs=0.9, gm_id=10.0),
])
def test_lookup_outside_the_table_raises(request_):
    with pytest.raises(devices.TableError):
        devices.lookup("nfet_01v8", "tt", **request_)


@pytest.mark.parametrize("device, corner", [("nfet_01v8", "sf"), ("nfet_05v0", "tt")])
def test_lookup_of_an_unknown_device_or_corner_raises(device, corner):
    with pytest.raises(devices.TableError):
        devices.lookup(device, corner, 0.5, vgs=0.9)


@needs_kit
def test_body_effect_and_drain_capacitance_against_a_separate_run(tmp_path):
    # source at 0.8 V above the bulk, the gate where the table puts 1 uA/um, and the drain
    # capacitance from the imaginary part of the drain current at 10 MHz with gate and source
    # at AC ground
    bias = devices.lookup("nfet_01v8", "tt", 0.5, id_w=1e-6, vds=0.9, vsb=0.8)
    body = f"""VG g 0 {0.8 + bias['vgs_v']:.6f}
VS s 0 0.8
VD d 0 dc 1.7 ac 1
X1 d g s 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.control
op
let id_w_a_per_um = @m.x1.msky130_fd_pr__nfet_01v8[id] / 5
print id_w_a_per_um
ac lin 1 1e7 1e7
let cdd_w_f_per_um = imag(-i(vd)) / (2 * pi * 1e7) / 5
print cdd_w_f_per_um
.endc"""
    run = spice.run(body, tmp_path / "body")
    assert run.figure("id_w_a_per_um") == pytest.approx(1e-6, rel=0.08)
    assert bias["cdd_w_f_per_um"] == pytest.approx(run.figure("cdd_w_f_per_um"), rel=0.15)


def test_vsb_blends_between_its_grid_points():
    low = devices.lookup("nfet_01v8", "tt", 1.0, vgs=0.9, vds=0.9, vsb=0.5)["id_w_a_per_um"]
    middle = devices.lookup("nfet_01v8", "tt", 1.0, vgs=0.9, vds=0.9, vsb=0.75)["id_w_a_per_um"]
    high = devices.lookup("nfet_01v8", "tt", 1.0, vgs=0.9, vds=0.9, vsb=1.0)["id_w_a_per_um"]
    assert high < middle < low
    assert middle == pytest.approx(math.sqrt(low * high), rel=1e-6)


def test_lookup_by_current_density_inverts_lookup_by_vgs():
    at_vgs = devices.lookup("pfet_01v8", "ff", 0.3, vgs=1.1, vds=0.45, vsb=0.5)
    at_density = devices.lookup("pfet_01v8", "ff", 0.3, id_w=at_vgs["id_w_a_per_um"], vds=0.45,
                                vsb=0.5)
    assert at_density["vgs_v"] == pytest.approx(1.1, abs=2e-3)


@pytest.mark.parametrize("request_", [{"id_w": 1.0}, {"id_w": 1e-20}, {"vgs": 0.9, "vsb": 1.01},
                                      {"vgs": 0.9, "vsb": -0.01}])
def test_lookup_past_the_density_or_vsb_range_raises(request_):
    with pytest.raises(devices.TableError):
        devices.lookup("nfet_01v8", "tt", 0.5, **request_)


# RESISTOR AND LOCAL COEFFICIENTS

def test_resistor_sheet_is_near_the_kit_figure():
    # res_xhigh_po is 2 kohm per square in the kit's documentation; the strip is 0.69 um wide
    end, per_um = devices.read_resistor("tt")
    assert per_um * 0.69 == pytest.approx(2000, rel=0.15)
    assert abs(end) < 100
    assert devices.resistance("ss", 63.4) == devices.resistance("tt", 63.4)


def test_local_coefficient_by_hand():
    # nfet pairs of the committed run: 2 x 0.3 um gave 8.25 mV and 6 x 4 um 0.934 mV; a device
    # takes the nearest pair in log W and log L
    assert devices.local_coefficient("nfet_01v8", 2.0, 0.3) == pytest.approx(8.25061 * math.sqrt(0.6),
                                                                           rel=1e-4)
    assert devices.local_coefficient("nfet_01v8", 5.0, 4.0) == pytest.approx(0.934328 * math.sqrt(24),
                                                                           rel=1e-4)


@pytest.mark.parametrize("width, length", [(2.0, 0.074), (2.0, 8.1), (12.1, 4.0)])
def test_local_coefficient_refuses_a_device_past_the_pairs(width, length):
    with pytest.raises(devices.CoverageError):
        devices.local_coefficient("nfet_01v8", width, length)


def test_mim_table_is_the_kit_figure_at_every_corner():
    # 2.0 fF/um2 and 0.19 fF/um at the kit's typical passives, whatever the fet corner
    area, perimeter, sides = devices.read_capacitor("tt")
    assert area == pytest.approx(2.0e-15, rel=0.05)
    assert perimeter == pytest.approx(0.19e-15, rel=0.3)
    assert devices.mim_capacitance("ff", 5, 5) == devices.mim_capacitance("tt", 5, 5)
    assert sides == (2.0, 30.0)


@pytest.mark.parametrize("side", [1.9, 30.5])
def test_mim_side_outside_the_table_is_refused(side):
    with pytest.raises(devices.TableError):
        devices.mim_capacitance("tt", side, 10)


@pytest.mark.parametrize("damage", ["missing", "columns", "text", "short"])
@pytest.mark.parametrize("name, column, read", [("res_xhigh_po_0p69", "r_ohm", devices.read_resistor),
                                                ("cap_mim_m3_1", "c_f", devices.read_capacitor)])
def test_garbled_passive_table_raises(tmp_path, damage, name, column, read):
    text = (devices.TABLES / f"{name}.csv").read_text().splitlines()
    if damage == "columns":
        text[1] = text[1].replace(column, "value")
    elif damage == "text":
        text[3] = text[3].rsplit(",", 1)[0] + ",many"
    elif damage == "short":
        text = [line for line in text if not line.startswith("tt,")]
    if damage != "missing":
        (tmp_path / f"{name}.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(devices.TableError):
        read("tt", tmp_path)


def test_mim_sweep_smoke(tmp_path):
    table = devices.capacitor_sweep("tt", tmp_path / "mim", sides_um=(5.0,))
    assert table["c_f"].item() == pytest.approx(devices.mim_capacitance("tt", 5, 5), rel=0.01)


def test_resistor_mismatch_by_hand():
    # 6.50 % um for a pair, over sqrt(W L) of the 63.4 um load
    assert devices.resistor_mismatch(63.4) == pytest.approx(6.50274e-2 / math.sqrt(0.69 * 63.4),
                                                            rel=1e-4)
    with pytest.raises(devices.TableError):
        devices.resistor_mismatch(0.0)


def test_missing_pair_table_raises(tmp_path):
    with pytest.raises(devices.TableError):
        devices.local_coefficient("nfet_01v8", 1.0, 1.0, folder=tmp_path)
    with pytest.raises(devices.TableError):
        devices.resistor_mismatch(10.0, folder=tmp_path)


@needs_kit
def test_resistor_pair_run_smoke(tmp_path):
    mismatch = devices.resistor_pair_run(15.85, 4, tmp_path / "pairs", seed=5)
    assert len(mismatch) == 4
    assert 0 < np.std(mismatch) < 0.1


def test_missing_table_raises(tmp_path):
    with pytest.raises(devices.TableError, match="no table"):
        devices.read_table("nfet_01v8", "tt", tmp_path)


@pytest.mark.parametrize("damage", ["columns", "text", "short", "curve"])
def test_garbled_table_raises(tmp_path, damage):
    text = devices.table_path("nfet_01v8", "tt").read_text().splitlines()
    if damage == "columns":
        text[1] = text[1].replace("gm_s", "gm")
    elif damage == "text":
        text[5] = text[5].replace(",", ",x", 1)
    elif damage == "short":
        text = text[:3]
    else:
        # three gate voltages gone from one curve
        del text[40:43]
    (tmp_path / "nfet_01v8_tt.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(devices.TableError):
        devices.read_table("nfet_01v8", "tt", tmp_path)


# PAIRS

def synthetic_pairs(dvt, dbeta, width=1.0, length=1.0):
    """Square-law-free currents: exponential below VT, linear above, beta scaled."""
    vgs = np.arange(0, 1.8001, 0.01)
    devices_ = []
    for shift, scale in zip(np.ravel(np.column_stack([dvt / 2, -dvt / 2])),
                            np.ravel(np.column_stack([1 + dbeta / 2, 1 - dbeta / 2]))):
        overdrive = vgs - (0.6 + shift)
        smooth = 2 * 1.4 * UT * np.log1p(np.exp(overdrive / (2 * 1.4 * UT)))
        devices_.append(scale * 1e-4 * width / length * smooth ** 2)
    return np.array(devices_).T, vgs


# dVT and dbeta/beta of one pair of synthetic devices, each shift alone and both together

@pytest.mark.parametrize("dvt_mv, dbeta_pct", [(3.0, 1.0), (-3.0, -1.0), (5.0, -2.0), (0.0, 2.0),
                                               (4.0, 0.0)])
def test_pair_mismatch_recovers_known_shifts(dvt_mv, dbeta_pct):
    currents, vgs = synthetic_pairs(np.array([dvt_mv * 1e-3]), np.array([dbeta_pct / 100]))
    dvt, dbeta = devices.pair_mismatch(currents, vgs, 1.0, 1.0)
    assert dvt[0] == pytest.approx(dvt_mv * 1e-3, abs=0.05e-3)
    assert dbeta[0] == pytest.approx(dbeta_pct / 100, abs=0.0005)


def test_pair_mismatch_refuses_an_odd_device_count():
    currents, vgs = synthetic_pairs(np.array([1e-3]), np.array([0.0]))
    with pytest.raises(devices.TableError):
        devices.pair_mismatch(currents[:, :1], vgs, 1.0, 1.0)


def test_pair_mismatch_refuses_a_garbled_current():
    currents, vgs = synthetic_pairs(np.array([1e-3]), np.array([0.0]))
    currents[10, 0] = np.nan
    with pytest.raises(devices.TableError):
        devices.pair_mismatch(currents, vgs, 1.0, 1.0)


# PELGROM FIT

def synthetic_sigmas(avt, areas, pairs, seed):
    generator = np.random.default_rng(seed)
    return [np.std(generator.normal(0, avt / math.sqrt(area), pairs), ddof=1) for area in areas]


AREAS = [0.075, 0.3, 1.0, 4.0, 16.0, 24.0]


@pytest.mark.parametrize("avt", [5e-3, 9e-3])
def test_pelgrom_fit_recovers_a_known_avt(avt):
    sigmas = synthetic_sigmas(avt, AREAS, 200, seed=11)
    value, low, high = devices.pelgrom_fit(AREAS, sigmas, [200] * len(AREAS))
    assert value == pytest.approx(avt, rel=0.05)
    assert low < avt < high
    assert (high - low) / value < 0.2


@pytest.mark.parametrize("areas, pairs", [(AREAS[:4], 200), (AREAS, 199)])
def test_pelgrom_fit_refuses_too_little_data(areas, pairs):
    sigmas = synthetic_sigmas(6e-3, areas, pairs, seed=3)
    with pytest.raises(devices.TableError):
        devices.pelgrom_fit(areas, sigmas, [pairs] * len(areas))


@pytest.mark.parametrize("bad", [math.nan, -1e-3, 0.0])
def test_pelgrom_fit_refuses_garbled_data(bad):
    sigmas = synthetic_sigmas(6e-3, AREAS, 200, seed=3)
    sigmas[2] = bad
    with pytest.raises(devices.TableError):
        devices.pelgrom_fit(AREAS, sigmas, [200] * len(AREAS))


def test_committed_pelgrom_fits_are_read():
    fits = devices.read_pelgrom()
    for device in devices.POLARITY:
        value, low, high = fits[device, "avt_mv_um"]
        assert low < value < high


# The pfet model's gm/ID rises again by 0.05 /V near 0.95 V at L = 4 um, so a gm/ID in that band
# has three gate voltages and is refused, while one below it has a single bias.

def test_lookup_refuses_an_ambiguous_gm_id():
    with pytest.raises(devices.TableError, match="reached at 3 gate voltages"):
        devices.lookup("pfet_01v8", "tt", 4.0, gm_id=17.26, vds=0.9)
    single = devices.lookup("pfet_01v8", "tt", 4.0, gm_id=12.0, vds=0.9)
    assert 0.95 < single["vgs_v"] < 1.8
