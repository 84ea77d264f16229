# Loop-gain extractor tests

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from extract import loopgain, wrdata

CASES = Path(__file__).parent / "cases"
TWO_PI = 2 * np.pi


def two_pole(A0, p1, p2):
    """T(f) and the closed-form unity crossing (Hz) and phase margin (deg)."""
    def T(f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return A0 / ((1 + s / (TWO_PI * p1)) * (1 + s / (TWO_PI * p2)))

    # (1 + x/p1^2)(1 + x/p2^2) = A0^2 with x = f^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - A0**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))
    return T, crossing, margin


def rational(A0, poles=(), zeros=(), pole_pairs=(), zero_pairs=()):
    """T(f) and its continuous phase in degrees, factor by factor."""
    def quadratic(f, pair):
        frequency, quality = pair
        return 1 + 1j * f / (quality * frequency) - (f / frequency) ** 2

    def T(f):
        f = np.asarray(f, dtype=float)
        value = A0 * np.ones(f.shape, dtype=complex)
        for pole in poles:
            value /= 1 + 1j * f / pole
        for zero in zeros:
            value *= 1 + 1j * f / zero
        for pair in pole_pairs:
            value /= quadratic(f, pair)
        for pair in zero_pairs:
            value *= quadratic(f, pair)
        return value

    def phase(f):
        total = 0.0
        for pole in poles:
            total -= np.degrees(np.arctan(f / pole))
        for zero in zeros:
            total += np.degrees(np.arctan(f / zero))
        for pair in pole_pairs:
            total -= np.degrees(np.angle(quadratic(f, pair)))
        for pair in zero_pairs:
            total += np.degrees(np.angle(quadratic(f, pair)))
        return total

    return T, phase


def reference_crossings(T, phase, low, high):
    # Bracket every sign change of log|T| on a dense grid, then polish each root.
    grid = np.logspace(np.log10(low), np.log10(high), 200001)
    level = np.log10(np.abs(T(grid)))
    result = []
    for i in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        frequency = brentq(lambda f: np.log10(abs(T(f))), grid[i], grid[i + 1], xtol=1e-6)
        result.append((frequency, 180 + float(phase(frequency))))
    return result


def solve_loop(driver, load, sense, frequency, voltage_run):
    """Node voltages and branch currents of the cut loop at one frequency.

    Unknowns: v_dr, v_m, v_out, i_dr, i_out, i_load, s. The driver is either
    ("thevenin", A, Zo) with v_dr = -A s - Zo i_dr or ("norton", gm, Yo) with
    i_dr = -gm s - Yo v_dr. The load is ("impedance", ZL) or ("admittance", YL)
    from OUT to ground. The sense s is ("voltage",) for v_out or
    ("current", Rt) for Rt i_load. With voltage_run=None nothing is injected
    and the driver is fed 1 in place of s, so -s is the return ratio.
    """
    omega = TWO_PI * frequency
    matrix = np.zeros((7, 7), dtype=complex)
    rhs = np.zeros(7, dtype=complex)
    V_DR, V_M, V_OUT, I_DR, I_OUT, I_LOAD, S = range(7)

    # cut sources and node m
    matrix[0, [V_DR, V_M]] = 1, -1
    matrix[1, [V_M, V_OUT]] = 1, -1
    matrix[2, [I_DR, I_OUT]] = 1, -1
    if voltage_run:
        rhs[0] = 1
    elif voltage_run is not None:
        rhs[2] = -1
    matrix[3, [I_OUT, I_LOAD]] = 1, -1

    # load
    kind, value = load
    value = value(omega) if callable(value) else value
    if kind == "impedance":
        matrix[4, [V_OUT, I_LOAD]] = 1, -value
    else:
        matrix[4, [V_OUT, I_LOAD]] = value, -1

    # sense
    if sense[0] == "voltage":
        matrix[5, [S, V_OUT]] = 1, -1
    else:
        matrix[5, [S, I_LOAD]] = 1, -sense[1]

    # driver, controlled by s or by an external 1
    kind, gain, internal = driver
    gain = gain(omega) if callable(gain) else gain
    control = np.zeros(7, dtype=complex)
    if kind == "thevenin":
        matrix[6, [V_DR, I_DR]] = 1, internal
        control[S] = gain
    else:
        matrix[6, [I_DR, V_DR]] = 1, internal
        control[S] = gain
    if voltage_run is None:
        rhs[6] = -control[S]
    else:
        matrix[6] += control
    return np.linalg.solve(matrix, rhs)


def injection(driver, load, sense, freq):
    voltage = np.array([solve_loop(driver, load, sense, f, True) for f in freq])
    current = np.array([solve_loop(driver, load, sense, f, False) for f in freq])
    returned = np.array([solve_loop(driver, load, sense, f, None) for f in freq])
    return voltage[:, 0], voltage[:, 1], current[:, 3], current[:, 4], -returned[:, 6]


FREQ = np.logspace(1, 10, 91)


def amplifier(omega):
    return 1000 / (1 + 1j * omega / (TWO_PI * 100e3))


def test_two_pole_margin():
    for p2, low in [(20e6, 10), (50e6, 10), (200e6, 1e3)]:
        T, crossing, margin = two_pole(1000, 100e3, p2)
        freq = np.logspace(np.log10(low), 10, int(20 * (10 - np.log10(low))) + 1)
        report = loopgain.margins(freq, T(freq))
        print(f"p2 {p2 / 1e6:g} MHz: {report.worst.frequency / 1e6:.3f} MHz {report.worst.margin:.3f} deg, "
              f"closed form {crossing / 1e6:.3f} MHz {margin:.3f} deg")
        assert len(report.crossings) == 1
        assert report.worst.direction == "down"
        assert report.worst.frequency == pytest.approx(crossing, rel=0.005)
        assert report.worst.margin == pytest.approx(margin, abs=0.5)


def check_two_crossings(T, phase, worst_index):
    freq = np.logspace(1, 10, 901)
    expected = reference_crossings(T, phase, 10, 1e10)
    report = loopgain.margins(freq, T(freq))
    print("reference", [(round(f / 1e6, 3), round(m, 2)) for f, m in expected])
    print("extracted", [(round(c.frequency / 1e6, 3), round(c.margin, 2), c.direction) for c in report.crossings])

    assert [c.direction for c in report.crossings] == ["down", "up", "down"]
    assert [c.frequency for c in report.crossings] == pytest.approx([f for f, _ in expected], rel=0.005)
    assert [c.margin for c in report.crossings] == pytest.approx([m for _, m in expected], abs=0.5)
    assert report.worst.index == worst_index
    assert report.worst.margin == pytest.approx(min(m for _, m in expected), abs=0.5)


def test_two_crossings_worse_second():
    # Flat loop gain above the buffer zero, lifted again by a resonant pair.
    T, phase = rational(1000, poles=[10e3, 2e9], zeros=[20e6], pole_pairs=[(200e6, 2.5)])
    check_two_crossings(T, phase, worst_index=2)


def test_two_crossings_worse_first():
    # A notch dips |T| below unity ahead of the main crossing.
    T, phase = rational(1000, poles=[10e3, 12e6], pole_pairs=[(2e6, 0.5)], zero_pairs=[(2e6, 5)])
    check_two_crossings(T, phase, worst_index=0)


def test_tian_voltage_limit():
    # ideal voltage driver into an open load
    driver = ("thevenin", amplifier, 0.0)
    load = ("admittance", 0.0)
    v_dr, v_m, i_dr, i_out, known = injection(driver, load, ("voltage",), FREQ)
    T = loopgain.tian(v_dr, v_m, i_dr, i_out)
    Tv = loopgain.voltage_ratio(v_dr, v_m)
    print(f"T(10 Hz) {T[0]:.4f}, Tv {Tv[0]:.4f}, |i_out| max {np.max(np.abs(i_out)):.2e}")
    assert np.max(np.abs(i_out)) == 0
    assert T == pytest.approx(known, rel=1e-9)
    assert Tv == pytest.approx(known, rel=1e-9)


def test_tian_current_limit():
    # ideal current driver into a zero-impedance load, sensed by a 10k transresistance
    driver = ("norton", lambda omega: amplifier(omega) / 10e3, 0.0)
    load = ("impedance", 0.0)
    v_dr, v_m, i_dr, i_out, known = injection(driver, load, ("current", 10e3), FREQ)
    T = loopgain.tian(v_dr, v_m, i_dr, i_out)
    Ti = loopgain.current_ratio(i_dr, i_out)
    print(f"T(10 Hz) {T[0]:.4f}, Ti {Ti[0]:.4f}, |v_m| max {np.max(np.abs(v_m)):.2e}")
    assert np.max(np.abs(v_m)) == 0
    assert T == pytest.approx(known, rel=1e-9)
    assert Ti == pytest.approx(known, rel=1e-9)


def test_tian_finite_impedances():
    # 2k driver into 5k parallel 2 pF: T = A ZL / (Zo + ZL)
    driver = ("thevenin", amplifier, 2e3)
    load = ("admittance", lambda omega: 1 / 5e3 + 1j * omega * 2e-12)
    v_dr, v_m, i_dr, i_out, known = injection(driver, load, ("voltage",), FREQ)
    s = 1j * TWO_PI * FREQ
    load_impedance = 5e3 / (1 + s * 5e3 * 2e-12)
    closed_form = amplifier(TWO_PI * FREQ) * load_impedance / (2e3 + load_impedance)
    assert known == pytest.approx(closed_form, rel=1e-9)

    T = loopgain.tian(v_dr, v_m, i_dr, i_out)
    Tv = loopgain.voltage_ratio(v_dr, v_m)
    Ti = loopgain.current_ratio(i_dr, i_out)
    print(f"T(10 Hz) {T[0]:.3f}, Tv {Tv[0]:.3f}, Ti {Ti[0]:.3f}, known {known[0]:.3f}")
    assert T == pytest.approx(known, rel=1e-9)
    assert np.min(np.abs(Tv / known - 1)) > 0.1
    assert np.min(np.abs(Ti / known - 1)) > 0.1


def test_tian_from_ngspice():
    voltage = wrdata.read(CASES / "loopgain_tian_voltage.txt")
    current = wrdata.read(CASES / "loopgain_tian_current.txt")
    freq = voltage["frequency"]
    T = loopgain.tian(voltage["v(dr)"], voltage["v(m)"], current["i(vdri)"], current["i(vouti)"])

    # same loop as the deck: -1000 with a 100 kHz pole, 2k into 5k parallel 2 pF
    s = 1j * TWO_PI * freq
    load_impedance = 5e3 / (1 + s * 5e3 * 2e-12)
    known = 1000 / (1 + s / (TWO_PI * 100e3)) * load_impedance / (2e3 + load_impedance)
    print(f"max relative error of T {np.max(np.abs(T / known - 1)):.2e}")
    assert T == pytest.approx(known, rel=1e-5)

    Tv = loopgain.voltage_ratio(voltage["v(dr)"], voltage["v(m)"])
    Ti = loopgain.current_ratio(current["i(vdri)"], current["i(vouti)"])
    assert np.min(np.abs(Tv / known - 1)) > 0.1
    assert np.min(np.abs(Ti / known - 1)) > 0.1

    _, crossing, margin = two_pole(1000 * 5 / 7, 100e3, 1 / (TWO_PI * (2e3 * 5e3 / 7e3) * 2e-12))
    report = loopgain.margins(freq, T)
    print(f"{report.worst.frequency / 1e6:.3f} MHz {report.worst.margin:.3f} deg, "
          f"closed form {crossing / 1e6:.3f} MHz {margin:.3f} deg")
    assert report.worst.frequency == pytest.approx(crossing, rel=0.01)
    assert report.worst.margin == pytest.approx(margin, abs=0.5)

    gain = loopgain.dc_gain_db(freq, voltage["v(x1.e)"], voltage["v(out)"])
    print(f"dc gain {gain:.3f} dB")
    assert gain == pytest.approx(60.0, abs=0.01)


def test_command_line(capsys):
    loopgain.main([
        "--voltage", str(CASES / "loopgain_tian_voltage.txt"),
        "--current", str(CASES / "loopgain_tian_current.txt"),
        "--v-dr", "v(dr)", "--v-m", "v(m)", "--i-dr", "i(vdri)", "--i-out", "i(vouti)",
        "--dc-numerator", "v(x1.e)", "--dc-denominator", "v(out)", "--prefix", "pm_diff",
    ])
    printed = capsys.readouterr().out
    print(printed)
    lines = dict(line.split(" = ") for line in printed.splitlines())
    assert lines["pm_diff_crossings"] == "1"
    assert 40 < float(lines["pm_diff_pm"]) < 55
    assert float(lines["pm_diff_dc_gain_db"]) == pytest.approx(60.0, abs=0.01)


def test_swapped_injection_sign_fails():
    T, _, _ = two_pole(1000, 100e3, 50e6)
    with pytest.raises(loopgain.LoopGainError, match="negative-feedback"):
        loopgain.margins(FREQ, -T(FREQ))
    print("positive feedback refused")


def test_no_crossing_fails():
    T, crossing, _ = two_pole(1000, 100e3, 50e6)
    freq = np.logspace(1, np.log10(crossing / 2), 50)
    with pytest.raises(loopgain.LoopGainError, match="never crosses"):
        loopgain.margins(freq, T(freq))
    print("missing crossing refused")


def test_low_start_fails():
    T, _, _ = two_pole(1000, 100e3, 50e6)
    freq = np.logspace(8.5, 10, 31)
    with pytest.raises(loopgain.LoopGainError, match="below 1 at the lowest frequency"):
        loopgain.margins(freq, T(freq))
    print("start below unity refused")


def test_nan_fails():
    T, _, _ = two_pole(1000, 100e3, 50e6)
    values = T(FREQ)
    values[40] = np.nan
    with pytest.raises(loopgain.LoopGainError, match="NaN"):
        loopgain.margins(FREQ, values)
    v_m = np.ones(len(FREQ), dtype=complex)
    with pytest.raises(loopgain.LoopGainError, match="NaN"):
        loopgain.tian(values, v_m, v_m, v_m)
    print("NaN refused")


def test_dc_gain_needs_low_frequency():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(loopgain.LoopGainError, match="above"):
        loopgain.dc_gain_db(np.array([1e3, 1e4, 1e5]), 10 * ones, ones)
    assert loopgain.dc_gain_db(np.array([10.0, 1e2, 1e3]), -1000 * ones, ones) == pytest.approx(60.0)
    print("dc gain checks done")
