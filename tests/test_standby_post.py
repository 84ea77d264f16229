# Standby post-script tests

import math

import numpy as np
import pytest

from benches import standby_post

VDD = 1.8
VCMO = 0.8
TCLK = 10e-9

# timing as in standby.sp
T_READY = 215e-9
T_STEP1 = 230e-9
T_STBY = 330e-9
T_REL = 626e-9
T_AMP_EN = 655e-9
T_READY_REL = 695e-9
T_RELEASED = 710e-9
T_FULL = 1210e-9
T_STOP = 1710e-9
EDGE = 0.2e-9

I_RUN = 1.5e-3
I_STANDBY = 0.2e-3
TAU_RELEASED = 2e-9
TAU_FULL = 3e-9


def ramp(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def logic(t, highs):
    """A logic level that is high inside each (rise, fall) pair."""
    wave = np.zeros_like(t)
    for rise, fall in highs:
        wave = np.maximum(wave, ramp(t, [(0, 0), (rise, 0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0), (1, 0)]))
    return wave


def settle(t, start, level, target, tau):
    return np.where(t < start, level, target + (level - target) * np.exp(-(t - start) / tau))


def standby_run(tau_released=TAU_RELEASED, o1_shift=(0.010, -0.020), released_out=0.5, ready_in_standby=False,
                released=T_RELEASED, late_move=None):
    t = np.arange(0, T_STOP + 0.05e-9, 0.05e-9)

    # input: first step, moves after both STBY edges, the released step and the full step
    moves = [(T_STEP1, -0.25), (T_STBY + 2e-9, 0.0), (T_REL + 2e-9, -0.25), (released, 0.0), (T_FULL, -0.5)]
    if late_move is not None:
        moves.insert(3, (late_move, -0.2))
    points = [(0, 0.0)]
    level = 0.0
    for start, value in moves:
        points += [(start, level), (start + EDGE, value)]
        level = value
    points.append((1, level))
    vin = ramp(t, points)

    # output held in reset until the released step, then two first-order steps
    vout = settle(t, released, 0.0, released_out, tau_released)
    vout = np.where(t < T_FULL, vout, settle(t, T_FULL, float(np.interp(T_FULL, t, vout)), -0.5, TAU_FULL))

    # standby current with a spike at every clock edge
    spikes = np.where(np.mod(t - 5e-9, TCLK) < 1e-9, 0.1e-3, 0.0)
    idd = np.where((t >= T_STBY) & (t < T_AMP_EN), I_STANDBY, I_RUN) + spikes

    ready_highs = [(T_READY, T_STBY), (T_READY_REL, 1)]
    if ready_in_standby:
        ready_highs = [(T_READY, 500e-9), (T_READY_REL, 1)]
    shift_p, shift_n = o1_shift
    in_standby = (t >= T_STBY) & (t < T_AMP_EN)
    return {
        "time": t,
        "vout": vout,
        "vin": vin,
        "vcm": np.where(t < 700e-9, VCMO + 0.030, VCMO + 0.002),
        "v(stby_s)": logic(t, [(T_STBY, T_REL)]),
        "v(ready)": logic(t, ready_highs),
        "idd": idd,
        "v(xdut.xamp.vbs)": np.full_like(t, 0.72),
        "v(xdut.amp_en)": logic(t, [(135e-9, T_STBY), (T_AMP_EN, 1)]),
        "v(xdut.xamp.xcore.o1p)": np.where(in_standby, 0.65 + shift_p, 0.65),
        "v(xdut.xamp.xcore.o1n)": np.where(in_standby, 0.65 + shift_n, 0.65),
    }


def test_known_answers():
    values = standby_post.figures(standby_run(), VDD, TCLK, VCMO)
    step = TAU_RELEASED * math.log(0.5 / 1e-3)
    assert values["release_step_ns"] == pytest.approx(step * 1e9, abs=0.05)
    assert values["release_ns"] == pytest.approx((T_RELEASED - T_REL + step) * 1e9, abs=0.05)
    assert values["ready_ns"] == pytest.approx((T_READY_REL - T_REL) * 1e9, abs=0.15)
    assert values["settle_full_ns"] == pytest.approx(TAU_FULL * math.log(1 / 1e-3) * 1e9, abs=0.05)
    assert values["cm_ready_mv"] == pytest.approx(30.0, abs=0.01)
    assert values["cm_sample_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["gain"] == pytest.approx(2.0, abs=1e-3)


def test_slower_step_doubles():
    fast = standby_post.figures(standby_run(tau_released=2e-9), VDD, TCLK, VCMO)
    slow = standby_post.figures(standby_run(tau_released=4e-9), VDD, TCLK, VCMO)
    assert slow["release_step_ns"] == pytest.approx(2 * fast["release_step_ns"], rel=0.01)
    assert slow["release_ns"] - fast["release_ns"] == pytest.approx(fast["release_step_ns"], rel=0.01)


def test_standby_current_over_whole_clocks():
    values = standby_post.figures(standby_run(), VDD, TCLK, VCMO)
    # one 1 ns spike of 0.1 mA in every 10 ns clock adds 10 uA to the mean
    assert values["standby_ma"] == pytest.approx(0.21, abs=0.002)


@pytest.mark.parametrize("shift, worst", [((0.010, -0.020), -20.0), ((-0.020, 0.010), -20.0),
                                          ((0.030, -0.020), 30.0), ((-0.020, 0.030), 30.0)])
def test_cb_shift_worse_side(shift, worst):
    values = standby_post.figures(standby_run(o1_shift=shift), VDD, TCLK, VCMO)
    assert values["cb_shift_mv"] == pytest.approx(worst, abs=0.01)


def test_ready_high_in_standby_refused():
    with pytest.raises(SystemExit, match="READY is high in standby"):
        standby_post.figures(standby_run(ready_in_standby=True), VDD, TCLK, VCMO)


def test_step_too_soon_after_ready_refused():
    with pytest.raises(SystemExit, match="less than a clock after READY"):
        standby_post.figures(standby_run(released=T_READY_REL + 5e-9), VDD, TCLK, VCMO)


def test_input_moving_near_ready_refused():
    with pytest.raises(SystemExit, match="within two clocks of READY"):
        standby_post.figures(standby_run(late_move=T_READY_REL - 12e-9), VDD, TCLK, VCMO)


def test_released_step_gain_refused():
    with pytest.raises(SystemExit, match="the released step moved"):
        standby_post.figures(standby_run(released_out=0.25), VDD, TCLK, VCMO)


@pytest.mark.parametrize("column", ["v(stby_s)", "idd", "v(xdut.xamp.xcore.o1n)"])
def test_missing_column_refused(column):
    data = standby_run()
    del data[column]
    with pytest.raises(SystemExit, match="the run has no"):
        standby_post.figures(data, VDD, TCLK, VCMO)


def test_stby_without_release_refused():
    data = standby_run()
    t = data["time"]
    data["v(stby_s)"] = logic(t, [(T_STBY, 1)])
    with pytest.raises(SystemExit, match="one STBY rise and one fall"):
        standby_post.figures(data, VDD, TCLK, VCMO)


def test_run_cut_short_refused():
    data = standby_run()
    keep = data["time"] < T_FULL + 100e-9
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(Exception):
        standby_post.figures(data, VDD, TCLK, VCMO)
