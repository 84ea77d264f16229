# Settling model forms: the pair's curve and the buffer's zero

import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from extract import wrdata
from model import amplifier, fit, spice, sweep
from model.amplifier import Curve, ModelError

CASES = Path(__file__).resolve().parent / "cases"
MODEL = Path(__file__).resolve().parent.parent / "model"

# a tanh pair: 400 uA at the end, 4 mS about zero
PAIR_CURRENT = 400e-6
PAIR_RANGE = 0.1


def base(**changes):
    parameters = amplifier.load(CASES / "model_parameters.json")
    return dataclasses.replace(parameters, **changes)


def tanh_sweep(reach=0.6, step=2e-3):
    v = np.arange(-reach, reach + step / 2, step)
    return v, PAIR_CURRENT * np.tanh(v / PAIR_RANGE)


def tanh_curve():
    curve, _, _ = fit.pair_curve(*tanh_sweep())
    return curve


# pair curve extractor
@pytest.mark.parametrize("step", [2e-3, 5e-3])
def test_pair_curve_of_a_tanh(step):
    curve, gm, end = fit.pair_curve(*tanh_sweep(step=step))
    print(f"tanh pair: gm {gm * 1e3:.4f} mS, end {end * 1e6:.2f} uA")
    assert gm == pytest.approx(PAIR_CURRENT / PAIR_RANGE, rel=1e-3)
    assert end == pytest.approx(PAIR_CURRENT, rel=1e-4)
    assert curve.value(1.0) == pytest.approx(math.tanh(1.0), rel=1e-3)
    assert curve.value(-1.0) == pytest.approx(-math.tanh(1.0), rel=1e-3)
    assert curve.value(50.0) == 1.0


def test_pair_curve_removes_an_even_part():
    v, current = tanh_sweep()
    curve, _, end = fit.pair_curve(v, current + 20e-6 + 30e-6 * v ** 2)
    assert end == pytest.approx(PAIR_CURRENT, rel=1e-4)
    assert curve.value(1.0) == pytest.approx(math.tanh(1.0), rel=1e-3)


def test_pair_curve_refuses_a_truncated_sweep():
    v, current = tanh_sweep(reach=0.05)
    with pytest.raises(ModelError, match="still rises"):
        fit.pair_curve(v, current)


def test_pair_curve_refuses_a_short_sweep_file():
    data = wrdata.read(CASES / "model_curve_short.dat")
    with pytest.raises(ModelError):
        fit.pair_curve(data["vgate"], data["ipair"])


def test_pair_curve_refuses_a_one_sided_sweep():
    v, current = tanh_sweep()
    right = v >= 0
    with pytest.raises(ModelError, match="both ways"):
        fit.pair_curve(v[right], current[right])


def test_pair_curve_refuses_a_falling_current():
    v, current = tanh_sweep()
    with pytest.raises(ModelError, match="falls"):
        fit.pair_curve(v, -current)


def test_pair_curve_refuses_a_dip():
    v, current = tanh_sweep()
    current = current.copy()
    current[(v > 0.2) & (v < 0.22)] -= 50e-6
    with pytest.raises(ModelError, match="falls"):
        fit.pair_curve(v, current)


def test_pair_curve_refuses_nan():
    v, current = tanh_sweep()
    current = current.copy()
    current[100] = np.nan
    with pytest.raises(ModelError, match="NaN"):
        fit.pair_curve(v, current)


def test_pair_curve_refuses_shuffled_gates():
    v, current = tanh_sweep()
    v = v.copy()
    v[[10, 11]] = v[[11, 10]]
    with pytest.raises(ModelError, match="rise"):
        fit.pair_curve(v, current)


def test_curve_refuses_a_bad_table():
    drive = tuple(np.linspace(0, 5, 20))
    current = tuple(np.tanh(drive) / math.tanh(5))
    Curve(drive, current)
    with pytest.raises(ModelError):
        Curve(drive, current[:-1])
    with pytest.raises(ModelError):
        Curve(drive[::-1], current)
    with pytest.raises(ModelError):
        Curve(drive, tuple(2 * value for value in current))
    with pytest.raises(ModelError):
        Curve(drive, ("a",) + current[1:])


# steps through the curve
def fast_loop(**changes):
    # one pole at omega_u = 2 pi 50 MHz, with A0 high enough that the leak and the gain error vanish
    return base(**{"a0": 1e7, "f_p1": 10.0, "beta": 0.5, "slew": 100e6, **changes})


def test_tanh_curve_gives_the_tanh_slew_time():
    parameters = fast_loop(curve=tanh_curve())
    k = 2 * math.pi * parameters.f_p1 * parameters.a0 * parameters.beta
    span = 1.0

    # de/dt = -SR tanh(k e / SR) gives sinh(k e / SR) = sinh(k e0 / SR) exp(-k t)
    expected = math.log(math.sinh(k * span / parameters.slew) / math.sinh(k * amplifier.BAND / parameters.slew)) / k
    measured = amplifier.settling_time(parameters, -0.5, 0.5, duration=100e-9)
    hard = amplifier.settling_time(dataclasses.replace(parameters, curve=None), -0.5, 0.5, duration=100e-9)
    print(f"tanh curve: {measured * 1e9:.3f} ns against {expected * 1e9:.3f} ns, hard limit {hard * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=2e-3)
    assert abs(hard / expected - 1) > 0.02


def test_tanh_curve_ends_at_the_slew_rate():
    parameters = fast_loop(curve=tanh_curve(), slew=20e6)
    t, v_o = amplifier.step(parameters, -0.5, 0.5, 100e-9)
    middle = (v_o > -0.3) & (v_o < 0.0)
    rate = np.polyfit(t[middle], v_o[middle], 1)[0]
    assert rate == pytest.approx(parameters.slew, rel=5e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_curve_keeps_the_small_signal_settling(direction):
    parameters = fast_loop(curve=tanh_curve())
    k = 2 * math.pi * parameters.f_p1 * parameters.a0 * parameters.beta
    span = 0.01
    expected = math.log(span / amplifier.BAND) / k
    measured = amplifier.settling_time(parameters, -direction * span / 2, direction * span / 2, duration=50e-9)
    assert measured == pytest.approx(expected, rel=5e-3)


# loop gain with the zero
def test_crossover_with_a_zero():
    parameters = base(a0=3000.0, beta=0.3, f_p1=60e3, f_p2=250e6, f_z=150e6)
    f_u, margin = amplifier.crossover(parameters)
    T = amplifier.loop_gain(parameters, f_u)
    assert abs(T) == pytest.approx(1.0, rel=1e-9)
    assert margin == pytest.approx(180 + math.degrees(np.angle(T)), abs=1e-6)
    plain = amplifier.crossover(dataclasses.replace(parameters, f_z=None))
    assert f_u > plain[0] and margin > plain[1] + 10


@pytest.mark.parametrize("f_z", [200e6, 400e6])
def test_zero_fit_recovers_the_zero(f_z):
    truth = base(a0=3000.0, beta=0.3, f_p1=60e3, f_p2=120e6, f_z=f_z)
    freq = np.logspace(1, 10, 181)
    T = amplifier.loop_gain(truth, freq)
    result = fit.loop(freq, T, T / truth.beta, np.ones_like(freq, dtype=complex), zero=True)
    print(f"zero fit: f_z {result.f_z / 1e6:.2f} MHz, f_p2 {result.f_p2 / 1e6:.2f} MHz")
    assert result.f_z == pytest.approx(f_z, rel=1e-3)
    assert result.f_p2 == pytest.approx(120e6, rel=1e-3)
    assert result.f_p1 == pytest.approx(60e3, rel=1e-3)


def test_zero_fit_of_two_poles_finds_no_zero():
    truth = base(a0=3000.0, beta=0.3, f_p1=60e3, f_p2=150e6)
    freq = np.logspace(1, 10, 181)
    T = amplifier.loop_gain(truth, freq)
    result = fit.loop(freq, T, T / truth.beta, np.ones_like(freq, dtype=complex), zero=True)
    assert result.f_z is None
    assert result.f_p2 == pytest.approx(150e6, rel=1e-3)


# steps with the zero
def test_zero_on_the_second_pole_leaves_one_pole():
    parameters = base(f_p1=1e4, f_p2=30e6, f_z=30e6)
    tau = 1 / (2 * math.pi * parameters.f_p1 * (1 + parameters.t0))
    expected = tau * math.log(1.0 / amplifier.BAND)
    measured = amplifier.settling_time(parameters, -0.5, 0.5, duration=400e-9)
    ringing = amplifier.settling_time(dataclasses.replace(parameters, f_z=None), -0.5, 0.5, duration=400e-9)
    print(f"cancelled pole: {measured * 1e9:.3f} ns against {expected * 1e9:.3f} ns, {ringing * 1e9:.3f} ns without")
    assert measured == pytest.approx(expected, rel=0.01)
    assert ringing > 1.5 * expected


def closed_loop_step(parameters, t):
    """Step response of T / (1 + T) with the zero, from the transfer function."""
    w1, w2, wz = (2 * math.pi * f for f in (parameters.f_p1, parameters.f_p2, parameters.f_z))
    t0 = parameters.t0
    numerator = [t0 / wz, t0]
    denominator = np.polyadd([1 / (w1 * w2), 1 / w1 + 1 / w2, 1], [t0 / wz, t0])
    return signal.step(signal.lti(numerator, denominator), T=t)[1] / parameters.beta


@pytest.mark.parametrize("f_z", [60e6, 200e6])
def test_zero_step_follows_the_transfer_function(f_z):
    parameters = base(f_p1=1e4, f_p2=60e6, f_z=f_z)
    t, v_o = amplifier.step(parameters, 0.0, 0.1, 100e-9)
    expected = 0.1 * parameters.beta * closed_loop_step(parameters, t)
    plain = amplifier.step(dataclasses.replace(parameters, f_z=None), 0.0, 0.1, 100e-9)[1]
    print(f"zero at {f_z / 1e6:g} MHz: largest difference {np.max(np.abs(v_o - expected)) * 1e6:.3f} uV")
    assert np.max(np.abs(v_o - expected)) < 1e-6
    assert np.max(np.abs(plain - expected)) > 1e-3


# agreement of the slowest steps, in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_slowest_of_each(order):
    model, transistor, error = amplifier.agreement([10e-9, 12e-9][::order], [15e-9, 14e-9][::order])
    assert (model, transistor) == (12e-9, 15e-9)
    assert error == pytest.approx(20.0)


def test_agreement_refuses_unpaired_steps():
    with pytest.raises(ModelError):
        amplifier.agreement([10e-9], [15e-9, 14e-9])
    with pytest.raises(ModelError):
        amplifier.agreement([], [])


# parameter files of every form
@pytest.mark.parametrize("changes, form", [
    ({}, "twopole"), ({"curve": "tanh"}, "curve"),
    ({"f_z": 300e6}, "zero"), ({"curve": "tanh", "f_z": 300e6}, "curve_zero"),
])
def test_parameter_file_of_each_form_round_trips(tmp_path, changes, form):
    if changes.get("curve") == "tanh":
        changes = {**changes, "curve": tanh_curve()}
    parameters = base(f_p2=100e6, **changes)
    assert parameters.form == form
    amplifier.save(parameters, tmp_path / "parameters.json", "tt", {"loop": "test"})
    assert json.loads((tmp_path / "parameters.json").read_text())["form"] == form
    assert amplifier.load(tmp_path / "parameters.json") == parameters


@pytest.mark.parametrize("name", ["model_parameters_curve_falling.json", "model_parameters_zero_text.json"])
def test_bad_form_parameter_file_fails(name):
    with pytest.raises(ModelError):
        amplifier.load(CASES / name)


def test_negative_zero_fails():
    with pytest.raises(ModelError):
        base(f_z=-1e8)


def test_sweep_runs_the_curve_form():
    parameters = base(f_p1=1e4, slew=100e6, curve=tanh_curve())
    rows = sweep.sweep(parameters, "tt")
    assert all(row["status"] == "settled" for row in rows)
    hard = sweep.sweep(dataclasses.replace(parameters, curve=None), "tt")
    large = [float(row["settle_ns"]) for row in rows if row["step_v"] == "1"]
    small = [float(row["settle_ns"]) for row in rows if row["step_v"] == "0.002"]
    hard_large = [float(row["settle_ns"]) for row in hard if row["step_v"] == "1"]
    hard_small = [float(row["settle_ns"]) for row in hard if row["step_v"] == "0.002"]
    assert small == pytest.approx(hard_small, rel=1e-3)
    assert all(curve > limit for curve, limit in zip(large, hard_large))


# the curve deck
def test_compose_takes_the_curve_deck():
    text = spice.compose(MODEL / "curve.sp", "header.spice", "cells.spice")
    assert ".subckt gs_amp " in text
    assert "wrdata curve.dat ipair vgate" in text


def test_sweep_names_the_form_of_its_parameters(tmp_path):
    parameters = base(f_p1=1e4, slew=100e6, curve=tanh_curve())
    (tmp_path / "run" / "tt").mkdir(parents=True)
    amplifier.save(parameters, tmp_path / "run" / "tt" / "parameters.json", "tt", {"loop": "test"})
    sweep.main([str(tmp_path / "run"), "--out", str(tmp_path / "sweep.csv")])
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[2].split(",")[:2] == ["corner", "form"]
    assert all(line.startswith("tt,curve,") for line in lines[3:])
    assert len(lines) == 3 + 2 * len(sweep.STEPS)


def test_parameter_file_with_the_wrong_form_fails(tmp_path):
    path = tmp_path / "parameters.json"
    amplifier.save(base(f_z=300e6, f_p2=100e6), path, "tt", {"loop": "test"})
    data = json.loads(path.read_text())
    data["form"] = "twopole"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="names the twopole form"):
        amplifier.load(path)


# a failed simulation ends the bench with an error
def test_bench_exits_non_zero_when_a_deck_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* no parameters\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = {
        **os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEDGE": "2e-10",
    }
    result = subprocess.run(
        [sys.executable, str(MODEL / "bench.py")], env=environment, capture_output=True, text=True,
    )
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "model: loop.sp failed" in result.stderr
