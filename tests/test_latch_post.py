# Latch post-script tests

import numpy as np
import pytest

from benches import latch_post
from extract import wrdata
from test_bench_posts import VCMO, run_post, write_wrdata

T_RELEASE = 20e-9
T_STOP = T_RELEASE + 1e-6 + 10e-9
TAU = 50e-9


def latch_run(final=VCMO, forced=0.2, tau=TAU, stop=T_STOP, releases=(T_RELEASE,)):
    """Columns of latch.dat: the common mode held at the forced level, then relaxing to final."""
    t = np.arange(int(round(stop / 0.1e-9)) + 1) * 0.1e-9
    force = np.ones_like(t)
    for index, release in enumerate(releases):
        force[t >= release] = float(index % 2)
    cm = np.where(t < releases[0], forced, final + (forced - final) * np.exp(-(t - releases[0]) / tau))
    return t, {"outcm": cm, "sumcm": 0.69 + (cm - forced) / 3, "v(force)": force}


def latch_file(folder, **options):
    t, vectors = latch_run(**options)
    return write_wrdata(folder / "latch.dat", ("time", t), vectors)


def test_latch_recovers(tmp_path):
    values = latch_post.figures(wrdata.read(latch_file(tmp_path)), VCMO)
    print("latch figures", values)
    assert values["cm_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["recover_ns"] == pytest.approx(TAU * np.log(0.6 / 0.01) * 1e9, abs=0.2)


@pytest.mark.parametrize("tau", [25e-9, 100e-9])
def test_latch_recovery_scales(tmp_path, tau):
    values = latch_post.figures(wrdata.read(latch_file(tmp_path, tau=tau)), VCMO)
    print(f"tau {tau * 1e9:.0f} ns: recovery {values['recover_ns']:.2f} ns")
    assert values["recover_ns"] == pytest.approx(tau * np.log(0.6 / 0.01) * 1e9, abs=0.2)


@pytest.mark.parametrize("final, error", [(0.2, -600.0), (0.805, 5.0), (0.795, -5.0)],
                         ids=["latched", "high", "low"])
def test_latch_error_sign(tmp_path, final, error):
    values = latch_post.figures(wrdata.read(latch_file(tmp_path, final=final)), VCMO)
    print(f"settled at {final} V: error {values['cm_error_mv']:.3f} mV, recovery {values['recover_ns']:.1f} ns")
    assert values["cm_error_mv"] == pytest.approx(error, abs=1e-3)


def test_latch_never_inside(tmp_path):
    # A common mode that stays out of the window reports the whole hold as its recovery.
    values = latch_post.figures(wrdata.read(latch_file(tmp_path, final=0.2)), VCMO)
    print(f"latched: recovery {values['recover_ns']:.1f} ns")
    assert values["recover_ns"] == pytest.approx(1000.0, abs=0.2)


@pytest.mark.parametrize("options, message", [
    ({"forced": 0.5}, "forced output common mode"),
    ({"stop": T_RELEASE + 0.5e-6}, "before the read"),
    ({"releases": (T_RELEASE, 100e-9, 200e-9)}, "one release"),
], ids=["not_forced_low", "short_run", "two_releases"])
def test_latch_refused(tmp_path, options, message):
    with pytest.raises(SystemExit, match=message) as error:
        latch_post.figures(wrdata.read(latch_file(tmp_path, **options)), VCMO)
    print("refused:", error.value)


def test_latch_missing_column(tmp_path):
    t, vectors = latch_run()
    del vectors["v(force)"]
    path = write_wrdata(tmp_path / "latch.dat", ("time", t), vectors)
    with pytest.raises(SystemExit, match="has no v\\(force\\)") as error:
        latch_post.figures(wrdata.read(path), VCMO)
    print("refused:", error.value)


def test_latch_script(tmp_path):
    latch_file(tmp_path)
    result = run_post("latch_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "cm_error_mv = " in result.stdout and "recover_ns = " in result.stdout


def test_latch_script_missing_file(tmp_path):
    result = run_post("latch_post.py", tmp_path)
    print("missing latch.dat: exit", result.returncode)
    assert result.returncode != 0
