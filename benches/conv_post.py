#!/usr/bin/env python3
# Conversion bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import settling, wrdata  # noqa: E402

REFERENCE = 10e-9


def edges(t, source, threshold=1e-6):
    """Start times of the moves of an ideal PWL source, and the level after each."""
    moving = np.abs(np.diff(source)) > threshold
    starts = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    return [float(t[i]) for i in starts]


def figures(data, vdd, count):
    t = data["time"]
    vout = data["vout"]
    vin = data["vin"]

    # find the power-down release and the input steps
    releases = edges(t, data["v(pd_s)"])
    if len(releases) != 1:
        raise SystemExit(f"expected one PD release, found {len(releases)}")
    release = releases[0]
    steps = edges(t, vin)
    if len(steps) != count:
        raise SystemExit(f"expected {count} input steps, found {len(steps)}")
    if steps[0] - REFERENCE < release:
        raise SystemExit("the first step comes before the reset level can be read")

    # settle each step on the SAR capacitors
    windows = [(start, end) for start, end in zip(steps, steps[1:] + [float(t[-1])])]
    report = settling.settle_steps(t, vout, windows)
    before, spread = settling.final_value(t, vout, steps[0], REFERENCE)
    if spread > 0.2e-3:
        raise SystemExit(f"output still moves {spread * 1e3:.3f} mV before the first step")

    # gain of every step, the first one from the reset level
    inputs = [float(np.interp(start, t, vin)) for start in steps] + [float(vin[-1])]
    changes = np.diff(inputs)
    finals = [before] + [result.final for result in report.steps]
    gains = np.diff(finals) / changes
    worst_gain = gains[np.argmax(np.abs(gains - 2.0))]

    # wake, full-step settling, power and VCMO current
    full = max(report.steps[1:], key=lambda result: result.settling_time)
    wake = steps[0] - release + report.steps[0].settling_time
    running = t >= steps[0]
    power = vdd * np.trapezoid(data["idd"][running], t[running]) / (t[-1] - steps[0])

    values = {
        "gain": float(worst_gain),
        "first_step_v": finals[1] - finals[0],
        "settle_ns": full.settling_time * 1e9,
        "wake_ns": wake * 1e9,
        "power_mw": power * 1e3,
        "vcmo_peak_ua": float(np.max(np.abs(data["ivcmo"]))) * 1e6,
    }
    for result in report.steps[1:]:
        direction = "rise" if result.final > finals[result.index] else "fall"
        values[f"settle_{direction}_ns"] = result.settling_time * 1e9
    return values


# step count and the name under which each bench reports its wake figure
BENCHES = {"conv": (3, "wake_ns"), "startup": (2, "startup_ns")}


def main(argv):
    bench = argv[1] if len(argv) > 1 else "conv"
    if bench not in BENCHES:
        raise SystemExit(f"unknown bench {bench}")
    count, wake_name = BENCHES[bench]
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"{bench}: reading {run / (bench + '.dat')}", file=sys.stderr)
    values = figures(wrdata.read(run / f"{bench}.dat"), vdd, count)
    values[wake_name] = values.pop("wake_ns")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
