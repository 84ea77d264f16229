#!/usr/bin/env python3
# Standby bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import settling, wrdata  # noqa: E402
from benches.conv_post import FIRST_STEP_TOLERANCE, SAMPLE, edges, one_rise  # noqa: E402
from benches.holdpoint import parameter  # noqa: E402

STBY = "v(stby_s)"
VBS = "v(xdut.xamp.vbs)"
AMP_EN = "v(xdut.amp_en)"
O1 = ["v(xdut.xamp.xcore.o1p)", "v(xdut.xamp.xcore.o1n)"]
COLUMNS = ["vout", "vin", "vcm", STBY, "v(ready)", "idd", VBS, AMP_EN, *O1]

# the standby current is averaged over this many whole clocks, ending this long before STBY falls
CURRENT_CLOCKS = 10
CURRENT_GAP = 1e-9
# levels are read this long before an edge
BEFORE = 1e-9
# moves of the input after these many clocks of STBY, and the step after READY
INPUT_STILL_CLOCKS = 2
STEP_AFTER_READY_CLOCKS = 1


def standby_edges(t, stby):
    """Times of the one rise and the one fall of the STBY source."""
    moves = edges(t, stby)
    rises = [start for start, sign in moves if sign > 0]
    falls = [start for start, sign in moves if sign < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise SystemExit(f"expected one STBY rise and one fall, found {len(rises)} and {len(falls)}")
    if falls[0] <= rises[0]:
        raise SystemExit("STBY falls before it rises")
    return rises[0], falls[0]


def mean_current(t, idd, start, end):
    """Mean of a current over [start, end]."""
    if start < t[0] or end > t[-1]:
        raise SystemExit("the current window lies outside the run")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, idd)
    return float(np.trapezoid(values, times) / (end - start))


def charge_shift(t, o1, vbs, running, released):
    """Change of the voltage across C_b between RUN and the end of standby, in mV.

    The sink gate sits on the bias line through the bypass in standby, and on average through
    R_b in RUN, so the line stands in for the gate plate at both instants.
    """
    def across(when):
        return float(np.interp(when, t, o1)) - float(np.interp(when, t, vbs))

    return (across(released) - across(running)) * 1e3


def figures(data, vdd, tclk, vcmo):
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise SystemExit(f"the run has no {', '.join(missing)}")
    t = data["time"]
    vin = data["vin"]
    vout = data["vout"]

    # find the standby edges and READY after release
    entry, release = standby_edges(t, data[STBY])
    ready_high = data["v(ready)"] > vdd / 2
    during = (t >= entry + 2 * BEFORE) & (t <= release)
    if np.any(ready_high[during]):
        raise SystemExit("READY is high in standby")
    ready = one_rise(t, data["v(ready)"], vdd, release, "READY")
    amp_en = one_rise(t, data[AMP_EN], vdd, release, "amp_en")

    # check the host timing around READY
    moves = [start for start, _ in edges(t, vin)]
    before = [start for start in moves if release <= start < ready]
    after = [start for start in moves if start >= ready]
    if before and before[-1] > ready - INPUT_STILL_CLOCKS * tclk:
        raise SystemExit("the input moves within two clocks of READY")
    if len(after) != 2:
        raise SystemExit(f"expected two steps after READY, found {len(after)}")
    if after[0] < ready + STEP_AFTER_READY_CLOCKS * tclk:
        raise SystemExit("the released step comes less than a clock after READY")

    # settle the released step and the full step after it
    released, full = after
    windows = [(released, full), (full, full + (full - released))]
    report = settling.settle_steps(t, vout, windows)
    first, second = report.steps

    # check the released step against twice its input change since reset
    level = float(np.interp(released, t, vout))
    change = float(np.interp(full, t, vin)) - float(np.interp(released, t, vin))
    moved = first.final - level
    if change == 0 or abs(moved / (2 * change) - 1) > FIRST_STEP_TOLERANCE:
        raise SystemExit(
            f"the released step moved the output by {moved:+.4f} V for an input change of "
            f"{change:+.4f} V, not twice that within {FIRST_STEP_TOLERANCE:.0%}"
        )
    full_change = float(vin[-1]) - float(np.interp(full, t, vin))
    if full_change == 0:
        raise SystemExit("the full step has no input change")

    # standby current with the clock running
    end = release - CURRENT_GAP
    current = mean_current(t, data["idd"], end - CURRENT_CLOCKS * tclk, end)

    # voltage across each C_b at release against RUN
    shifts = [charge_shift(t, data[name], data[VBS], entry - BEFORE, amp_en - BEFORE) for name in O1]

    vcm = data["vcm"]
    return {
        "release_ns": (released - release + first.settling_time) * 1e9,
        "release_step_ns": first.settling_time * 1e9,
        "ready_ns": (ready - release) * 1e9,
        "standby_ma": current * 1e3,
        "cm_ready_mv": (float(np.interp(ready, t, vcm)) - vcmo) * 1e3,
        "cm_sample_mv": (float(np.interp(released + SAMPLE, t, vcm)) - vcmo) * 1e3,
        "cb_shift_mv": max(shifts, key=abs),
        "settle_full_ns": second.settling_time * 1e9,
        "gain": (second.final - first.final) / full_change,
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = parameter("vdd")
    tclk = parameter("tclk")
    vcmo = parameter("vcmo")
    print(f"standby: reading {run / 'standby.dat'}", file=sys.stderr)
    values = figures(wrdata.read(run / "standby.dat"), vdd, tclk, vcmo)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
