import math

import numpy as np
import pytest

from measolve import loop, study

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
    figures = loop.bench(regulator(unit=DAMPED_UNIT), 1e-3, 10e-3)
    assert 40 < figures["t_settle_us"] < 90
    assert figures["undershoot_mv"] > 1000


def test_a_loop_that_cannot_carry_the_load_gives_no_figures():
    assert loop.bench(regulator(unit=DAMPED_UNIT, units=8), 1e-3, 10e-3) is None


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


@pytest.mark.parametrize("arguments", [(1e-3, 10e-3, 0.0, 1.0), (1e-3, 10e-3, 0.0, -1e-6),
                                       (10e-3, 1e-3, 0.0, 0.0), (0.0, 1e-3, 0.0, 0.0),
                                       (1e-3, 10e-3, 1.0, 0.0), (1e-3, 10e-3, -0.1, 0.0)])
def test_step_outside_its_range_is_refused(arguments):
    low, high, phase, delay = arguments
    with pytest.raises(loop.LoopError):
        loop.bench(regulator(unit=DAMPED_UNIT), low, high, phase, delay)


def test_empty_results_are_refused():
    with pytest.raises(loop.LoopError):
        loop.worst({})


# THE BENCH'S SEQUENCE
# A unit that carries 0.25 mA up to 1.55 V and falls to nothing at 1.65 V settles VOUT within
# 50 ns after each move of the code. At 8.5 units' load (1.0625 mA) on a fixed 1 MHz clock
# the code cycles between 8 (VOUT 1.597 V) and 9 (1.603 V), a cycle of two periods.

STIFF_UNIT = loop.Curve([0.0, 1.55, 1.65], [1.25 * UNIT_A, 1.25 * UNIT_A, 0.0])
STIFF_LOAD_A = 8.5 * 0.125e-3


def test_first_window_waits_for_twenty_microseconds_after_en():
    # from phase 0.5 the rising edges come at 0.5 us past each microsecond
    begun = loop.start(regulator(unit=STIFF_UNIT), STIFF_LOAD_A, 2e-3, phase=0.5)
    assert begun.quiet_s < 15e-6
    assert begun.window_s == pytest.approx(20.5e-6, abs=2e-9)
    assert begun.window_s in begun.run.rising_s
    assert begun.end_s - begun.window_s == pytest.approx(8e-6, abs=2e-9)


def test_first_window_follows_a_late_quiet_code():
    # a unit of 0.5 mA up to 1.45 V that falls to nothing at 1.65 V brings VOUT within 200 mV
    # of VREF at two units, but the code climbs one way to nine units, past 20 us at 0.4 MHz.
    # The window starts at the rising edge after the falling edge at which the code turned.
    soft = loop.Curve([0.0, 1.45, 1.65], [2.5 * UNIT_A, 2.5 * UNIT_A, 0.0])
    begun = loop.start(regulator(unit=soft, fixed_hz=0.4e6), 1.1e-3, 2e-3, phase=0.5)
    assert begun.near_s < 20e-6 < begun.quiet_s
    assert begun.window_s == min(edge for edge in begun.run.rising_s if edge >= begun.quiet_s)
    assert begun.window_s - begun.quiet_s == pytest.approx(1.25e-6, abs=2e-9)
    assert begun.end_s - begun.window_s == pytest.approx(20e-6, abs=2e-9)


def test_deck_stops_when_vout_never_nears_vref():
    # one unit of 0.25 mA cannot lift 1 mA off the fold, so VOUT stays near 75 mV
    assert loop.start(regulator(unit=STIFF_UNIT, units=1), 1e-3, 2e-3) is None


def test_deck_stops_just_past_twenty_microseconds():
    # a larger capacitor slows the climb from EN: VOUT first comes within 200 mV of VREF at
    # 19.80 us with 23 nF and at 20.14 us with 24 nF
    inside = loop.start(regulator(unit=STIFF_UNIT, cap_f=23e-9), STIFF_LOAD_A, 2e-3, phase=0.5)
    assert inside.near_s == pytest.approx(19.80e-6, abs=0.01e-6)
    assert loop.start(regulator(unit=STIFF_UNIT, cap_f=24e-9), STIFF_LOAD_A, 2e-3, phase=0.5) is None


def test_cycle_of_one_unit_lasts_two_periods():
    begun = loop.start(regulator(unit=STIFF_UNIT), STIFF_LOAD_A, 2e-3, phase=0.5)
    assert loop.cycle_length(begun) == pytest.approx(2e-6, abs=2e-9)
    # VOUT moves between the two codes' levels, 5.9 mV apart
    assert begun.ripple_1ma_mv == pytest.approx(5.9, abs=0.1)


def test_start_phase_sets_the_first_edge():
    # the first rising edge after EN comes (1 - phase) periods later
    for phase in (0.0, 0.3, 0.9):
        run = loop.Cycle(regulator(), loop.Load(0.0, 0.0), phase=phase).run(2e-6)
        assert run.rising_s[0] == pytest.approx((1 - phase) * 1e-6, abs=2e-9)


def test_step_comes_after_the_window_and_its_delay():
    begun = loop.start(regulator(unit=DAMPED_UNIT), 1e-3, 10e-3)
    early, late = loop.step(begun, 0.0), loop.step(begun, 0.7e-6)
    assert early["step_s"] == begun.end_s
    assert late["step_s"] == pytest.approx(begun.end_s + 0.7e-6)
    # the start is carried on from a copy, so it serves every delay
    assert loop.step(begun, 0.0) == early


# SGN

VCO_STEEP = loop.Curve([0.5, 1.4], [0.3e6, 10e6])


def adaptive(**change):
    values = dict(fixed_hz=None, vco=VCO_STEEP, cap_f=1.0, hold=False)
    values.update(change)
    return regulator(**values)


def periods(trace):
    return np.diff(trace.rising_s)


def test_wrong_zone_keeps_the_clock_at_its_floor():
    # VOUT sits 10 mV below VREF. An SGN offset of -20 mV still says "above", so the abs stage
    # passes -10 mV and VCTRL sits at the bottom: the clock runs at 0.3 MHz. With no offset it
    # runs at f(VB + G 10 mV)
    floor = adaptive(sign=loop.Sign(offset_v=-0.020))
    right = adaptive(sign=loop.Sign())
    load = loop.Load(0.0, 0.0)
    slow = loop.simulate(floor, load, 12e-6, code=0, vout_v=1.59)
    fast = loop.simulate(right, load, 12e-6, code=0, vout_v=1.59)
    assert periods(slow) == pytest.approx(1 / 0.3e6, abs=2e-9)
    assert periods(fast) == pytest.approx(1 / VCO_STEEP(0.5 + 13.0 * 0.010), abs=2e-9)


def test_sgn_delay_shifts_the_first_fast_edge_by_exactly_that_delay():
    # a floor of 1 Hz holds the phase still until SGN turns, and the first edge then comes 0.75
    # of a 10 MHz period later
    still = loop.Curve([0.5, 1.4], [1.0, 10e6])
    edges = []
    for delay in (0.0, 300e-9):
        regulator_ = adaptive(vco=still, sign=loop.Sign(delay_s=delay))
        trace = loop.simulate(regulator_, loop.Load(0.0, 0.0), 1e-6, code=0, vout_v=1.5, sign=1)
        edges.append(trace.rising_s[0])
    assert edges[0] == pytest.approx(75e-9, abs=2e-9)
    assert edges[1] - edges[0] == pytest.approx(300e-9, abs=1e-12)


def test_hysteresis_trips_at_half_its_width():
    # no clock edge in 20 us, and VOUT falls 1 mV/us from 5 mV above VREF, so SGN turns at
    # -1 mV (6 us) with 2 mV of hysteresis and at the offset plus that with an offset
    ramp = dict(fixed_hz=1.0, cap_f=1e-9)
    for sign, expected in ((loop.Sign(hysteresis_v=2e-3), 6e-6),
                           (loop.Sign(offset_v=-3e-3, hysteresis_v=2e-3), 9e-6)):
        trace = loop.simulate(regulator(sign=sign, **ramp), loop.Load(1e-6, 1e-6), 20e-6, code=0,
                              vout_v=1.605)
        assert trace.sign_s == pytest.approx([expected], abs=2e-9)


def test_hysteresis_stops_chatter_at_zero_error():
    # the stiff unit's one-unit cycle keeps VOUT within 3 mV of VREF, so SGN without hysteresis
    # turns at both crossings of every 2 us cycle and with 10 mV never
    counts = []
    for hysteresis in (0.0, 10e-3):
        trace = loop.simulate(regulator(unit=STIFF_UNIT, sign=loop.Sign(hysteresis_v=hysteresis)),
                              loop.Load(STIFF_LOAD_A, 0.0), 40e-6, code=8)
        counts.append(len(trace.sign_s))
    assert counts == [39, 0]


# S/H SWITCH AND START-UP

def test_drawn_switch_tracks_with_its_time_constant():
    # the control sits at its bottom through the 1 us start-up, then tracks VB + G 50 mV through
    # a 100 ns time constant
    regulator_ = adaptive(sign=loop.Sign(), startup_s=1e-6, track_s=loop.Curve([0.0, 2.0], [1e-7, 1e-7]))
    run = loop.Cycle(regulator_, loop.Load(0.0, 0.0), vout_v=1.55)
    assert run.held == 0.5
    run.run(1e-6 + 1e-7)
    wanted = 0.5 + 13.0 * 0.05
    assert run.held == pytest.approx(0.5 + (wanted - 0.5) * (1 - math.exp(-1)), rel=0.01)


def test_start_up_holds_the_clock_at_its_floor():
    regulator_ = adaptive(sign=loop.Sign(), startup_s=8e-6)
    trace = loop.simulate(regulator_, loop.Load(0.0, 0.0), 10e-6, code=0, vout_v=1.5, phase=0.0)
    assert trace.rising_s[0] == pytest.approx(1 / 0.3e6, abs=2e-9)
    assert periods(trace)[-1] < 0.2e-6


@pytest.mark.parametrize("change", [{"delay_s": -1e-9}, {"hysteresis_v": -1e-3}, {"offset_v": math.nan},
                                    {"delay_s": "5n"}])
def test_garbled_sign_is_refused(change):
    with pytest.raises(loop.LoopError):
        loop.Sign(**change)


def test_garbled_switch_and_start_up_are_refused():
    with pytest.raises(loop.LoopError):
        regulator(track_s=loop.Curve([0.0, 1.0], [1e-7, 0.0]))
    with pytest.raises(loop.LoopError):
        regulator(startup_s=-1e-6)
    with pytest.raises(loop.LoopError):
        regulator(sign="sgn")


# LOOP STUDY OUTPUTS

def test_study_table_written_whole_or_not_at_all(tmp_path, monkeypatch):
    from measolve import study

    old = tmp_path / "runs.csv"
    old.write_text("old table\n")
    result = (("base", "adaptive", "tt", 0.0, 0.0, 1e-6, None),)
    monkeypatch.setattr(study, "parts", lambda *args: {"loads": (1e-3, 10e-3), "unit_netlist": "layout"})
    monkeypatch.setattr(study, "cases", lambda design: [])

    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *args):
            return False

        def map(self, function, work, chunksize=1):
            return [list(result) + [("broken", "x", "tt", 0.0, "not a delay", None, None)]]

    monkeypatch.setattr(study, "ProcessPoolExecutor", Pool)
    with pytest.raises(TypeError):
        study.run(tmp_path, jobs=1)
    assert old.read_text() == "old table\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs.csv"]

    monkeypatch.setattr(Pool, "map", lambda self, function, work, chunksize=1: [list(result)])
    _, _, path = study.run(tmp_path, jobs=1)
    assert path.read_text().splitlines()[2].startswith("base,adaptive,tt,0.000,0.000,1.000,,")
    assert sorted(item.name for item in tmp_path.iterdir()) == ["runs.csv"]


# THE FIXED-CLOCK LOOP AGAINST THE MODEL

def test_fixed_figures_by_hand():
    # VOUT between 1.58 and 1.63 V every microsecond before the step, down to 0.1 V after it,
    # and between 1.59 and 1.61 V over the last 16 us
    time = np.arange(0, 70.001e-6, 0.1e-6)
    vout = np.where(np.floor(time * 1e6) % 2 == 0, 1.58, 1.63)
    vout[(time >= 30e-6) & (time < 40e-6)] = 0.1
    vout[time >= 40e-6] = np.where(np.floor(time[time >= 40e-6] * 1e6) % 2 == 0, 1.59, 1.61)
    code = np.where(time < 30e-6, 4 + (np.floor(time * 1e6) % 2), 24)
    figures = study.fixed_figures(time, vout, code)
    assert figures["ripple_1ma_mv"] == pytest.approx(50.0)
    assert figures["mean_error_1ma_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["undershoot_mv"] == pytest.approx(1605.0 - 100.0, abs=0.3)
    assert figures["ripple_end_mv"] == pytest.approx(20.0)
    assert figures["codes_1ma"] == [4, 5] and figures["code_end"] == 24


def test_fixed_figures_refuse_a_short_run():
    time = np.arange(0, 50e-6, 0.1e-6)
    with pytest.raises(loop.LoopError, match="before the windows"):
        study.fixed_figures(time, np.full(len(time), 1.6), np.full(len(time), 4))


def test_model_against_its_own_waveform(tmp_path):
    # a run folder written from the model's own trace gives the model's figures back
    design = study.parts()
    regulator_ = study.regulator(design, "ff", fixed_hz=study.FIXED_HZ)
    regulator_ = loop.replace(regulator_, unit=loop.Curve(*study.pass_unit.read_curve("schematic", "ff")))
    trace = loop.simulate(regulator_, loop.Load(1e-3, 10e-3, 29e-6), 69.001e-6, code=0, vout_v=0.0, phase=0.5)
    folder = tmp_path / "ff"
    folder.mkdir()
    rows = np.column_stack([trace.time_s + 1e-6, np.zeros(len(trace.time_s)), np.zeros(len(trace.time_s)),
                            trace.vout_v, trace.code, np.full(len(trace.time_s), 1.8)])
    rows = np.vstack([rows[::20], rows[-1:]])
    text = " time v(clk) v(dec) v(vout) v(code) v(vin)\n" + "\n".join(
        " ".join(f"{value:.10e}" for value in row) for row in rows)
    (folder / "loop_fixed.txt").write_text(text + "\n")
    bench, model = study.fixed_comparison(tmp_path, corners=["ff"], design=design)["ff"]
    assert bench["codes_1ma"] == model["codes_1ma"] == [4, 5]
    assert bench["ripple_1ma_mv"] == pytest.approx(model["ripple_1ma_mv"], rel=0.02)
    assert bench["code_end"] == model["code_end"]


def test_comparison_without_a_corner_fails(tmp_path):
    from measolve import spice
    with pytest.raises(spice.SpiceError, match="no table"):
        study.fixed_comparison(tmp_path, corners=["tt"], design=study.parts())


# STUDY SUMMARY

def study_rows(settles, case=("base", "adaptive")):
    figures = lambda settle: None if settle is None else {
        **{key: 1.0 for key in study.FIGURES}, "t_settle_us": settle, "sign_changes_1ma": 2}
    return [(*case, "tt", 0.0, 1e-6 * index, 1e-6, figures(settle)) for index, settle in enumerate(settles)]


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_summary_takes_the_worst_and_the_least_in_both_orders(order):
    rows = study.summary(study_rows(order) + study_rows((70.0, 60.0), ("base", "fixed")))
    adaptive = next(row for row in rows if row["value"] == "adaptive")
    assert adaptive["t_settle_us"] == 5.0 and adaptive["least_settle_us"] == 3.0
    assert adaptive["worst_at"] == (0.0, 1e6 * 1e-6 * order.index(5.0))
    assert adaptive["speedup_least"] == pytest.approx(60.0 / 5.0)


def test_summary_of_a_case_with_a_run_without_figures():
    rows = study.summary(study_rows((3.0, None)) + study_rows((70.0,), ("base", "fixed")))
    adaptive = next(row for row in rows if row["value"] == "adaptive")
    assert adaptive["t_settle_us"] is None and adaptive["speedup_least"] is None


class Codes:
    """A run that has already run, holding only its codes."""
    step_s = 1e-9

    def __init__(self, codes):
        self.codes = list(codes)

    def copy(self):
        return self

    def run(self, stop_s):
        return self


def up_moves(gaps):
    codes = [3]
    for gap in gaps:
        codes += [4] + [3] * (gap - 1)
    return codes + [4]


@pytest.mark.parametrize("gaps", [(50, 80, 50, 80, 50), (80, 50, 80, 50, 80)])
def test_cycle_of_two_unequal_gaps_spans_both_in_either_order(gaps):
    from types import SimpleNamespace
    begun = SimpleNamespace(run=Codes(up_moves(gaps)), end_s=0.0)
    assert loop.cycle_length(begun) == pytest.approx(130e-9)


@pytest.mark.parametrize("gaps", [(50, 80), (80, 50), (50, 80, 60, 90, 70)])
def test_cycle_without_a_repeat_is_the_whole_span(gaps):
    from types import SimpleNamespace
    begun = SimpleNamespace(run=Codes(up_moves(gaps)), end_s=0.0)
    assert loop.cycle_length(begun) == pytest.approx(sum(gaps) * 1e-9)


def test_cycle_with_the_least_code_twice_a_period():
    # 3, 4, 5, 6, 5, 4, 3, 4, 5, 4 repeated, each held 10 steps, visits 3 twice a period of 100
    from types import SimpleNamespace
    codes = [code for code in [3, 4, 5, 6, 5, 4, 3, 4, 5, 4] for _ in range(10)] * 6 + [3]
    assert loop.cycle_length(SimpleNamespace(run=Codes(codes), end_s=0.0)) == pytest.approx(100e-9)


def test_cycle_of_a_code_that_moves_up_once_is_none():
    from types import SimpleNamespace
    assert loop.cycle_length(SimpleNamespace(run=Codes([3, 3, 4, 5, 6]), end_s=0.0)) is None


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_dense_steps_start_from_the_slowest_phase(order):
    work = [(name, "adaptive" if name == "base" else "x", "tt", phase, "regulator", (1e-3, 1e-2))
            for name in ("base", "gain") for phase in (0.0, 0.5)]
    results = [("base", "adaptive", "tt", phase, 0.0, 0.1e-6, {"t_settle_us": settle})
               for phase, settle in zip((0.0, 0.5), order)]
    results += [("gain", "x", "tt", 0.0, 0.0, 0.1e-6, {"t_settle_us": 9.0})]
    jobs = study.dense(work, results)
    assert {job[0] for job in jobs} == {"dense base"}
    assert {job[3] for job in jobs} == {(0.0, 0.5)[order.index(5.0)]}
    delays = [delay for job in jobs for delay in job[6]]
    assert len(delays) == 25 and np.diff(delays) == pytest.approx(4e-9)


def test_dense_steps_of_a_long_cycle_are_capped():
    work = [("base", "adaptive", "tt", 0.0, "regulator", (1e-3, 1e-2))]
    results = [("base", "adaptive", "tt", 0.0, 0.0, 40e-6, {"t_settle_us": 3.0})]
    delays = [delay for job in study.dense(work, results) for delay in job[6]]
    assert len(delays) == study.DENSE_STEPS and np.diff(delays) == pytest.approx(0.1e-6)
