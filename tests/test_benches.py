import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "ideal_comparator.spice"
VDD = 1.8
RREF = 10e3
CDEC = 300e-15

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(bench, tmp_path, dut=None, **params):
    """Run a bench deck on the ideal comparator and return the printed figures and the log."""
    values = {"offset": 0, "sense": 1, "rdec": 10e3, "kick": 0, "cvref": 1e-12, "leak": 0, "tau": 1e-12}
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

@pytest.mark.parametrize("offset_mv", [5.0, -12.0, 29.0, -29.0])
def test_offset_found(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=0.01)], log


# The extracted preamplifier settles with about 9 ns. A trial 40 ns after a 30 mV step would
# still see 0.3 mV of the step, in the direction of the conditioning decision.

@pytest.mark.parametrize("offset_mv", [4.3, -3.1])
def test_offset_after_slow_settling(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3, tau=9e-9)
    assert figures["offset_mv"] == [pytest.approx(offset_mv, abs=0.01)], log


@pytest.mark.parametrize("offset_mv", [31.0, -31.0])
def test_offset_outside_range_prints_no_value(tmp_path, offset_mv):
    figures, log = run_bench("comp_offset", tmp_path, offset=offset_mv * 1e-3)
    assert "offset_mv" not in figures
    assert "no value" in log


def test_offset_swapped_sense_prints_no_value(tmp_path):
    figures, log = run_bench("comp_offset", tmp_path, sense=-1)
    assert "offset_mv" not in figures
    assert "no value" in log


def test_offset_missing_comparator_fails(tmp_path):
    figures, log = run_bench("comp_offset", tmp_path, dut="* no comparator here\n")
    assert "offset_mv" not in figures


def test_offset_garbled_comparator_fails(tmp_path):
    garbled = IDEAL.read_text().replace("BERR err VSS V =", "BERR err VSS V = (((")
    figures, log = run_bench("comp_offset", tmp_path, dut=garbled)
    assert "offset_mv" not in figures


# COMP_DECISION
# DEC rises through rdec into the 300 fF load: half swing after ln(2) rdec CDEC

@pytest.mark.parametrize("rdec", [10e3, 20e3])
def test_decision_time_against_rc(tmp_path, rdec):
    figures, log = run_bench("comp_decision", tmp_path, rdec=rdec)
    expected_ns = 1e9 * math.log(2) * rdec * CDEC
    assert figures["t_decide_ns"] == [pytest.approx(expected_ns, rel=0.03)] * 2, log


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_decision_wrong_way_gives_no_time(tmp_path, offset_mv):
    figures, log = run_bench("comp_decision", tmp_path, offset=offset_mv * 1e-3)
    assert "t_decide_ns" not in figures
    assert "no value" in log


def test_decision_missing_comparator_fails(tmp_path):
    figures, log = run_bench("comp_decision", tmp_path, dut="* no comparator here\n")
    assert "t_decide_ns" not in figures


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
