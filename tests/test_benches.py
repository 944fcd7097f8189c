import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measolve import measure

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "ideal_comparator.spice"
VDD = 1.8
RREF = 10e3
CDEC = 300e-15

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(bench, tmp_path, dut=None, **params):
    """Run a bench deck on the ideal comparator and return the printed figures and the log."""
    values = {"offset": 0, "sense": 1, "rdec": 10e3, "kick": 0, "cvref": 1e-12, "leak": 0, "tau": 1e-12,
              "droop": 0, "wrong_until": 0, "excursion": 0}
    values.update(params)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    dut_text = IDEAL.read_text() if dut is None else dut
    deck = [f"* {bench} on the ideal comparator", f".param vdd={VDD}"]
    deck.append(".param " + " ".join(f"{name}={value!r}" for name, value in values.items()))
    deck += dut_text.splitlines() + body
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        figures.setdefault(name, []).append(float(number))
    return figures, log


# COMP_OFFSET
# ten halvings of the 60 mV range, and the printed midpoint
RESOLUTION_MV = 60.0 / 2 ** 10 / 2

# 4.0 mV lands 13.7 uV from the printed midpoint after ten halvings and 43 uV after nine
@pytest.mark.parametrize("offset_mv", [5.0, -12.0, 29.0, -29.0, 4.0])
def test_offset_found(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=RESOLUTION_MV)], log


# The extracted preamplifier settles with about 9 ns. A trial 40 ns after a 30 mV step would
# still see 0.3 mV of the step, in the direction of the conditioning decision.

@pytest.mark.parametrize("offset_mv", [4.3, -3.1])
def test_offset_after_slow_settling(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3, tau=9e-9)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=RESOLUTION_MV)], log


@pytest.mark.parametrize("offset_mv", [31.0, -31.0])
def test_offset_outside_range_prints_no_value(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3)
    assert "offset_mv" not in figures
    assert "no value" in log


def test_offset_swapped_sense_prints_no_value(tmp_path):
    figures, log = run_bench("comp_offset", tmp_path, sense=-1)
    assert "offset_mv" not in figures
    assert "no value" in log


# A slow input stage leaves part of the conditioning step at the trial. The bisection still
# converges, but with a time constant of 30 ns the residual turns a decision 2 mV from the
# offset the wrong way, and with 25 ns it does not.

@pytest.mark.parametrize("tau_ns, passes", [(25.0, True), (30.0, False)])
def test_offset_needs_right_decisions_at_2mv(tmp_path, tau_ns, passes):
    figures, log = run_bench("comp_offset", tmp_path, offset=1e-3, tau=tau_ns * 1e-9)
    assert ("offset_mv" in figures) is passes, log
    assert ("2 mV from the offset" in log) is not passes


# A sense that is wrong until 100 ns of every transient turns each conditioning decision the
# wrong way and leaves every trial right, so only the conditioning check can refuse the sample.

@pytest.mark.parametrize("wrong_until, passes", [(0, True), (100e-9, False)])
def test_offset_wrong_conditioning_prints_no_value(tmp_path, wrong_until, passes):
    figures, log = run_bench("comp_offset", tmp_path, offset=4e-3, wrong_until=wrong_until)
    assert ("offset_mv" in figures) is passes, log
    assert ("was conditioned" in log) is not passes


# The ideal preamplifier's outputs sit at 0.9 V plus the excursion, and the range ends 0.1 V
# beyond each rail, at -0.1 V and 1.9 V.

@pytest.mark.parametrize("excursion, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_offset_preamplifier_out_of_range_prints_no_value(tmp_path, excursion, passes):
    figures, log = run_bench("comp_offset", tmp_path, offset=-2e-3, excursion=excursion)
    assert ("offset_mv" in figures) is passes, log
    assert ("left the range" in log) is not passes


def test_offset_missing_comparator_fails(tmp_path):
    figures, log = run_bench("comp_offset", tmp_path, dut="* no comparator here\n")
    assert "offset_mv" not in figures


def test_offset_garbled_comparator_fails(tmp_path):
    garbled = IDEAL.read_text().replace("BERR err VSS V =", "BERR err VSS V = (((")
    figures, log = run_bench("comp_offset", tmp_path, dut=garbled)
    assert "offset_mv" not in figures


# COMP_DECISION
# DEC rises through rdec into the 300 fF load: half swing after ln(2) rdec CDEC. Both clock
# rates print both signs.

@pytest.mark.parametrize("rdec", [10e3, 20e3])
def test_decision_time_against_rc(tmp_path, rdec):
    figures, log = run_bench("comp_decision", tmp_path, rdec=rdec)
    expected_ns = 1e9 * math.log(2) * rdec * CDEC
    assert figures["t_decide_ns"] == [pytest.approx(expected_ns, rel=0.03)] * 4, log


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_decision_wrong_way_gives_no_time(tmp_path, offset_mv):
    figures, log = run_bench("comp_decision", tmp_path, offset=offset_mv * 1e-3)
    assert "t_decide_ns" not in figures
    assert "no value" in log


@pytest.mark.parametrize("offset_mv, passes", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_decision_at_the_overdrive_limit(tmp_path, offset_mv, passes):
    figures, log = run_bench("comp_decision", tmp_path, offset=offset_mv * 1e-3)
    assert ("t_decide_ns" in figures) is passes, log


# The held decision of +-2 mV drifts by droop / 1 fF: 10 pA lose it within the 1 us low phase
# at 0.5 MHz but not within the 8 MHz period, and 1 pA keeps it. Either sign of the droop
# loses the decision of the other sign.

@pytest.mark.parametrize("droop, passes", [(10e-12, False), (-10e-12, False), (1e-12, True), (-1e-12, True)])
def test_decision_held_through_half_megahertz(tmp_path, droop, passes):
    figures, log = run_bench("comp_decision", tmp_path, droop=droop)
    assert ("t_decide_ns" in figures) is passes, log
    assert ("0.5 MHz" in log) is not passes


# A first-order input stage follows a ramp tau behind it, whatever the offset, and the ideal
# comparator samples as CLK passes VIN/4, 0.25 ns before the VIN/2 crossing. The searches
# resolve the lag to about 0.12 ns (fast ramp) and 0.18 ns (slow ramp).

@pytest.mark.parametrize("tau_ns, offset_mv", [(3.0, 0.0), (6.0, 0.0), (6.0, 2.0), (6.0, -2.0)])
def test_input_lag_against_time_constant(tmp_path, tau_ns, offset_mv):
    figures, log = run_bench("comp_decision", tmp_path, tau=tau_ns * 1e-9, offset=offset_mv * 1e-3)
    assert figures["lag_fast_ns"] == [pytest.approx(tau_ns + 0.25, abs=0.15)], log
    assert figures["lag_slow_ns"] == [pytest.approx(tau_ns + 0.25, abs=0.2)], log


# With 40 ns the fast ramp has moved the input more than the 30 mV search before the edge

def test_input_lag_past_the_search_prints_no_lag(tmp_path):
    figures, log = run_bench("comp_decision", tmp_path, tau=40e-9)
    assert "lag_fast_ns" not in figures
    assert "no lag" in log


def test_decision_missing_comparator_fails(tmp_path):
    figures, log = run_bench("comp_decision", tmp_path, dut="* no comparator here\n")
    assert "t_decide_ns" not in figures
    assert "lag_fast_ns" not in figures


# KICKBACK
# a clock step of VDD through kick into cvref moves VREF by VDD kick / (kick + cvref), and the
# 10 kohm source drains about a twentieth of it during the 1 ns edge

@pytest.mark.parametrize("kick", [1e-15, 2e-15])
def test_kickback_against_charge_sharing(tmp_path, kick):
    figures, log = run_bench("kickback", tmp_path, kick=kick)
    cvref = 1e-12
    step_mv = 1e3 * VDD * kick / (kick + cvref)
    drained = 0.5e-9 / (RREF * (kick + cvref))
    assert figures["kickback_mv"] == [pytest.approx(step_mv * (1 - drained), rel=0.05)], log


# a leak shifts VREF by 0.5 mV, which adds to the kick on one edge and subtracts on the other,
# so the larger excursion is taken whichever side it is on

@pytest.mark.parametrize("leak", [50e-9, -50e-9])
def test_kickback_takes_the_larger_side(tmp_path, leak):
    figures, log = run_bench("kickback", tmp_path, kick=1e-15, leak=leak)
    cvref = 1e-12
    step_mv = 1e3 * VDD * 1e-15 / (1e-15 + cvref)
    drained = 0.5e-9 / (RREF * (1e-15 + cvref))
    shift_mv = 1e3 * abs(leak) * RREF
    expected = step_mv * (1 - drained) + shift_mv
    assert figures["kickback_mv"] == [pytest.approx(expected, rel=0.05)], log


def test_kickback_needs_toggling_decisions(tmp_path):
    figures, log = run_bench("kickback", tmp_path, kick=1e-15, offset=10e-3)
    assert "kickback_mv" not in figures
    assert "no value" in log


def test_kickback_missing_comparator_fails(tmp_path):
    figures, log = run_bench("kickback", tmp_path, dut="* no comparator here\n")
    assert "kickback_mv" not in figures


def test_kickback_garbled_comparator_fails(tmp_path):
    garbled = IDEAL.read_text().replace("CKICK CLK VREF {kick}", "CKICK CLK VREF {kick")
    figures, log = run_bench("kickback", tmp_path, dut=garbled, kick=1e-15)
    assert "kickback_mv" not in figures


# VCO_TUNE
# The ideal VCO runs at fzero + fslope VCTRL, so each step's frequency is known by hand. By
# default it runs at 0.3 MHz at the bottom and 13.8 MHz at the top, like the drawn VCO.

IDEAL_VCO = ROOT / "tests" / "cases" / "ideal_vco.spice"
CONTROL_V = [0.5 + 0.1125 * index for index in range(9)]


def run_tune(tmp_path, dut=None, fzero=-7.2e6, fslope=15e6, stopat=10.0, iconst=2e-6):
    body = (ROOT / "benches" / "vco_tune.sp").read_text().splitlines()[1:]
    deck = ["* vco_tune on the ideal VCO", f".param vdd={VDD}",
            f".param fzero={fzero!r} fslope={fslope!r} stopat={stopat!r} iconst={iconst!r}"]
    deck += (IDEAL_VCO.read_text() if dut is None else dut).splitlines() + body
    (tmp_path / "vco_tune.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "vco_tune.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", log, re.M)}, log


def test_tune_frequencies_by_hand(tmp_path):
    figures, log = run_tune(tmp_path)
    for index, control in enumerate(CONTROL_V, start=1):
        assert figures[f"f{index}_mhz"] == pytest.approx(-7.2 + 15 * control, rel=0.005), log
    assert figures["iq_bottom_ua"] == pytest.approx(2.0, rel=0.01)
    assert figures["iq_top_ua"] == pytest.approx(2.0, rel=0.01)


def test_a_ring_that_stops_prints_no_value(tmp_path):
    figures, log = run_tune(tmp_path, stopat=1.0)
    assert figures["f5_mhz"] == pytest.approx(-7.2 + 15 * CONTROL_V[4], rel=0.005)
    assert not any(f"f{index}_mhz" in figures for index in range(6, 10)), log
    assert "failed" in log


# 0.3 MHz at the first step and 0.15 MHz at the second, which takes longer than 17 periods of
# the first plus 30 %

def test_a_ring_that_slows_by_half_prints_no_value(tmp_path):
    slope = -0.15e6 / 0.1125
    figures, log = run_tune(tmp_path, fzero=0.3e6 - slope * 0.5, fslope=slope)
    assert figures["f1_mhz"] == pytest.approx(0.3, rel=0.005)
    assert "f2_mhz" not in figures, log


def test_tune_missing_vco_fails(tmp_path):
    figures, log = run_tune(tmp_path, dut="* no vco here\n")
    assert not any(name.endswith("_mhz") for name in figures)


# ARRAY_CODE
# The ideal array is the shift register in XSPICE gates and flip-flops (0.1 ns clock to Q, 50 ps
# a gate) with units of 1 mA/V below VIN (0.4, 0.2 and 0.1 mA at 1.4, 1.6 and 1.7 V). Clocking
# charges 0.1 pF from VIN once a period, 0.18 pC, and 10 Mohm leaks 0.18 uA. The bench's XS[k]
# instances carry no XSPICE device, because a bracket in a node name breaks XSPICE's ports.

IDEAL_ARRAY_MODELS = """.model bridge_in adc_bridge(in_low=0.6 in_high=1.2)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=0.2n t_fall=0.2n)
.model gate_not d_inverter(rise_delay=50p fall_delay=50p)
.model gate_and d_and(rise_delay=50p fall_delay=50p)
.model gate_or d_or(rise_delay=50p fall_delay=50p)
.model switch_high sw(vt=0.9 ron=1k roff=1e12)
.model switch_low sw(vt=-0.9 ron=1k roff=1e12)
.model flop d_dff(clk_delay=100p set_delay=100p rise_delay=100p fall_delay=100p ic=0)
.model flop_off d_dff(clk_delay=100p set_delay=100p rise_delay=100p fall_delay=100p ic=1)
.subckt ideal_unit DATA Q VIN VOUT unit=1
R1 DATA d 1k
C1 d 0 1f
B1 VIN VOUT I = {unit} * 1m * (v(VIN) - v(VOUT)) * (1 - v(Q) / 1.8)
.ends
"""


def ideal_array(sense=1, skip=None, unset=None):
    """The ideal array; sense=-1 swaps DEC, skip drops one unit and unset leaves one flip-flop's
    set input open, starting with its unit off."""
    lines = [IDEAL_ARRAY_MODELS, ".subckt array CLK DEC EN VIN VOUT VSS",
             "A1 [CLK DEC EN VIN VSS] [d_clk d_dec d_en d_one d_zero] bridge_in",
             "A2 d_clk d_clkb gate_not", "A3 d_en d_set gate_not",
             "A4 [d_clkb d_clkb d_clkb d_clkb] [ck0 ck1 ck2 ck3] bridge_out",
             "A5 d_dec d_decb gate_not" if sense == 1 else "A5 d_dec d_up gate_not\nA6 d_up d_decb gate_not"]
    up = "d_dec" if sense == 1 else "d_up"
    for k in range(64):
        above = "d_one" if k == 63 else f"d_q{k + 1}"
        below = "d_zero" if k == 0 else f"d_q{k - 1}"
        flop = f"d_data{k} d_clkb NULL NULL d_q{k} d_qb{k} flop_off" if k == unset else \
            f"d_data{k} d_clkb d_set NULL d_q{k} d_qb{k} flop"
        lines += [f"AU{k} [{up} {above}] d_up{k} gate_and", f"AL{k} [d_decb {below}] d_low{k} gate_and",
                  f"AM{k} [d_up{k} d_low{k}] d_data{k} gate_or", f"AF{k} {flop}",
                  f"AB{k} [d_data{k} d_q{k}] [data{k} q{k}] bridge_out",
                  f"XS[{k}] data{k} q{k} VIN VOUT ideal_unit" + (" unit=0" if k == skip else "")]
    lines += ["S1 VIN clock_load ck0 0 switch_high", "S2 clock_load VSS 0 ck0 switch_low",
              "C1 clock_load VSS 0.1p", "R1 VIN VSS 10meg", ".ends"]
    return "\n".join(lines)


def run_array(tmp_path, dut):
    body = (ROOT / "benches" / "array_code.sp").read_text().splitlines()[1:]
    deck = ["* array_code on the ideal array", f".param vdd={VDD}"] + dut.splitlines() + body
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return result.stdout + result.stderr


NO_HOLD = {"rise": 0.0, "fall": 0.0}


def test_array_code_by_hand(tmp_path):
    log = run_array(tmp_path, ideal_array())
    figures = measure.array_figures(log, NO_HOLD)
    assert figures["full_1v6_ma"] == pytest.approx(12.8, rel=1e-3)
    assert figures["i1_1v4_ma"] == pytest.approx(0.4, rel=1e-3)
    assert figures["i48_1v7_ma"] == pytest.approx(4.8, rel=1e-3)
    assert figures["en_off_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["iclk_0p5mhz_ua"] == pytest.approx(0.18 + 0.18e-12 * 0.5e6 * 1e6, rel=0.01)
    assert figures["iclk_8mhz_ua"] == pytest.approx(0.18 + 0.18e-12 * 8e6 * 1e6, rel=0.01)
    assert figures["clock_skew_ns"] == pytest.approx(0, abs=1e-3)
    # clock to Q, an and gate and an or gate, at each of the six crossings
    assert figures["hold_margin_ns"] == [pytest.approx(0.3, abs=0.01)] * 6
    # D falls where the code climbs (the first three crossings) and rises where it falls
    held = measure.array_figures(log, {"rise": 0.1, "fall": 0.05})
    assert held["hold_margin_ns"] == [pytest.approx(0.25, abs=0.01)] * 3 + [pytest.approx(0.2, abs=0.01)] * 3


@pytest.mark.parametrize("fault", [{"sense": -1}, {"skip": 20}, {"unset": 40}])
def test_array_code_fault_prints_no_value(tmp_path, fault):
    log = run_array(tmp_path, ideal_array(**fault))
    assert "sample 198" in log
    with pytest.raises(measure.MeasureError):
        measure.array_figures(log, NO_HOLD)


def test_array_code_missing_array_fails(tmp_path):
    log = run_array(tmp_path, "* no array here\n")
    with pytest.raises(measure.MeasureError):
        measure.array_figures(log, NO_HOLD)
