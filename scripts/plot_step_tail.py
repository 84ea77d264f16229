#!/usr/bin/env python3
# Full step against an earlier run: differential error and output common mode

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conv_post import edges  # noqa: E402
from extract import wrdata  # noqa: E402

VCMO = 0.8
WINDOW = 40e-9
# the final value is the mean of the 10 ns before the next step
FINAL = 10e-9


def rising_step(path):
    """Time from the 1 V rise, its differential error and the SAR common mode against VCMO, in ns and mV."""
    data = wrdata.read(path)
    t = data["time"]
    starts = [start for start, _ in edges(t, data["vin"])]
    if len(starts) != 3:
        raise SystemExit(f"plot: {path} has {len(starts)} input steps, not 3")
    final = float(np.mean(data["vout"][(t >= starts[2] - FINAL) & (t < starts[2])]))
    inside = (t >= starts[1] - 2e-9) & (t <= starts[1] + WINDOW)
    return ((t[inside] - starts[1]) * 1e9, (data["vout"][inside] - final) * 1e3,
            (data["vcm"][inside] - VCMO) * 1e3)


def main():
    parser = argparse.ArgumentParser(description="Draw the full step of two conversion runs.")
    parser.add_argument("runs", nargs=2, type=Path, help="conv.dat of the earlier and of the present run")
    parser.add_argument("--labels", nargs=2, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    # draw both runs
    figure, (error, common) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for path, label in zip(arguments.runs, arguments.labels):
        print(f"plot: reading {path}", file=sys.stderr)
        time, difference, mode = rising_step(path)
        error.plot(time, difference, label=label)
        common.plot(time, mode, label=label)

    # mark the band and label the axes
    for band in (-1, 1):
        error.axhline(band, color="grey", linewidth=0.8, linestyle="--")
    error.set_ylim(-5, 5)
    error.set_ylabel("error of OUTP - OUTN (mV)")
    common.set_ylabel("SAR common mode - VCMO (mV)")
    common.set_xlabel("time after the 1 V rise (ns)")
    for axes in (error, common):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"plot: wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
