import math
from dataclasses import dataclass, field, replace

import numpy as np

from measolve.devices import TableError

BAND_V = 0.020
FOLD_V = 0.3
WINDOW_PERIODS = 8
STEP_S = 1e-9


class LoopError(ValueError):
    pass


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


@dataclass
class Regulator:
    """The loop's parts. unit gives one unit's current (A) against VOUT (V), vco the clock (Hz)
    against VCTRL (V). fixed_hz runs the loop on a fixed clock instead, as with CLK_SEL high.
    hold keeps the S/H's value while CLK is high; without it the control tracks the error."""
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

    def __post_init__(self):
        for name in ("vb_v", "gain", "control_low_v", "control_high_v", "vref_v", "cap_f",
                     "lag_s", "decide_s", "track_above_v", "amplifier_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) \
                    or (math.isinf(value) and name != "track_above_v"):
                raise LoopError(f"{name} = {value!r} is not a number")
        if self.cap_f <= 0 or self.gain < 0 or self.lag_s < 0 or self.decide_s < 0 \
                or self.amplifier_s < 0:
            raise LoopError("the capacitor must be positive, and the gain, lag and decision time not negative")
        if not self.control_low_v < self.control_high_v:
            raise LoopError("the control range must rise")
        if isinstance(self.units, bool) or not isinstance(self.units, (int, float)) \
                or not math.isfinite(self.units) or int(self.units) != self.units or self.units < 1:
            raise LoopError(f"units = {self.units!r} must be a positive whole number")
        if self.fixed_hz is not None and (isinstance(self.fixed_hz, bool)
                                          or not isinstance(self.fixed_hz, (int, float))
                                          or not 0 < self.fixed_hz < math.inf):
            raise LoopError(f"a fixed clock of {self.fixed_hz!r} Hz")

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


# CYCLE MODEL
# VOUT integrates the units' current less the load's into the capacitor on a fixed time step. The
# comparator decides at each rising edge on VOUT as it was lag_s before, and DEC changes decide_s
# later. The abs stage passes DEC's sign times VOUT - VREF, so a stale DEC after a step drives
# the control below VB. Each falling edge moves the code by one unit, saturating at both ends
# (DEC high drops a unit). The clock's phase advances at f(VCTRL), and VCTRL is held while CLK
# is high when the S/H holds, except while the error is above track_above_v.

def simulate(regulator, load, stop_s, code=0, vout_v=None, dec=1, step_s=STEP_S, stop_when=None):
    if not stop_s > 0 or not step_s > 0:
        raise LoopError("the run and its step must be positive")
    if not 0 <= code <= regulator.units:
        raise LoopError(f"a code of {code} outside 0 to {regulator.units}")
    steps = int(math.ceil(stop_s / step_s))
    vout = regulator.vref_v if vout_v is None else float(vout_v)
    lag_steps = int(round(regulator.lag_s / step_s))
    history = np.full(lag_steps + 1, vout)
    times = np.empty(steps)
    volts = np.empty(steps)
    codes = np.empty(steps, dtype=int)
    trace = Trace(times, volts, codes)
    phase = 0.25
    held = dec * (vout - regulator.vref_v)
    amplified = held
    follow = 1.0 if regulator.amplifier_s == 0 else min(1.0, step_s / regulator.amplifier_s)
    pending = None
    high = False
    count = steps
    for index in range(steps):
        time = index * step_s
        current = code * regulator.unit(vout) - load.current(time, vout)
        vout += current * step_s / regulator.cap_f
        history[index % (lag_steps + 1)] = vout
        if pending is not None and time >= pending[0]:
            dec = pending[1]
            pending = None
        amplified += (dec * (vout - regulator.vref_v) - amplified) * follow
        if not (regulator.hold and high) or abs(amplified) > regulator.track_above_v:
            held = amplified
        phase += regulator.frequency(held) * step_s
        if phase >= 1.0:
            phase -= 1.0
            high = True
            seen = history[(index + 1) % (lag_steps + 1)]
            pending = (time + regulator.decide_s, 1 if seen > regulator.vref_v else -1)
            trace.rising_s.append(time)
        elif high and phase >= 0.5:
            high = False
            code = min(max(code - dec, 0), regulator.units)
            trace.falling_s.append(time)
        times[index], volts[index], codes[index] = time, vout, code
        if stop_when is not None and stop_when(trace, index):
            count = index + 1
            break
    trace.time_s, trace.vout_v, trace.code = times[:count], volts[:count], codes[:count]
    return trace


# FIGURES OF A LOAD STEP
# As the load_step bench defines them: the 1 mA window is the 8 periods before the step, the
# undershoot is that window's mean less the lowest VOUT after the step, t_settle runs from the
# start of the edge to the last time VOUT is outside VREF +- 20 mV, and the 10 mA window is the
# 8 periods after 8 periods inside the band. A run that has not settled 200 us after its step
# gives no figures.

SETTLE_LIMIT_S = 200e-6


def _window(trace, start_s, periods):
    """VOUT over the periods between rising edges, from the first rising edge at or after start_s."""
    edges = [edge for edge in trace.rising_s if edge >= start_s]
    if len(edges) < periods + 1:
        return None
    chosen = (trace.time_s >= edges[0]) & (trace.time_s < edges[periods])
    return trace.vout_v[chosen]


def step_figures(regulator, low_a, high_a, delay_s, before_s=60e-6, edge_s=1e-6, step_s=STEP_S):
    """Figures of one load step that starts delay_s after before_s of running at low_a. The
    loop at 1 mA is a limit cycle of several clock periods, so a study steps the load at delays
    spread over more than one cycle."""
    if not 0 <= delay_s < SETTLE_LIMIT_S:
        raise LoopError(f"a step delay of {delay_s!r} s")
    if not 0 < low_a < high_a:
        raise LoopError(f"a step from {low_a!r} A to {high_a!r} A")
    start_code = min(regulator.units, max(0, round(low_a / regulator.unit(regulator.vref_v))))
    start = before_s + delay_s
    load = Load(low_a, high_a, start, edge_s)

    state = {"outside": start}

    def done(trace, index):
        time = trace.time_s[index]
        if time <= start:
            return False
        if abs(trace.vout_v[index] - regulator.vref_v) > BAND_V:
            state["outside"] = time
        edges = sum(1 for edge in trace.rising_s[-2 * WINDOW_PERIODS - 2:] if edge > state["outside"])
        return edges > 2 * WINDOW_PERIODS or time > start + SETTLE_LIMIT_S

    trace = simulate(regulator, load, start + SETTLE_LIMIT_S + 40e-6, code=start_code, step_s=step_s,
                     stop_when=done)
    if state["outside"] > start + SETTLE_LIMIT_S - step_s or trace.time_s[-1] > start + SETTLE_LIMIT_S:
        return None
    before_edges = [edge for edge in trace.rising_s if edge < start]
    if len(before_edges) < WINDOW_PERIODS + 1:
        raise LoopError(f"the clock made {len(before_edges)} edges before the step, too few "
                        "for the window")
    window = trace.vout_v[(trace.time_s >= before_edges[-WINDOW_PERIODS - 1])
                          & (trace.time_s < before_edges[-1])]
    inside = [edge for edge in trace.rising_s if edge > state["outside"]]
    after = _window(trace, inside[WINDOW_PERIODS], WINDOW_PERIODS) if len(inside) > WINDOW_PERIODS else None
    if after is None or len(window) == 0:
        return None
    following = trace.vout_v[trace.time_s >= start]
    return {
        "t_settle_us": 1e6 * (state["outside"] - start),
        "undershoot_mv": 1e3 * (window.mean() - following.min()),
        "ripple_1ma_mv": 1e3 * (window.max() - window.min()),
        "dc_error_1ma_mv": 1e3 * abs(window.mean() - regulator.vref_v),
        "ripple_10ma_mv": 1e3 * (after.max() - after.min()),
        "dc_error_10ma_mv": 1e3 * abs(after.mean() - regulator.vref_v),
    }


# LENGTH OF THE LOAD_STEP BENCH
# One transient of the bench from EN: the code climbs from 0 with VOUT at 0 V and the load at
# low_a, the first window starts once the code has not moved one way for 8 periods, the load
# steps after that window, and the run ends after 8 periods inside the band and the 8-period
# window that follows. The simulated time and the clock's periods give the bench's cost.

def bench_length(regulator, low_a, high_a, edge_s=1e-6, step_s=STEP_S, limit_s=400e-6):
    """Times (s) of the bench's stages and the rising edges of CLK in one transient, or None
    where the run has not ended by limit_s. quiet_s is the falling edge at which the code has
    not moved one way for 8 periods, and the window starts at the next rising edge."""
    if not 0 < low_a < high_a:
        raise LoopError(f"a step from {low_a!r} A to {high_a!r} A")
    load = Load(low_a, high_a, math.inf, edge_s)
    state = {"quiet_edges": None, "step_s": None, "outside_s": None, "end_s": None,
             "vout_10us_v": None}
    falls = []

    def done(trace, index):
        time = trace.time_s[index]
        if state["vout_10us_v"] is None and time >= 10e-6:
            state["vout_10us_v"] = trace.vout_v[index]
        if len(trace.falling_s) > len(falls):
            falls.append(trace.code[index])
        if state["quiet_edges"] is None:
            moves = np.diff(falls[-WINDOW_PERIODS - 1:])
            if len(moves) == WINDOW_PERIODS and not (np.all(moves >= 0) or np.all(moves <= 0)):
                state["quiet_edges"] = len(trace.rising_s)
                state["quiet_s"] = time
        elif state["step_s"] is None:
            if len(trace.rising_s) >= state["quiet_edges"] + WINDOW_PERIODS:
                # the load of simulate() is read at every step, so the edge starts from here
                load.start_s = state["step_s"] = state["outside_s"] = time
        else:
            if abs(trace.vout_v[index] - regulator.vref_v) > BAND_V:
                state["outside_s"] = time
            inside = sum(1 for edge in trace.rising_s[-2 * WINDOW_PERIODS - 2:] if edge > state["outside_s"])
            if inside > 2 * WINDOW_PERIODS:
                state["end_s"] = time
                return True
        return False

    trace = simulate(regulator, load, limit_s, code=0, vout_v=0.0, step_s=step_s, stop_when=done)
    if state["end_s"] is None:
        return None
    return {"quiet_s": state["quiet_s"], "step_s": state["step_s"],
            "settle_s": state["outside_s"] - state["step_s"], "end_s": state["end_s"],
            "periods": len(trace.rising_s), "vout_10us_v": state["vout_10us_v"]}


def worst(results, figure="t_settle_us"):
    """The step delay whose run gives the largest figure, and that run. A run without figures
    is the worst of all."""
    if not results:
        raise LoopError("no runs to choose from")
    for phase, figures in results.items():
        if figures is None:
            return phase, None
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
