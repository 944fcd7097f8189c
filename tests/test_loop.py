import math

import numpy as np
import pytest

from measolve import loop

UNIT_A = 0.2e-3
FLAT_UNIT = loop.Curve([0.0, 1.8], [UNIT_A, UNIT_A])
FLAT_VCO = loop.Curve([0.0, 1.8], [1e6, 1e6])


def regulator(**change):
    values = dict(unit=FLAT_UNIT, vco=FLAT_VCO, vb_v=0.5, gain=13.0, control_low_v=0.5,
                  control_high_v=1.4, fixed_hz=1e6)
    values.update(change)
    return loop.Regulator(**values)


# CLOSED FORMS
# The clock starts a quarter period before its first rising edge, so the k-th falling edge
# comes at (k + 0.25) T.

def test_fixed_clock_adds_one_unit_each_period():
    # a 1 F capacitor holds VOUT below VREF, so every decision adds a unit
    trace = loop.simulate(regulator(cap_f=1.0), loop.Load(0.0, 0.0), 10.1e-6, code=3, vout_v=1.5)
    assert trace.falling_s == pytest.approx([(k + 0.25) * 1e-6 for k in range(1, 10)], abs=2e-9)
    assert trace.code[-1] == 3 + 9


def test_settling_takes_one_period_a_unit():
    # from 5 units to a load of 12 the code needs 7 periods, however large the error
    trace = loop.simulate(regulator(cap_f=1.0), loop.Load(12 * UNIT_A, 12 * UNIT_A), 20e-6, code=5,
                          vout_v=1.5)
    reached = trace.time_s[np.argmax(trace.code >= 12)]
    assert reached == pytest.approx((7 + 0.25) * 1e-6, abs=2e-9)


def test_one_surplus_unit_over_a_period():
    # balanced at VREF, the first decision adds a unit at 1.25 T and the next drops it at 2.25 T
    trace = loop.simulate(regulator(), loop.Load(5 * UNIT_A, 5 * UNIT_A), 2.5e-6, code=5)
    start = np.searchsorted(trace.time_s, 1.26e-6)
    end = np.searchsorted(trace.time_s, 2.24e-6)
    rise = trace.vout_v[end] - trace.vout_v[start]
    assert rise == pytest.approx(UNIT_A * 0.98e-6 / 1e-9, rel=1e-3)


def test_cycle_of_a_constant_unit_grows_as_by_hand():
    # VOUT in units of I T / C, sampled at the rising edges, against the recurrence of a double
    # integrator whose code moves half a period after each decision
    load = 5.5 * UNIT_A
    trace = loop.simulate(regulator(), loop.Load(load, load), 8.8e-6, code=6, vout_v=1.6 + 1e-6)
    scale = UNIT_A * 1e-6 / 1e-9
    sampled = [(np.interp(edge, trace.time_s, trace.vout_v) - 1.6) / scale for edge in trace.rising_s]
    error, surplus, expected = 0.75 * 0.5, 0.5, []
    for _ in range(len(sampled)):
        expected.append(error)
        step = -1 if error > 0 else 1
        error += surplus * 0.5 + (surplus + step) * 0.5
        surplus += step
    assert sampled == pytest.approx(expected, abs=0.01)
    assert max(map(abs, sampled[4:])) > max(map(abs, sampled[:4]))


def test_code_saturates_at_both_ends():
    high = loop.simulate(regulator(cap_f=1.0), loop.Load(0.0, 0.0), 5e-6, code=63, vout_v=1.5)
    low = loop.simulate(regulator(cap_f=1.0), loop.Load(0.0, 0.0), 5e-6, code=1, vout_v=1.7, dec=-1)
    assert high.code.max() == 64 and high.code[-1] == 64
    assert low.code.min() == 0 and low.code[-1] == 0


def test_decision_sees_vout_as_it_was_a_lag_before():
    # VOUT crosses VREF 3 ns before the edge, so a 5 ns lag still sees it below
    ramp = loop.Load(0.0, 0.0)
    plain = regulator(cap_f=1e-9)
    seen = []
    for lag in (0.0, 5e-9):
        trace = loop.simulate(loop.replace(plain, lag_s=lag), ramp, 1.3e-6, code=1,
                              vout_v=1.6 - UNIT_A * (0.75e-6 - 3e-9) / 1e-9)
        seen.append(trace.code[-1])
    assert seen == [0, 2]


def test_stale_decision_holds_the_control_at_its_floor():
    adaptive = regulator(fixed_hz=None, vco=loop.Curve([0.5, 1.4], [0.3e6, 15e6]))
    assert adaptive.control(-0.1) == 0.5
    assert adaptive.frequency(-0.1) == pytest.approx(0.3e6)
    assert adaptive.control(0.02) == pytest.approx(0.5 + 13 * 0.02)
    assert adaptive.control(1.0) == 1.4


def test_hold_tracks_above_its_threshold():
    # VOUT sits 0.1 V below VREF under a stale DEC, so the clock runs at its floor until the
    # first decision. Tracking lets the control follow the new error while CLK is high, so the
    # first period ends sooner than when the S/H holds the stale value
    steep = loop.Curve([0.5, 1.4], [1e6, 10e6])
    periods = []
    for track in (math.inf, 0.05):
        adaptive = regulator(fixed_hz=None, vco=steep, cap_f=1.0, track_above_v=track)
        trace = loop.simulate(adaptive, loop.Load(0.0, 0.0), 3e-6, code=0, vout_v=1.5, dec=1)
        periods.append(trace.rising_s[1] - trace.rising_s[0])
    assert periods[1] < periods[0]


def test_load_folds_below_a_third_of_a_volt():
    load = loop.Load(1e-3, 10e-3, start_s=1e-6, edge_s=1e-6)
    assert load.current(0.5e-6, 1.6) == pytest.approx(1e-3)
    assert load.current(1.5e-6, 1.6) == pytest.approx(5.5e-3)
    assert load.current(3e-6, 0.15) == pytest.approx(5e-3)
    assert load.current(3e-6, -0.1) == 0.0


# THE WORST PHASE

# LOAD STEP FIGURES
# A unit whose current falls from 0.4 mA at 1.4 V to 0.2 mA at VREF and nothing at VIN, like a
# triode, on a fixed 1 MHz clock. VOUT enters the band at 1.58 V, where a unit carries 0.22 mA,
# so from 5 units at 1 mA the code needs 41 more for 10 mA, one a period, and the run cannot
# settle in under 40 us.

DAMPED_UNIT = loop.Curve([0.0, 1.4, 1.8], [2 * UNIT_A, 2 * UNIT_A, 0.0])


def test_settling_is_no_faster_than_one_unit_a_period():
    figures = loop.step_figures(regulator(unit=DAMPED_UNIT), 1e-3, 10e-3, 0.3e-6)
    assert 40 < figures["t_settle_us"] < 90
    assert figures["undershoot_mv"] > 1000


def test_a_loop_that_cannot_carry_the_load_gives_no_figures():
    assert loop.step_figures(regulator(unit=DAMPED_UNIT, units=8), 1e-3, 10e-3, 0.3e-6) is None


def test_amplifier_time_constant_slows_the_control():
    steep = loop.Curve([0.3, 1.4], [1e6, 10e6])
    periods = []
    for amplifier in (0.0, 2e-6):
        adaptive = regulator(fixed_hz=None, vco=steep, cap_f=1.0, hold=False, amplifier_s=amplifier,
                             control_low_v=0.3)
        trace = loop.simulate(adaptive, loop.Load(0.0, 0.0), 4e-6, code=0, vout_v=1.5, dec=1)
        periods.append(trace.rising_s[2] - trace.rising_s[1])
    assert periods[0] < periods[1]


@pytest.mark.parametrize("order", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_phase_in_both_orders(order):
    values = {0.25: {"t_settle_us": 6.0}, 0.5: {"t_settle_us": 8.0}}
    results = {phase: values[phase] for phase in order}
    assert loop.worst(results)[0] == 0.5


def test_a_run_without_figures_is_the_worst():
    assert loop.worst({0.0: {"t_settle_us": 9.0}, 0.5: None}) == (0.5, None)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("points", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 2.0]),
                                    ([0.0, 1.0], [1.0, math.nan])])
def test_garbled_curve_is_refused(points):
    with pytest.raises(loop.LoopError):
        loop.Curve(*points)


@pytest.mark.parametrize("change", [{"gain": math.nan}, {"units": 0}, {"cap_f": 0.0},
                                    {"control_high_v": 0.4}, {"fixed_hz": -1.0}, {"lag_s": "5n"},
                                    {"track_above_v": math.nan}, {"vb_v": math.inf}])
def test_garbled_regulator_is_refused(change):
    with pytest.raises(loop.LoopError):
        regulator(**change)


@pytest.mark.parametrize("arguments", [(1e-3, 10e-3, 1.0), (1e-3, 10e-3, -1e-6), (10e-3, 1e-3, 1e-6),
                                       (0.0, 1e-3, 1e-6)])
def test_step_outside_its_range_is_refused(arguments):
    with pytest.raises(loop.LoopError):
        loop.step_figures(regulator(), *arguments)


def test_empty_results_are_refused():
    with pytest.raises(loop.LoopError):
        loop.worst({})


# LENGTH OF THE LOAD_STEP BENCH

def test_bench_length_on_a_fixed_clock():
    # 1 MHz and a unit whose current falls to zero over the last 0.5 V to VIN, into 10 nF. The
    # code stops moving one way at a falling edge, the window's 8 periods start at the next
    # rising edge, and the run counts one rising edge a microsecond.
    unit = loop.Curve([1.3, 1.8], [2.5 * UNIT_A, 0.0])
    length = loop.bench_length(regulator(unit=unit, cap_f=10e-9), 1e-3, 2e-3, limit_s=300e-6)
    assert length["step_s"] - length["quiet_s"] == pytest.approx(7.5e-6, abs=2e-9)
    assert 0 < length["settle_s"] < length["end_s"] - length["step_s"]
    assert length["periods"] == pytest.approx(length["end_s"] * 1e6, abs=1)
    # the end comes with the 17th rising edge after the last time outside the band
    assert 16e-6 < length["end_s"] - length["step_s"] - length["settle_s"] <= 17e-6 + 2e-9


def test_bench_length_of_a_run_that_cannot_settle():
    # 64 units of 0.2 mA cannot carry 20 mA
    assert loop.bench_length(regulator(), 1e-3, 20e-3, limit_s=200e-6) is None


@pytest.mark.parametrize("low, high", [(0.0, 1e-3), (2e-3, 1e-3), (-1e-3, 1e-3)])
def test_bench_length_refuses_a_wrong_step(low, high):
    with pytest.raises(loop.LoopError):
        loop.bench_length(regulator(), low, high)


# LOOP STUDY OUTPUTS

def test_study_table_written_whole_or_not_at_all(tmp_path, monkeypatch):
    from measolve import study

    old = tmp_path / "runs.csv"
    old.write_text("old table\n")
    result = (("baseline", "adaptive", "tt", 0.0, None),)
    monkeypatch.setattr(study, "parts", lambda *args: {"loads": (1e-3, 10e-3)})
    monkeypatch.setattr(study, "cases", lambda design: [])

    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *args):
            return False

        def map(self, function, work):
            return list(result) + [("broken", "x", "tt", "not a delay", None)]

    monkeypatch.setattr(study, "ProcessPoolExecutor", Pool)
    with pytest.raises(TypeError):
        study.run(tmp_path, jobs=1)
    assert old.read_text() == "old table\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs.csv"]

    monkeypatch.setattr(Pool, "map", lambda self, function, work: list(result))
    _, _, path = study.run(tmp_path, jobs=1)
    assert path.read_text().splitlines()[2].startswith("baseline,adaptive,tt,0.00")
    assert sorted(item.name for item in tmp_path.iterdir()) == ["runs.csv"]
