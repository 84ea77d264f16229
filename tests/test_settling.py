# Settling extractor tests

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from extract import settling, wrdata

CASES = Path(__file__).parent / "cases"
BAND = 1e-3
# the drift spans scaled to these short synthetic windows, where the tests are not about drift
SHORT = {"drift_span": 2e-9, "drift_gap": 5e-9}


def second_order(t, wn, zeta):
    t = np.maximum(t, 0.0)
    wd = wn * np.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * t) / np.sqrt(1 - zeta**2) * np.sin(wd * t + np.arccos(zeta))


def reference_settling(wn, zeta, swing):
    # Find the last band exit on a 1 ps grid, then polish it with a root finder.
    grid = np.arange(0.0, 400e-9, 1e-12)
    excess = np.abs(second_order(grid, wn, zeta) - 1) * abs(swing) - BAND
    last = np.flatnonzero(excess > 0)[-1]
    return brentq(
        lambda x: abs(second_order(x, wn, zeta) - 1) * abs(swing) - BAND,
        grid[last], grid[last + 1], xtol=1e-16,
    )


def time_axis(stop, seed=7):
    # Uneven steps between 20 ps and 200 ps, as a transient run would give.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 200e-12, size=int(stop / 20e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def waveform(t, start, edges):
    v = np.full_like(t, start)
    for t_edge, change, wn, zeta in edges:
        v += change * np.where(t >= t_edge, second_order(t - t_edge, wn, zeta), 0.0)
    return v


def test_two_pole_settling_time():
    wn, zeta = 2 * np.pi * 40e6, 0.6
    expected = reference_settling(wn, zeta, 1.0)
    envelope = np.log(1 / (BAND * np.sqrt(1 - zeta**2))) / (zeta * wn)
    half_period = np.pi / (wn * np.sqrt(1 - zeta**2))
    print(f"reference {expected * 1e9:.3f} ns, envelope {envelope * 1e9:.3f} ns")
    assert envelope - half_period < expected <= envelope

    t = time_axis(200e-9)
    v = waveform(t, -0.5, [(10e-9, 1.0, wn, zeta)])
    report = settling.settle_steps(t, v, [(10e-9, 200e-9)], **SHORT)
    result = report.steps[0]
    print(f"extracted {result.settling_time * 1e9:.3f} ns, final {result.final:.6f}")
    assert result.final == pytest.approx(0.5, abs=1e-6)
    assert result.settling_time == pytest.approx(expected, rel=0.02)
    assert report.worst is result


def test_band_scales_settling_time():
    wn, zeta = 2 * np.pi * 40e6, 0.6
    t = time_axis(200e-9)
    v = waveform(t, -0.5, [(10e-9, 1.0, wn, zeta)])
    tight = settling.settle_steps(t, v, [(10e-9, 200e-9)], band=1e-3, **SHORT).worst.settling_time
    loose = settling.settle_steps(t, v, [(10e-9, 200e-9)], band=10e-3, **SHORT).worst.settling_time
    print(f"1 mV band {tight * 1e9:.2f} ns, 10 mV band {loose * 1e9:.2f} ns")
    assert loose < 0.75 * tight


def check_worst(slow_first):
    fast, slow = 2 * np.pi * 40e6, 2 * np.pi * 30e6
    first, second = (slow, fast) if slow_first else (fast, slow)
    edges = [(20e-9, 1.0, first, 0.6), (270e-9, -1.0, second, 0.6)]
    windows = [(0.0, 19e-9), (20e-9, 269e-9), (270e-9, 520e-9)]

    t = time_axis(520e-9)
    v = waveform(t, -0.5, edges)
    report = settling.settle_steps(t, v, windows, **SHORT)
    expected = [0.0, reference_settling(first, 0.6, 1.0), reference_settling(second, 0.6, -1.0)]
    times = [result.settling_time for result in report.steps]
    print("settling ns", [round(time * 1e9, 3) for time in times], "worst step", report.worst.index)

    assert [result.final for result in report.steps] == pytest.approx([-0.5, 0.5, -0.5], abs=1e-5)
    assert times[0] == 0.0
    assert times[1:] == pytest.approx(expected[1:], rel=0.02)
    assert report.worst.index == (1 if slow_first else 2)
    assert report.worst.settling_time == pytest.approx(max(expected), rel=0.02)

    gains = settling.gains(report.steps, [0.5, -0.5])
    print("gains", gains)
    assert gains == pytest.approx([2.0, 2.0], rel=1e-4)


def test_worst_rising_step_slower():
    check_worst(slow_first=True)


def test_worst_falling_step_slower():
    check_worst(slow_first=False)


def test_piecewise_file():
    vectors = wrdata.read(CASES / "settle_pwl.txt")
    t, v = vectors["time"], wrdata.vector(vectors, "v(outp,outn)")
    report = settling.settle_steps(t, v, [(0.0, 10e-9), (10e-9, 100e-9), (110e-9, 200e-9)], **SHORT)
    times = [result.settling_time for result in report.steps]
    print("settling ns", [round(time * 1e9, 6) for time in times])

    # exits at 32.5 ns (above the band) and 135.263 ns (below it)
    assert times == pytest.approx([0.0, 22.5e-9, 25.263158e-9], rel=1e-6)
    assert report.worst.index == 2
    assert settling.gains(report.steps, [0.5, -0.5]) == pytest.approx([2.0, 2.0])


def test_command_line(capsys):
    settling.main([
        str(CASES / "settle_pwl.txt"), "--vector", "v(outp,outn)",
        "--steps", "0:10e-9", "10e-9:100e-9", "110e-9:200e-9", "--inputs", "0.5", "-0.5",
        "--drift-span", "2e-9", "--drift-gap", "5e-9",
    ])
    printed = capsys.readouterr().out
    print(printed)
    lines = dict(line.split(" = ") for line in printed.splitlines())
    assert float(lines["settle_ns"]) == pytest.approx(25.2632, abs=1e-4)
    assert lines["settle_step"] == "2"
    assert float(lines["gain2"]) == pytest.approx(2.0)


def test_never_leaves_band():
    t = np.linspace(0, 50e-9, 501)
    v = 0.3 + 0.4e-3 * np.sin(2 * np.pi * t / 30e-9) * (t < 30e-9)
    result = settling.settle_steps(t, v, [(5e-9, 50e-9)], **SHORT).worst
    print("settling", result.settling_time)
    assert result.settling_time == 0.0


def test_truncated_run_fails():
    wn, zeta = 2 * np.pi * 40e6, 0.6
    t = time_axis(90e-9)
    v = waveform(t, -0.5, [(10e-9, 1.0, wn, zeta)])
    with pytest.raises(settling.SettlingError, match="truncated"):
        settling.settle_steps(t, v, [(10e-9, 120e-9)], **SHORT)
    print("truncated run refused")


def test_late_start_fails():
    t = np.linspace(12e-9, 120e-9, 1001)
    v = np.full_like(t, 0.5)
    with pytest.raises(settling.SettlingError, match="after the step"):
        settling.settle_steps(t, v, [(10e-9, 120e-9)], **SHORT)
    print("late start refused")


@pytest.mark.parametrize("drift, refused", [(0.15e-3, False), (0.3e-3, True)])
def test_moving_tail(drift, refused):
    # Ramp by drift over the last 10 ns, either side of the 0.2 mV limit.
    t = np.linspace(0, 100e-9, 2001)
    v = 0.5 + drift * np.clip((t - 90e-9) / 10e-9, 0, None)
    print(f"drift {drift * 1e3:.2f} mV")
    if refused:
        with pytest.raises(settling.SettlingError, match="still moves"):
            settling.settle_steps(t, v, [(10e-9, 100e-9)], **SHORT)
    else:
        # the ramp's slope is the drift check's business, tested below
        result = settling.settle_steps(t, v, [(10e-9, 100e-9)], drift_limit=np.inf, **SHORT).worst
        assert result.tail_ptp == pytest.approx(drift)
        assert result.final == pytest.approx(0.5 + drift / 2)


def test_slow_exponential_fails():
    t = np.linspace(0, 100e-9, 2001)
    v = 0.5 - np.exp(-(t - 10e-9) / 20e-9) * (t >= 10e-9)
    with pytest.raises(settling.SettlingError, match="still moves"):
        settling.settle_steps(t, v, [(10e-9, 100e-9)], **SHORT)
    print("slow exponential refused")


def test_gain_count_mismatch_fails():
    t = np.linspace(0, 40e-9, 401)
    v = np.zeros_like(t)
    report = settling.settle_steps(t, v, [(0.0, 20e-9), (20e-9, 40e-9)], **SHORT)
    with pytest.raises(settling.SettlingError, match="input changes"):
        settling.gains(report.steps, [0.5, -0.5])
    print("gain count mismatch refused")


@pytest.mark.parametrize("slope", [3.0, -3.0, 40.0])
def test_drift_of_ramp(slope):
    # A ramp of slope V/s (uV/us) gives that slope, with its sign.
    t = time_axis(400e-9)
    v = 0.25 + slope * t
    measured = settling.drift(t, v, 400e-9)
    print(f"ramp {slope:+g} uV/us, read {measured:+.4f}")
    assert measured == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("slope, refused", [(4.0, False), (-4.0, False), (6.0, True), (-6.0, True)])
def test_drift_limit(slope, refused):
    # Ramps either side of the 5 uV/us limit, in both directions, after a settled step.
    t = time_axis(400e-9)
    v = 0.5 + slope * (t - 200e-9) * (t > 200e-9)
    windows = [(50e-9, 400e-9)]
    if refused:
        with pytest.raises(settling.SettlingError, match="still drifts"):
            settling.settle_steps(t, v, windows)
    else:
        result = settling.settle_steps(t, v, windows).worst
        assert result.drift == pytest.approx(slope, rel=1e-6)
    print(f"ramp {slope:+g} uV/us refused: {refused}")


def tail_step(t, edge, tau, amplitude):
    # a fast step from -0.5 to 0.5 V with a slow tail of the given amplitude after it
    fast = second_order(t - edge, 2 * np.pi * 40e6, 0.6)
    return -0.5 + (1.0 - amplitude * np.exp(-np.maximum(t - edge, 0) / tau)) * fast * (t >= edge)


def test_slow_tail_needs_long_window():
    # A 3 mV tail with a 500 ns time constant is refused in a 150 ns window,
    # where its slope is about 4.4 mV/us, and read in a 6 us window.
    tau, amplitude = 500e-9, 3e-3
    short = time_axis(160e-9)
    with pytest.raises(settling.SettlingError, match="still drifts"):
        settling.settle_steps(short, tail_step(short, 10e-9, tau, amplitude), [(10e-9, 160e-9)])

    t = np.concatenate((time_axis(200e-9), np.arange(200e-9, 6.01e-6, 0.5e-9)[1:], [6.01e-6]))
    result = settling.settle_steps(t, tail_step(t, 10e-9, tau, amplitude), [(10e-9, 6.01e-6)]).worst
    expected = tau * np.log(amplitude / BAND)
    print(f"settled in {result.settling_time * 1e9:.1f} ns, tail alone {expected * 1e9:.1f} ns")
    assert result.final == pytest.approx(0.5, abs=2e-6)
    assert result.settling_time == pytest.approx(expected, rel=0.01)


def test_short_window_refused():
    t = time_axis(400e-9)
    v = np.full_like(t, 0.5)
    with pytest.raises(settling.SettlingError, match="shorter than"):
        settling.settle_steps(t, v, [(100e-9, 159e-9)])
    assert settling.settle_steps(t, v, [(100e-9, 160e-9)]).worst.settling_time == 0.0
    print("window under 60 ns refused")


def test_clock_ripple_cancels():
    # A 1 mV ripple at the 100 MHz clock reads as no drift, and a 3 uV/us ramp under it is still read.
    t = np.arange(0.0, 400e-9, 20e-12)
    ripple = 1e-3 * np.sin(2 * np.pi * t / 10e-9 + 0.3)
    still = settling.drift(t, 0.5 + ripple, t[-1])
    ramp = settling.drift(t, 0.5 + ripple + 3.0 * t, t[-1])
    print(f"ripple alone {still:+.3f} uV/us, with a 3 uV/us ramp {ramp:+.3f} uV/us")
    assert abs(still) < 0.1
    assert ramp == pytest.approx(3.0, abs=0.1)
