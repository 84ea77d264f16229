#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conv_post import edges  # noqa: E402
from benches.loop_post import loop_gain  # noqa: E402
from extract import loopgain, wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_rclow"]
SIZE = (6.4, 4.2)
DPI = 90
# the step window drawn after the second input edge, the 1 V rise
WINDOW = 40e-9


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plot: the run has no {bench} folder for {corner} ({folder})")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot: wrote {path}", file=sys.stderr)


def step_plot(run, out):
    """The 1 V rise on the SAR capacitors, and its error against the 1 mV band."""
    figure, (whole, error) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for corner in CORNERS:
        data = wrdata.read(corner_folder(run, "conv", corner) / "conv.dat")
        t, vout = data["time"], data["vout"]
        starts = [start for start, _ in edges(t, data["vin"])]
        if len(starts) != 3:
            raise SystemExit(f"plot: conv at {corner} has {len(starts)} input steps, not 3")
        inside = (t >= starts[1] - 2e-9) & (t <= starts[1] + WINDOW)
        after = (t >= starts[2] - 10e-9) & (t < starts[2])
        final = float(np.mean(vout[after]))
        time = (t[inside] - starts[1]) * 1e9
        whole.plot(time, vout[inside], label=corner)
        error.plot(time, (vout[inside] - final) * 1e3, label=corner)
    whole.set_ylabel("OUTP - OUTN at the SAR (V)")
    whole.legend(fontsize=8)
    whole.grid(alpha=0.3)
    for band in (-1, 1):
        error.axhline(band, color="k", lw=0.8, ls="--")
    error.set_ylim(-5, 5)
    error.set_ylabel("error (mV)")
    error.set_xlabel("time after the input edge (ns)")
    error.grid(alpha=0.3)
    save(figure, out / "step_response.png")


def loop_plot(run, out):
    """Differential and common-mode loop gain at the hold point, magnitude and phase."""
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0] * 1.5, SIZE[1] * 1.3), sharex=True)
    for column, mode, title in ((0, "dm", "differential loop"), (1, "cm", "common-mode loop")):
        for corner in CORNERS:
            freq, _, T = loop_gain(corner_folder(run, "loop", corner), mode)
            axes[0][column].semilogx(freq, 20 * np.log10(np.abs(T)), label=corner)
            axes[1][column].semilogx(freq, loopgain.phase_deg(T), label=corner)
        axes[0][column].set_title(title)
        axes[0][column].axhline(0, color="k", lw=0.8)
        axes[0][column].set_ylabel("|T| (dB)")
        axes[1][column].axhline(-180, color="k", lw=0.8)
        axes[1][column].set_ylabel("phase of T (deg)")
        axes[1][column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row][column].grid(alpha=0.3)
            axes[row][column].set_xlim(1e3, 1e10)
    axes[0][0].legend(fontsize=8)
    save(figure, out / "loop_gain.png")


def noise_plot(run, out):
    """Input noise density referred to INP - INN."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = wrdata.read(corner_folder(run, "noise", corner) / "noise.dat")
        axis.loglog(data["frequency"], np.real(data["inoise_spectrum"]) * 1e9, label=corner)
    axis.axvline(1e6, color="k", lw=0.8, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out / "noise_density.png")


def sweep_plot(sweep, out):
    """The model's settling time against step size, rising steps."""
    rows = list(csv.DictReader(line for line in open(sweep) if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"plot: {sweep} holds no rows")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(float(row["step_v"]), float(row["settle_ns"])) for row in rows
                  if row["corner"] == corner and row["direction"] == "rise" and row["status"] == "settled"]
        if not points:
            raise SystemExit(f"plot: {sweep} has no settled step at {corner}")
        steps, times = zip(*points)
        axis.semilogx(np.array(steps) * 1e3, times, marker="o", label=corner)
    axis.set_xlabel("differential output step (mV)")
    axis.set_ylabel("model settling to 1 mV (ns)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out / "model_sweep.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_datasheet.py")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/gumsettle")
    parser.add_argument("--sweep", type=Path, required=True, help="the model's step-size sweep")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    # draw each plot
    step_plot(arguments.run, arguments.out)
    loop_plot(arguments.run, arguments.out)
    noise_plot(arguments.run, arguments.out)
    sweep_plot(arguments.sweep, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
