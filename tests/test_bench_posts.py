# Bench post-script tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import conv_post, holdpoint, loop_post, noise_post, offset_post
from extract import opcheck, wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
HOLD = CASES / "post_op_hold.txt"

VDD = 1.8
VCMI = 0.9
VCMO = 0.8
BAND = 1e-3

# conversion timing as in conv.sp
T_PD = 20e-9
T_STEP = 130e-9
T_GAP = 400e-9
T_EDGE = 200e-12
LEVELS = (-0.25, 0.25, -0.25)
IDD = 1.25e-3
IVCMO_PEAK = 35e-6
TAUS = (11e-9, 6e-9, 9e-9)
T_AMP_EN = T_PD + 55e-9
VBN_LEVEL = 0.74
VBN_DIP = 0.040
VBN_BUMP = 0.015
VBS_LEVEL = 0.72
VBS_DIP = 0.300
VBS_TAU = 4e-9
# common-mode bumps in the full-step windows, and one in the half-step window that must not count
CM_STEP_PEAKS = (0.025, -0.0125)
CM_PIN_PEAKS = (-0.0025, 0.005)
CM_HALF_PEAK = 0.050


def write_wrdata(path, scale, vectors):
    """Write vectors the way wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale[0]]
    columns = [np.asarray(scale[1], dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .8e", delimiter=" ")
    return path


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    return path


def printed(text):
    """Figures from name = number lines."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       SIGNOFF_VCMI=str(VCMI), SIGNOFF_VCMO=str(VCMO))
    return subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VCMI", str(VCMI))
    monkeypatch.setenv("SIGNOFF_VCMO", str(VCMO))
    return tmp_path


# conversion runs

def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def step_points(starts, levels, initial=0.0):
    points = [(0.0, initial)]
    level = initial
    for start, new in zip(starts, levels):
        points += [(start, level), (start + T_EDGE, new)]
        level = new
    return points


def follow(t, starts, targets, taus):
    """Output that settles exponentially onto each target from the start of its step.

    Returns the waveform and the closed-form 1 mV settling time of every step.
    """
    v = np.zeros_like(t)
    level = 0.0
    times = []
    ends = list(starts[1:]) + [np.inf]
    for start, end, target, tau in zip(starts, ends, targets, taus):
        after = t >= start
        v[after] = target + (level - target) * np.exp(-(t[after] - start) / tau)
        swing = abs(target - level)
        times.append(tau * np.log(swing / BAND) if swing > BAND else 0.0)
        level = target + (level - target) * np.exp(-(end - start) / tau)
    return v, times


def vbn_wave(t, dip=VBN_DIP, bump=VBN_BUMP):
    """vbn at its level with a dip 3 ns and a bump 10 ns after the amp_en edge."""
    return (VBN_LEVEL - dip * np.exp(-((t - T_AMP_EN - 3e-9) / 1e-9) ** 2)
            + bump * np.exp(-((t - T_AMP_EN - 10e-9) / 1e-9) ** 2))


def vbs_wave(t, dip=VBS_DIP, tau=VBS_TAU, edge=T_AMP_EN):
    """Sink-bias line that drops by dip at the amp_en edge and returns with time constant tau."""
    after = t >= edge
    line = np.full_like(t, VBS_LEVEL)
    line[after] -= dip * np.exp(-(t[after] - edge) / tau)
    return line


def vbs_recovery_ns(dip, tau, band=5e-3, edge=T_AMP_EN + T_EDGE):
    """Recovery of vbs_wave into the band about its mean over the 5 ns that end 1 ns before READY.

    The reading starts where amp_en crosses VDD/2, half an edge after it starts to rise.
    """
    ready = T_PD + 95e-9 + T_EDGE / 2
    early, late = ready - 6e-9 - edge, ready - 1e-9 - edge
    residual = dip * tau * (np.exp(-early / tau) - np.exp(-late / tau)) / (late - early)
    return (tau * np.log(dip / (band + residual)) + edge - T_AMP_EN - T_EDGE / 2) * 1e9


def bump(t, start, peak, delay=3e-9, width=1e-9):
    """A common-mode excursion of the given signed peak a short time after a step edge."""
    return peak * np.exp(-((t - start - delay) / width) ** 2)


def step_bumps(t, starts, peaks):
    """Common-mode bumps after both full steps, and a larger one after the half step."""
    return (bump(t, starts[0], CM_HALF_PEAK) + bump(t, starts[1], peaks[0]) + bump(t, starts[2], peaks[1]))


def cm_wave(t, starts, at_ready=0.030, levels=(0.004, -0.006, 0.002)):
    """Output common mode: one level up to the first step, then one level in each window."""
    return VCMO + pwl(t, step_points(starts, levels, initial=at_ready))


def conv_run(taus, targets=None):
    """Columns of conv.dat and the figures they must give."""
    t = np.arange(int(round((T_STEP + 3 * T_GAP) / 50e-12)) + 1) * 50e-12
    starts = [T_STEP + index * T_GAP for index in range(3)]
    if targets is None:
        targets = [2.0 * level for level in LEVELS]
    vout, times = follow(t, starts, targets, taus)

    # draw leakage only in power-down and kick VCMO at the first two steps
    vectors = {
        "vout": vout,
        "vin": pwl(t, step_points(starts, LEVELS)),
        "vcm": cm_wave(t, starts) + step_bumps(t, starts, CM_STEP_PEAKS),
        "vcmpin": VCMO + step_bumps(t, starts, CM_PIN_PEAKS),
        "v(ready)": pwl(t, [(0.0, 0.0), (T_PD + 95e-9, 0.0), (T_PD + 95e-9 + T_EDGE, VDD)]),
        "idd": np.where(t < T_PD, 2e-6, IDD),
        "ivcmo": IVCMO_PEAK * np.exp(-((t - starts[0] - 2e-9) / 1e-9) ** 2)
        - 20e-6 * np.exp(-((t - starts[1] - 2e-9) / 1e-9) ** 2),
        "v(pd_s)": pwl(t, [(0.0, VDD), (T_PD, VDD), (T_PD + T_EDGE, 0.0)]),
        "v(xdut.xamp.vbn)": vbn_wave(t),
        "v(xdut.xamp.vbs)": vbs_wave(t, edge=T_AMP_EN + T_EDGE),
        "v(xdut.amp_en)": pwl(t, [(0.0, 0.0), (T_AMP_EN, 0.0), (T_AMP_EN + T_EDGE, VDD)]),
    }
    expected = {
        "first_step_v": targets[0],
        "first_settle_ns": times[0] * 1e9,
        "vbn_droop_mv": VBN_DIP * 1e3,
        "vbn_rise_mv": VBN_BUMP * 1e3,
        "vbs_droop_mv": VBS_DIP * 1e3,
        "vbs_rise_mv": 0.0,
        "vbs_recovery_ns": vbs_recovery_ns(VBS_DIP, VBS_TAU),
        "cm_ready_mv": 30.0,
        "cm_sample_mv": -6.0,
        "cm_step_mv": 19.0,
        "cm_step_pin_mv": 5.0,
        "settle_ns": max(times[1:]) * 1e9,
        "wake_ns": (starts[0] - T_PD + times[0]) * 1e9,
        "power_mw": VDD * IDD * 1e3,
        "vcmo_peak_ua": IVCMO_PEAK * 1e6,
        "settle_rise_ns": times[1] * 1e9,
        "settle_fall_ns": times[2] * 1e9,
    }
    return t, vectors, expected


def conv_file(folder, taus=TAUS, **options):
    t, vectors, expected = conv_run(taus, **options)
    return write_wrdata(folder / "conv.dat", ("time", t), vectors), expected


@pytest.mark.parametrize("taus", [TAUS, (TAUS[0], TAUS[2], TAUS[1])], ids=["fall_slower", "rise_slower"])
def test_conv_figures(tmp_path, taus):
    # The half step settles slowest, so settle_ns shows whether it is left out of the full-step pick.
    path, expected = conv_file(tmp_path, taus)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("conv figures", {name: round(float(value), 4) for name, value in values.items()})

    assert values["gain"] == pytest.approx(2.0, abs=1e-3)
    assert values["first_step_v"] == pytest.approx(-0.5, abs=1e-4)
    assert values["power_mw"] == pytest.approx(2.25, rel=1e-6)
    assert values["vcmo_peak_ua"] == pytest.approx(35.0, rel=1e-6)
    for name in ("settle_ns", "wake_ns", "settle_rise_ns", "settle_fall_ns", "first_settle_ns"):
        assert values[name] == pytest.approx(expected[name], abs=0.02), name

    # the recovery is read on the 50 ps grid of the run
    for name in ("vbs_droop_mv", "vbs_recovery_ns", "cm_step_mv", "cm_step_pin_mv"):
        assert values[name] == pytest.approx(expected[name], abs=0.06), name
    assert expected["settle_ns"] == pytest.approx(max(taus[1:]) * np.log(1.0 / BAND) * 1e9)
    assert expected["wake_ns"] - 110 > expected["settle_ns"]


def test_conv_common_mode(tmp_path):
    path, expected = conv_file(tmp_path)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"cm at READY {values['cm_ready_mv']:.3f} mV, worst sample {values['cm_sample_mv']:.3f} mV")
    assert values["cm_ready_mv"] == pytest.approx(30.0, abs=1e-3)
    assert values["cm_sample_mv"] == pytest.approx(-6.0, abs=1e-3)


def test_conv_common_mode_order(tmp_path):
    # The largest error in the first window must win over a smaller one of the other sign.
    t, vectors, _ = conv_run(TAUS)
    starts = [T_STEP + index * T_GAP for index in range(3)]
    vectors["vcm"] = cm_wave(t, starts, levels=(0.006, -0.004, 0.002))
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"worst sample {values['cm_sample_mv']:.3f} mV")
    assert values["cm_sample_mv"] == pytest.approx(6.0, abs=1e-3)


def test_conv_sample_instant(tmp_path):
    # A common-mode tail after the first step is read 140 ns after its edge, not at the hold's end.
    t, vectors, _ = conv_run(TAUS)
    starts = [T_STEP + index * T_GAP for index in range(3)]
    after = (t >= starts[0]) & (t < starts[1])
    tail = np.where(after, 0.020 * np.exp(-(t - starts[0]) / 100e-9), 0.0)
    vectors["vcm"] = cm_wave(t, starts, levels=(0.0, 0.0, 0.0)) + tail
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"sample {values['cm_sample_mv']:.3f} mV")
    assert values["cm_sample_mv"] == pytest.approx(20.0 * np.exp(-1.4), abs=0.01)


def test_conv_ready_edges(tmp_path):
    t, vectors, _ = conv_run(TAUS)
    vectors["v(ready)"] = np.zeros_like(t)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="READY edge") as error:
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("refused:", error.value)


@pytest.mark.parametrize("dip, bump", [(VBN_DIP, VBN_BUMP), (VBN_BUMP, VBN_DIP)], ids=["dip_larger", "bump_larger"])
def test_conv_vbn_kick(tmp_path, dip, bump):
    # Whichever is larger, the dip must come out as the droop and the bump as the rise.
    t, vectors, _ = conv_run(TAUS)
    vectors["v(xdut.xamp.vbn)"] = vbn_wave(t, dip=dip, bump=bump)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"vbn droop {values['vbn_droop_mv']:.2f} mV, rise {values['vbn_rise_mv']:.2f} mV")
    assert values["vbn_droop_mv"] == pytest.approx(dip * 1e3, abs=0.1)
    assert values["vbn_rise_mv"] == pytest.approx(bump * 1e3, abs=0.1)


def test_conv_vbn_kick_outside_window(tmp_path):
    # A dip 40 ns after the edge is outside the 30 ns window and is not the enable's.
    t, vectors, _ = conv_run(TAUS)
    vectors["v(xdut.xamp.vbn)"] = VBN_LEVEL - VBN_DIP * np.exp(-((t - T_AMP_EN - 40e-9) / 1e-9) ** 2)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"late dip: vbn droop {values['vbn_droop_mv']:.3f} mV")
    assert values["vbn_droop_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("peaks, worst", [(CM_STEP_PEAKS, 19.0), (CM_STEP_PEAKS[::-1], 27.0)],
                         ids=["rise_larger", "fall_larger"])
def test_conv_cm_step(tmp_path, peaks, worst):
    # Window levels of -6 and +2 mV carry the bumps, and the half step's 50 mV bump must not count.
    t, vectors, _ = conv_run(TAUS)
    starts = [T_STEP + index * T_GAP for index in range(3)]
    vectors["vcm"] = cm_wave(t, starts) + step_bumps(t, starts, peaks)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"bumps {peaks}: cm excursion {values['cm_step_mv']:.3f} mV, at the pins {values['cm_step_pin_mv']:.3f} mV")
    assert values["cm_step_mv"] == pytest.approx(worst, abs=0.01)
    assert values["cm_step_pin_mv"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("dip, tau", [(VBS_DIP, VBS_TAU), (VBS_DIP / 3, 2 * VBS_TAU)], ids=["deep_fast", "shallow_slow"])
def test_conv_vbs_recovery(tmp_path, dip, tau):
    # An exponential return enters the 5 mV band about its level at READY near tau ln(dip / 5 mV) after the edge.
    t, vectors, _ = conv_run(TAUS)
    # The line drops once amp_en has risen, and the edge is read where amp_en crosses VDD/2.
    vectors["v(xdut.xamp.vbs)"] = vbs_wave(t, dip=dip, tau=tau, edge=T_AMP_EN + T_EDGE)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"sink-bias line: droop {values['vbs_droop_mv']:.1f} mV, back in {values['vbs_recovery_ns']:.2f} ns")
    assert values["vbs_droop_mv"] == pytest.approx(dip * 1e3, rel=1e-3)
    assert values["vbs_recovery_ns"] == pytest.approx(vbs_recovery_ns(dip, tau), abs=0.06)


@pytest.mark.parametrize("dip, bump", [(VBN_DIP, VBN_BUMP), (VBN_BUMP, VBN_DIP)], ids=["dip_larger", "bump_larger"])
def test_conv_vbs_kick(tmp_path, dip, bump):
    # The line last leaves the band on its bump 10 ns after amp_en starts to rise, sqrt(ln(bump / 5 mV)) ns after
    # the bump's peak, and the edge is read where amp_en crosses VDD/2, half an edge later.
    t, vectors, _ = conv_run(TAUS)
    vectors["v(xdut.xamp.vbs)"] = vbn_wave(t, dip=dip, bump=bump)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"sink-bias line: droop {values['vbs_droop_mv']:.2f} mV, rise {values['vbs_rise_mv']:.2f} mV, "
          f"back in {values['vbs_recovery_ns']:.2f} ns")
    assert values["vbs_droop_mv"] == pytest.approx(dip * 1e3, abs=0.1)
    assert values["vbs_rise_mv"] == pytest.approx(bump * 1e3, abs=0.1)
    assert values["vbs_recovery_ns"] == pytest.approx(10 + np.sqrt(np.log(bump / 5e-3)) - T_EDGE / 2 * 1e9, abs=0.06)


def test_conv_vbs_new_level(tmp_path):
    # A line still charging at amp_en settles 10 mV above its level before the edge, and its
    # recovery is read against the level it reaches by READY.
    t, vectors, _ = conv_run(TAUS)
    edge = T_AMP_EN + T_EDGE
    after = t >= edge
    line = np.full_like(t, VBS_LEVEL)
    line[after] += 0.010 - (VBS_DIP + 0.010) * np.exp(-(t[after] - edge) / VBS_TAU)
    vectors["v(xdut.xamp.vbs)"] = line
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"sink-bias line to a new level: back in {values['vbs_recovery_ns']:.2f} ns")
    assert values["vbs_recovery_ns"] == pytest.approx(vbs_recovery_ns(VBS_DIP + 0.010, VBS_TAU), abs=0.06)


def test_conv_vbs_not_recovered(tmp_path):
    t, vectors, _ = conv_run(TAUS)
    vectors["v(xdut.xamp.vbs)"] = vbs_wave(t, tau=1e-6)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="still moves .* mV before READY") as error:
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("refused:", error.value)


@pytest.mark.parametrize("column", ["v(xdut.xamp.vbn)", "v(xdut.xamp.vbs)", "v(xdut.amp_en)", "vcm", "vcmpin"])
def test_conv_vbn_missing(tmp_path, column):
    t, vectors, _ = conv_run(TAUS)
    del vectors[column]
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="has no") as error:
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("refused:", error.value)


@pytest.mark.parametrize("points", [
    [(0.0, 0.0)],
    [(0.0, 0.0), (T_AMP_EN, 0.0), (T_AMP_EN + T_EDGE, VDD), (T_AMP_EN + 20e-9, VDD),
     (T_AMP_EN + 20e-9 + T_EDGE, 0.0), (T_AMP_EN + 30e-9, 0.0), (T_AMP_EN + 30e-9 + T_EDGE, VDD)],
], ids=["never", "twice"])
def test_conv_amp_en_edges(tmp_path, points):
    t, vectors, _ = conv_run(TAUS)
    vectors["v(xdut.amp_en)"] = pwl(t, points)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="amp_en edge") as error:
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("refused:", error.value)


@pytest.mark.parametrize("targets, moved", [
    ((0.0, 0.5, -0.5), "+0.0000"),
    ((0.5, -0.5, 0.5), "+0.5000"),
    ((-0.425, 0.5, -0.5), "-0.4250"),
], ids=["lost", "swapped_output", "gain_1.7"])
def test_conv_first_step_refused(tmp_path, targets, moved):
    # A first step held at the reset level is what a reset switch left closed gives.
    t, vectors, _ = conv_run(TAUS, targets)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match=f"moved the output by \\{moved} V") as error:
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("first step to", targets[0], "V refused:", error.value)


def test_conv_first_step_inside(tmp_path):
    t, vectors, _ = conv_run(TAUS, (-0.475, 0.5, -0.5))
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"first step gain 1.9: first step {values['first_step_v']:.4f} V, gain {values['gain']:.4f}")
    assert values["first_step_v"] == pytest.approx(-0.475, abs=1e-4)
    assert values["gain"] == pytest.approx(1.95, abs=1e-3)


@pytest.mark.parametrize("targets, gain", [
    ((-0.5, -1.5, -0.5), -2.0),
    ((-0.5, -0.3, -0.5), 0.4),
    ((-0.5, 0.5, -0.6), 2.2),
], ids=["inverted", "low_rise", "high_fall"])
def test_conv_worst_gain(tmp_path, targets, gain):
    t, vectors, _ = conv_run(TAUS, targets)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    values = conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"levels {targets}: gain {values['gain']:.4f}")
    assert values["gain"] == pytest.approx(gain, abs=1e-3)


def test_conv_script(tmp_path):
    _, expected = conv_file(tmp_path)
    result = run_post("conv_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert set(values) == {"gain", "first_step_v", "first_settle_ns", "vbn_droop_mv", "vbn_rise_mv", "vbs_droop_mv",
                           "vbs_rise_mv", "vbs_recovery_ns", "cm_ready_mv", "cm_sample_mv", "cm_step_mv",
                           "cm_step_pin_mv", "settle_ns", "wake_ns", "power_mw", "vcmo_peak_ua", "settle_rise_ns",
                           "settle_fall_ns"}
    assert values["cm_step_mv"] == pytest.approx(expected["cm_step_mv"], abs=0.01)
    assert values["gain"] == pytest.approx(2.0, abs=1e-3)
    assert values["wake_ns"] == pytest.approx(expected["wake_ns"], abs=0.02)


def startup_run(folder, taus=(7e-9, 8e-9)):
    """startup.dat with PD riding the 1 us supply ramp, and its start-up time."""
    t_ramp, t_pd = 1e-6, 1.2e-6
    coarse = np.arange(0, 1100) * 1e-9
    fine = 1100e-9 + np.arange(int(round((210e-9 + 2 * T_GAP) / 50e-12)) + 1) * 50e-12
    t = np.concatenate((coarse, fine))
    starts = [t_pd + 110e-9, t_pd + 110e-9 + T_GAP]
    vout, times = follow(t, starts, [-0.5, 0.5], taus)

    # let the output wander on the ramp and drain away after the release
    wander = np.where(t < t_pd, 0.3 * np.minimum(t / t_ramp, 1.0), 0.3 * np.exp(-(t - t_pd) / 5e-9))
    vectors = {
        "vout": vout + wander * (t < starts[0]),
        "vin": pwl(t, step_points(starts, LEVELS[:2])),
        "vcm": np.full_like(t, VCMO),
        "vcmpin": np.full_like(t, VCMO),
        "v(pd_s)": pwl(t, [(0.0, 0.0), (t_ramp, VDD), (t_pd, VDD), (t_pd + T_EDGE, 0.0)]),
        "v(ready)": pwl(t, [(0.0, 0.0), (t_pd + 95e-9, 0.0), (t_pd + 95e-9 + T_EDGE, VDD)]),
        "idd": np.where(t < t_pd, 5e-6, IDD),
        "ivcmo": np.full_like(t, 1e-6),
        "v(xdut.xamp.vbn)": np.full_like(t, VBN_LEVEL),
        "v(xdut.xamp.vbs)": np.full_like(t, VBS_LEVEL),
        "v(xdut.amp_en)": pwl(t, [(0.0, 0.0), (t_pd + 55e-9, 0.0), (t_pd + 55e-9 + T_EDGE, VDD)]),
    }
    write_wrdata(folder / "startup.dat", ("time", t), vectors)
    return (starts[0] - t_pd + times[0]) * 1e9, times[1] * 1e9


def test_startup_figures(signoff_env, capsys):
    startup_ns, settle_ns = startup_run(signoff_env)
    assert conv_post.main(["conv_post.py", "startup"]) == 0
    values = printed(capsys.readouterr().out)
    print("startup figures", values)

    assert "wake_ns" not in values
    assert values["startup_ns"] == pytest.approx(startup_ns, abs=0.02)
    assert values["settle_ns"] == pytest.approx(settle_ns, abs=0.02)
    assert values["settle_rise_ns"] == pytest.approx(settle_ns, abs=0.02)
    assert values["gain"] == pytest.approx(2.0, abs=1e-3)
    assert values["power_mw"] == pytest.approx(2.25, rel=1e-6)


@pytest.mark.parametrize("pd_points, found", [
    ([(0.0, VDD), (T_PD, VDD), (T_PD + T_EDGE, 0.0), (40e-9, 0.0), (40e-9 + T_EDGE, VDD),
      (60e-9, VDD), (60e-9 + T_EDGE, 0.0)], 2),
    ([(0.0, VDD), (1.0, VDD)], 0),
], ids=["two_falls", "no_fall"])
def test_conv_release_count(tmp_path, pd_points, found):
    t, vectors, _ = conv_run(TAUS)
    vectors["v(pd_s)"] = pwl(t, pd_points)
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match=f"found {found}"):
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print(f"PD with {found} falls refused")


def test_conv_step_before_release(tmp_path):
    t, vectors, _ = conv_run(TAUS)
    vectors["v(pd_s)"] = pwl(t, [(0.0, VDD), (T_STEP + 10e-9, VDD), (T_STEP + 10e-9 + T_EDGE, 0.0)])
    path = write_wrdata(tmp_path / "conv.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="before the power-down release"):
        conv_post.figures(wrdata.read(path), VDD, 3, VCMO)
    print("first step ahead of the PD release refused")


def cut_conv(folder, stop):
    t, vectors, _ = conv_run(TAUS)
    kept = t <= stop
    return write_wrdata(folder / "conv.dat", ("time", t[kept]), {name: values[kept] for name, values in vectors.items()})


@pytest.mark.parametrize("stop", [T_STEP + 2 * T_GAP - 1e-9, T_STEP + 2 * T_GAP + 5e-9, T_STEP + 2 * T_GAP + 30e-9],
                         ids=["before_last_step", "short_last_window", "still_settling"])
def test_conv_truncated(tmp_path, stop):
    cut_conv(tmp_path, stop)
    result = run_post("conv_post.py", tmp_path)
    print(f"cut at {stop * 1e9:.0f} ns: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "gain =" not in result.stdout


def test_conv_truncated_after_settling(tmp_path):
    cut_conv(tmp_path, T_STEP + 2 * T_GAP + 100e-9)
    result = run_post("conv_post.py", tmp_path)
    print(f"cut 100 ns into the last 150 ns window: exit {result.returncode}")
    assert result.returncode != 0


def test_conv_half_written_row(tmp_path):
    path = cut_conv(tmp_path, T_STEP + 3 * T_GAP)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    result = run_post("conv_post.py", tmp_path)
    print(f"half-written last row: exit {result.returncode}")
    assert result.returncode != 0
    assert "row has 3 columns, expected 12" in result.stderr
    assert "gain =" not in result.stdout


def test_conv_missing_file(tmp_path):
    result = run_post("conv_post.py", tmp_path)
    print(f"no conv.dat: exit {result.returncode}")
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("garble, message", [("row", "unparsed row"), ("header", "header row is missing")])
def test_conv_garbled_file(tmp_path, garble, message):
    path, _ = conv_file(tmp_path)
    lines = path.read_text().splitlines()
    if garble == "row":
        lines[3000] = lines[3000][:30] + " ** timestep too small **"
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("conv_post.py", tmp_path)
    print(f"garbled {garble}: exit {result.returncode}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "gain =" not in result.stdout


# hold-phase operating point

def shifted_op(folder, shifts):
    """Write op.txt as the hold-point case with some nodes moved."""
    values = opcheck.read(HOLD)
    for name, shift in shifts.items():
        values[name] += shift
    return write_values(folder / "op.txt", values)


def misses(error):
    return {line.split()[0] for line in str(error.value).splitlines()[1:]}


def test_holdpoint_passes(signoff_env):
    values = holdpoint.require(HOLD)
    print("hold point", {name: round(values[name], 4) for name in ("output_cm", "output_dm", "pair_vds_p",
                                                                    "load_margin", "cascode_margin")})
    assert values["output_cm"] == pytest.approx(0.8002)
    assert values["output_dm"] == pytest.approx(0.8e-3)
    assert values["pair_vds_n"] == pytest.approx(0.538)
    assert values["load_margin_p"] == pytest.approx(0.16)
    assert values["load_margin_n"] == pytest.approx(0.162)
    assert values["cascode_margin_p"] == pytest.approx(0.17)
    assert values["cascode_margin"] == pytest.approx(0.17)


@pytest.mark.parametrize("shifts", [
    {"v(xdut.gp)": 8e-3}, {"v(xdut.gp)": -8e-3}, {"v(xdut.gn)": 8e-3}, {"v(xdut.gn)": -8e-3},
    {"v(outp)": 8e-3, "v(outn)": 8e-3}, {"v(outp)": -8e-3, "v(outn)": -8e-3},
    {"v(outp)": 4e-3, "v(outn)": -4e-3}, {"v(outp)": -4e-3, "v(outn)": 4e-3},
    {"v(xdut.xcore.o1p)": -0.3}, {"v(xdut.xcore.o1n)": 0.15},
])
def test_holdpoint_inside(signoff_env, shifts):
    path = shifted_op(signoff_env, shifts)
    values = holdpoint.require(path)
    print("moved", shifts, "accepted")
    base = opcheck.read(HOLD)
    for name, shift in shifts.items():
        assert values[name] == pytest.approx(base[name] + shift)


@pytest.mark.parametrize("shifts, rules", [
    ({"v(xdut.gp)": 20e-3}, {"v(xdut.gp)"}),
    ({"v(xdut.gp)": -20e-3}, {"v(xdut.gp)"}),
    ({"v(xdut.gp)": 12e-3}, {"v(xdut.gp)"}),
    ({"v(xdut.gn)": 20e-3}, {"v(xdut.gn)"}),
    ({"v(xdut.gn)": -12e-3}, {"v(xdut.gn)"}),
    ({"v(outp)": 15e-3, "v(outn)": 15e-3}, {"output_cm"}),
    ({"v(outp)": -15e-3, "v(outn)": -15e-3}, {"output_cm"}),
    ({"v(outp)": 10e-3, "v(outn)": -10e-3}, {"output_dm"}),
    ({"v(outp)": -10e-3, "v(outn)": 10e-3}, {"output_dm"}),
    ({"v(xdut.xcore.o1p)": -0.4}, {"pair_vds_p"}),
    ({"v(xdut.xcore.o1n)": -0.4}, {"pair_vds_n"}),
    ({"v(xdut.xcore.tail)": 0.4}, {"pair_vds_p", "pair_vds_n"}),
])
def test_holdpoint_off(signoff_env, shifts, rules):
    path = shifted_op(signoff_env, shifts)
    with pytest.raises(SystemExit) as error:
        holdpoint.require(path)
    print("moved", shifts, "missed", sorted(misses(error)))
    assert misses(error) == rules


@pytest.mark.parametrize("shifts, worst", [
    ({"v(xdut.xcore.o1p)": 0.22}, {"cascode_margin": -0.05, "load_margin": 0.16}),
    ({"v(xdut.xcore.o1n)": 0.22}, {"cascode_margin": -0.05, "load_margin": 0.16}),
    ({"v(xdut.xcore.xp)": 0.17}, {"cascode_margin": 0.17, "load_margin": -0.01}),
    ({"v(xdut.xcore.xn)": 0.17}, {"cascode_margin": 0.17, "load_margin": -0.008}),
    ({"v(xdut.xcore.vdd1)": -0.2}, {"cascode_margin": 0.17, "load_margin": -0.04}),
    ({"load_vdsat": 0.17}, {"cascode_margin": 0.17, "load_margin": -0.01}),
    ({"cascode_vdsat": 0.18}, {"cascode_margin": -0.01, "load_margin": 0.16}),
])
def test_holdpoint_margins(signoff_env, shifts, worst, capsys):
    # A lost margin is a figure for its row to judge, not a refused point, and the worst side is taken.
    path = shifted_op(signoff_env, shifts)
    values = holdpoint.require(path)
    holdpoint.print_margins(values)
    printed = capsys.readouterr().out
    print("moved", shifts, "->", printed.replace("\n", " "))
    for name, value in worst.items():
        assert values[name] == pytest.approx(value)
        assert f"{name}_mv = {value * 1e3:.1f}" in printed


@pytest.mark.parametrize("name", sorted(opcheck.read(HOLD)))
def test_holdpoint_missing_name(signoff_env, name):
    values = opcheck.read(HOLD)
    del values[name]
    path = write_values(signoff_env / "op.txt", values)
    with pytest.raises(opcheck.OpCheckError) as error:
        holdpoint.require(path)
    print("without", name, "->", error.value)
    assert name in str(error.value)


def test_holdpoint_needs_parameters(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCMI", raising=False)
    monkeypatch.setenv("SIGNOFF_VCMO", str(VCMO))
    with pytest.raises(SystemExit, match="SIGNOFF_VCMI"):
        holdpoint.require(HOLD)
    print("missing SIGNOFF_VCMI refused")


# input noise

WHITE = 8e-9
CORNER = 200e3


def flicker_and_white(freq):
    return WHITE * np.sqrt(1 + CORNER / freq)


def test_noise_density_on_grid():
    freq = np.logspace(3, 8, 101)
    density = noise_post.density_at(freq, flicker_and_white(freq), 1e6)
    print(f"1/f and white at 1 MHz: {density * 1e9:.4f} nV/rtHz")
    assert density == pytest.approx(WHITE * np.sqrt(1.2), rel=1e-9)


def test_noise_density_between_points():
    # 1 MHz falls between points, where a pure power law interpolates exactly in log-log.
    freq = 1.3e3 * 10 ** (np.arange(100) / 20)
    density = noise_post.density_at(freq, 40e-9 * (freq / 1e3) ** -0.5, 1e6)
    print(f"f^-1/2 at 1 MHz: {density * 1e9:.5f} nV/rtHz")
    assert not np.any(np.isclose(freq, 1e6, rtol=1e-3))
    assert density == pytest.approx(40e-9 / np.sqrt(1e3), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e3, 100e3), (2e6, 100e6)], ids=["below", "above"])
def test_noise_spot_outside(low, high):
    freq = np.logspace(np.log10(low), np.log10(high), 41)
    with pytest.raises(SystemExit, match="outside"):
        noise_post.density_at(freq, flicker_and_white(freq), 1e6)
    print(f"sweep {low:g} to {high:g} Hz refused")


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_noise_nonpositive(value):
    freq = np.logspace(3, 8, 101)
    spectrum = flicker_and_white(freq)
    spectrum[20] = value
    with pytest.raises(SystemExit, match="at or below zero"):
        noise_post.density_at(freq, spectrum, 1e6)
    print(f"spectrum point at {value:g} refused")


def test_noise_script(tmp_path):
    freq = np.logspace(3, 8, 101)
    spectrum = flicker_and_white(freq)
    write_wrdata(tmp_path / "noise.dat", ("frequency", freq),
                 {"inoise_spectrum": spectrum, "onoise_spectrum": 2 * spectrum})
    shifted_op(tmp_path, {})
    result = run_post("noise_post.py", tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["vn_nv"] == pytest.approx(8.764, abs=1e-3)


# DC servo

def test_offset_held(signoff_env, capsys):
    (signoff_env / "servo.txt").write_text((CASES / "post_servo_held.txt").read_text())
    assert offset_post.main() == 0
    output = capsys.readouterr().out
    print(output.strip())
    assert output == "vos_mv = -3.2718\n"


@pytest.mark.parametrize("changes, rule", [
    ({"dr_mv": 1.5}, "dr_mv"), ({"dr_mv": -1.5}, "dr_mv"), ({"dr_mv": 1.2}, "dr_mv"),
    ({"cm_v": VCMO + 60e-3}, "cm_v"), ({"cm_v": VCMO - 60e-3}, "cm_v"),
])
def test_offset_servo_off(signoff_env, changes, rule):
    values = opcheck.read(CASES / "post_servo_held.txt")
    values.update(changes)
    write_values(signoff_env / "servo.txt", values)
    with pytest.raises(SystemExit) as error:
        offset_post.main()
    print(changes, "->", misses(error))
    assert misses(error) == {rule}


@pytest.mark.parametrize("changes", [{"dr_mv": -0.8}, {"dr_mv": 0.8}, {"cm_v": VCMO + 40e-3}, {"cm_v": VCMO - 40e-3}])
def test_offset_servo_inside(signoff_env, capsys, changes):
    values = opcheck.read(CASES / "post_servo_held.txt")
    values.update(changes)
    write_values(signoff_env / "servo.txt", values)
    assert offset_post.main() == 0
    output = capsys.readouterr().out
    print(output.strip(), "with", changes)
    assert output == "vos_mv = -3.2718\n"


def test_offset_saturated_script(tmp_path):
    (tmp_path / "servo.txt").write_text((CASES / "post_servo_saturated.txt").read_text())
    result = run_post("offset_post.py", tmp_path)
    print(f"saturated servo: exit {result.returncode}")
    assert result.returncode != 0
    assert "dr_mv" in result.stderr
    assert "vos_mv" not in result.stdout


# loop gain

FREQ = np.logspace(1, 10, 181)
# DR is driven through its own output resistance into a resistive load, so Tv and Ti differ from T.
DM_LOOP = {"stage1": 40.0, "pole1": 200e3, "stage2": 25.0, "pole2": 150e6, "feedback": 0.5, "driver": 1e3,
           "load": 1e3}
CM_LOOP = {"stage1": 20.0, "pole1": 1e6, "stage2": 10.0, "pole2": 30e6, "feedback": 1.0, "driver": 20e3,
           "load": 2e3}


def injection(freq, stage1, pole1, stage2, pole2, feedback, driver, load):
    """Vectors of the voltage and current injection runs."""
    first = stage1 / (1 + 1j * freq / pole1)
    forward = first * stage2 / (1 + 1j * freq / pole2)

    # 1 V from DR to M
    v_m = -1 / (1 + feedback * forward + driver / load)
    vgate = feedback * v_m
    voltage = {"vdr": v_m + 1, "vm": v_m, "vgate": vgate, "vo1": first * vgate}

    # 1 A into M
    i_out = 1 / ((1 + feedback * forward) / driver + 1 / load) / load
    current = {"idr": i_out - 1, "iout": i_out}
    return voltage, current


def two_pole_margin(stage1, pole1, stage2, pole2, feedback, driver, load):
    """Unity crossing (Hz) and phase margin (deg) of T = T0 / ((1 + s/p1)(1 + s/p2))."""
    T0 = feedback * stage1 * stage2 * load / (load + driver)
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - T0**2))) / (2 * a))
    return crossing, 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def loop_files(folder, current_freq=FREQ):
    for mode, loop in (("dm", DM_LOOP), ("cm", CM_LOOP)):
        voltage, _ = injection(FREQ, **loop)
        _, current = injection(current_freq, **loop)
        if mode == "cm":
            voltage = {"vdr": voltage["vdr"], "vm": voltage["vm"]}
        write_wrdata(folder / f"{mode}_v.dat", ("frequency", FREQ), voltage)
        write_wrdata(folder / f"{mode}_i.dat", ("frequency", current_freq), current)
    shifted_op(folder, {})


def test_loop_figures(signoff_env, capsys):
    loop_files(signoff_env)
    assert loop_post.main() == 0
    values = printed(capsys.readouterr().out)
    print("loop figures", values)

    dm_crossing, dm_margin = two_pole_margin(**DM_LOOP)
    cm_crossing, cm_margin = two_pole_margin(**CM_LOOP)
    print(f"closed form: dm {dm_margin:.3f} deg at {dm_crossing / 1e6:.3f} MHz, "
          f"cm {cm_margin:.3f} deg at {cm_crossing / 1e6:.3f} MHz")
    assert values["pm_dm_deg"] == pytest.approx(dm_margin, abs=0.5)
    assert values["ugf_dm_mhz"] == pytest.approx(dm_crossing / 1e6, rel=0.01)
    assert values["crossings_dm"] == 1
    assert values["output_cm_mv"] == pytest.approx(0.2, abs=1e-3)
    assert values["pm_cm_deg"] == pytest.approx(cm_margin, abs=0.5)
    assert values["ugf_cm_mhz"] == pytest.approx(cm_crossing / 1e6, rel=0.01)

    # vdr / vgate carries the drop on the driver resistance as well as the forward gain
    loop = DM_LOOP
    ratio = loop["stage1"] * loop["stage2"] + loop["driver"] / (loop["feedback"] * loop["load"])
    assert values["dc_gain_db"] == pytest.approx(20 * np.log10(ratio), abs=2e-3)
    assert values["stage1_gain_db"] == pytest.approx(20 * np.log10(loop["stage1"]), abs=2e-3)


def test_loop_script(tmp_path):
    loop_files(tmp_path)
    result = run_post("loop_post.py", tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["pm_dm_deg"] == pytest.approx(two_pole_margin(**DM_LOOP)[1], abs=0.5)


@pytest.mark.parametrize("current_freq", [FREQ * 1.01, np.logspace(1, 10, 91)], ids=["shifted", "coarser"])
def test_loop_frequency_mismatch(signoff_env, current_freq):
    loop_files(signoff_env, current_freq)
    with pytest.raises(SystemExit, match="different frequencies"):
        loop_post.main()
    print(f"current run on {len(current_freq)} points from {current_freq[0]:g} Hz refused")


def test_loop_low_end_mismatch(signoff_env):
    current_freq = np.where(FREQ < 1e3, FREQ * 1.05, FREQ)
    loop_files(signoff_env, current_freq)
    with pytest.raises(SystemExit, match="different frequencies"):
        loop_post.main()
    print("current run off by 5 % below 1 kHz refused")


def test_loop_hold_point_off(signoff_env):
    loop_files(signoff_env)
    shifted_op(signoff_env, {"v(xdut.gp)": 20e-3})
    with pytest.raises(SystemExit, match="operating point is off"):
        loop_post.main()
    print("loop refused at a gate 20 mV off")
