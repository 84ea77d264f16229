# Reset post-script tests

import re

import numpy as np
import pytest

from benches import reset_post
from extract import wrdata
from test_bench_posts import T_EDGE, VDD, printed, pwl, run_post, step_points, write_wrdata

# timing as in reset.sp, on a 0.1 ns grid; READY and the rst_int delay sit off the grid
STEP = 0.1e-9
T_PD = 20e-9
T_RELEASE = 215e-9
T_READY = 215.53e-9
T_WAKE = 195e-9
T_LONG = 315e-9
LONG = 120e-9
READ = 60e-9
PHASE = 20e-9
SETTLE = 60e-9
HOLD = 1e-6
HOLDS = (SETTLE, SETTLE, SETTLE, HOLD)
GAP = 20e-9
DELAY = 0.33e-9

# INP - INN: the start, the wake move, then before and at each reset phase, the last after the hold
LEVELS = (-0.25, 0.25, 0.0, 0.25, 0.0, 0.5, 0.25, -0.25, 0.0, -0.5)
NAMES = ("error_025_mv", "error_050_mv", "error_050n_mv", "error_hold_mv")

# the outputs settle onto their levels with TAU_OUT; the errors are in mV
TAU_OUT = 3e-9
REF_OUT = 0.5e-3
REF_SUM = 0.1e-3
REF_VO = 0.3e-3
ERRORS = (0.3, 0.5, -0.8, 0.6)
WAKE_ERROR = 470.0

# summing-node kicks at the wake move, the long reset and the four reset phases, decaying with
# TAU_SUM, and the reset-state gain to OUTP - OUTN through an output pole TAU_VO
# The long reset's kick is small, so that it has settled when the probe turns on 40 ns in.
KICKS = (0.1, 0.02e-3, 0.02, 0.2, -0.3, 0.15)
TAU_SUM = 15e-9
A_R = 2.0
TAU_VO = 2e-9

# the A_r probe in the long reset: its start after the long reset's rise, its length, the step
# it makes in the summing-node difference and the time constant of that step
PROBE_START = 40e-9
PROBE_LENGTH = 40e-9
PROBE_STEP = 5e-3
TAU_PROBE = 2e-9


def schedule(long=LONG, holds=HOLDS):
    """The long reset's fall, and the move before and the RST rise of each reset phase."""
    long_fall = T_LONG + long
    before, rises = [], []
    start = long_fall + READ + GAP
    for settle in holds:
        before.append(start)
        rises.append(start + settle)
        start += settle + PHASE + READ + GAP
    return long_fall, before, rises


def chase(t, events, initial=0.0, tau=TAU_OUT):
    """A level that settles with tau onto the target of each (time, target) event."""
    v = np.full_like(t, initial)
    level = initial
    for (start, target), (end, _) in zip(events, events[1:] + [(np.inf, None)]):
        inside = (t >= start) & (t < end)
        v[inside] = target + (level - target) * np.exp(-(t[inside] - start) / tau)
        level = target + (level - target) * np.exp(-(min(end, t[-1]) - start) / tau)
    return v


def lagged(u, kick, gain, tau_sum, tau_vo, start):
    """OUTP - OUTN of tau_vo dvo/dt + vo = gain kick exp(-u / tau_sum), from vo = start at u = 0."""
    if tau_vo == 0:
        return gain * kick * np.exp(-u / tau_sum)
    forced = gain * kick * tau_sum / (tau_sum - tau_vo) * (np.exp(-u / tau_sum) - np.exp(-u / tau_vo))
    return forced + start * np.exp(-u / tau_vo)


def reset_run(errors=ERRORS, wake_error=WAKE_ERROR, kicks=KICKS, gain=A_R, tau_sum=TAU_SUM, tau_vo=TAU_VO,
              long=LONG, holds=HOLDS, phases=4, levels=LEVELS, swings=None, probe_step=PROBE_STEP,
              probe_start=PROBE_START):
    """Columns of reset.dat."""
    long_fall, before, rises = schedule(long, holds)
    before, rises = before[:phases], rises[:phases]
    falls = [rise + PHASE for rise in rises]
    stop = (falls[-1] if falls else long_fall) + READ + 10e-9
    t = np.arange(int(round(stop / STEP)) + 1) * STEP

    # ideal sources and READY
    moves = [T_WAKE] + [time for pair in zip(before, rises) for time in pair]
    vin = pwl(t, step_points(moves, levels[1:len(moves) + 1], initial=levels[0]))
    rst_points = [(0.0, VDD), (T_RELEASE, VDD), (T_RELEASE + T_EDGE, 0.0)]
    for rise, fall in [(T_LONG, long_fall)] + list(zip(rises, falls)):
        rst_points += [(rise, 0.0), (rise + T_EDGE, VDD), (fall, VDD), (fall + T_EDGE, 0.0)]
    ready_points = [(0.0, 0.0), (T_READY, 0.0), (T_READY + T_EDGE, VDD)]
    rst_int = np.maximum(pwl(t - DELAY, rst_points), VDD - pwl(t - DELAY, ready_points))

    # output on the SAR capacitors, twice the input change since each reset unless swings are given
    if swings is None:
        swings = [2 * (levels[2 + 2 * index] - levels[1 + 2 * index]) for index in range(phases)]
    out = [(T_READY, REF_OUT + wake_error * 1e-3), (T_LONG, REF_OUT), (long_fall, REF_OUT)]
    previous = 0.0
    for index, (start, rise, fall, swing) in enumerate(zip(before, rises, falls, swings)):
        out += [(start, REF_OUT + previous + swing), (rise, REF_OUT), (fall, REF_OUT + errors[index] * 1e-3)]
        previous = errors[index] * 1e-3
    vout = chase(t, [(0.0, 0.0)] + out)

    # summing-node and output differences: kicks that decay in each reset until rst_int falls
    vsum = np.full_like(t, REF_SUM)
    vo = vout.copy()
    episodes = [(T_WAKE, T_READY), (T_LONG, long_fall)] + list(zip(rises, falls))
    for (start, cause), kick in zip(episodes, kicks):
        inside = (t >= start) & (t < cause + DELAY + T_EDGE / 2)
        u = t[inside] - start
        vsum[inside] = REF_SUM + kick * np.exp(-u / tau_sum)
        vo[inside] = REF_VO + lagged(u, kick, gain, tau_sum, tau_vo, float(np.interp(start, t, vout)) - REF_VO)

    # the probe's step in the long reset, in and out, with the output following through its pole
    on, off = T_LONG + probe_start, T_LONG + probe_start + PROBE_LENGTH
    probe = pwl(t, [(0.0, 0.0), (on, 0.0), (on + T_EDGE, 1.0), (off, 1.0), (off + T_EDGE, 0.0)])
    for edge, size in ((on, probe_step), (off, -probe_step)):
        u = np.clip(t - edge, 0.0, None)
        vsum += np.where(t >= edge, size * (1 - np.exp(-u / TAU_PROBE)), 0.0)
        vo += np.where(t >= edge, gain * size * (1 - np.exp(-u / max(tau_vo, TAU_PROBE))), 0.0)

    vectors = {
        "vout": vout,
        "vo": vo,
        "vsum": vsum,
        "vin": vin,
        "v(pd_s)": pwl(t, [(0.0, VDD), (T_PD, VDD), (T_PD + T_EDGE, 0.0)]),
        "v(rst_s)": pwl(t, rst_points),
        "v(ready)": pwl(t, ready_points),
        "v(xdut.rst_int)": rst_int,
        "v(probe)": probe,
    }
    return t, vectors


def reset_file(folder, **options):
    t, vectors = reset_run(**options)
    return write_wrdata(folder / "reset.dat", ("time", t), vectors)


def figures(folder, **options):
    return reset_post.figures(wrdata.read(reset_file(folder, **options)), VDD)


def edge_samples(t, rst_int):
    """The last sample before each rst_int fall, as the post script finds them."""
    high = rst_int > VDD / 2
    return t[np.flatnonzero(high[:-1] & ~high[1:])]


def test_reset_figures(tmp_path):
    values = figures(tmp_path)
    print("reset figures", {name: round(value, 4) for name, value in values.items()})
    assert values["error_025_mv"] == pytest.approx(0.3, abs=1e-4)
    assert values["error_050_mv"] == pytest.approx(0.5, abs=1e-4)
    assert values["error_050n_mv"] == pytest.approx(-0.8, abs=1e-4)
    assert values["error_hold_mv"] == pytest.approx(0.6, abs=1e-4)
    assert values["reset_error_mv"] == pytest.approx(-0.8, abs=1e-4)
    assert values["wake_error_mv"] == pytest.approx(WAKE_ERROR, abs=1e-4)
    assert values["wake_move_ns"] == pytest.approx((T_READY + T_EDGE / 2 - T_WAKE) * 1e9, abs=0.2)


def test_reset_sum_edge(tmp_path):
    # read EDGE_LEAD before the last sample of each rst_int fall
    t, vectors = reset_run()
    edges = edge_samples(t, vectors["v(xdut.rst_int)"]) - reset_post.EDGE_LEAD
    starts = [T_WAKE, T_LONG] + schedule()[2]
    sums = [kick * np.exp(-(edge - start) / TAU_SUM) for kick, edge, start in zip(KICKS, edges, starts)]
    del sums[1]
    values = figures(tmp_path)
    print(f"summing-node differences at the edges {np.round(np.array(sums) * 1e3, 3)} mV, "
          f"worst {values['sum_edge_mv']:.4f} mV")
    assert len(edges) == 6
    assert values["sum_edge_mv"] == pytest.approx(min(sums) * 1e3, abs=1e-4)
    assert values["sum_edge_mv"] < -70


def test_reset_injection_ignored(tmp_path):
    # The switches' own injection starts while rst_int is still above VDD/2; a 0.1 mV kick there
    # must touch neither the long-reset references nor the summing-node figure.
    t, vectors = reset_run()
    edges = edge_samples(t, vectors["v(xdut.rst_int)"])
    for edge in edges:
        vectors["vsum"] = vectors["vsum"] + np.where((t > edge - 0.15e-9) & (t <= edge), 0.1e-3, 0.0)
    clean = figures(tmp_path)
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    values = reset_post.figures(wrdata.read(path), VDD)
    print(f"with a kick before each edge: sum_edge {values['sum_edge_mv']:.4f} mV, clean {clean['sum_edge_mv']:.4f} mV")
    assert values == clean


@pytest.mark.parametrize("errors, worst", [
    ((0.3, 0.5, -0.8, 0.6), -0.8), ((-0.8, 0.5, 0.3, 0.6), -0.8),
    ((0.2, -0.6, 0.9, 0.1), 0.9), ((0.9, -0.6, 0.2, 0.1), 0.9),
    ((0.3, 0.5, -0.2, -0.9), -0.9), ((-0.9, 0.5, -0.2, 0.3), -0.9),
    ((0.3, -0.5, 0.2, 0.95), 0.95), ((0.95, -0.5, 0.2, 0.3), 0.95),
    ((-0.05, 0.04, 0.03, 0.02), -0.05),
], ids=["last_negative", "first_negative", "last_positive", "first_positive", "hold_negative", "hold_negative_first",
        "hold_positive", "hold_positive_first", "small"])
def test_reset_worst(tmp_path, errors, worst):
    values = figures(tmp_path, errors=errors)
    print(f"errors {errors} mV: worst {values['reset_error_mv']:.4f} mV")
    assert values["reset_error_mv"] == pytest.approx(worst, abs=1e-4)
    for name, error in zip(NAMES, errors):
        assert values[name] == pytest.approx(error, abs=1e-4)


def test_reset_moves_by_size(tmp_path):
    # The phases in another order (+0.5, -0.5, +0.25 V) still name each error by its own move.
    levels = (-0.25, 0.25, 0.0, 0.5, 0.25, -0.25, -0.5, -0.25, 0.0, -0.5)
    values = figures(tmp_path, levels=levels)
    print("errors by move", {name: round(values[name], 4) for name in reset_post.MOVES})
    assert values["error_050_mv"] == pytest.approx(ERRORS[0], abs=1e-4)
    assert values["error_050n_mv"] == pytest.approx(ERRORS[1], abs=1e-4)
    assert values["error_025_mv"] == pytest.approx(ERRORS[2], abs=1e-4)
    assert values["reset_error_mv"] == pytest.approx(-0.8, abs=1e-4)


@pytest.mark.parametrize("gain", [A_R, 0.25, -0.5, 4.0])
def test_reset_gain(tmp_path, gain):
    # The probe's settled steps give A_r, whatever the output's lag in the short phases.
    values = figures(tmp_path, gain=gain)
    print(f"A_r {gain}: {values['a_r']:.4f}")
    assert values["a_r"] == pytest.approx(gain, rel=1e-3)


def test_reset_gain_not_from_the_phases(tmp_path):
    # A plain ratio over the 0.5 V phase reads the lag as gain; the probe does not.
    t, vectors = reset_run()
    rise = schedule()[2][1]
    later = (t >= rise + PHASE / 2) & (t < rise + PHASE)
    s = vectors["vsum"][later] - REF_SUM
    plain = np.dot(s, vectors["vo"][later] - REF_VO) / np.dot(s, s)
    values = figures(tmp_path)
    print(f"plain slope {plain:.4f}, probe {values['a_r']:.4f}")
    assert abs(plain / A_R - 1) > 0.1
    assert values["a_r"] == pytest.approx(A_R, rel=1e-3)


def test_reset_gain_too_small(tmp_path):
    with pytest.raises(SystemExit, match="A_r probe moved the summing-node difference by") as error:
        figures(tmp_path, probe_step=0.2e-3)
    print("refused:", error.value)


def test_reset_gain_unsettled(tmp_path):
    # An output pole as long as the probe leaves the output moving in its window.
    with pytest.raises(SystemExit, match="output difference moves .* inside an A_r probe window") as error:
        figures(tmp_path, tau_vo=40e-9)
    print("refused:", error.value)


def test_reset_probe_outside_long_reset(tmp_path):
    with pytest.raises(SystemExit, match="A_r probe does not lie inside the long reset") as error:
        figures(tmp_path, probe_start=-20e-9)
    print("refused:", error.value)


def test_reset_probe_missing(tmp_path):
    t, vectors = reset_run()
    vectors["v(probe)"] = np.zeros_like(t)
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="A_r probe to turn on and off once") as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


@pytest.mark.parametrize("change, message", [
    ("swap_rst", "RST edges out of order"),
    ("move_late", "not with the RST rising edge"),
    ("move_early", "not with the RST rising edge"),
    ("rst_after_ready", "RST falls after READY"),
    ("extra_move", "expected 9 input moves"),
])
def test_reset_edges_refused(tmp_path, change, message):
    t, vectors = reset_run()
    long_fall, before, rises = schedule()
    moves = [T_WAKE] + [time for pair in zip(before, rises) for time in pair]
    if change == "swap_rst":
        # every RST edge the other way round
        vectors["v(rst_s)"] = VDD - vectors["v(rst_s)"]
    elif change in ("move_late", "move_early"):
        # the input of reset phase 2 moves 5 ns after or before its RST edge
        moves[4] += 5e-9 if change == "move_late" else -5e-9
        vectors["vin"] = pwl(t, step_points(moves, LEVELS[1:], initial=LEVELS[0]))
    elif change == "rst_after_ready":
        late = T_READY + 2e-9
        vectors["v(rst_s)"] = np.where(t < late + T_EDGE, np.where(t < late, VDD, 0.0), vectors["v(rst_s)"])
    else:
        vectors["vin"] = vectors["vin"] + pwl(t, [(0.0, 0.0), (100e-9, 0.0), (100e-9 + T_EDGE, 0.01)])
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match=message) as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


@pytest.mark.parametrize("change, message", [
    ("late", "rst_int falls at .* not within 3 ns"),
    ("held", "expected 6 rst_int falls .* found 5"),
])
def test_reset_rst_int_refused(tmp_path, change, message):
    # rst_int 5 ns behind RST, or held high from the long reset through the first reset phase
    t, vectors = reset_run()
    long_fall, _, rises = schedule()
    rst_int = vectors["v(xdut.rst_int)"]
    if change == "late":
        vectors["v(xdut.rst_int)"] = np.interp(t - 5e-9, t, rst_int)
    else:
        vectors["v(xdut.rst_int)"] = np.where((t > long_fall) & (t < rises[0] + 1e-9), VDD, rst_int)
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match=message) as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


@pytest.mark.parametrize("phases, message", [(3, "expected 11 RST edges .* found 9"),
                                             (2, "expected 11 RST edges .* found 7"),
                                             (0, "expected 11 RST edges .* found 3")],
                         ids=["no_hold_phase", "two_phases", "long_reset_only"])
def test_reset_missing_phase(tmp_path, phases, message):
    with pytest.raises(SystemExit, match=message) as error:
        figures(tmp_path, phases=phases)
    print("refused:", error.value)


def test_reset_missing_move(tmp_path):
    # The last reset phase without its own move: the RST pulse is there, the input stays put.
    levels = LEVELS[:-1] + (LEVELS[-2],)
    with pytest.raises(SystemExit, match="expected 9 input moves .*, found 8") as error:
        figures(tmp_path, levels=levels)
    print("refused:", error.value)


def test_reset_wrong_move_before(tmp_path):
    # The move before reset phase 3 changes the input by -0.5 V, so the output should move by -1 V.
    levels = (-0.25, 0.25, 0.0, 0.25, 0.0, 0.5, 0.0, -0.25, 0.0, -0.5)
    swings = (-0.5, -0.5, -0.5, 0.5)
    with pytest.raises(SystemExit, match="the move before reset phase 3 moved the output by -0.5000 V for an "
                                         "input change of -0.5000 V") as error:
        figures(tmp_path, levels=levels, swings=swings)
    print("refused:", error.value)


def test_reset_wrong_move_size(tmp_path):
    # Phase 2 moves by +0.25 V like phase 1, so one size is missing and one is there twice.
    levels = (-0.25, 0.25, 0.0, 0.25, 0.0, 0.25, 0.0, -0.25, 0.0, -0.5)
    with pytest.raises(SystemExit, match="reset phase 2 moves the input by \\+0.2500 V") as error:
        figures(tmp_path, levels=levels)
    print("refused:", error.value)


def test_reset_latched_output(tmp_path):
    # An output that stays put after the move before a reset phase is not amplifying.
    t, vectors = reset_run()
    long_fall, before, rises = schedule()
    vectors["vout"] = np.where((t > before[1]) & (t < rises[1] + STEP / 2), REF_OUT + ERRORS[0] * 1e-3,
                               vectors["vout"])
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="move before reset phase 2 moved the output by \\+0.0000 V") as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


def test_reset_still_moving(tmp_path):
    t, vectors = reset_run()
    read = schedule()[2][2] + PHASE + READ
    vectors["vout"] = vectors["vout"] + 1e-3 * np.exp(-((t - read + 2e-9) / 1e-9) ** 2)
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="still moves .* at the read of reset phase 3") as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


def test_reset_long_unsettled(tmp_path):
    kicks = (KICKS[0], 0.1) + KICKS[2:]
    with pytest.raises(SystemExit, match="still moves .* of the long reset") as error:
        figures(tmp_path, kicks=kicks, long=120e-9, tau_sum=40e-9)
    print("refused:", error.value)


def test_reset_long_too_short(tmp_path):
    with pytest.raises(SystemExit, match="the long reset lasts .* ns, less than 100 ns") as error:
        figures(tmp_path, long=80e-9)
    print("refused:", error.value)


@pytest.mark.parametrize("column", reset_post.VECTORS)
def test_reset_missing_vector(tmp_path, column):
    t, vectors = reset_run()
    del vectors[column]
    path = write_wrdata(tmp_path / "reset.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match=f"has no {re.escape(column)}") as error:
        reset_post.figures(wrdata.read(path), VDD)
    print("refused:", error.value)


def test_reset_script(tmp_path):
    reset_file(tmp_path)
    result = run_post("reset_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert list(values) == ["reset_error_mv", "error_025_mv", "error_050_mv", "error_050n_mv", "error_hold_mv",
                            "wake_error_mv", "wake_move_ns", "sum_edge_mv", "a_r"]
    assert values["reset_error_mv"] == pytest.approx(-0.8, abs=1e-4)
    assert values["a_r"] == pytest.approx(A_R, rel=0.01)


@pytest.mark.parametrize("phase, cut", [
    (2, 10e-9), (2, PHASE + READ - 2e-9), (3, -HOLD / 2), (3, 10e-9), (3, PHASE + READ - 30e-9),
    (3, PHASE + READ - 2e-9),
], ids=["in_third_phase", "inside_third_read_window", "in_hold", "in_last_phase", "before_last_read",
        "inside_last_read_window"])
def test_reset_truncated(tmp_path, phase, cut):
    t, vectors = reset_run()
    stop = schedule()[2][phase] + cut
    kept = t <= stop
    write_wrdata(tmp_path / "reset.dat", ("time", t[kept]), {name: values[kept] for name, values in vectors.items()})
    result = run_post("reset_post.py", tmp_path)
    print(f"cut at {stop * 1e9:.1f} ns: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "reset_error_mv" not in result.stdout


def test_reset_hold_negative(tmp_path):
    # The hold at -0.5 V, then a +0.5 V move as RST rises, is the same phase the other way round.
    levels = LEVELS[:-2] + (-0.5, 0.0)
    values = figures(tmp_path, levels=levels, errors=(0.3, 0.5, -0.2, -0.7))
    print("hold at -0.5 V", {name: round(values[name], 4) for name in NAMES})
    assert values["error_hold_mv"] == pytest.approx(-0.7, abs=1e-4)
    assert values["error_050n_mv"] == pytest.approx(-0.2, abs=1e-4)
    assert values["reset_error_mv"] == pytest.approx(-0.7, abs=1e-4)


def test_reset_hold_first(tmp_path):
    # The hold phase right after the long reset is found by its hold, not by its place.
    levels = (-0.25, 0.25, 0.5, 0.0, -0.25, 0.0, -0.25, 0.25, 0.0, -0.5)
    values = figures(tmp_path, levels=levels, holds=(HOLD, SETTLE, SETTLE, SETTLE))
    print("hold phase first", {name: round(values[name], 4) for name in NAMES})
    assert values["error_hold_mv"] == pytest.approx(ERRORS[0], abs=1e-4)
    assert values["error_025_mv"] == pytest.approx(ERRORS[1], abs=1e-4)
    assert values["error_050_mv"] == pytest.approx(ERRORS[2], abs=1e-4)
    assert values["error_050n_mv"] == pytest.approx(ERRORS[3], abs=1e-4)


@pytest.mark.parametrize("holds, message", [
    ((SETTLE, SETTLE, SETTLE, 500e-9), "expected one reset phase after a hold of at least 1000 ns, found 0"),
    ((SETTLE, SETTLE, SETTLE, SETTLE), "expected one reset phase after a hold of at least 1000 ns, found 0"),
    ((HOLD, SETTLE, SETTLE, HOLD), "expected one reset phase after a hold of at least 1000 ns, found 2"),
], ids=["half_hold", "short_hold", "two_holds"])
def test_reset_hold_count(tmp_path, holds, message):
    with pytest.raises(SystemExit, match=message) as error:
        figures(tmp_path, holds=holds)
    print("refused:", error.value)


@pytest.mark.parametrize("levels, message", [
    (LEVELS[:-2] + (-0.125, -0.625), "reset phase 4 follows an input change of \\+0.1250 V"),
    (LEVELS[:-2] + (0.0, -0.25), "and moves the input by -0.2500 V; the phase after the hold"),
], ids=["half_scale_hold", "small_move"])
def test_reset_hold_not_full_scale(tmp_path, levels, message):
    with pytest.raises(SystemExit, match=message) as error:
        figures(tmp_path, levels=levels)
    print("refused:", error.value)


@pytest.mark.parametrize("garble, message", [
    ("row", "unparsed row"), ("header", "header row is missing"), ("short_row", "row has 3 columns, expected 10"),
])
def test_reset_garbled(tmp_path, garble, message):
    path = reset_file(tmp_path)
    lines = path.read_text().splitlines()
    if garble == "row":
        lines[5000] = lines[5000][:30] + " ** timestep too small **"
    elif garble == "header":
        lines = lines[1:]
    else:
        lines[-1] = lines[-1][:40]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("reset_post.py", tmp_path)
    print(f"garbled {garble}: exit {result.returncode}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "reset_error_mv" not in result.stdout


def test_reset_missing_file(tmp_path):
    result = run_post("reset_post.py", tmp_path)
    print(f"no reset.dat: exit {result.returncode}")
    assert result.returncode != 0
    assert "no such file" in result.stderr
