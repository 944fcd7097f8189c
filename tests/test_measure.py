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


# ARRAY STEPPING
# A synthetic array_code log with 0.2 mA a unit at 1.6 V, 0.36 mA at 1.4 V and 0.1 mA at 1.7 V,
# the four clock branches at 163.0 to 163.3 ns, and at the 16th edge branch 1 at 2038.2 ns and
# slice 16's D 0.15 ns later

UNIT_A = 0.2e-3
EDGE_16 = " 2.0382e-06 1.5e-10"
CLOCK = "clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07" + EDGE_16
CLOCKING_8 = "clocking 8e6 -2.3e-05 1e-07 16475e-9 25140e-9"
CLOCKING_05 = "clocking 0.5e6 -3.2e-06 2e-07 4.1e-6 4.2e-6"


def array_log(units=None, scale=None, enable_low=1e-9, drop=(), clock=CLOCK,
              clocking=(CLOCKING_8, CLOCKING_05)):
    units = [0] + measure.ARRAY_SEQUENCE if units is None else units
    scale = scale or {}
    lines = [f"sample 0 {units[0] * UNIT_A}"]
    for index, count in enumerate(units[1:], start=1):
        offsets = scale.get(index, 0)
        offsets = offsets if isinstance(offsets, tuple) else (offsets, 0, 0)
        currents = [(count + offset) * UNIT_A * ratio for offset, ratio in zip(offsets, (1, 1.8, 0.5))]
        if index > measure.CLIMB:
            currents = currents[:1]
        lines.append(f"sample {index} " + " ".join(str(current) for current in currents))
    lines += [f"enable_low {enable_low}", clock, *clocking]
    return "\n".join(line for line in lines if line.split()[1] not in drop)


def test_array_figures_by_hand():
    figures = measure.array_figures(array_log())
    assert figures["units"] == 64
    assert figures["full_1v6_ma"] == pytest.approx(12.8)
    assert figures["i16_1v4_ma"] == pytest.approx(16 * 0.36)
    assert figures["i1_1v7_ma"] == pytest.approx(0.1)
    assert figures["step_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["en_off_ua"] == pytest.approx(1e-3)
    assert figures["clock_skew_ns"] == pytest.approx(0.3)
    assert figures["hold_slack_ns"] == pytest.approx(0.15)
    assert figures["iclk_8mhz_ua"] == pytest.approx(22.9)
    assert figures["iclk_0p5mhz_ua"] == pytest.approx(3.0)


def test_the_sequence_climbs_falls_and_climbs_again():
    sequence = measure.ARRAY_SEQUENCE
    assert len(sequence) == 198 and sequence[63:66] == [64, 64, 64]
    assert sequence[129:132] == [0, 0, 0] and sequence[-3:] == [64, 64, 64]


# one sample 0.1 unit high makes one step 1.1 units and the next 0.9, a spread of 20 %
@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_step_spread_either_way(offset):
    figures = measure.array_figures(array_log(scale={10: offset}))
    assert figures["step_spread_pct"] == pytest.approx(20)


# +0.15 at sample 10 and -0.05 at sample 30: steps of 1.15, 0.85, 0.95 and 1.05, a spread of
# 30 %, whichever sample carries which
@pytest.mark.parametrize("first, second", [(0.15, -0.05), (-0.05, 0.15)])
def test_step_spread_of_unequal_offsets_in_both_orders(first, second):
    figures = measure.array_figures(array_log(scale={10: first, 30: second}))
    assert figures["step_spread_pct"] == pytest.approx(30)


@pytest.mark.parametrize("index", [20, 65, 66, 100, 131, 132, 133, 198])
@pytest.mark.parametrize("offset", [0.24, -0.24])
def test_a_sample_just_inside_the_tolerance_passes(index, offset):
    measure.array_figures(array_log(scale={index: offset}))


@pytest.mark.parametrize("index", [20, 65, 66, 100, 131, 132, 133, 198])
@pytest.mark.parametrize("offset", [0.26, -0.26])
def test_a_sample_just_past_the_tolerance_fails(index, offset):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(scale={index: offset}))


@pytest.mark.parametrize("offsets", [(0, 0.26, 0), (0, 0, -0.26), (0, -0.26, 0.0)])
def test_a_curve_sample_just_past_the_tolerance_fails(offsets):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(scale={12: offsets}))


def test_a_curve_sample_just_inside_the_tolerance_passes():
    measure.array_figures(array_log(scale={12: (0, 0.24, -0.24)}))


def sequence_with(changes):
    units = [0] + list(measure.ARRAY_SEQUENCE)
    for index, count in changes.items():
        units[index] = count
    return units


@pytest.mark.parametrize("changes", [
    {10: 11},                # a skipped unit
    {5: 3},                  # a step the wrong way
    {0: 1},                  # a unit on before the first edge
    {65: 65, 66: 66},        # no saturation at the top, read against the 64th sample
    {131: 1, 132: 1},        # no saturation at the bottom
    {133: 0},                # the code does not climb again
    {197: 63, 198: 63},      # the second climb stops one short
])
def test_a_wrong_code_fails(changes):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(units=sequence_with(changes)))


@pytest.mark.parametrize("enable_low, fails", [(0.24 * UNIT_A, False), (-0.24 * UNIT_A, False),
                                               (0.26 * UNIT_A, True), (-0.26 * UNIT_A, True)])
def test_units_left_on_after_enable_falls(enable_low, fails):
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.array_figures(array_log(enable_low=enable_low))
    else:
        figures = measure.array_figures(array_log(enable_low=enable_low))
        assert figures["en_off_ua"] == pytest.approx(1e6 * abs(enable_low))


@pytest.mark.parametrize("clocking", [
    ("clocking 8e6 -2.3e-05 1e-07 16475e-9 25140e-9", "clocking 0.5e6 0 0 4.1e-6 4.2e-6"),
    ("clocking 8e6 -2.3e-05 1e-07 16475e-9 25140e-9", "clocking 0.5e6 3.2e-06 2e-07 4.1e-6 4.2e-6"),
    ("clocking 8e6 -2.3e-05 1e-07 16475e-9 25140e-9", "clocking 0.5e6 -3.2e-06 2e-07 4.1e-6 3.0e-6"),
    ("clocking 8e6 -2.3e-05 1e-07 16475e-9 16000e-9", CLOCKING_05),
    ("clocking 8e6 -2.0e-06 1e-07 16475e-9 25140e-9", CLOCKING_05),
    ("clocking 1e6 -2.3e-05 1e-07 16475e-9 25140e-9", CLOCKING_05),
    (CLOCKING_8,),
    (CLOCKING_05,),
    (CLOCKING_8, CLOCKING_8, CLOCKING_05),
])
def test_a_clocking_current_that_was_not_measured_fails(clocking):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(clocking=clocking))


@pytest.mark.parametrize("clock", ["clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07 1.6e-07 1.7e-07",
                                   "clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07",
                                   "clock -1 1.631e-07 1.633e-07 1.632e-07" + EDGE_16,
                                   "clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07 1.635e-07 1.6e-07 1.7e-07",
                                   "clocks 1.630e-07 1.631e-07 1.633e-07 1.632e-07" + EDGE_16])
def test_a_wrong_clock_line_fails(clock):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(clock=clock))


# the branch that is furthest from the first sets the skew, before or after it
@pytest.mark.parametrize("clock", ["clock 1.630e-07 1.634e-07 1.631e-07 1.632e-07" + EDGE_16,
                                   "clock 1.634e-07 1.630e-07 1.631e-07 1.632e-07" + EDGE_16])
def test_clock_skew_either_way(clock):
    assert measure.array_figures(array_log(clock=clock))["clock_skew_ns"] == pytest.approx(0.4)


# data that reaches slice 16 before its clock gives a negative slack, which a row then judges
def test_hold_slack_before_and_after_the_clock():
    late = CLOCK.replace(EDGE_16, " 2.0382e-06 5e-11")
    early = CLOCK.replace(EDGE_16, " 2.0382e-06 -5e-11")
    assert measure.array_figures(array_log(clock=late))["hold_slack_ns"] == pytest.approx(0.05)
    assert measure.array_figures(array_log(clock=early))["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("text", [
    array_log(drop=("17",)),
    array_log(drop=("150",)),
    array_log().replace("enable_low", "enable_lo"),
    array_log() + "\nenable_low 0",
    array_log() + "\n" + CLOCK,
    array_log().replace("sample 40 ", "sample 40 x"),
    array_log().replace("sample 7 ", "sample 7 nan "),
    array_log().replace("sample 70 ", "sample 70 1 1 "),
    array_log() + "\nsample 12 1 2 3",
    array_log() + "\nsample 199 1",
    array_log(units=[0] * 199),
    "",
])
def test_a_missing_or_garbled_log_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(text)


def test_array_post_without_a_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.array_code(tmp_path)
