import numpy as np
import pytest

from measolve import measure

LINE = list(range(1, 10))


# NONLINEARITY
# A straight line with one point raised by d at the middle: the fitted line rises by d/9 with its
# slope unchanged, so that point lies 8d/9 above it. With d = 0.9 over a span of 8 that is 10 %.

def test_one_raised_point_by_hand():
    frequencies = [value + (0.9 if index == 4 else 0.0) for index, value in enumerate(LINE)]
    assert measure.nonlinearity_pct(frequencies) == pytest.approx(10.0, abs=1e-9)


def test_straight_line_is_zero():
    assert measure.nonlinearity_pct([2.0 + 0.5 * index for index in range(9)]) == pytest.approx(0, abs=1e-9)


# +a at step 3 and +b at step 5 move the mean by (a + b)/9 and the slope by (b - a)/60, so the
# worst point is the larger deviation L, at L - (L + S)/9 - (L - S)/60 above the line with
# L = 0.9 and S = 0.3, whichever side it is on

@pytest.mark.parametrize("first, second", [(0.9, 0.3), (0.3, 0.9)])
def test_unequal_deviations_in_both_orders(first, second):
    frequencies = list(map(float, LINE))
    frequencies[3] += first
    frequencies[5] += second
    large, small = max(first, second), min(first, second)
    expected = 100 * (large - (large + small) / 9 - (large - small) / 60) / 8
    assert measure.nonlinearity_pct(frequencies) == pytest.approx(expected, rel=1e-9)


def test_a_lowered_point_counts_like_a_raised_one():
    raised = [value + (0.5 if index == 4 else 0.0) for index, value in enumerate(LINE)]
    lowered = [value - (0.5 if index == 4 else 0.0) for index, value in enumerate(LINE)]
    assert measure.nonlinearity_pct(raised) == pytest.approx(measure.nonlinearity_pct(lowered))


@pytest.mark.parametrize("frequencies", [[1.0, 2.0], [1.0] * 9, [1.0, 2.0, float("nan")],
                                         [1.0, -2.0, 3.0], [[1.0, 2.0, 3.0]],
                                         [0.3, 0.255, 0.21, 0.165, 1, 2, 3, 4, 5],
                                         [1, 2, 3, 4, 4, 5, 6, 7, 8]])
def test_too_few_flat_falling_or_garbled_frequencies_fail(frequencies):
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct(frequencies)


# READING THE BENCH'S LOG

def log(values, extra=()):
    return "\n".join([f"f{index}_mhz = {value}" for index, value in enumerate(values, start=1)]
                     + list(extra))


def test_frequencies_read_in_order():
    text = "\n".join(reversed(log([0.3, 1, 2, 3, 4, 5, 6, 7, 8]).splitlines()))
    assert measure.tune_frequencies(text) == [0.3, 1, 2, 3, 4, 5, 6, 7, 8]


@pytest.mark.parametrize("text", [
    log([0.3, 1, 2, 3, 4, 5, 6, 7]),                          # a step that did not oscillate
    log([0.3, 1, 2, 3, 4, 5, 6, 7, 8], ["f3_mhz = 2.5"]),     # repeated
    log([0.3, 1, "abc", 3, 4, 5, 6, 7, 8]),                   # garbled
    log([0.3, 1, "nan", 3, 4, 5, 6, 7, 8]),
    log([0.3, 1, 2, 3, 4, 5, 6, 7, 8], ["f10_mhz = 9"]),      # a tenth step
    ""])
def test_missing_repeated_or_garbled_frequency_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.tune_frequencies(text)


# THE POST SCRIPT

def test_post_prints_the_nonlinearity(tmp_path, monkeypatch, capsys):
    frequencies = [value + (0.9 if index == 4 else 0.0) for index, value in enumerate(LINE)]
    (tmp_path / "run.log").write_text(log(frequencies))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["vco_tune"]) == 0
    assert capsys.readouterr().out == "nonlinearity_pct = 10\n"


@pytest.mark.parametrize("case", ["no folder", "no log", "short log", "unknown bench"])
def test_post_prints_nothing_when_it_cannot_measure(tmp_path, monkeypatch, capsys, case):
    if case != "no folder":
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if case == "short log":
        (tmp_path / "run.log").write_text(log([1, 2, 3]))
    assert measure.main(["kickback" if case == "unknown bench" else "vco_tune"]) != 0
    assert capsys.readouterr().out == ""
