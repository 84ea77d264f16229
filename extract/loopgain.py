# Loop-gain extractor

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from extract import wrdata


class LoopGainError(ValueError):
    pass


@dataclass
class Crossing:
    index: int
    frequency: float
    phase: float
    margin: float
    direction: str


@dataclass
class LoopReport:
    crossings: list
    worst: Crossing


def _finite(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise LoopGainError(f"{name} holds NaN or infinity")
    return values


def voltage_ratio(v_dr, v_m):
    return -_finite("v_dr", v_dr) / _finite("v_m", v_m)


def current_ratio(i_dr, i_out):
    return -_finite("i_dr", i_dr) / _finite("i_out", i_out)


def tian(v_dr, v_m, i_dr, i_out):
    """Return ratio T = (Tv Ti - 1) / (Tv + Ti + 2) from the two injection runs.

    Tv = -v_dr / v_m from the voltage run and Ti = -i_dr / i_out from the
    current run, where i_dr = i(Vdr) and i_out = i(Vout).
    """
    v_dr = _finite("v_dr", v_dr)
    v_m = _finite("v_m", v_m)
    i_dr = _finite("i_dr", i_dr)
    i_out = _finite("i_out", i_out)

    # Multiply through by v_m i_out so that an open load (i_out = 0) or a
    # zero-impedance load (v_m = 0) gives the finite limit instead of inf/inf.
    numerator = v_dr * i_dr - v_m * i_out
    denominator = 2 * v_m * i_out - v_dr * i_out - v_m * i_dr
    if np.any(denominator == 0):
        raise LoopGainError("Tian denominator is zero, check the injection runs")
    return numerator / denominator


def phase_deg(T):
    """Unwrapped phase in degrees, the first point taken in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(T)))


def margins(freq, T, max_start_phase=90.0):
    """Every unity crossing of |T| with its phase margin, and the worst one."""
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.shape != T.shape or freq.ndim != 1 or len(freq) < 2:
        raise LoopGainError("frequency and T must be 1-D arrays of equal length")
    _finite("frequency", freq)
    _finite("T", T)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequency must be positive and strictly increasing")
    if np.any(T == 0):
        raise LoopGainError("T is zero at some frequency")

    magnitude = np.log10(np.abs(T))
    phase = phase_deg(T)
    if magnitude[0] < 0:
        raise LoopGainError(f"|T| = {abs(T[0]):.4g} is below 1 at the lowest frequency {freq[0]:g} Hz")
    if abs(phase[0]) > max_start_phase:
        raise LoopGainError(
            f"T at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, not a negative-feedback loop "
            f"(check the sign of the injection)"
        )

    # interpolate each crossing in log frequency
    above = magnitude >= 0
    log_freq = np.log10(freq)
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        frequency = 10 ** (log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))
        crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
        direction = "down" if above[i] else "up"
        crossings.append(Crossing(
            len(crossings), float(frequency), float(crossing_phase), float(180 + crossing_phase), direction
        ))

    if not crossings:
        raise LoopGainError(f"|T| never crosses unity up to {freq[-1]:g} Hz ({abs(T[-1]):.4g} there)")
    worst = min(crossings, key=lambda crossing: crossing.margin)
    return LoopReport(crossings, worst)


def dc_gain_db(freq, numerator, denominator, max_frequency=100.0):
    """Gain in dB of numerator over denominator at the lowest frequency."""
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    numerator = _finite("numerator", numerator)
    denominator = _finite("denominator", denominator)
    if freq[0] > max_frequency:
        raise LoopGainError(f"lowest frequency {freq[0]:g} Hz is above {max_frequency:g} Hz")
    if denominator[0] == 0 or numerator[0] == 0:
        raise LoopGainError("DC gain vectors are zero at the lowest frequency")
    return float(20 * np.log10(abs(numerator[0] / denominator[0])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extract.loopgain")
    parser.add_argument("--voltage", required=True, help="wrdata file of the voltage run")
    parser.add_argument("--current", required=True, help="wrdata file of the current run")
    parser.add_argument("--v-dr", required=True)
    parser.add_argument("--v-m", required=True)
    parser.add_argument("--i-dr", required=True)
    parser.add_argument("--i-out", required=True)
    parser.add_argument("--dc-numerator", help="vector of the voltage run, e.g. the DR differential")
    parser.add_argument("--dc-denominator", help="vector of the voltage run, e.g. the gate differential")
    parser.add_argument("--prefix", default="lg")
    arguments = parser.parse_args(argv)

    voltage = wrdata.read(arguments.voltage)
    current = wrdata.read(arguments.current)
    freq = wrdata.vector(voltage, "frequency")
    if not np.allclose(freq, wrdata.vector(current, "frequency"), rtol=1e-6, atol=0):
        raise LoopGainError("voltage and current runs have different frequencies")

    T = tian(
        wrdata.vector(voltage, arguments.v_dr), wrdata.vector(voltage, arguments.v_m),
        wrdata.vector(current, arguments.i_dr), wrdata.vector(current, arguments.i_out),
    )
    report = margins(freq, T)

    prefix = arguments.prefix
    for crossing in report.crossings:
        print(f"{prefix}_ugf{crossing.index}_mhz = {crossing.frequency / 1e6:.4f}")
        print(f"{prefix}_pm{crossing.index} = {crossing.margin:.3f}")
    print(f"{prefix}_crossings = {len(report.crossings)}")
    print(f"{prefix}_ugf_mhz = {report.worst.frequency / 1e6:.4f}")
    print(f"{prefix}_pm = {report.worst.margin:.3f}")
    if arguments.dc_numerator and arguments.dc_denominator:
        gain = dc_gain_db(
            freq, wrdata.vector(voltage, arguments.dc_numerator),
            wrdata.vector(voltage, arguments.dc_denominator),
        )
        print(f"{prefix}_dc_gain_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
