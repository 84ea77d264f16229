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


class ModelError(ValueError):
    pass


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
    """

    gain: float
    beta: float
    a0: float
    f_p1: float
    f_p2: float
    slew: float
    offset: float
    noise: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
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
    missing = sorted(names - values.keys())
    extra = sorted(values.keys() - names)
    if missing or extra:
        raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
    return Parameters(**values)


def save(parameters, path, corner, source):
    Path(path).write_text(json.dumps(
        {"corner": corner, "source": source, "parameters": asdict(parameters)}, indent=2
    ) + "\n")


def loop_gain(parameters, freq):
    """Two-pole loop gain T(f) = T0 / ((1 + j f / f_p1) (1 + j f / f_p2))."""
    s = 1j * np.asarray(freq, dtype=float)
    return parameters.t0 / ((1 + s / parameters.f_p1) * (1 + s / parameters.f_p2))


def crossover(parameters):
    """Unity-gain frequency and phase margin of the two-pole loop gain.

    |T| = 1 gives (1 + x / f_p1^2)(1 + x / f_p2^2) = T0^2 with x = f_u^2, and the margin
    is 180 deg less both pole phases at f_u (the two-pole form of equation 18 of
    "Design Method for Two-Stage CMOS Operational Amplifier Applying Load/Miller Capacitor
    Compensation", section 2.3).
    """
    p1, p2 = parameters.f_p1 ** 2, parameters.f_p2 ** 2
    if parameters.t0 <= 1:
        raise ModelError(f"loop gain T0 = {parameters.t0:g} never reaches unity")
    b = p1 + p2
    x = (-b + math.sqrt(b * b + 4 * p1 * p2 * (parameters.t0 ** 2 - 1))) / 2
    f_u = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(f_u / parameters.f_p1) + math.atan(f_u / parameters.f_p2))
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
    2 pi f_p1 (A0 z - v_o) until that reaches the slew rate SR, where the pair is fully
    steered and the rate stops (internal slew, equation 9 of the same paper, section 2.1).
    The second pole acts on the error that the pair sees: dz/dt = 2 pi f_p2 (v_e - z),
    with v_e = beta (G vin - v_o) + Vos. The limit binds while the lagged error z exceeds
    about SR / omega_u (equation 11 there).
    """
    w1 = 2 * math.pi * parameters.f_p1
    w2 = 2 * math.pi * parameters.f_p2
    sr = parameters.slew
    initial = final_value(parameters, start)

    def target_at(t):
        if edge > 0 and t < edge:
            return start + (target - start) * t / edge
        return target

    def error(t, v_o):
        return parameters.beta * (target_at(t) - v_o) + parameters.offset

    def rates(t, state):
        z, v_o = state
        rate = w1 * (parameters.a0 * z - v_o)
        return [w2 * (error(t, v_o) - z), max(-sr, min(sr, rate))]

    times = np.arange(0.0, duration + RESOLUTION / 2, RESOLUTION)
    solution = solve_ivp(
        rates, (0.0, times[-1]), [error(0.0, initial), initial], method="LSODA", t_eval=times,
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
