# Model parameters from block simulations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from extract import loopgain
from model.amplifier import Curve, ModelError, Parameters, loop_gain, poles_from_margin

# beta is read well above the hold-point return pole and well below the crossover
BETA_FREQUENCY = 1e6
# the band around the crossover over which the poles are fitted, as multiples of f_u
FIT_BAND = (0.3, 3.0)
# the output levels between which the slew rate is read
SLEW_LEVELS = (0.1, 0.6)
# starts of the zero, as multiples of f_u, and of the second pole, as multiples of the two-pole fit
ZERO_STARTS = (1.0, 2.0, 4.0, 8.0, 16.0)
SECOND_POLE_STARTS = (1.0, 1.5, 2.5)
# the zero is looked for between these multiples of f_u
ZERO_RANGE = (0.1, 100.0)
# the gate differences, V, within which the pair's small-signal slope is read
CURVE_SLOPE_WINDOW = 15e-3


@dataclass(frozen=True)
class Loop:
    a0: float
    beta: float
    f_u: float
    margin: float
    f_p1: float
    f_p2: float
    f_z: float | None = None


def loop(freq, T, v_dr, v_gate, zero=False):
    """Two-pole loop fitted to a measured loop gain around its crossover.

    A0 is the DR-to-gate gain at the lowest frequency and beta = |T / A| at BETA_FREQUENCY.
    With T0 = A0 beta, the poles that give the measured crossover and margin start a
    least-squares fit of log T over FIT_BAND, which also weighs the loop above the crossover.

    With zero, the current buffer's zero is fitted together with both poles over the same
    band, T = T0 (1 + s / omega_z) / ((1 + s / omega_p1)(1 + s / omega_p2)), as in equation 6
    of "Design Method for Two-Stage CMOS Operational Amplifier Applying Load/Miller Capacitor
    Compensation", section 2.3, where the zero is z = -gm9 / (Cc + Cgs9) (equation 17).
    Several starts are tried from the two-pole fit and the closest fit is kept. When the
    closest fit takes the zero to the top of ZERO_RANGE, the band holds no zero, and the
    two-pole loop is returned with f_z None. A zero at the bottom of the range is refused.
    """
    freq = np.asarray(freq, dtype=float)
    a0 = 10 ** (loopgain.dc_gain_db(freq, v_dr, v_gate) / 20)
    report = loopgain.margins(freq, T)
    if len(report.crossings) != 1:
        raise ModelError(f"the loop gain crosses unity {len(report.crossings)} times, which two poles can't follow")
    f_u = report.worst.frequency
    if not 10 * BETA_FREQUENCY < f_u:
        raise ModelError(f"the crossover {f_u:g} Hz lies too close to {BETA_FREQUENCY:g} Hz to read beta there")
    if not freq[0] * 100 < BETA_FREQUENCY:
        raise ModelError(f"the sweep starts at {freq[0]:g} Hz, too close to {BETA_FREQUENCY:g} Hz")

    # read beta between the return pole and the crossover
    amplifier = np.asarray(v_dr) / np.asarray(v_gate)
    ratio = np.abs(np.asarray(T) / amplifier)
    beta = float(10 ** np.interp(np.log10(BETA_FREQUENCY), np.log10(freq), np.log10(ratio)))
    if not 0 < beta < 1:
        raise ModelError(f"feedback factor {beta:g} at {BETA_FREQUENCY:g} Hz is not between 0 and 1")

    # fit both poles over the band
    start = poles_from_margin(a0 * beta, f_u, report.worst.margin)
    band = (freq > FIT_BAND[0] * f_u) & (freq < FIT_BAND[1] * f_u)
    if np.count_nonzero(band) < 10:
        raise ModelError(f"only {np.count_nonzero(band)} points of the loop gain lie in the fit band")
    measured = np.asarray(T)[band]

    def residue(logs):
        model = Parameters(1, beta, a0, math.exp(logs[0]), math.exp(logs[1]), 1, 0, 1)
        difference = np.log(loop_gain(model, freq[band]) / measured)
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(residue, np.log(start))
    if not result.success:
        raise ModelError(f"the two-pole fit did not converge: {result.message}")
    f_p1, f_p2 = np.exp(result.x)
    two_poles = Loop(a0, beta, f_u, report.worst.margin, float(f_p1), float(f_p2))
    if not zero:
        return two_poles
    return _with_zero(two_poles, freq[band], measured)


def _with_zero(two_poles, freq, measured):
    """The loop of two poles and a zero closest to the measured T over the band."""
    f_u = two_poles.f_u
    low, high = np.log(ZERO_RANGE[0] * f_u), np.log(ZERO_RANGE[1] * f_u)

    # A trial that swaps the poles is held just apart, since Parameters refuses it.
    def residue(logs):
        f_p1, f_p2, f_z = np.exp(logs)
        model = Parameters(1, two_poles.beta, two_poles.a0, f_p1, max(f_p2, f_p1 * 1.001), 1, 0, 1, f_z=f_z)
        difference = np.log(loop_gain(model, freq) / measured)
        return np.concatenate([difference.real, difference.imag])

    # try every start and keep the closest fit
    best = None
    for zero_start in ZERO_STARTS:
        for pole_start in SECOND_POLE_STARTS:
            start = np.log([two_poles.f_p1, two_poles.f_p2 * pole_start, f_u * zero_start])
            bounds = ([-np.inf, -np.inf, low], [np.inf, np.inf, high])
            result = least_squares(residue, start, bounds=bounds)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise ModelError("the fit of two poles and a zero did not converge from any start")
    f_p1, f_p2, f_z = (float(value) for value in np.exp(best.x))
    if best.x[2] > high - 0.01:
        return two_poles
    if best.x[2] < low + 0.01:
        raise ModelError(f"the zero went to {f_z:g} Hz, the bottom of its range, far below the crossover")
    if f_p2 <= f_p1:
        raise ModelError(f"the fit with a zero put f_p2 = {f_p2:g} Hz below f_p1 = {f_p1:g} Hz")
    return Loop(two_poles.a0, two_poles.beta, f_u, two_poles.margin, f_p1, f_p2, f_z)


def slew_rate(t, v_out, drive, sign):
    """Chord slope of v_out between the SLEW_LEVELS, in the direction of sign, after the drive steps."""
    t = np.asarray(t, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if t.shape != v_out.shape or t.shape != drive.shape or len(t) < 3:
        raise ModelError("slew data must be arrays of equal length")
    if not (np.all(np.isfinite(v_out)) and np.all(np.isfinite(drive))):
        raise ModelError("slew data hold NaN or infinity")

    # find the drive step
    moved = np.flatnonzero(np.abs(drive - drive[0]) > 1e-6)
    if len(moved) == 0:
        raise ModelError("the gate drive never steps")
    start = moved[0]
    if np.sign(drive[-1] - drive[0]) != sign:
        raise ModelError(f"the gate drive steps {'down' if sign > 0 else 'up'}, not {'up' if sign > 0 else 'down'}")

    # time the two level crossings after it
    crossings = []
    for level in SLEW_LEVELS:
        beyond = np.flatnonzero(sign * v_out[start:] >= level) + start
        if len(beyond) == 0:
            raise ModelError(f"the output never reaches {sign * level:+g} V after the drive step (truncated run?)")
        k = beyond[0]
        if k == start:
            raise ModelError(f"the output is already beyond {sign * level:+g} V at the drive step")
        fraction = (level - sign * v_out[k - 1]) / (sign * v_out[k] - sign * v_out[k - 1])
        crossings.append(t[k - 1] + fraction * (t[k] - t[k - 1]))
    return (SLEW_LEVELS[1] - SLEW_LEVELS[0]) / (crossings[1] - crossings[0])


def pair_curve(v_gate, current):
    """The first stage's normalised curve from a DC sweep of its output current against vd.

    gm1 is the linear term of an odd cubic through the points within CURVE_SLOPE_WINDOW of
    zero, and I_end the odd part of the current at the sweep's end. The curve is the odd part,
    (I(vd) - I(-vd)) / 2, in units of I_end against gm1 vd / I_end. The internal slew rate
    is I_end / Cc and the linear range I_end / gm1 = SR / omega_u (equations 9 and 11 of
    "Design Method for Two-Stage CMOS Operational Amplifier Applying Load/Miller Capacitor
    Compensation", section 2.1.2), which is why the bench scales c so that its slope gives
    the fitted loop and its end the measured slew. A sweep that is not increasing, not
    finite, one-sided, falling or still rising at its end is refused.
    """
    v_gate = np.asarray(v_gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if v_gate.shape != current.shape or v_gate.ndim != 1 or len(v_gate) < 20:
        raise ModelError("the pair sweep must be two arrays of equal length, 20 points or more")
    if not (np.all(np.isfinite(v_gate)) and np.all(np.isfinite(current))):
        raise ModelError("the pair sweep holds NaN or infinity")
    if np.any(np.diff(v_gate) <= 0):
        raise ModelError("the pair sweep's gate difference does not rise at every point")
    reach = min(-v_gate[0], v_gate[-1])
    if reach <= CURVE_SLOPE_WINDOW:
        raise ModelError(f"the pair sweep runs from {v_gate[0]:g} to {v_gate[-1]:g} V, not both ways past {CURVE_SLOPE_WINDOW:g} V")

    # take the odd part
    # Sweep points within a part per million of zero are rounding, and are left out.
    positive = v_gate[(v_gate > 1e-6 * reach) & (v_gate < reach)]
    drive = np.concatenate(([0.0], positive, [reach]))
    odd = (np.interp(drive, v_gate, current) - np.interp(-drive, v_gate, current)) / 2

    # read gm1 about zero as the linear term of an odd cubic
    near = (drive > 0) & (drive <= CURVE_SLOPE_WINDOW * (1 + 1e-6))
    if np.count_nonzero(near) < 3:
        raise ModelError(f"only {np.count_nonzero(near)} points of the pair sweep lie within {CURVE_SLOPE_WINDOW:g} V of zero")
    terms = np.column_stack([drive[near], drive[near] ** 3])
    gm = float(np.linalg.lstsq(terms, odd[near], rcond=None)[0][0])
    if gm <= 0:
        raise ModelError(f"the pair current falls as the gate difference rises (slope {gm:g} S)")

    # normalise it
    end = float(odd[-1])
    if end <= 0:
        raise ModelError(f"the pair current at the end of the sweep is {end:g} A, not positive")
    if np.any(np.diff(odd) < -1e-6 * end):
        raise ModelError("the pair current falls somewhere while the gate difference rises")
    curve = Curve(tuple(gm * drive / end), tuple(np.maximum.accumulate(odd) / end))
    return curve, gm, end
