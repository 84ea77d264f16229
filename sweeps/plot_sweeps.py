#!/usr/bin/env python3
# Device sweep plots and sizing table

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "sweeps"
IMAGE = ROOT / "doc" / "img" / "device_sweeps.png"
SUMMARY = DATA / "summary.txt"

MAIN_DEVICES = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"]
SWEPT_DEVICES = MAIN_DEVICES + ["pfet_01v8"]
OFF_DEVICES = ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt", "pfet_01v8"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DENSITIES = [0.5, 1, 2, 5, 10]
HEADROOM_DENSITY = 2
SPREAD = 0.15
OFF_DRAIN_VOLTS = 1.98


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    return dict(zip(names, values.T))


def read_sweeps():
    sweeps = {}
    for device in SWEPT_DEVICES:
        for corner in CORNERS:
            for path in sorted(DATA.glob(f"{device}_{corner}_l*.dat")):
                columns = read_columns(path)
                gate = columns["vgs"] if "vgs" in columns else columns["vsg"]
                length = float(path.stem.rsplit("_l", 1)[1])
                sweeps[device, corner, length] = {
                    "idw": columns["idw"] * 1e6,
                    "gmid": columns["gmid"],
                    "gain": columns["gain"],
                    "ft": columns["ft"] * 1e-6,
                    "vgs": gate,
                    "vdsat": columns["vdsat"],
                }
    return sweeps


def read_off_currents():
    currents = {}
    for device in OFF_DEVICES:
        for corner in CORNERS:
            for path in sorted(DATA.glob(f"{device}_{corner}_off_l*.dat")):
                columns = read_columns(path)
                drain = columns["vds"] if "vds" in columns else columns["vsd"]
                length = float(path.stem.rsplit("_l", 1)[1])
                currents[device, corner, length] = np.interp(OFF_DRAIN_VOLTS, drain, columns["ioffw"])
    return currents


def lengths_of(sweeps, device):
    return sorted({length for (name, _, length) in sweeps if name == device})


# interpolate every figure at one current density
def figures_at(sweep, density):
    on = sweep["idw"] > 0
    if not sweep["idw"][on].min() <= density <= sweep["idw"].max():
        raise ValueError(f"{density} uA/um lies outside the sweep")
    log_density = np.log(sweep["idw"][on])
    return {key: float(np.interp(np.log(density), log_density, sweep[key][on]))
            for key in ("gmid", "gain", "ft", "vgs", "vdsat")}


def row_text(density, corner, figures):
    return (f"{density:>6}  {corner:7s} {figures['gmid']:6.1f} {figures['gain']:7.1f} "
            f"{figures['ft']:8.0f} {figures['vgs']:6.3f} {figures['vdsat']:6.3f}")


def sizing_table(sweeps):
    lines = ["Sizing figures at VDS 0.9 V (PMOS VSD, VSG), W 10 um, nf 1.",
             f"ss_hot and ff_hot rows appear where a figure moves more than {SPREAD:.0%} from tt.", ""]
    for device in MAIN_DEVICES:
        for length in lengths_of(sweeps, device):
            lines.append(f"{device}  L = {length:g} um")
            lines.append("Id/W uA/um corner  gm/Id  gm/gds   fT MHz  VGS V  vdsat V")
            for density in DENSITIES:
                typical = figures_at(sweeps[device, "tt", length], density)
                lines.append(row_text(f"{density:g}", "tt", typical))
                for corner in ("ss_hot", "ff_hot"):
                    if (device, corner, length) not in sweeps:
                        continue
                    figures = figures_at(sweeps[device, corner, length], density)
                    if any(abs(figures[key] / typical[key] - 1) > SPREAD for key in typical):
                        lines.append(row_text("", corner, figures))
            lines.append("")
    return lines


def headroom_table(sweeps):
    lines = [f"Gate drive (VGS or VSG, V) at {HEADROOM_DENSITY} uA/um",
             "device         L um   " + "".join(f"{corner:>9s}" for corner in CORNERS)]
    for device in SWEPT_DEVICES:
        for length in lengths_of(sweeps, device):
            cells = []
            for corner in CORNERS:
                if (device, corner, length) in sweeps:
                    cells.append(f"{figures_at(sweeps[device, corner, length], HEADROOM_DENSITY)['vgs']:9.3f}")
                else:
                    cells.append(f"{'-':>9s}")
            lines.append(f"{device:14s} {length:4g}   " + "".join(cells))
    return lines + [""]


def off_table(currents):
    lines = [f"Off current per um (pA/um) at VGS 0, |VDS| {OFF_DRAIN_VOLTS} V",
             "device         L um   " + "".join(f"{corner:>10s}" for corner in CORNERS)]
    for device in OFF_DEVICES:
        for length in sorted({length for (name, _, length) in currents if name == device}):
            cells = []
            for corner in CORNERS:
                value = currents.get((device, corner, length))
                cells.append(f"{value * 1e12:10.3g}" if value is not None else f"{'-':>10s}")
            lines.append(f"{device:14s} {length:4g}   " + "".join(cells))
    return lines + [""]


# plot gm/Id, gm/gds and fT against Id/W at tt
def plot(sweeps):
    rows = [("gmid", "gm/Id (1/V)", "linear"), ("gain", "gm/gds", "log"), ("ft", "fT (MHz)", "log")]
    figure, axes = plt.subplots(len(rows), len(MAIN_DEVICES), figsize=(9, 7), sharex=True, sharey="row")
    for column, device in enumerate(MAIN_DEVICES):
        axes[0, column].set_title(f"{device}, tt 27 C", fontsize=9)
        for length in lengths_of(sweeps, device):
            sweep = sweeps.get((device, "tt", length))
            if sweep is None:
                continue
            on = sweep["idw"] > 1e-3
            for row, (key, label, scale) in enumerate(rows):
                axis = axes[row, column]
                axis.plot(sweep["idw"][on], sweep[key][on], label=f"L {length:g} um")
                axis.set_yscale(scale)
        for row, (key, label, scale) in enumerate(rows):
            axis = axes[row, column]
            axis.set_xscale("log")
            axis.set_xlim(1e-2, 1e2)
            axis.axvspan(min(DENSITIES), max(DENSITIES), color="0.92", zorder=0)
            axis.grid(True, which="major", linewidth=0.4)
            axis.tick_params(labelsize=8)
            if column == 0:
                axis.set_ylabel(label, fontsize=9)
        axes[-1, column].set_xlabel("Id/W (uA/um)", fontsize=9)
    axes[0, 0].legend(fontsize=8)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=72, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    print(f"reading sweeps from {DATA.relative_to(ROOT)}")
    sweeps = read_sweeps()
    currents = read_off_currents()
    typical = {device for (device, corner, _) in sweeps if corner == "tt"}
    missing = [device for device in MAIN_DEVICES if device not in typical]
    if missing:
        sys.exit(f"no tt sweep for {', '.join(missing)}: run make sweeps first")
    print(f"read {len(sweeps)} gate sweeps and {len(currents)} off-current sweeps")

    lines = sizing_table(sweeps) + headroom_table(sweeps) + off_table(currents)
    text = "\n".join(lines)
    print(text)
    SUMMARY.write_text(text + "\n")
    print(f"wrote {SUMMARY.relative_to(ROOT)}")

    plot(sweeps)
    print(f"wrote {IMAGE.relative_to(ROOT)} ({IMAGE.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
