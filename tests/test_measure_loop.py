import numpy as np
import pandas as pd
import pytest

from measolve import measure
from measolve.measure import MeasureError

PERIOD = 2e-6
EDGE = 1e-9
VDD = 1.8
STEP = 0.5e-9


def waveform(errors, decisions=None, dec_delay=5e-9, code_delay=2e-9, moves=None, start=10):
    """A closed loop on a 0.5 MHz clock with 1 ns edges. Rising edge k comes at (k + 1) periods,
    where VOUT - VREF is errors[k]. DEC takes decisions[k] (the sign of the error unless given)
    dec_delay after the rising edge, and the code moves by moves[k] (one unit the way DEC asks
    unless given) code_delay after the falling edge."""
    count = len(errors)
    decisions = [error > 0 for error in errors] if decisions is None else decisions
    moves = [-1 if decided else 1 for decided in decisions] if moves is None else moves
    time = np.arange(0, (count + 1.5) * PERIOD, STEP)
    phase = time % PERIOD
    clk = np.clip(np.minimum(phase / EDGE, (PERIOD / 2 + EDGE - phase) / EDGE), 0, 1) * VDD
    clk[time < PERIOD] = 0
    vout = np.full_like(time, 1.6 + errors[0])
    dec = np.zeros_like(time)
    code = np.full_like(time, float(start))
    level = float(start)
    for index in range(count):
        rise = (index + 1) * PERIOD
        vout[time >= rise - PERIOD / 4] = 1.6 + errors[index]
        dec[time >= rise + dec_delay] = VDD if decisions[index] else 0.0
        level += moves[index]
        code[time >= rise + PERIOD / 2 + code_delay] = level
    return pd.DataFrame({"time": time, "v(clk)": clk, "v(dec)": dec, "v(vout)": vout,
                         "v(code)": code, "v(vin)": np.full_like(time, VDD)})


ERRORS = [(-1) ** index * 0.01 for index in range(32)]


def test_a_right_loop_counts_nothing():
    figures = measure.loop_figures(waveform(ERRORS))
    assert figures == {"decisions": 32, "wrong_decisions": 0, "worst_wrong_mv": 0.0,
                       "dec_off_edge": 0, "code_off_edge": 0, "code_wrong_moves": 0}


@pytest.mark.parametrize("error_mv, judged", [(2.1, True), (1.9, False), (-2.1, True), (-1.9, False)])
def test_a_wrong_decision_is_judged_from_2mv(error_mv, judged):
    errors = list(ERRORS)
    errors[5] = error_mv * 1e-3
    decisions = [error > 0 for error in errors]
    decisions[5] = not decisions[5]
    figures = measure.loop_figures(waveform(errors, decisions))
    assert figures["wrong_decisions"] == (1 if judged else 0)
    assert figures["decisions"] == (32 if judged else 31)
    assert figures["worst_wrong_mv"] == pytest.approx(abs(error_mv) if judged else 0.0)


@pytest.mark.parametrize("first, second", [(0.03, -0.005), (-0.005, 0.03)])
def test_the_worst_wrong_decision_in_either_order(first, second):
    errors = list(ERRORS)
    errors[4], errors[9] = first, second
    decisions = [error > 0 for error in errors]
    decisions[4], decisions[9] = not decisions[4], not decisions[9]
    figures = measure.loop_figures(waveform(errors, decisions))
    assert figures["wrong_decisions"] == 2
    assert figures["worst_wrong_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("delay_ns, counted", [(39, 0), (41, 32)])
def test_dec_must_change_within_40ns_of_a_rising_edge(delay_ns, counted):
    figures = measure.loop_figures(waveform(ERRORS, dec_delay=delay_ns * 1e-9))
    # the clock crosses VIN/2 half an edge after the period starts
    assert figures["dec_off_edge"] == counted


@pytest.mark.parametrize("delay_ns, counted", [(9, 0), (11, 32)])
def test_the_code_must_move_within_10ns_of_a_falling_edge(delay_ns, counted):
    figures = measure.loop_figures(waveform(ERRORS, code_delay=delay_ns * 1e-9))
    assert figures["code_off_edge"] == counted


def test_a_jump_of_two_units_and_a_move_against_dec_are_counted():
    moves = [-1 if error > 0 else 1 for error in ERRORS]
    moves[6] = 2 * moves[6]
    moves[12] = -moves[12]
    figures = measure.loop_figures(waveform(ERRORS, moves=moves))
    assert figures["code_wrong_moves"] == 2
    assert figures["code_off_edge"] == 0


def test_a_code_that_runs_through_the_register_is_counted():
    moves = [-1 if error > 0 else 1 for error in ERRORS]
    moves[20] = -8
    figures = measure.loop_figures(waveform(ERRORS, moves=moves, start=20))
    assert figures["code_wrong_moves"] >= 1


def test_a_missing_column_fails():
    with pytest.raises(MeasureError, match="v\\(code\\)"):
        measure.loop_figures(waveform(ERRORS).drop(columns=["v(code)"]))


def test_a_value_that_is_not_a_number_fails():
    table = waveform(ERRORS)
    table.loc[100, "v(vout)"] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        measure.loop_figures(table)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="fewer than 30"):
        measure.loop_figures(waveform(ERRORS[:28]))


def test_a_loop_that_never_regulates_fails():
    with pytest.raises(MeasureError, match="200 mV"):
        measure.loop_figures(waveform([-0.3] * 32, moves=[0] * 32))


def test_the_post_script_refuses_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop_fixed"]) == 1
    assert "loop_fixed.txt" in capsys.readouterr().err


def test_the_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    table = waveform(ERRORS)
    text = " ".join(table.columns) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                                     for row in table.to_numpy())
    (tmp_path / "loop_fixed.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop_fixed"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "wrong_decisions = 0" in printed
    assert "decisions = 32" in printed
