# Step settling extractor

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from extract import wrdata


class SettlingError(ValueError):
    pass


@dataclass
class StepResult:
    index: int
    t_step: float
    t_end: float
    final: float
    tail_ptp: float
    drift: float
    settling_time: float


@dataclass
class SettlingReport:
    steps: list
    worst: StepResult


def _value_at(t, v, when):
    return float(np.interp(when, t, v))


def _tail(t, v, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([_value_at(t, v, start)], v[inside], [_value_at(t, v, end)]))
    return times, values


def final_value(t, v, t_end, tail=10e-9):
    """Time-weighted mean and peak-to-peak of v over [t_end - tail, t_end]."""
    times, values = _tail(t, v, t_end - tail, t_end)
    mean = np.sum(np.diff(times) * (values[1:] + values[:-1])) / (2 * tail)
    return float(mean), float(np.ptp(values))


def settling_time(t, v, t_step, t_end, final, band=1e-3):
    """Time from t_step to the last exit of v from final +- band within the window."""
    inside = np.flatnonzero((t >= t_step) & (t <= t_end))
    deviation = v[inside] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        raise SettlingError(f"waveform is outside the {band:g} band at t_end = {t_end:g}")

    # interpolate the exit on the signed deviation
    before, after = deviation[last], deviation[last + 1]
    level = band if before > 0 else -band
    fraction = (before - level) / (before - after)
    t_before, t_after = t[inside[last]], t[inside[last + 1]]
    return float(t_before + fraction * (t_after - t_before) - t_step)


# A window's final value counts only once the output has stopped moving: the means over the
# last DRIFT_SPAN of the window and over the span that ends DRIFT_GAP earlier may differ by at
# most DRIFT_LIMIT per second between them. Each span holds two clock periods, so the clock's
# ripple cancels. A slope in V/s is the same number in uV/us.
DRIFT_LIMIT = 5e-6 / 1e-6
DRIFT_SPAN = 20e-9
DRIFT_GAP = 40e-9


def drift(t, v, t_end, span=DRIFT_SPAN, gap=DRIFT_GAP):
    """Slope of v at the end of a window, in V/s, from the means of two spans gap apart."""
    late, _ = final_value(t, v, t_end, span)
    early, _ = final_value(t, v, t_end - gap, span)
    return (late - early) / gap


def _check_window(t, index, t_step, t_end, tail, still):
    slack = 1e-9 * max(abs(t_end), tail)
    shortest = max(tail, still)
    if t_end - t_step < shortest:
        raise SettlingError(f"step {index}: window [{t_step:g}, {t_end:g}] is shorter than {shortest:g}")
    if t[0] > t_step + slack:
        raise SettlingError(f"step {index}: data starts at {t[0]:g}, after the step at {t_step:g}")
    if t[-1] < t_end - slack:
        raise SettlingError(f"step {index}: data ends at {t[-1]:g}, before the window end {t_end:g} (truncated run)")


def settle_steps(t, v, steps, band=1e-3, tail=10e-9, tolerance=0.2e-3, drift_limit=DRIFT_LIMIT,
                 drift_span=DRIFT_SPAN, drift_gap=DRIFT_GAP):
    """Settle every (t_step, t_end) window of v and pick the slowest.

    A window is refused when the data does not cover it, when v still moves
    by more than tolerance (peak to peak) over its last tail seconds, or when
    it still drifts by more than drift_limit (V/s) at its end, read by drift()
    with drift_span and drift_gap.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise SettlingError("time and waveform must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettlingError("time or waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time is not strictly increasing")
    if not steps:
        raise SettlingError("no steps given")

    results = []
    for index, (t_step, t_end) in enumerate(steps):
        _check_window(t, index, t_step, t_end, tail, drift_gap + drift_span)
        t_end = min(t_end, t[-1])

        final, ptp = final_value(t, v, t_end, tail)
        if ptp > tolerance:
            raise SettlingError(
                f"step {index}: waveform still moves {ptp * 1e3:.3f} mV peak to peak over the last "
                f"{tail * 1e9:g} ns before {t_end:g} (limit {tolerance * 1e3:g} mV)"
            )

        slope = drift(t, v, t_end, drift_span, drift_gap)
        if abs(slope) > drift_limit:
            raise SettlingError(
                f"step {index}: waveform still drifts {slope:+.1f} uV/us at {t_end:g} "
                f"(limit {drift_limit:g} uV/us)"
            )

        try:
            time = settling_time(t, v, t_step, t_end, final, band)
        except SettlingError as error:
            raise SettlingError(f"step {index}: {error}") from None
        results.append(StepResult(index, t_step, t_end, final, ptp, slope, time))

    worst = max(results, key=lambda result: result.settling_time)
    return SettlingReport(results, worst)


def gains(results, input_changes):
    """Closed-loop gain of each step: change of final value over change of input.

    input_changes[k] is the input change at the edge that starts results[k + 1].
    """
    if len(input_changes) != len(results) - 1:
        raise SettlingError(
            f"{len(results)} windows need {len(results) - 1} input changes, got {len(input_changes)}"
        )
    values = []
    for previous, result, change in zip(results, results[1:], input_changes):
        if change == 0:
            raise SettlingError(f"step {result.index}: input change is zero")
        values.append((result.final - previous.final) / change)
    return values


def _window(text):
    start, end = text.split(":")
    return float(start), float(end)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extract.settling")
    parser.add_argument("file", help="wrdata file with the time scale")
    parser.add_argument("--vector", required=True, help="differential output vector")
    parser.add_argument("--steps", required=True, nargs="+", type=_window, metavar="T_STEP:T_END")
    parser.add_argument("--inputs", nargs="*", type=float, default=[], help="input change at each step after the first")
    parser.add_argument("--band", type=float, default=1e-3)
    parser.add_argument("--tail", type=float, default=10e-9)
    parser.add_argument("--tolerance", type=float, default=0.2e-3)
    parser.add_argument("--drift", type=float, default=DRIFT_LIMIT, help="largest slope at a window's end, uV/us")
    parser.add_argument("--drift-span", type=float, default=DRIFT_SPAN)
    parser.add_argument("--drift-gap", type=float, default=DRIFT_GAP)
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)

    vectors = wrdata.read(arguments.file)
    report = settle_steps(
        vectors["time"], wrdata.vector(vectors, arguments.vector), arguments.steps,
        arguments.band, arguments.tail, arguments.tolerance, arguments.drift,
        arguments.drift_span, arguments.drift_gap,
    )

    prefix = arguments.prefix
    for result in report.steps:
        print(f"{prefix}settle{result.index}_ns = {result.settling_time * 1e9:.4f}")
        print(f"{prefix}final{result.index} = {result.final:.6f}")
        print(f"{prefix}drift{result.index}_uv_us = {result.drift:.3f}")
    print(f"{prefix}settle_ns = {report.worst.settling_time * 1e9:.4f}")
    print(f"{prefix}settle_step = {report.worst.index}")
    if arguments.inputs:
        for index, gain in enumerate(gains(report.steps, arguments.inputs), start=1):
            print(f"{prefix}gain{index} = {gain:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
