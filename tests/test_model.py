# Settling model tests

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import amplifier, fit, spice
from model.amplifier import ModelError, Parameters

CASES = Path(__file__).resolve().parent / "cases"


def one_pole(**changes):
    base = amplifier.load(CASES / "model_parameters.json")
    return dataclasses.replace(base, **changes)


# pure one-pole loop
def test_one_pole_settling_time():
    parameters = one_pole()
    tau = 1 / (2 * math.pi * parameters.f_p1 * (1 + parameters.t0))
    span = amplifier.final_value(parameters, 0.5) - amplifier.final_value(parameters, -0.5)
    expected = tau * math.log(span / amplifier.BAND)
    measured = amplifier.settling_time(parameters, -0.5, 0.5, duration=600e-9)
    print(f"one pole: {measured * 1e9:.2f} ns against {expected * 1e9:.2f} ns")
    assert measured == pytest.approx(expected, rel=0.01)


def test_one_pole_falls_as_it_rises():
    parameters = one_pole()
    rise = amplifier.settling_time(parameters, -0.5, 0.5, duration=600e-9)
    fall = amplifier.settling_time(parameters, 0.5, -0.5, duration=600e-9)
    assert fall == pytest.approx(rise, rel=1e-3)


# slew-limited step
def test_slew_limited_step_takes_span_over_rate():
    parameters = one_pole(f_p1=1e5, slew=10e6)
    span = 1.0
    measured = amplifier.settling_time(parameters, -0.5, 0.5, duration=400e-9)
    slewing = span / parameters.slew
    tau = 1 / (2 * math.pi * parameters.f_p1 * (1 + parameters.t0))
    print(f"slew: {measured * 1e9:.2f} ns against {slewing * 1e9:.2f} ns of slewing")
    assert slewing < measured < slewing + 5 * tau


def test_slew_limited_rate_is_the_slew_rate():
    parameters = one_pole(f_p1=1e5, slew=10e6)
    t, v_o = amplifier.step(parameters, -0.5, 0.5, 200e-9)
    middle = (v_o > -0.3) & (v_o < 0.3)
    rate = np.polyfit(t[middle], v_o[middle], 1)[0]
    assert rate == pytest.approx(parameters.slew, rel=1e-3)


# finite gain and offset
def test_static_error_of_finite_gain():
    parameters = one_pole(a0=20.0, f_p1=1e7)
    assert amplifier.static_error(parameters) == pytest.approx(1 / 11)
    t, v_o = amplifier.step(parameters, 0.0, 1.0, 100e-9)
    assert v_o[-1] == pytest.approx(10 / 11, rel=1e-4)


def test_offset_appears_over_beta():
    parameters = one_pole(offset=1e-3)
    assert amplifier.final_value(parameters, 0.0) == pytest.approx(1e-3 / parameters.beta, rel=1e-3)


# two-pole loop
def test_crossover_is_at_unity():
    parameters = one_pole(f_p2=5e6)
    f_u, margin = amplifier.crossover(parameters)
    assert abs(amplifier.loop_gain(parameters, f_u)) == pytest.approx(1.0, rel=1e-9)
    expected = 180 - math.degrees(math.atan(f_u / parameters.f_p1) + math.atan(f_u / parameters.f_p2))
    assert margin == pytest.approx(expected)
    assert 45 < margin < 60


def test_poles_from_margin_round_trip():
    parameters = one_pole(f_p2=100e6)
    f_u, margin = amplifier.crossover(parameters)
    f_p1, f_p2 = amplifier.poles_from_margin(parameters.t0, f_u, margin)
    assert f_p1 == pytest.approx(parameters.f_p1, rel=1e-6)
    assert f_p2 == pytest.approx(parameters.f_p2, rel=1e-6)


def test_lower_margin_rings_longer():
    fast = amplifier.settling_time(one_pole(f_p1=1e4, f_p2=300e6), -0.5, 0.5)
    slow = amplifier.settling_time(one_pole(f_p1=1e4, f_p2=60e6), -0.5, 0.5)
    assert slow > 1.5 * fast


def test_loop_fit_recovers_two_poles():
    truth = one_pole(a0=3000.0, beta=0.3, f_p1=60e3, f_p2=150e6)
    freq = np.logspace(1, 10, 181)
    T = amplifier.loop_gain(truth, freq)
    gate = np.ones_like(freq, dtype=complex)
    v_dr = T / truth.beta
    result = fit.loop(freq, T, v_dr, gate)
    assert result.a0 == pytest.approx(3000.0, rel=1e-3)
    assert result.beta == pytest.approx(0.3, rel=1e-3)
    assert result.f_p2 == pytest.approx(150e6, rel=1e-3)
    assert result.f_p1 == pytest.approx(60e3, rel=1e-3)


def test_loop_fit_refuses_two_crossings():
    truth = one_pole(a0=3000.0, beta=0.3, f_p1=60e3, f_p2=150e6)
    freq = np.logspace(1, 10, 181)
    T = amplifier.loop_gain(truth, freq) * (1 + 1j * freq / 2e8) ** 2
    with pytest.raises(ModelError):
        fit.loop(freq, T, T / truth.beta, np.ones_like(freq, dtype=complex))


# slew extractor
def ramp(rate, sign):
    t = np.linspace(0, 50e-9, 5001)
    drive = np.where(t > 10e-9, 0.4 * sign, 0.0)
    v_out = sign * np.clip((t - 10e-9) * rate, 0, 1.5)
    return t, v_out, drive


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp(sign):
    t, v_out, drive = ramp(150e6, sign)
    assert fit.slew_rate(t, v_out, drive, sign) == pytest.approx(150e6, rel=1e-3)


def test_slew_rate_refuses_the_wrong_direction():
    t, v_out, drive = ramp(150e6, 1)
    with pytest.raises(ModelError):
        fit.slew_rate(t, -v_out, -drive, 1)


def test_slew_rate_refuses_a_truncated_run():
    t, v_out, drive = ramp(150e6, 1)
    short = t < 12e-9
    with pytest.raises(ModelError):
        fit.slew_rate(t[short], v_out[short], drive[short], 1)


# parameter files
def test_parameter_file_loads():
    parameters = amplifier.load(CASES / "model_parameters.json")
    assert parameters.t0 == pytest.approx(5000.0)


@pytest.mark.parametrize("name", [
    "model_parameters_missing.json", "model_parameters_text.json",
    "model_parameters_garbled.json", "no_such_file.json",
])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ModelError):
        amplifier.load(CASES / name)


def test_non_finite_parameter_fails():
    with pytest.raises(ModelError):
        one_pole(noise=float("nan"))


def test_swapped_poles_fail():
    with pytest.raises(ModelError):
        one_pole(f_p1=1e9, f_p2=1e3)


# deck composition
def test_compose_replaces_the_amplifier_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../spice/gs_amp.spice\n.include fixtures.spice\nr1 a 0 1\n.end\n")
    text = spice.compose(deck, "header.spice", "cells.spice")
    assert ".subckt gs_amp " in text and "gs_core.spice" not in text
    assert str(spice.SUPPLIED["fixtures.spice"]) in text


def test_compose_refuses_an_unknown_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../spice/gs_other.spice\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.compose(deck, "header.spice", "cells.spice")


def test_parameters_reject_a_bool():
    with pytest.raises(ModelError):
        Parameters(2.0, 0.5, True, 1e3, 1e9, 1e8, 0.0, 1e-8)
