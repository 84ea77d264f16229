#!/usr/bin/env python3
# Latch bench figures: the output common mode after release from the low state

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import wrdata  # noqa: E402
from benches.conv_post import edges  # noqa: E402
from benches.holdpoint import TOLERANCE, parameter  # noqa: E402

# the read comes this long after the release; latch.sp runs 10 ns past it
HOLD = 1e-6
# the forced output level of latch.sp, and how far the forced state may sit from it
FORCED = 0.2
FORCED_TOLERANCE = 0.05


def figures(data, vcmo):
    missing = [name for name in ("outcm", "v(force)") if name not in data]
    if missing:
        raise SystemExit(f"the run has no {', '.join(missing)}")
    t = data["time"]
    cm = data["outcm"]
    force = data["v(force)"]

    # find the one release of the forcing, which must stay released
    moves = edges(t, force)
    releases = [start for start, sign in moves if sign < 0]
    if len(moves) != 1 or len(releases) != 1:
        raise SystemExit(f"expected one release of the forcing, found {len(releases)}")
    release = releases[0]
    read = release + HOLD
    if t[-1] < read:
        raise SystemExit(f"the run ends at {t[-1] * 1e9:.1f} ns, before the read at {read * 1e9:.1f} ns")

    # the forced state must be the low state
    before = float(np.interp(release - 1e-9, t, cm))
    if abs(before - FORCED) > FORCED_TOLERANCE:
        raise SystemExit(f"the forced output common mode is {before:.3f} V, not {FORCED} V")

    # error at the read, and the last time the common mode was outside the window
    error = float(np.interp(read, t, cm)) - vcmo
    window = (t >= release) & (t <= read)
    outside = np.flatnonzero(np.abs(cm[window] - vcmo) > TOLERANCE)
    last = t[window][outside[-1]] if len(outside) else release
    return {
        "cm_error_mv": error * 1e3,
        "recover_ns": (float(last) - release) * 1e9,
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vcmo = parameter("vcmo")
    print(f"latch: reading {run / 'latch.dat'}", file=sys.stderr)
    for name, value in figures(wrdata.read(run / "latch.dat"), vcmo).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
