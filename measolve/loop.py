import copy
import math
from dataclasses import dataclass, field, replace

import numpy as np

BAND_V = 0.020
FOLD_V = 0.3
WINDOW_PERIODS = 8
STEP_S = 1e-9

# the load_step bench's own sequence
FIRST_WINDOW_S = 20e-6          # the 1 mA window starts no earlier than this after EN
NEAR_V = 0.200                  # VOUT must have come this close to VREF by FIRST_WINDOW_S
SETTLE_LIMIT_S = 200e-6
QUIET_LIMIT_S = 200e-6


class LoopError(ValueError):
    pass


def _number(name, value, finite=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) \
            or (finite and math.isinf(value)):
        raise LoopError(f"{name} = {value!r} is not a number")


@dataclass
class Curve:
    """y against x, interpolated linearly and held at the ends."""
    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        try:
            self.x = np.asarray(self.x, dtype=float)
            self.y = np.asarray(self.y, dtype=float)
        except (TypeError, ValueError):
            raise LoopError("a curve holds a value that is not a number") from None
        if self.x.ndim != 1 or self.x.shape != self.y.shape or len(self.x) < 2:
            raise LoopError("a curve needs two points or more, as many y as x")
        if not np.all(np.isfinite(self.x)) or not np.all(np.isfinite(self.y)):
            raise LoopError("a curve holds a value that is not a number")
        if np.any(np.diff(self.x) <= 0):
            raise LoopError("a curve's x must rise")

    def __call__(self, value):
        return float(np.interp(value, self.x, self.y))


class _Lookup:
    """A curve resampled on an even grid, which the cycle model reads at every time step. The
    grid holds every point of the curve to within 1 % of its step, so only a corner between
    two grid points is rounded."""
    __slots__ = ("start", "scale", "values", "last")

    def __init__(self, curve, step):
        points = max(2, int(math.ceil((curve.x[-1] - curve.x[0]) / step)) + 1)
        grid = np.linspace(curve.x[0], curve.x[-1], points)
        self.start = float(curve.x[0])
        self.scale = (points - 1) / float(curve.x[-1] - curve.x[0])
        self.values = [float(value) for value in np.interp(grid, curve.x, curve.y)]
        self.last = points - 1

    def __call__(self, value):
        position = (value - self.start) * self.scale
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[self.last]
        index = int(position)
        low = self.values[index]
        return low + (self.values[index + 1] - low) * (position - index)


@dataclass
class Sign:
    """SGN, the continuous comparator that steers the abs stage. It says VOUT is above VREF once
    VOUT - VREF passes offset_v + hysteresis_v / 2, below once it falls under offset_v -
    hysteresis_v / 2, and its output follows delay_s later."""
    delay_s: float = 0.0
    offset_v: float = 0.0
    hysteresis_v: float = 0.0

    def __post_init__(self):
        for name in ("delay_s", "offset_v", "hysteresis_v"):
            _number(name, getattr(self, name))
        if self.delay_s < 0 or self.hysteresis_v < 0:
            raise LoopError("SGN's delay and hysteresis must not be negative")

    @property
    def wrong_zone_v(self):
        """How far VOUT can sit on the wrong side of VREF with SGN still saying the other."""
        return abs(self.offset_v) + self.hysteresis_v / 2


@dataclass
class Regulator:
    """The loop's parts. unit gives one unit's current (A) against VOUT (V), vco the clock (Hz)
    against VCTRL (V). fixed_hz runs the loop on a fixed clock instead, as with CLK_SEL high.
    sign steers the abs stage (SGN); without it the held DEC does. hold keeps the S/H's value
    while CLK is high, and track_s gives the S/H's tracking time constant against VCTRL
    (None tracks at once)."""
    unit: Curve
    vco: Curve
    vb_v: float
    gain: float
    control_low_v: float
    control_high_v: float
    vref_v: float = 1.6
    cap_f: float = 1e-9
    units: int = 64
    lag_s: float = 0.0
    decide_s: float = 0.0
    hold: bool = True
    track_above_v: float = math.inf
    amplifier_s: float = 0.0
    fixed_hz: float | None = None
    sign: Sign | None = None
    track_s: Curve | None = None
    startup_s: float = 0.0

    def __post_init__(self):
        for name in ("vb_v", "gain", "control_low_v", "control_high_v", "vref_v", "cap_f",
                     "lag_s", "decide_s", "track_above_v", "amplifier_s", "startup_s"):
            _number(name, getattr(self, name), finite=name != "track_above_v")
        if self.cap_f <= 0 or self.gain < 0 or self.lag_s < 0 or self.decide_s < 0 \
                or self.amplifier_s < 0 or self.startup_s < 0:
            raise LoopError("the capacitor must be positive, and the gain, lag, decision, "
                            "amplifier and start-up times not negative")
        if not self.control_low_v < self.control_high_v:
            raise LoopError("the control range must rise")
        if isinstance(self.units, bool) or not isinstance(self.units, (int, float)) \
                or not math.isfinite(self.units) or int(self.units) != self.units or self.units < 1:
            raise LoopError(f"units = {self.units!r} must be a positive whole number")
        if self.fixed_hz is not None and (isinstance(self.fixed_hz, bool)
                                          or not isinstance(self.fixed_hz, (int, float))
                                          or not 0 < self.fixed_hz < math.inf):
            raise LoopError(f"a fixed clock of {self.fixed_hz!r} Hz")
        if self.sign is not None and not isinstance(self.sign, Sign):
            raise LoopError(f"the abs stage's sign source {self.sign!r}")
        if self.track_s is not None and not (isinstance(self.track_s, Curve)
                                             and np.all(self.track_s.y > 0)):
            raise LoopError("the S/H's tracking time constant must be a curve of positive times")

    def control(self, error_v):
        """VCTRL for the error that the abs stage passes (P - N)."""
        return min(max(self.vb_v + self.gain * error_v, self.control_low_v), self.control_high_v)

    def frequency(self, error_v):
        return self.fixed_hz if self.fixed_hz is not None else self.vco(self.control(error_v))


@dataclass
class Load:
    """I = Iset min(1, V / 0.3 V), Iset rising from low_a to high_a over edge_s from start_s."""
    low_a: float
    high_a: float
    start_s: float = math.inf
    edge_s: float = 1e-6

    def current(self, time_s, vout_v):
        if time_s <= self.start_s:
            target = self.low_a
        elif time_s >= self.start_s + self.edge_s:
            target = self.high_a
        else:
            target = self.low_a + (self.high_a - self.low_a) * (time_s - self.start_s) / self.edge_s
        return target * min(1.0, max(vout_v, 0.0) / FOLD_V)


@dataclass
class Trace:
    time_s: np.ndarray
    vout_v: np.ndarray
    code: np.ndarray
    rising_s: list = field(default_factory=list)
    falling_s: list = field(default_factory=list)
    sign_s: list = field(default_factory=list)      # changes of the abs stage's steering


# CYCLE MODEL
# VOUT integrates the units' current less the load's into the capacitor on a fixed time step. The
# comparator decides at each rising edge on VOUT as it was lag_s before, and DEC changes decide_s
# later. The abs stage passes the steering sign times VOUT - VREF, the error amplifier follows
# through amplifier_s, and VCTRL = VB + G (P - N) within the control range. The S/H tracks
# VCTRL through its switch and holds it while CLK is high, except while the error is above
# track_above_v. Each falling edge moves the code by one unit, saturating at both ends (DEC high
# drops a unit). The clock's phase advances at f(VCTRL). Until startup_s has passed, the error
# amplifier's output sits at the bottom of its range and the clock at its floor.

class Cycle:
    """One run of the cycle model, which can be copied at any point and carried on."""

    def __init__(self, regulator, load, code=0, vout_v=None, dec=1, phase=0.25, sign=None,
                 step_s=STEP_S):
        if not step_s > 0:
            raise LoopError("the time step must be positive")
        if not 0 <= code <= regulator.units:
            raise LoopError(f"a code of {code} outside 0 to {regulator.units}")
        _number("phase", phase)
        if not 0 <= phase < 1:
            raise LoopError(f"a start phase of {phase!r}, outside 0 to 1")
        self.regulator = regulator
        self.load = load
        self.step_s = step_s
        self.index = 0
        self.code = int(code)
        self.vout = regulator.vref_v if vout_v is None else float(vout_v)
        self.dec = dec
        self.phase = phase
        self.high = False
        self.pending = None
        self.history = [self.vout] * (int(round(regulator.lag_s / step_s)) + 1)
        error = self.vout - regulator.vref_v
        if regulator.sign is not None:
            if sign is None:
                sign = 1 if error > regulator.sign.offset_v else -1
            self.raw = sign
            self.delayed = [sign] * (int(round(regulator.sign.delay_s / step_s)) + 1)
        self.steer = sign if regulator.sign is not None else dec
        self.amplified = self.steer * error
        self.held = regulator.control_low_v if regulator.startup_s > 0 \
            else regulator.control(self.amplified)
        self.times, self.volts, self.codes = [], [], []
        self.rising_s, self.falling_s, self.sign_s = [], [], []

    def copy(self):
        return copy.deepcopy(self)

    @property
    def time_s(self):
        return self.index * self.step_s

    def trace(self):
        return Trace(np.array(self.times), np.array(self.volts), np.array(self.codes, dtype=int),
                     self.rising_s, self.falling_s, self.sign_s)

    def run(self, stop_s, stop_when=None):
        """Carries the run on to stop_s, or until stop_when(self) is true after a step."""
        regulator, load, step = self.regulator, self.load, self.step_s
        unit = _Lookup(regulator.unit, 1e-3)
        vco = None if regulator.fixed_hz is not None else _Lookup(regulator.vco, 1e-3)
        track = None if regulator.track_s is None else _Lookup(regulator.track_s, 1e-3)
        sign = regulator.sign
        cap, vref, units = regulator.cap_f, regulator.vref_v, regulator.units
        low_v, high_v = regulator.control_low_v, regulator.control_high_v
        vb, gain = regulator.vb_v, regulator.gain
        follow = 1.0 if regulator.amplifier_s == 0 else min(1.0, step / regulator.amplifier_s)
        history, lags = self.history, len(self.history)
        if sign is not None:
            delayed, delays = self.delayed, len(self.delayed)
            upper = sign.offset_v + sign.hysteresis_v / 2
            lower = sign.offset_v - sign.hysteresis_v / 2
        times, volts, codes = self.times, self.volts, self.codes
        stop_index = int(math.ceil(stop_s / step - 1e-9))
        vout, code, phase, high = self.vout, self.code, self.phase, self.high
        dec, pending, steer = self.dec, self.pending, self.steer
        amplified, held = self.amplified, self.held
        raw = self.raw if sign is not None else 0
        hold, track_above = regulator.hold, regulator.track_above_v
        startup, decide, fixed = regulator.startup_s, regulator.decide_s, regulator.fixed_hz
        index = self.index
        while index < stop_index:
            time = index * step

            # VOUT
            vout += (code * unit(vout) - load.current(time, vout)) * step / cap
            history[index % lags] = vout

            # DEC and the abs stage's steering
            if pending is not None and time >= pending[0]:
                dec = pending[1]
                pending = None
            error = vout - vref
            if sign is None:
                turned = dec
            else:
                if raw > 0 and error < lower:
                    raw = -1
                elif raw < 0 and error > upper:
                    raw = 1
                delayed[index % delays] = raw
                turned = delayed[(index + 1) % delays]
            if turned != steer:
                steer = turned
                self.sign_s.append(time)

            # error amplifier and S/H
            amplified += (steer * error - amplified) * follow
            if time < startup:
                wanted = low_v
            else:
                wanted = min(max(vb + gain * amplified, low_v), high_v)
            if not (hold and high) or abs(amplified) > track_above:
                if track is None:
                    held = wanted
                else:
                    held += (wanted - held) * min(1.0, step / track(held))

            # clock
            phase += (fixed if vco is None else vco(held)) * step
            if phase >= 1.0:
                phase -= 1.0
                high = True
                seen = history[(index + 1) % lags]
                pending = (time + decide, 1 if seen > vref else -1)
                self.rising_s.append(time)
            elif high and phase >= 0.5:
                high = False
                code = min(max(code - dec, 0), units)
                self.falling_s.append(time)
            times.append(time)
            volts.append(vout)
            codes.append(code)
            index += 1
            if stop_when is not None:
                self._keep(index, vout, code, phase, high, dec, pending, steer, amplified, held, raw)
                if stop_when(self):
                    break
        self._keep(index, vout, code, phase, high, dec, pending, steer, amplified, held, raw)
        return self

    def _keep(self, index, vout, code, phase, high, dec, pending, steer, amplified, held, raw):
        self.index, self.vout, self.code, self.phase, self.high = index, vout, code, phase, high
        self.dec, self.pending, self.steer, self.amplified, self.held = dec, pending, steer, amplified, held
        if self.regulator.sign is not None:
            self.raw = raw


def simulate(regulator, load, stop_s, code=0, vout_v=None, dec=1, step_s=STEP_S, phase=0.25,
             sign=None):
    """A run from t = 0 to stop_s, as a trace."""
    if not stop_s > 0:
        raise LoopError("the run must be positive")
    return Cycle(regulator, load, code, vout_v, dec, phase, sign, step_s).run(stop_s).trace()


# THE LOAD_STEP BENCH'S SEQUENCE
# From EN (t = 0): every unit off, VOUT at 0 V, the load at low_a. The first window (8 periods)
# starts at the first rising edge once the code has not moved one way for 8 periods and no
# earlier than 20 us after EN. VOUT must have come within 200 mV of VREF by then, or the deck
# stops. The load steps at the end of the window (a study adds a delay to move the step's phase
# in the 1 mA cycle). The undershoot is the window's mean less the lowest VOUT after the step,
# t_settle runs from the start of the edge to the last time outside VREF +- 20 mV, and the 10 mA
# window is the 8 periods after 8 periods inside the band. A run that has not settled 200 us
# after its step gives no figures.

@dataclass
class Start:
    """A run from EN carried to the end of the 1 mA window, with that window's figures."""
    run: Cycle
    near_s: float
    quiet_s: float
    window_s: float
    end_s: float
    ripple_1ma_mv: float
    dc_error_1ma_mv: float
    mean_v: float


def start(regulator, low_a, high_a, phase=0.0, edge_s=1e-6, step_s=STEP_S):
    """The bench's run from EN to the end of its first window, or None where the deck would
    stop (VOUT not once within 200 mV of VREF by 20 us) or the code never stops moving one way."""
    if not 0 < low_a < high_a:
        raise LoopError(f"a step from {low_a!r} A to {high_a!r} A")
    run = Cycle(regulator, Load(low_a, high_a, math.inf, edge_s), code=0, vout_v=0.0, dec=1,
                phase=phase, step_s=step_s)
    state = {"near": None, "quiet": None, "window": None, "falls": 0}
    codes = []

    def quiet(cycle):
        if state["near"] is None and abs(cycle.vout - regulator.vref_v) <= NEAR_V:
            state["near"] = cycle.time_s
        if len(cycle.falling_s) > state["falls"]:
            state["falls"] = len(cycle.falling_s)
            codes.append(cycle.code)
            moves = np.diff(codes[-WINDOW_PERIODS - 1:])
            if state["quiet"] is None and len(moves) == WINDOW_PERIODS \
                    and not (np.all(moves >= 0) or np.all(moves <= 0)):
                state["quiet"] = cycle.time_s
        if state["quiet"] is not None and cycle.rising_s and cycle.rising_s[-1] == cycle.times[-1] \
                and cycle.rising_s[-1] >= FIRST_WINDOW_S:
            state["window"] = len(cycle.rising_s) - 1
            return True
        return cycle.time_s > FIRST_WINDOW_S and state["near"] is None

    run.run(QUIET_LIMIT_S, quiet)
    if state["window"] is None or state["near"] is None or state["near"] > FIRST_WINDOW_S:
        return None
    first = state["window"]
    run.run(QUIET_LIMIT_S + 100e-6, lambda cycle: len(cycle.rising_s) > first + WINDOW_PERIODS)
    if len(run.rising_s) <= first + WINDOW_PERIODS:
        return None
    window_s, end_s = run.rising_s[first], run.rising_s[first + WINDOW_PERIODS]
    begin = int(round(window_s / step_s))
    stop = int(round(end_s / step_s))
    window = np.array(run.volts[begin:stop])
    return Start(run, state["near"], state["quiet"], window_s, end_s,
                 1e3 * (window.max() - window.min()),
                 1e3 * abs(window.mean() - regulator.vref_v), float(window.mean()))


def step(begun, delay_s=0.0):
    """The load step delay_s after the end of the first window of a Start, carried on from a
    copy of its run. Figures and the run's length, or None where it has not settled in 200 us."""
    _number("delay_s", delay_s)
    if not 0 <= delay_s < SETTLE_LIMIT_S:
        raise LoopError(f"a step delay of {delay_s!r} s")
    run = begun.run.copy()
    regulator, step_s = run.regulator, run.step_s
    start_s = begun.end_s + delay_s
    run.load = replace(run.load, start_s=start_s)
    state = {"outside": start_s, "edges": len(run.rising_s), "inside": 0}

    def settled(cycle):
        time = cycle.time_s
        if time <= start_s:
            state["edges"] = len(cycle.rising_s)
            return False
        if abs(cycle.vout - regulator.vref_v) > BAND_V:
            state["outside"] = time
            state["inside"] = 0
        if len(cycle.rising_s) > state["edges"]:
            state["edges"] = len(cycle.rising_s)
            if cycle.rising_s[-1] > state["outside"]:
                state["inside"] += 1
        return state["inside"] > 2 * WINDOW_PERIODS or time > start_s + SETTLE_LIMIT_S

    run.run(start_s + SETTLE_LIMIT_S + 100e-6, settled)
    if state["outside"] > start_s + SETTLE_LIMIT_S - step_s or run.time_s > start_s + SETTLE_LIMIT_S:
        return None
    inside = [edge for edge in run.rising_s if edge > state["outside"]]
    after = _between(run, inside[WINDOW_PERIODS], inside[2 * WINDOW_PERIODS])
    following = np.array(run.volts[int(round(start_s / step_s)):])
    return {
        "t_settle_us": 1e6 * (state["outside"] - start_s),
        "undershoot_mv": 1e3 * (begun.mean_v - following.min()),
        "ripple_10ma_mv": 1e3 * (after.max() - after.min()),
        "dc_error_10ma_mv": 1e3 * abs(after.mean() - regulator.vref_v),
        "step_s": start_s, "end_s": run.time_s, "periods": len(run.rising_s),
    }


def _between(run, begin_s, end_s):
    return np.array(run.volts[int(round(begin_s / run.step_s)):int(round(end_s / run.step_s))])


# THE 1 MA CYCLE
# The code's limit cycle at the low load is measured on the run after the first window: the
# longest time between two moves up from the least code seen. A study steps the load at delays
# spread over that length.

def cycle_length(begun, span_s=40e-6):
    """The 1 mA cycle (s): the gaps between moves of the code up from its least value, over
    span_s of the low load after the first window, repeat with a period of some number of gaps,
    and the cycle is the longest run of that many gaps. Where no period repeats, it is the whole
    time between the first and the last such move. None if the code moved up from there fewer
    than twice (no cycle to measure)."""
    run = begun.run.copy()
    run.run(begun.end_s + span_s)
    first = int(round(begun.end_s / run.step_s))
    codes = np.array(run.codes[first:])
    least = codes.min()
    ups = np.flatnonzero((codes[:-1] == least) & (codes[1:] > least))
    if len(ups) < 2:
        return None
    gaps = np.diff(ups)
    for period in range(1, len(gaps) // 2 + 1):
        tolerance = np.maximum(3, 0.02 * gaps[period:])
        if np.all(np.abs(gaps[period:] - gaps[:-period]) <= tolerance):
            spans = [gaps[index:index + period].sum() for index in range(len(gaps) - period + 1)]
            return float(max(spans) * run.step_s)
    return float((ups[-1] - ups[0]) * run.step_s)


def bench(regulator, low_a, high_a, phase=0.0, delay_s=0.0, edge_s=1e-6, step_s=STEP_S):
    """Every figure of one run of the bench's sequence and its stage times, or None."""
    begun = start(regulator, low_a, high_a, phase, edge_s, step_s)
    if begun is None:
        return None
    stepped = step(begun, delay_s)
    if stepped is None:
        return None
    return {"quiet_s": begun.quiet_s, "window_s": begun.window_s, "near_s": begun.near_s,
            "ripple_1ma_mv": begun.ripple_1ma_mv, "dc_error_1ma_mv": begun.dc_error_1ma_mv,
            **stepped}


def worst(results, figure="t_settle_us"):
    """The key whose run gives the largest figure, and that run. A run without figures is the
    worst of all."""
    if not results:
        raise LoopError("no runs to choose from")
    for key, figures in results.items():
        if figures is None:
            return key, None
    return max(results.items(), key=lambda item: item[1][figure])


# PARTS FROM THE SIZING TOOL

def unit_curve(unit, corner, vin_v=1.8, points=33):
    """One unit's current against VOUT from the pfet tables. The tables stop at 0.1 V across
    the device, so the curve runs from VIN - 0.15 V to zero at VIN in a straight line, as the
    triode current nearly does."""
    from measolve import pass_unit
    volts = np.linspace(0.05, vin_v - 0.15, points)
    currents = [pass_unit.unit_current(unit["width_um"], corner, unit["length_um"], vin_v,
                                       vin_v - volt, unit["series_ohm_um"]) for volt in volts]
    return Curve(np.append(volts, vin_v), np.append(currents, 0.0))


def vco_curve(sizes, corner, low_v, high_v, points=31, wiring=True):
    """The VCO's frequency against VCTRL over the control range."""
    from measolve import vco
    volts = np.linspace(low_v, high_v, points)
    return Curve(volts, [vco.frequency(sizes, corner, volt, wiring) for volt in volts])
