# Closed-loop settling model

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from extract import settling

# settling band on the SAR capacitors, and the time resolution of a step
BAND = 1e-3
RESOLUTION = 10e-12

# forms of the model, by whether they carry the pair's curve and the buffer's zero
FORMS = {(False, False): "twopole", (True, False): "curve", (False, True): "zero", (True, True): "curve_zero"}
OPTIONAL = ("f_z", "curve")
# the normalised curve must have flattened to this slope at its end
CURVE_END_SLOPE = 0.05
# the curve's first segment must keep the small-signal slope within this fraction
CURVE_START_SLOPE = 0.05


class ModelError(ValueError):
    pass


def _numbers(name, values):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"curve {name} holds something other than numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"curve {name} is not a list of finite numbers")
    return array


@dataclass(frozen=True)
class Curve:
    """The first stage's large-signal curve, normalised and odd.

    drive    u = gm1 vd / I_end, the gate difference in units of its linear range
    current  c = I_d(vd) / I_end, the differential output current over its end value

    Only u >= 0 is kept, since c(-u) = -c(u). c starts with slope 1 and ends at 1, so a
    small-signal rate r becomes SR c(r / SR), which is r while r is small and SR at most.
    """

    drive: tuple
    current: tuple

    def __post_init__(self):
        drive = _numbers("drive", self.drive)
        current = _numbers("current", self.current)
        if len(drive) != len(current) or len(drive) < 10:
            raise ModelError(f"curve has {len(drive)} drive and {len(current)} current points, not 10 or more of each")
        if drive[0] != 0 or current[0] != 0:
            raise ModelError("curve does not start at zero drive and zero current")
        if np.any(np.diff(drive) <= 0):
            raise ModelError("curve drive does not rise at every point")
        if np.any(np.diff(current) < 0):
            raise ModelError("curve current falls where the drive rises")
        if abs(current[-1] - 1) > 1e-9:
            raise ModelError(f"curve ends at {current[-1]:g}, not at 1")
        start = current[1] / drive[1]
        if abs(start - 1) > CURVE_START_SLOPE:
            raise ModelError(f"curve starts with slope {start:.4f}, not 1")
        end = (current[-1] - current[-2]) / (drive[-1] - drive[-2])
        if end > CURVE_END_SLOPE:
            raise ModelError(f"curve still rises with slope {end:.4f} at its end, so the sweep stops short of the end value")
        object.__setattr__(self, "drive", tuple(float(value) for value in drive))
        object.__setattr__(self, "current", tuple(float(value) for value in current))

    def value(self, u):
        """c(u), odd, and held at 1 beyond the last point."""
        return math.copysign(float(np.interp(abs(u), self.drive, self.current)), u)


@dataclass(frozen=True)
class Parameters:
    """Differential quantities of the gain-of-two stage, in volts, seconds and hertz.

    gain   G = Cin / Cf, the ideal closed-loop gain
    beta   feedback factor Cf / (Cf + Cin + Cp)
    a0     amplifier DC gain A0 at the hold point
    f_p1   dominant pole of the amplifier
    f_p2   non-dominant pole
    slew   SR, slew rate of the differential output
    offset Vos, input-referred offset at the pair gates
    noise  white input noise density referred to INP - INN, V/rtHz
    f_z    the current buffer's left-half-plane zero, or None for two poles alone
    curve  the first stage's normalised large-signal curve, or None for a hard slew limit
    """

    gain: float
    beta: float
    a0: float
    f_p1: float
    f_p2: float
    slew: float
    offset: float
    noise: float
    f_z: float | None = None
    curve: Curve | None = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in OPTIONAL and value is None:
                continue
            if field.name == "curve":
                if not isinstance(value, Curve):
                    raise ModelError(f"parameter curve is {type(value).__name__}, not a curve")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
            if field.name != "offset" and value <= 0:
                raise ModelError(f"parameter {field.name} is {value:g}, not positive")
        if self.beta >= 1:
            raise ModelError(f"feedback factor {self.beta:g} is not below 1")
        if self.f_p2 <= self.f_p1:
            raise ModelError(f"f_p2 = {self.f_p2:g} Hz lies below f_p1 = {self.f_p1:g} Hz")

    @property
    def t0(self):
        """DC loop gain T0 = A0 beta."""
        return self.a0 * self.beta

    @property
    def form(self):
        return FORMS[(self.curve is not None, self.f_z is not None)]


def load(path):
    """Parameters from a JSON file, refusing a missing, extra or garbled entry."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    values = data.get("parameters") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise ModelError(f"{path} has no parameters table")
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - values.keys() - set(OPTIONAL))
    extra = sorted(values.keys() - names)
    if missing or extra:
        raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
    values = dict(values)
    if "curve" in values:
        curve = values["curve"]
        if not isinstance(curve, dict) or sorted(curve) != ["current", "drive"]:
            raise ModelError(f"{path}: the curve is not a table of drive and current")
        values["curve"] = Curve(**curve)
    parameters = Parameters(**values)
    if "form" in data and data["form"] != parameters.form:
        raise ModelError(f"{path} names the {data['form']} form but holds the {parameters.form} form")
    return parameters


def save(parameters, path, corner, source):
    values = {name: value for name, value in asdict(parameters).items() if value is not None}
    Path(path).write_text(json.dumps(
        {"corner": corner, "form": parameters.form, "source": source, "parameters": values}, indent=2
    ) + "\n")


def loop_gain(parameters, freq):
    """Loop gain T(f) = T0 (1 + j f / f_z) / ((1 + j f / f_p1) (1 + j f / f_p2)).

    The numerator is the current buffer's left-half-plane zero, z = -gm9 / (Cc + Cgs9) in
    equations 6 and 17 of "Design Method for Two-Stage CMOS Operational Amplifier Applying
    Load/Miller Capacitor Compensation", section 2.3. That design cancels the third pole
    with it (equation 16). The model keeps the zero alone, with no third pole, and without
    f_z the loop has two poles.
    """
    s = 1j * np.asarray(freq, dtype=float)
    zero = 1 if parameters.f_z is None else 1 + s / parameters.f_z
    return parameters.t0 * zero / ((1 + s / parameters.f_p1) * (1 + s / parameters.f_p2))


def crossover(parameters):
    """Unity-gain frequency and phase margin of the loop gain.

    |T| = 1 gives (1 + x / f_p1^2)(1 + x / f_p2^2) = T0^2 (1 + x / f_z^2) with x = f_u^2,
    a quadratic with one positive root since T0 > 1. The margin is 180 deg less both pole
    phases plus the zero's phase at f_u (equation 6 of "Design Method for Two-Stage CMOS
    Operational Amplifier Applying Load/Miller Capacitor Compensation" at s = j omega_u,
    and its two-pole form, equation 18, section 2.3, when there is no zero).
    """
    p1, p2 = parameters.f_p1 ** 2, parameters.f_p2 ** 2
    if parameters.t0 <= 1:
        raise ModelError(f"loop gain T0 = {parameters.t0:g} never reaches unity")
    lead = 0.0 if parameters.f_z is None else parameters.t0 ** 2 * p1 * p2 / parameters.f_z ** 2
    b = p1 + p2 - lead
    c = p1 * p2 * (parameters.t0 ** 2 - 1)

    # take the positive root without cancellation
    root = math.sqrt(b * b + 4 * c)
    x = 2 * c / (b + root) if b > 0 else (root - b) / 2
    f_u = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(f_u / parameters.f_p1) + math.atan(f_u / parameters.f_p2))
    if parameters.f_z is not None:
        margin += math.degrees(math.atan(f_u / parameters.f_z))
    return f_u, margin


def poles_from_margin(t0, f_u, margin_deg):
    """Poles f_p1 and f_p2 of the two-pole loop with DC gain t0, crossover f_u and margin.

    With a = f_u / f_p1 and b = f_u / f_p2, atan a + atan b = 180 deg - margin and
    (1 + a^2)(1 + b^2) = t0^2. Both are solved for b by bisection, since a falls as b rises.
    """
    lag = math.radians(180 - margin_deg)
    if not 0 < lag < math.pi or t0 <= 1 or f_u <= 0:
        raise ModelError(f"no two-pole loop has T0 {t0:g}, crossover {f_u:g} Hz and margin {margin_deg:g} deg")
    if lag <= math.pi / 2:
        raise ModelError(f"a margin of {margin_deg:g} deg needs less than one pole below the crossover")

    def excess(b):
        a = math.tan(lag - math.atan(b))
        return (1 + a * a) * (1 + b * b) - t0 * t0

    low = math.tan(lag - math.pi / 2) * (1 + 1e-12)
    high = low + 1.0
    while excess(high) < 0:
        high *= 2
        if high > 1e6:
            raise ModelError("the second pole does not converge")
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    b = (low + high) / 2
    a = math.tan(lag - math.atan(b))
    return f_u / a, f_u / b


def final_value(parameters, target):
    """Settled output for a target G vin: (G vin beta + Vos) A0 / (1 + T0)."""
    return (target * parameters.beta + parameters.offset) * parameters.a0 / (1 + parameters.t0)


def static_error(parameters):
    """Fractional gain error 1 / (1 + T0) of a finite loop gain."""
    return 1 / (1 + parameters.t0)


def step(parameters, start, target, duration, edge=0.0):
    """Output of a step of the target G vin from start to target, in volts at the SAR capacitors.

    The output is the node that Cc integrates onto, so it moves at the small-signal rate
    r = 2 pi f_p1 (A0 z - v_o) until r reaches the slew rate SR, where the pair is fully
    steered (internal slew, equation 9 of "Design Method for Two-Stage CMOS Operational
    Amplifier Applying Load/Miller Capacitor Compensation", section 2.1.2). The second pole
    acts on the error that the pair sees, dy/dt = 2 pi f_p2 (v_e - y) with
    v_e = beta (G vin - v_o) + Vos, and z = y. The limit binds while the lagged error exceeds
    about SR / omega_u (equation 11 there).

    With f_z, the current buffer's zero makes the second pole a lead-lag on the error,
    z = (1 + s / omega_z) / (1 + s / omega_p2) v_e = y + (dy/dt) / omega_z, so the loop is
    that of loop_gain() in small signal (equation 6 there, with the zero of equation 17,
    section 2.3).

    With a curve, the rate is SR c(r / SR) in place of the hard limit. That is r at small
    error, so the fitted loop holds, and SR at most, the measured slew. Equations 9 and 11
    tie both ends to the pair, SR = I_end / Cc and the linear range I_end / gm1 = SR / omega_u.
    """
    w1 = 2 * math.pi * parameters.f_p1
    w2 = 2 * math.pi * parameters.f_p2
    lead = 0.0 if parameters.f_z is None else parameters.f_p2 / parameters.f_z
    sr = parameters.slew
    curve = parameters.curve
    initial = final_value(parameters, start)

    def target_at(t):
        if edge > 0 and t < edge:
            return start + (target - start) * t / edge
        return target

    def error(t, v_o):
        return parameters.beta * (target_at(t) - v_o) + parameters.offset

    def limited(rate):
        if curve is None:
            return max(-sr, min(sr, rate))
        return sr * curve.value(rate / sr)

    def rates(t, state):
        y, v_o = state
        e = error(t, v_o)
        z = y + lead * (e - y)
        return [w2 * (e - y), limited(w1 * (parameters.a0 * z - v_o))]

    # start from rest at the old target, so an edge of zero still passes the second pole
    rest = parameters.beta * (start - initial) + parameters.offset
    times = np.arange(0.0, duration + RESOLUTION / 2, RESOLUTION)
    solution = solve_ivp(
        rates, (0.0, times[-1]), [rest, initial], method="LSODA", t_eval=times,
        rtol=1e-9, atol=1e-13, max_step=min(0.05e-9, duration / 100),
    )
    if not solution.success:
        raise ModelError(f"the step did not integrate: {solution.message}")
    return solution.t, solution.y[1]


def settling_time(parameters, start, target, duration=200e-9, edge=0.0, band=BAND):
    """Time after the step until the output stays within band of its final value."""
    t, v_o = step(parameters, start, target, duration, edge)
    final = final_value(parameters, target)
    try:
        return settling.settling_time(t, v_o, 0.0, t[-1], final, band)
    except settling.SettlingError as error:
        raise ModelError(f"step {start:+g} to {target:+g} V: {error}") from None


def agreement(model_times, transistor_times):
    """The slowest model step, the slowest transistor step and their difference in % of the latter."""
    if not model_times or len(model_times) != len(transistor_times):
        raise ModelError(f"{len(model_times)} model steps against {len(transistor_times)} transistor steps")
    model = max(model_times)
    transistor = max(transistor_times)
    if transistor <= 0:
        raise ModelError(f"the transistors settle in {transistor:g} s, which gives no error to compare")
    return model, transistor, 100 * abs(model - transistor) / transistor


def noise_bandwidth(parameters, points=20000):
    """Noise bandwidth of the closed loop, the integral of |T / (1 + T)|^2 over T0 / (1 + T0)."""
    f_u, _ = crossover(parameters)
    freq = np.logspace(math.log10(f_u) - 6, math.log10(f_u) + 4, points)
    closed = loop_gain(parameters, freq)
    closed = closed / (1 + closed)
    response = np.abs(closed / closed[0]) ** 2
    return float(np.trapezoid(response, freq))


def output_noise(parameters):
    """Differential rms noise on the SAR capacitors, G vn sqrt(noise bandwidth), white noise only."""
    return parameters.gain * parameters.noise * math.sqrt(noise_bandwidth(parameters))
