#!/usr/bin/env python3
# Conversion bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import settling, wrdata  # noqa: E402
from benches.holdpoint import parameter  # noqa: E402

FIRST_STEP_TOLERANCE = 0.1

# each bias line is read this long before the amp_en edge and watched this long after it
VBN_BEFORE = 1e-9
VBN_WINDOW = 30e-9
VBN = "v(xdut.xamp.vbn)"
VBS = "v(xdut.xamp.vbs)"
AMP_EN = "v(xdut.amp_en)"
# the sink-bias line counts as recovered once it stays this close to its level at READY, read as
# the mean over VBS_SETTLED, where it must not move more than VBS_STILL
VBS_BAND = 5e-3
VBS_SETTLED = 5e-9
VBS_STILL = 1e-3
# the SAR samples each level this long after its edge, well before the level's hold ends
SAMPLE = 140e-9


def edges(t, source, threshold=1e-6):
    """Start times of the moves of an ideal PWL source, with the sign of each move."""
    moving = np.abs(np.diff(source)) > threshold
    starts = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    ends = np.flatnonzero(moving & ~np.concatenate((moving[1:], [False]))) + 1
    return [(float(t[start]), float(np.sign(source[end] - source[start]))) for start, end in zip(starts, ends)]


def pd_release(t, pd):
    """Time of the one falling move of the PD source."""
    releases = [start for start, sign in edges(t, pd) if sign < 0]
    if len(releases) != 1:
        raise SystemExit(f"expected one PD release, found {len(releases)}")
    return releases[0]


def one_rise(t, signal, vdd, release, name):
    """Time of the one rising edge of a logic signal after the power-down release."""
    high = signal > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:] & (t[1:] > release))
    if len(rises) != 1:
        raise SystemExit(f"expected one {name} edge after the power-down release, found {len(rises)}")
    return float(t[rises[0] + 1])


def line_kick(t, line, edge):
    """Droop and rise of a bias line in the window after the amp_en edge, in mV."""
    if t[-1] < edge + VBN_WINDOW:
        raise SystemExit("the run ends inside the bias-line window after amp_en")
    before = float(np.interp(edge - VBN_BEFORE, t, line))
    window = (t >= edge) & (t <= edge + VBN_WINDOW)
    return (before - float(np.min(line[window]))) * 1e3, (float(np.max(line[window])) - before) * 1e3


def line_recovery(t, line, edge, ready):
    """Time from the amp_en edge until a bias line stays within VBS_BAND of its level at READY, in ns.

    The level is the mean over VBS_SETTLED ending VBN_BEFORE ahead of READY, because the reset
    switches that open at READY kick the line again, and a line still moving there is refused.
    """
    level, ptp = settling.final_value(t, line, ready - VBN_BEFORE, VBS_SETTLED)
    if ptp > VBS_STILL:
        raise SystemExit(f"the sink-bias line still moves {ptp * 1e3:.2f} mV before READY")
    after = np.flatnonzero((t >= edge) & (t <= ready - VBN_BEFORE))
    outside = np.flatnonzero(np.abs(line[after] - level) > VBS_BAND)
    if len(outside) == 0:
        return 0.0
    return float(t[after[outside[-1] + 1]] - edge) * 1e9


def common_mode(t, vcm, ready, windows, vcmo):
    """Output common-mode error at the READY edge and the worst one at the SAR samples, in mV."""
    at_ready = float(np.interp(ready, t, vcm)) - vcmo
    samples = [float(np.interp(start + SAMPLE, t, vcm)) - vcmo for start, _ in windows]
    return at_ready * 1e3, max(samples, key=abs) * 1e3


def cm_excursion(t, vcm, windows, vcmo):
    """Largest distance of a common mode from VCMO inside the given windows, in mV."""
    return max(float(np.max(np.abs(vcm[(t >= start) & (t <= end)] - vcmo))) for start, end in windows) * 1e3


def figures(data, vdd, count, vcmo):
    missing = [name for name in (VBN, VBS, AMP_EN, "vcm", "vcmpin") if name not in data]
    if missing:
        raise SystemExit(f"the run has no {', '.join(missing)}")
    t = data["time"]
    vout = data["vout"]
    vin = data["vin"]

    # find the power-down release and the input steps
    release = pd_release(t, data["v(pd_s)"])
    steps = [start for start, _ in edges(t, vin)]
    if len(steps) != count or count < 2:
        raise SystemExit(f"expected {count} input steps, found {len(steps)}")
    if steps[0] < release:
        raise SystemExit("the first step comes before the power-down release")

    # settle each step on the SAR capacitors
    # The last window is as long as the one before it, so a run cut short is refused.
    last_end = steps[-1] + (steps[-1] - steps[-2])
    windows = [(start, end) for start, end in zip(steps, steps[1:] + [last_end])]
    report = settling.settle_steps(t, vout, windows)

    # check that the first step left the reset level
    # The level at the first edge still holds the reset release, which moves the output by
    # the offset times the noise gain, so the first step gets a loose check and no gain.
    inputs = [float(np.interp(start, t, vin)) for start in steps] + [float(vin[-1])]
    changes = np.diff(inputs)
    reset_level = float(np.interp(steps[0], t, vout))
    first = report.steps[0].final - reset_level
    if abs(first / (2 * changes[0]) - 1) > FIRST_STEP_TOLERANCE:
        raise SystemExit(
            f"the first step moved the output by {first:+.4f} V for an input change of "
            f"{changes[0]:+.4f} V, not twice that within {FIRST_STEP_TOLERANCE:.0%}"
        )

    # gain of every full step, the worst one reported
    finals = [result.final for result in report.steps]
    gains = np.diff(finals) / changes[1:]
    worst_gain = gains[np.argmax(np.abs(gains - 2.0))]

    # wake, full-step settling, power and VCMO current
    full = max(report.steps[1:], key=lambda result: result.settling_time)
    wake = steps[0] - release + report.steps[0].settling_time
    running = (t >= steps[0]) & (t <= last_end)
    power = vdd * np.trapezoid(data["idd"][running], t[running]) / (t[running][-1] - t[running][0])

    # bias lines at the amp_en edge
    edge = one_rise(t, data[AMP_EN], vdd, release, "amp_en")
    droop, rise = line_kick(t, data[VBN], edge)
    sink_droop, sink_rise = line_kick(t, data[VBS], edge)
    ready = one_rise(t, data["v(ready)"], vdd, release, "READY")
    sink_recovery = line_recovery(t, data[VBS], edge, ready)

    # output common mode at READY, at the samples and through the full steps
    cm_ready, cm_sample = common_mode(t, data["vcm"], ready, windows, vcmo)
    values = {
        "gain": float(worst_gain),
        "first_step_v": first,
        "first_settle_ns": report.steps[0].settling_time * 1e9,
        "vbn_droop_mv": droop,
        "vbn_rise_mv": rise,
        "vbs_droop_mv": sink_droop,
        "vbs_rise_mv": sink_rise,
        "vbs_recovery_ns": sink_recovery,
        "cm_ready_mv": cm_ready,
        "cm_sample_mv": cm_sample,
        "cm_step_mv": cm_excursion(t, data["vcm"], windows[1:], vcmo),
        "cm_step_pin_mv": cm_excursion(t, data["vcmpin"], windows[1:], vcmo),
        "settle_ns": full.settling_time * 1e9,
        "wake_ns": wake * 1e9,
        "power_mw": power * 1e3,
        "vcmo_peak_ua": float(np.max(np.abs(data["ivcmo"]))) * 1e6,
    }
    for result in report.steps[1:]:
        direction = "rise" if result.final > finals[result.index - 1] else "fall"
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
    vdd = parameter("vdd")
    vcmo = parameter("vcmo")
    print(f"{bench}: reading {run / (bench + '.dat')}", file=sys.stderr)
    values = figures(wrdata.read(run / f"{bench}.dat"), vdd, count, vcmo)
    values[wake_name] = values.pop("wake_ns")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
