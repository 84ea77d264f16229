# Model parameters from block simulations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from extract import loopgain
from model.amplifier import ModelError, Parameters, loop_gain, poles_from_margin

# beta is read well above the hold-point return pole and well below the crossover
BETA_FREQUENCY = 1e6
# the band around the crossover over which the poles are fitted, as multiples of f_u
FIT_BAND = (0.3, 3.0)
# the output levels between which the slew rate is read
SLEW_LEVELS = (0.1, 0.6)


@dataclass(frozen=True)
class Loop:
    a0: float
    beta: float
    f_u: float
    margin: float
    f_p1: float
    f_p2: float


def loop(freq, T, v_dr, v_gate):
    """Two-pole loop fitted to a measured loop gain around its crossover.

    A0 is the DR-to-gate gain at the lowest frequency and beta = |T / A| at BETA_FREQUENCY.
    With T0 = A0 beta, the poles that give the measured crossover and margin start a
    least-squares fit of log T over FIT_BAND, which also weighs the loop above the crossover.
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
    return Loop(a0, beta, f_u, report.worst.margin, float(f_p1), float(f_p2))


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
