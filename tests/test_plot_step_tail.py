# Step-tail plot tests

import numpy as np
import pytest

from scripts import plot_step_tail
from tests.test_bench_posts import pwl, step_points, write_wrdata

STARTS = (50e-9, 200e-9, 350e-9)
LEVELS = (-0.25, 0.25, -0.25)


def conv_data(folder, tau=4e-9, cm_peak=0.02):
    """Three input steps, an output that follows twice the input, and a common-mode bump after the rise."""
    t = np.arange(int(round(500e-9 / 50e-12)) + 1) * 50e-12
    vin = pwl(t, step_points(STARTS, LEVELS))
    vout = np.zeros_like(t)
    level = 0.0
    for start, target in zip(STARTS, [2 * value for value in LEVELS]):
        after = t >= start
        vout[after] = target + (level - target) * np.exp(-(t[after] - start) / tau)
        level = target
    vcm = 0.8 + cm_peak * np.exp(-((t - STARTS[1] - 3e-9) / 1e-9) ** 2)
    return write_wrdata(folder / "conv.dat", ("time", t), {"vout": vout, "vin": vin, "vcm": vcm})


def test_rising_step(tmp_path):
    time, error, mode = plot_step_tail.rising_step(conv_data(tmp_path))
    print(f"error at the edge {error[np.argmin(np.abs(time))]:.1f} mV, common-mode peak {mode.max():.2f} mV")
    assert error[np.argmin(np.abs(time))] == pytest.approx(-1000.0, abs=1.0)
    assert error[np.argmin(np.abs(time - 8.0))] == pytest.approx(-1000.0 * np.exp(-2.0), abs=1.0)
    assert mode.max() == pytest.approx(20.0, abs=0.01)
    assert time[np.argmax(mode)] == pytest.approx(3.0, abs=0.05)


def test_rising_step_needs_three_steps(tmp_path):
    path = conv_data(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = 0.0
    write_wrdata(tmp_path / "flat.dat", ("time", data[:, 0]),
                 {"vout": data[:, 1], "vin": data[:, 2], "vcm": data[:, 3]})
    with pytest.raises(SystemExit, match="0 input steps") as error:
        plot_step_tail.rising_step(tmp_path / "flat.dat")
    print("refused:", error.value)
