import os
from pathlib import Path

import numpy as np
import pytest

from measolve import measure

LINE = list(range(1, 10))
needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit (PDK_ROOT)")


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
# the four clock branches at 163.0 to 163.3 ns, and at every crossing between branches both
# clocks 0.3 ns after CLK and the receiving slice's D 0.45 ns after them. With hold times of
# 0.05 ns (D rising) and 0.15 ns (D falling) the climbing crossings have 0.3 ns of margin and
# the falling ones 0.4 ns.

UNIT_A = 0.2e-3
CLOCK = "clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07"
CLOCKING_8 = "clocking 8e6 -2.3e-05 1e-07 16475e-9 25140e-9"
CLOCKING_05 = "clocking 0.5e6 -3.2e-06 2e-07 4.1e-6 4.2e-6"
HOLD = {"rise": 0.05, "fall": 0.15}
CROSSINGS = [crossing[:2] for crossing in measure.HOLD_CROSSINGS]
CLIMBING, FALLING = (16, 16), (47, 82)


def hold_lines(times=None):
    """One hold line a crossing, (send, receive, D) in ns after CLK unless times has others."""
    times = times or {}
    return [f"hold {receiver} {edge} " + " ".join(f"{1e-9 * value:.6e}"
                                                 for value in times.get((receiver, edge), (0.3, 0.3, 0.75)))
            for receiver, edge in CROSSINGS]


def array_log(units=None, scale=None, enable_low=1e-9, drop=(), clock=CLOCK,
              clocking=(CLOCKING_8, CLOCKING_05), holds=None):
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
    lines += [f"enable_low {enable_low}", clock, *(hold_lines() if holds is None else holds), *clocking]
    return "\n".join(line for line in lines if line.split()[1] not in drop)


def test_array_figures_by_hand():
    figures = measure.array_figures(array_log(), HOLD)
    assert figures["units"] == 64
    assert figures["full_1v6_ma"] == pytest.approx(12.8)
    assert figures["i16_1v4_ma"] == pytest.approx(16 * 0.36)
    assert figures["i1_1v7_ma"] == pytest.approx(0.1)
    assert figures["step_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["en_off_ua"] == pytest.approx(1e-3)
    assert figures["clock_skew_ns"] == pytest.approx(0.3)
    assert figures["hold_margin_ns"] == pytest.approx([0.3, 0.3, 0.3, 0.4, 0.4, 0.4])
    assert "hold_slack_ns" not in figures
    assert figures["iclk_8mhz_ua"] == pytest.approx(22.9)
    assert figures["iclk_0p5mhz_ua"] == pytest.approx(3.0)


def test_the_sequence_climbs_falls_and_climbs_again():
    sequence = measure.ARRAY_SEQUENCE
    assert len(sequence) == 198 and sequence[63:66] == [64, 64, 64]
    assert sequence[129:132] == [0, 0, 0] and sequence[-3:] == [64, 64, 64]


# one sample 0.1 unit high makes one step 1.1 units and the next 0.9, a spread of 20 %
@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_step_spread_either_way(offset):
    figures = measure.array_figures(array_log(scale={10: offset}), HOLD)
    assert figures["step_spread_pct"] == pytest.approx(20)


# +0.15 at sample 10 and -0.05 at sample 30: steps of 1.15, 0.85, 0.95 and 1.05, a spread of
# 30 %, whichever sample carries which
@pytest.mark.parametrize("first, second", [(0.15, -0.05), (-0.05, 0.15)])
def test_step_spread_of_unequal_offsets_in_both_orders(first, second):
    figures = measure.array_figures(array_log(scale={10: first, 30: second}), HOLD)
    assert figures["step_spread_pct"] == pytest.approx(30)


@pytest.mark.parametrize("index", [20, 65, 66, 100, 131, 132, 133, 198])
@pytest.mark.parametrize("offset", [0.24, -0.24])
def test_a_sample_just_inside_the_tolerance_passes(index, offset):
    measure.array_figures(array_log(scale={index: offset}), HOLD)


@pytest.mark.parametrize("index", [20, 65, 66, 100, 131, 132, 133, 198])
@pytest.mark.parametrize("offset", [0.26, -0.26])
def test_a_sample_just_past_the_tolerance_fails(index, offset):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(scale={index: offset}), HOLD)


@pytest.mark.parametrize("offsets", [(0, 0.26, 0), (0, 0, -0.26), (0, -0.26, 0.0)])
def test_a_curve_sample_just_past_the_tolerance_fails(offsets):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(scale={12: offsets}), HOLD)


def test_a_curve_sample_just_inside_the_tolerance_passes():
    measure.array_figures(array_log(scale={12: (0, 0.24, -0.24)}), HOLD)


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
        measure.array_figures(array_log(units=sequence_with(changes)), HOLD)


@pytest.mark.parametrize("enable_low, fails", [(0.24 * UNIT_A, False), (-0.24 * UNIT_A, False),
                                               (0.26 * UNIT_A, True), (-0.26 * UNIT_A, True)])
def test_units_left_on_after_enable_falls(enable_low, fails):
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.array_figures(array_log(enable_low=enable_low), HOLD)
    else:
        figures = measure.array_figures(array_log(enable_low=enable_low), HOLD)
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
        measure.array_figures(array_log(clocking=clocking), HOLD)


@pytest.mark.parametrize("clock", ["clock 1.630e-07 1.631e-07 1.633e-07",
                                   "clock 1.630e-07 1.631e-07 1.633e-07 1.632e-07 2.0382e-06",
                                   "clock -1 1.631e-07 1.633e-07 1.632e-07",
                                   "clock 1.630e-07 1.631e-07 1.633e-07 x",
                                   "clocks 1.630e-07 1.631e-07 1.633e-07 1.632e-07"])
def test_a_wrong_clock_line_fails(clock):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(clock=clock), HOLD)


# the branch that is furthest from the first sets the skew, before or after it
@pytest.mark.parametrize("clock", ["clock 1.630e-07 1.634e-07 1.631e-07 1.632e-07",
                                   "clock 1.634e-07 1.630e-07 1.631e-07 1.632e-07"])
def test_clock_skew_either_way(clock):
    assert measure.array_figures(array_log(clock=clock), HOLD)["clock_skew_ns"] == pytest.approx(0.4)


# HOLD AT THE CROSSINGS
# D moves `after` ns past the receiving clock, so the margin is after less the hold time of its
# way (0.15 ns falling while climbing, 0.05 ns rising while falling)

@pytest.mark.parametrize("crossing, hold", [(CLIMBING, 0.15), (FALLING, 0.05)])
@pytest.mark.parametrize("past", [-0.001, 0.001])
def test_a_margin_just_either_side_of_zero_is_printed_with_its_sign(crossing, hold, past):
    holds = hold_lines({crossing: (0.3, 0.3, 0.3 + hold + past)})
    margins = measure.array_figures(array_log(holds=holds), HOLD)["hold_margin_ns"]
    assert margins[CROSSINGS.index(crossing)] == pytest.approx(past, abs=1e-9)


# the receiving branch 0.2 ns late takes 0.2 ns off the margin and 0.2 ns early adds it, and
# 0.5 ns late turns it negative
@pytest.mark.parametrize("send, receive, expected", [(0.3, 0.5, 0.1), (0.5, 0.3, 0.5),
                                                     (0.3, 0.8, -0.2)])
def test_receiving_branch_late_or_early(send, receive, expected):
    holds = hold_lines({CLIMBING: (send, receive, send + 0.45)})
    margins = measure.array_figures(array_log(holds=holds), HOLD)["hold_margin_ns"]
    assert margins == pytest.approx([expected, 0.3, 0.3, 0.4, 0.4, 0.4])


# unequal skews at a climbing and a falling crossing, swapped: each margin follows its own
# crossing's skew
@pytest.mark.parametrize("first, second", [(0.2, -0.1), (-0.1, 0.2)])
def test_unequal_skews_at_two_crossings_in_both_orders(first, second):
    holds = hold_lines({CLIMBING: (0.3, 0.3 + first, 0.75), FALLING: (0.3, 0.3 + second, 0.75)})
    margins = measure.array_figures(array_log(holds=holds), HOLD)["hold_margin_ns"]
    assert margins == pytest.approx([0.3 - first, 0.3, 0.3, 0.4 - second, 0.4, 0.4])


def test_the_hold_time_of_each_way_applies():
    margins = measure.array_figures(array_log(), {"rise": 0.15, "fall": 0.05})["hold_margin_ns"]
    assert margins == pytest.approx([0.4, 0.4, 0.4, 0.3, 0.3, 0.3])


# a failed search of the deck prints -1 s
@pytest.mark.parametrize("times", [
    (0.3, 0.3, -1e9),             # D never moved
    (0.3, 0.3, -124.7),           # D moved an edge early
    (0.3, 0.3, -0.01),            # D moved just before the edge
    (0.3, 0.3, 125.0),            # D moved only after the next edge
    (0.3, -1e9, 0.75),            # no receiving clock
    (-1e9, 0.3, 0.75),            # no sending clock
    (0.3, 62.6, 63.0),            # a receiving clock past half a period
])
def test_a_crossing_that_did_not_happen_fails(times):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(holds=hold_lines({CLIMBING: times})), HOLD)


@pytest.mark.parametrize("holds", [
    hold_lines()[1:],
    hold_lines()[:-1],
    hold_lines() + hold_lines()[:1],
    hold_lines()[:1] + ["hold 17 16 3e-10 3e-10 7.5e-10"] + hold_lines()[2:],
    hold_lines()[:1] + ["hold 32 16 3e-10 3e-10 7.5e-10"] + hold_lines()[2:],
    hold_lines()[:1] + ["hold 32 32 3e-10 3e-10"] + hold_lines()[2:],
    hold_lines()[:1] + ["hold 32 32 3e-10 3e-10 x"] + hold_lines()[2:],
    hold_lines()[:1] + ["hold 32 32 3e-10 nan 7.5e-10"] + hold_lines()[2:],
])
def test_a_missing_repeated_or_garbled_hold_line_fails(holds):
    with pytest.raises(measure.MeasureError):
        measure.array_figures(array_log(holds=holds), HOLD)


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
        measure.array_figures(text, HOLD)


# KIT HOLD TIME
# tests/cases/dfstp_hold.lib holds dfstp_1 with a setup arc of 0.5/0.6 ns, a hold arc whose
# largest entries are 0.0312 ns (D rising) and 0.1234 ns (D falling), and a dfstp_2 of 9 ns ahead
# of it, so only the hold arc of the right cell may be read

FIXTURE = Path(__file__).parent / "cases" / "dfstp_hold.lib"
FIXTURE_HOLD = {"rise": 0.0312, "fall": 0.1234}


def test_fixture_hold_by_hand():
    assert measure.liberty_hold_ns(FIXTURE) == pytest.approx(FIXTURE_HOLD)


# the largest entry wins wherever it sits in the table, first or last
@pytest.mark.parametrize("entry", ["-0.0102000000", "-0.1616000000"])
def test_the_largest_table_entry_in_both_places(tmp_path, entry):
    path = tmp_path / "kit.lib"
    path.write_text(FIXTURE.read_text().replace(entry, "0.2500000000"))
    assert measure.liberty_hold_ns(path)["fall"] == pytest.approx(0.25)


@pytest.mark.parametrize("old, new", [
    ('cell ("sky130_fd_sc_hd__dfstp_1")', 'cell ("sky130_fd_sc_hd__dfstp_4")'),   # no cell
    ('pin ("D") {\n            capacitance', 'pin ("DE") {\n            capacitance'),  # no pin
    ('timing_type : "hold_rising";\n            }\n        }\n        pin ("Q")',
     'timing_type : "removal_rising";\n            }\n        }\n        pin ("Q")'),  # no arc
    ('timing_type : "setup_rising"', 'timing_type : "hold_rising"'),                # two arcs
    ('"0.1234000000, 0.0195000000', '"0.1234000000, 0.01x5000000'),                 # garbled
    ('"0.1234000000, 0.0195000000, -0.1616000000"', '"0.1234000000, 0.0195000000"'),  # short
    ('"0.0306000000, -0.0415000000, -0.1042000000"', '"0.0306000000, -0.0415000000, nan"'),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
])
def test_a_wrong_or_garbled_liberty_fails(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(measure.MeasureError, match="kit.lib"):
        measure.liberty_hold_ns(path)


def test_an_unclosed_or_missing_liberty_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(FIXTURE.read_text().rsplit("}", 3)[0])
    with pytest.raises(measure.MeasureError, match="not closed"):
        measure.liberty_hold_ns(path)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.liberty_hold_ns(tmp_path / "none.lib")


def kit(tmp_path, names, holds=None):
    """A PDK_ROOT whose Liberty folder holds the fixture under each name, its falling hold
    entry of 0.1234 ns replaced where holds gives another."""
    folder = tmp_path / measure.LIBERTY_FOLDER
    folder.mkdir(parents=True)
    for name in names:
        text = FIXTURE.read_text()
        if holds and name in holds:
            text = text.replace("0.1234000000", f"{holds[name]:.10f}")
        (folder / name).write_text(text)
    return tmp_path


FF = ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib",
      "sky130_fd_sc_hd__ff_n40C_1v56.lib", "sky130_fd_sc_hd__ff_n40C_1v65.lib",
      "sky130_fd_sc_hd__ff_n40C_1v76.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib",
      "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"]
SS = ["sky130_fd_sc_hd__ss_100C_1v40.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib",
      "sky130_fd_sc_hd__ss_n40C_1v28.lib", "sky130_fd_sc_hd__ss_n40C_1v76.lib"]
TT = ["sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_100C_1v80.lib"]


# ff has files on both sides of 1.8 V and 27 C, ss none above 1.8 V, tt 1.8 V itself
@pytest.mark.parametrize("process, chosen", [
    ("ff", ["sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v76.lib",
            "sky130_fd_sc_hd__ff_n40C_1v95.lib"]),
    ("ss", ["sky130_fd_sc_hd__ss_n40C_1v76.lib"]),
    ("tt", TT),
])
def test_the_files_that_bracket_the_corner(tmp_path, process, chosen):
    root = kit(tmp_path, FF + SS + TT)
    found = measure.kit_liberties(process, root / measure.LIBERTY_FOLDER)
    assert [path.name for path in found] == chosen


# the larger of two bracketing files' hold times counts, whichever file holds it
@pytest.mark.parametrize("cold, hot", [(0.3, 0.2), (0.2, 0.3)])
def test_the_largest_hold_over_the_files_in_both_orders(tmp_path, cold, hot):
    root = kit(tmp_path, TT, {TT[0]: cold, TT[1]: hot})
    assert measure.kit_hold_ns("tt", root) == pytest.approx({"rise": 0.0312, "fall": 0.3})


@pytest.mark.parametrize("process, names", [("nokit", TT), ("tt", []), ("tt", FF + SS), ("", TT)])
def test_an_unknown_process_or_a_missing_liberty_fails(tmp_path, process, names):
    root = kit(tmp_path, names)
    with pytest.raises(measure.MeasureError):
        measure.kit_hold_ns(process, root)


def test_a_kit_without_the_liberty_folder_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="no Liberty folder"):
        measure.kit_hold_ns("tt", tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(measure.MeasureError, match="PDK_ROOT"):
        measure.kit_hold_ns("tt")


# read by hand from the kit's tt_025C_1v80 Liberty, dfstp_1 pin D, hold_rising against CLK: the
# largest entries are 0.1690247 ns falling and 0.0506165 ns rising, both at 1.5 ns of CLK slew
# and 0.01 ns of D slew. tt_100C_1v80 also brackets 27 C and its entries are smaller.
@needs_kit
def test_the_kit_hold_time_at_tt():
    assert measure.kit_hold_ns("tt") == pytest.approx({"rise": 0.0506165, "fall": 0.1690247}, abs=1e-9)


# THE ARRAY POST SCRIPT

def test_array_post_prints_every_margin(tmp_path, monkeypatch, capsys):
    root = kit(tmp_path / "pdk", TT)
    (tmp_path / "run.log").write_text(array_log(holds=hold_lines({FALLING: (0.3, 0.3, 0.3)})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert measure.main(["array_code"]) == 0
    lines = capsys.readouterr().out.splitlines()
    margins = [float(line.split("=")[1]) for line in lines if line.startswith("hold_margin_ns = ")]
    assert margins == pytest.approx([0.45 - 0.1234] * 3 + [-0.0312, 0.45 - 0.0312, 0.45 - 0.0312])
    assert "clock_skew_ns = 0.3" in lines
    assert not any(line.startswith("hold_slack_ns") for line in lines)


@pytest.mark.parametrize("process", ["nokit", None])
def test_array_post_on_a_wrong_kit_prints_nothing(tmp_path, monkeypatch, capsys, process):
    root = kit(tmp_path / "pdk", TT)
    (tmp_path / "run.log").write_text(array_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(root))
    if process:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    else:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert measure.main(["array_code"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1


def test_array_post_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(measure.MeasureError):
        measure.array_code(tmp_path)
