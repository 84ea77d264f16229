#!/usr/bin/env python3
# Bias-current sweep

import argparse
import csv
import io
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/ibias.toml"
RUNS = "build/ibias"
BENCHES = ("conv", "noise")
COMMAND = "make ibias"
GENERATOR = f"{COMMAND} (python3 scripts/ibias_sweep.py)"
NO_VALUE = "no value"
RECORD = ("netlists", "seconds", "commit")

# figures in the table, with their heading and format
SHOWN = [
    ("conv", "settle_ns", "Full step (ns)", "{:.1f}"),
    ("conv", "first_settle_ns", "First step (ns)", "{:.1f}"),
    ("conv", "wake_ns", "Wake (ns)", "{:.1f}"),
    ("conv", "power_mw", "Power (mW)", "{:.2f}"),
    ("conv", "gain", "Gain", "{:.4f}"),
    ("conv", "cm_ready_mv", "CM at READY (mV)", "{:.1f}"),
    ("conv", "cm_step_mv", "CM in the step (mV)", "{:.1f}"),
    ("noise", "vn_nv", "Noise (nV/rtHz)", "{:.2f}"),
]

# panels of the plot
PANELS = [
    ("conv", "settle_ns", "full-step settling (ns)"),
    ("conv", "wake_ns", "wake to a settled step (ns)"),
    ("conv", "power_mw", "power (mW)"),
    ("noise", "vn_nv", "noise at 1 MHz (nV/rtHz)"),
]

ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
POST = re.compile(r"the post of bench \w+ exited with \d+: ")


class ParseError(ValueError):
    pass


def parse(text, bench, corner):
    """Figures, fault, missed rows and netlists from what signoff sim printed for one bench at one corner."""
    lines = text.splitlines()
    head = f"{bench} {corner}: "
    first = next((line for line in lines if line.startswith(head)), None)
    if first is None:
        raise ParseError(f"no line starting '{head}' in the output")
    last = next((line for line in lines if line.startswith("Not a sign-off. ")), None)
    if last is None:
        raise ParseError("the output ends before its 'Not a sign-off.' line")
    netlists = last[len("Not a sign-off. "):].split("; runs in")[0]

    # read the missed rows
    misses = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line)
        if match is None:
            raise ParseError(f"unreadable row line '{line}'")
        name, status, detail = match.groups()
        if status == "missed":
            misses.append((name, re.sub(rf" at {re.escape(corner)}$", "", detail)))

    # read the figures, or the fault in their place
    body = first[len(head):]
    result = {"figures": {}, "fault": None, "misses": misses, "netlists": netlists}
    if not re.match(r"\w+=", body):
        result["fault"] = body.split("; see ")[0]
        return result
    if re.search(r" and \d+ more$", body):
        raise ParseError("signoff cut the list of figures short")
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise ParseError(f"unreadable figure '{item}'")
        if value == "none":
            result["figures"][name] = None
            continue
        try:
            result["figures"][name] = float(value)
        except ValueError:
            raise ParseError(f"unreadable value in '{item}'") from None
    return result


def load_config(path):
    """A configuration with its includes, as a list of tables, the including file first."""
    tables = [tomllib.loads(Path(path).read_text())]
    includes = tables[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load_config(ROOT / include)
    return tables


def sweep_corners(config):
    """The sweep's corners as (name, base corner, IBIAS in uA), in the locked order and by current."""
    tables = load_config(config)
    own = tables[0].get("corner", [])
    locked = {corner["name"]: corner for table in tables[1:] for corner in table.get("corner", [])}
    if not own:
        raise SystemExit(f"ibias: {config} defines no corner")
    found = []
    for corner in own:
        name = corner["name"]
        match = re.fullmatch(r"(\w+)_ibias(\d+)", name)
        if match is None or match.group(1) not in locked:
            raise SystemExit(f"ibias: corner {name} is not named BASE_ibiasN after an included corner")
        base, microamps = match.group(1), int(match.group(2))
        iref = corner.get("params", {}).get("iref")
        if iref is None or abs(iref * 1e6 - microamps) > 1e-6:
            raise SystemExit(f"ibias: corner {name} sets iref to {iref}, not {microamps} uA")

        # keep every other condition of the base corner
        expected = dict(locked[base], name=name, params=dict(locked[base].get("params", {}), iref=iref))
        if corner != expected:
            differ = sorted(key for key in set(corner) | set(expected) if corner.get(key) != expected.get(key))
            raise SystemExit(f"ibias: corner {name} differs from {base} in {', '.join(differ)}")
        found.append((name, base, microamps))

    order = list(locked)
    return sorted(found, key=lambda item: (order.index(item[1]), item[2]))


def spec_rows(config):
    """Each row of the specification with the corners it is judged at and whether it is a stretch row."""
    return {row["name"]: (row.get("corners"), row.get("stretch", False))
            for table in load_config(config) for row in table.get("spec", [])}


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ibias: git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def folder(runs, bench, corner):
    return Path(runs) / f"{bench}-{corner}"


def simulate(config, runs, bench, corner, revision):
    """Run one bench at one corner and keep what signoff printed next to its run."""
    out = folder(runs, bench, corner)
    for stale in ("sim.out", "sim.json"):
        (ROOT / out / stale).unlink(missing_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    print(f"ibias: {bench} at {corner}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.out").write_text(result.stdout + result.stderr)
    (ROOT / out / "sim.json").write_text(json.dumps({"command": command, "returncode": result.returncode,
                                                     "seconds": round(seconds, 1), "commit": revision}) + "\n")
    print(f"ibias: {bench} at {corner} took {seconds:.0f} s", flush=True)


def read_run(runs, bench, corner):
    """The parsed run, or its reason for being unreadable."""
    out = ROOT / folder(runs, bench, corner)
    try:
        text = (out / "sim.out").read_text()
        record = json.loads((out / "sim.json").read_text())
    except (OSError, ValueError) as error:
        return {"unreadable": f"no saved output ({error})", "seconds": 0.0, "commit": "unknown"}
    try:
        result = parse(text, bench, corner)
    except ParseError as error:
        result = {"unreadable": str(error)}
    result["seconds"] = float(record.get("seconds", 0.0))
    result["commit"] = record.get("commit", "unknown")
    return result


def remarks(runs, base, rows):
    """What stopped working at one current, in words, or 'none'."""
    words = []
    for bench in BENCHES:
        result = runs[bench]
        if "unreadable" in result:
            words.append(f"{bench} output could not be read: {result['unreadable']}")
            continue
        if result["fault"] and POST.match(result["fault"]):
            words.append(f"{bench} refused: {POST.sub('', result['fault'])}")
        elif result["fault"]:
            words.append(f"{bench} failed: {result['fault']}")
        else:
            wanted = [name for shown, name, _, _ in SHOWN if shown == bench]
            lost = [name for name in dict.fromkeys(wanted + list(result["figures"]))
                    if result["figures"].get(name) is None]
            if lost:
                words.append(f"{bench} printed no number for {', '.join(lost)}")

        # keep the rows judged at the base corner
        for name, detail in result["misses"]:
            corners, stretch = rows.get(name, (None, False))
            if corners is None or base in corners:
                words.append(f"{name} missed{' (stretch)' * stretch}: {detail}")
    return "; ".join(words) or "none"


def value(result, name):
    """A figure as a number, or None where the run gave none."""
    return result.get("figures", {}).get(name)


def cell(result, name, form):
    if "unreadable" in result:
        return "unreadable"
    number = value(result, name)
    return NO_VALUE if number is None else form.format(number)


def collect(config, runs):
    corners = sweep_corners(config)
    rows = spec_rows(config)
    table = []
    for name, base, microamps in corners:
        results = {bench: read_run(runs, bench, name) for bench in BENCHES}
        table.append({"corner": name, "base": base, "ibias_ua": microamps, "runs": results,
                      "remarks": remarks(results, base, rows)})
    return table


def figure_names(table, bench):
    names = [name for shown_bench, name, _, _ in SHOWN if shown_bench == bench]
    for row in table:
        names += [name for name in row["runs"][bench].get("figures", {}) if name not in names]
    return names


def write_csv(table, path, runs):
    columns = [(bench, name) for bench in BENCHES for name in figure_names(table, bench)]
    buffer = io.StringIO()
    buffer.write(f"# generated by: {GENERATOR} from {runs} at commit {', '.join(commits(table))}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "base_corner", "ibias_ua"] + [f"{bench}.{name}" for bench, name in columns]
                    + ["remarks"] + [f"{bench}.{key}" for bench in BENCHES for key in RECORD])
    for row in table:
        results = row["runs"]
        writer.writerow([row["corner"], row["base"], row["ibias_ua"]]
                        + [cell(results[bench], name, "{:.5g}") for bench, name in columns]
                        + [row["remarks"]]
                        + [results[bench].get(key, "unreadable") for bench in BENCHES for key in RECORD])
    Path(path).write_text(buffer.getvalue())


def commits(table):
    return sorted({row["runs"][bench]["commit"] for row in table for bench in BENCHES})


def netlist_note(table):
    """A sentence naming the cells that signoff simulated from their schematics in each bench."""
    parts = []
    for bench in BENCHES:
        found = sorted({row["runs"][bench]["netlists"] for row in table if "netlists" in row["runs"][bench]})
        for text in found:
            if text.startswith("Schematic of "):
                parts.append(f"{text.removeprefix('Schematic of ')} in {bench}")
            else:
                parts.append(f"none in {bench} ({text})")
    if not parts:
        return "No run named its netlists."
    return (f"Cells simulated from their schematics: {' and '.join(parts)}. "
            "A drawn cell not named there ran from its extracted layout.")


def summed(table):
    return sum(row["runs"][bench]["seconds"] for row in table for bench in BENCHES)


def write_rst(table, path, runs):
    out = [f".. generated by {GENERATOR} from {runs}", "",
           f"Made by ``{COMMAND}`` at commit {', '.join(commits(table))}, in {summed(table):.0f} s of simulation "
           f"summed over {len(table) * len(BENCHES)} runs. {netlist_note(table)}", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - IBIAS (uA)"]
    out += [f"     - {heading}" for _, _, heading, _ in SHOWN] + ["     - Remarks"]
    for row in table:
        out += [f"   * - {row['base']}", f"     - {row['ibias_ua']}"]
        out += [f"     - {cell(row['runs'][bench], name, form)}" for bench, name, _, form in SHOWN]
        out.append(f"     - {row['remarks']}")
    Path(path).write_text("\n".join(out) + "\n")


def plot(table, path, runs):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), sharex=True)
    bases = list(dict.fromkeys(row["base"] for row in table))
    colours = {base: f"C{index}" for index, base in enumerate(bases)}
    for panel, (bench, name, label) in zip(axes.flat, PANELS):
        edge = blended_transform_factory(panel.transData, panel.transAxes)
        for base in bases:
            rows = [row for row in table if row["base"] == base]
            good = [(row["ibias_ua"], value(row["runs"][bench], name)) for row in rows]
            good = [(current, number) for current, number in good if number is not None]
            lost = [row["ibias_ua"] for row in rows if value(row["runs"][bench], name) is None]
            if good:
                panel.plot(*zip(*good), marker="o", markersize=4, color=colours[base])

            # mark currents with no value on the lower edge
            if lost:
                height = 0.04 + 0.06 * bases.index(base)
                panel.plot(lost, [height] * len(lost), linestyle="none", marker="x", markersize=7,
                           color=colours[base], transform=edge, clip_on=False)
        panel.set_ylabel(label, fontsize=8)
        panel.tick_params(labelsize=8)
        panel.grid(alpha=0.3)
    for panel in axes[1]:
        panel.set_xlabel("IBIAS (uA)", fontsize=8)

    # label the corners once for all panels
    handles = [Line2D([], [], color=colour, marker="o", markersize=4, label=base) for base, colour in colours.items()]
    handles.append(Line2D([], [], color="black", marker="x", linestyle="none", label="no value, see the table"))
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8, frameon=False)
    figure.suptitle(f"{COMMAND} at commit {', '.join(commits(table))}", fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=80, metadata={"Description": f"generated by {GENERATOR} from {runs}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep IBIAS on the conversion and noise benches")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS, help="folder of the run folders")
    parser.add_argument("--redraw", action="store_true", help="read finished runs and simulate nothing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--csv", default="results/ibias.csv")
    parser.add_argument("--rst", default="results/ibias.rst")
    parser.add_argument("--image", default="doc/img/ibias.png")
    args = parser.parse_args(argv)

    # run every bench at every corner
    corners = sweep_corners(ROOT / args.config)
    if not args.redraw:
        revision = commit()
        jobs = [(bench, name) for bench in BENCHES for name, _, _ in corners]
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: simulate(args.config, args.runs, *job, revision), jobs))
        print(f"ibias: {len(jobs)} runs in {time.monotonic() - start:.0f} s of wall time", flush=True)

    # read the runs and write the table and plot
    table = collect(ROOT / args.config, args.runs)
    print(f"ibias: {summed(table):.0f} s of run time summed over the runs")
    write_csv(table, ROOT / args.csv, args.runs)
    write_rst(table, ROOT / args.rst, args.runs)
    plot(table, ROOT / args.image, args.runs)
    print(f"ibias: wrote {args.csv}, {args.rst} and {args.image}")
    for row in table:
        if row["remarks"] != "none":
            print(f"ibias: {row['corner']}: {row['remarks']}")
    unreadable = [f"{bench} at {row['corner']}" for row in table for bench in BENCHES
                  if "unreadable" in row["runs"][bench]]
    if unreadable:
        print(f"ibias: could not read {', '.join(unreadable)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
