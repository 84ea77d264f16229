#!/usr/bin/env python3
# Record a sign-off run's results

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import amplifier  # noqa: E402

PARAMETER_COLUMNS = ["corner", "gain", "beta", "a0_db", "f_p1_khz", "f_p2_mhz", "fu_mhz", "pm_deg",
                     "slew_v_us", "offset_uv", "noise_nv", "output_noise_uv",
                     "model_settle_ns", "transistor_settle_ns", "settle_error_pct"]
# the model bench's own figures, as it printed them in its log
BENCH_FIGURES = ["model_settle_ns", "transistor_settle_ns", "settle_error_pct"]


def report_of(run):
    path = run / "report.json"
    try:
        return json.loads(path.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise SystemExit(f"record: {path} can't be read: {error}") from None


def verdict(run):
    """The run's verdict and name from its report, refusing a run that did not finish."""
    report = report_of(run)
    if report.get("verdict") not in ("PASS", "OPEN") or report.get("not_run"):
        raise SystemExit(f"record: the run ended {report.get('verdict')!r}, with {report.get('not_run') or 'nothing'} not run")
    return report["verdict"], report["name"]


def check_inputs(run, root=ROOT):
    """Count the run's input files, refusing a run whose inputs have changed since."""
    inputs = report_of(run).get("inputs") or {}
    if not inputs:
        raise SystemExit("record: the run's report lists no inputs")
    changed = []
    for name, digest in inputs.items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise SystemExit(f"record: the run is older than the tree, {', '.join(changed)} changed since")
    return len(inputs)


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_rclow"]
# rows whose command has no analog corner
COMMANDS = ["logic_bench", "logic_reset", "flow_setup", "flow_hold", "flow_route"]
CONFIGURATIONS = ["signoff/gumsettle.limits.toml", "signoff/gumsettle.toml"]

# short names of the rows and where each figure comes from
LABELS = {
    "function_tt": ("Gain, woken and reset, tt", "extracted core"),
    "function": ("Gain, woken and reset", "extracted core"),
    "function_mismatch": ("Gain with mismatch, worst of 10 samples", "extracted core"),
    "settle": ("Settling of the 1 V step to 1 mV", "extracted core"),
    "settle_stretch": ("Settling at tt (stretch)", "extracted core"),
    "wake": ("Power-down release to a settled step", "extracted core"),
    "startup": ("Start-up from zero charge", "extracted core"),
    "dc_gain": ("DC differential gain", "extracted core"),
    "pm_diff": ("Differential phase margin", "extracted core"),
    "pm_cm": ("Common-mode phase margin", "extracted core"),
    "offset_sigma": ("Input offset sigma, 30 samples", "extracted core"),
    "noise_stretch": ("Input noise at 1 MHz (stretch, .noise estimate)", "extracted core"),
    "pd_current": ("Power-down supply current, CLK running", "extracted core"),
    "power": ("Power over a conversion", "extracted core"),
    "model_agreement": ("Model settling against the transistors", "model and extracted core"),
    "logic_bench": ("Sequencer testbench failures", "RTL and netlist in Icarus"),
    "logic_reset": ("Unknown outputs after reset", "RTL and netlist in Icarus"),
    "flow_setup": ("Setup slack, slow corner, 5 % derate", "routed sequencer in OpenROAD"),
    "flow_hold": ("Hold slack, fast corner, 5 % derate", "routed sequencer in OpenROAD"),
    "flow_route": ("Detailed-routing violations", "routed sequencer in OpenROAD"),
    "latch": ("Output common mode after release from the low state", "extracted core"),
    "first_step": ("First step after READY", "extracted core"),
    "first_step_mismatch": ("First step with mismatch at ss_cold, worst of 10 samples", "extracted core"),
    "cm_sample_mismatch": ("Output common mode at the SAR samples with mismatch at ss_cold, worst of 10 samples",
                           "extracted core"),
    "cm_step": ("Output common mode on the SAR capacitors through the full step", "extracted core"),
    "reset": ("Output error after a two-clock reset phase with the input moved at its start", "extracted core"),
    "reset_mismatch": ("The same with mismatch at ss_cold, worst of 10 samples", "extracted core"),
    "reset_wake": ("Output error after an input move two clocks before READY", "extracted core"),
    "load_margin": ("Stage-1 load VSD above its saturation voltage", "extracted core"),
    "cascode_margin": ("Stage-1 cascode VSD above its saturation voltage", "extracted core"),
    "standby_current": ("Standby current, CLK running", "extracted core"),
    "standby_release": ("Standby release to a settled step", "extracted core"),
    "standby_release_mismatch": ("Standby release with mismatch at ss_cold, worst of 10 samples", "extracted core"),
}


def limits():
    """Every row of the configuration with its bounds, in the order they are written."""
    rows = {}
    for name in CONFIGURATIONS:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def bound(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else (
        f"at least {low:g}" if low is not None else f"at most {high:g}")
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    """Distance of value inside its nearer bound, negative outside."""
    low, high = row.get("min"), row.get("max")
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def characteristics(values_csv, out):
    """Tables of the recorded figures: one column a corner, and one for single-corner rows."""
    figures = defaultdict(dict)
    units = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(line for line in handle if not line.startswith("#")):
            figures[entry["row"]][entry["where"]] = float(entry["value"])
            units[entry["row"]] = entry["unit"]
    rows = limits()
    missing = sorted(set(rows) - set(figures))
    if missing:
        raise SystemExit(f"record: {values_csv} has no figure for {', '.join(missing)}")

    corner_rows, single_rows = [], []
    for name, row in rows.items():
        label, source = LABELS[name]
        found = figures[name]
        base = {"row": name, "characteristic": label, "limit": bound(row), "unit": units[name], "source": source}
        if set(found) == set(CORNERS):
            corner_rows.append({**base, **{corner: f"{found[corner]:.5g}" for corner in CORNERS}})
            continue
        if row.get("samples") and not row.get("statistic"):
            where = min(found, key=lambda key: margin(row, found[key]))
            single_rows.append({**base, "value": f"{found[where]:.5g}", "where": where})
            continue
        if len(found) != 1:
            raise SystemExit(f"record: row {name} has figures at {', '.join(found)}, neither one corner nor all")
        (where, value), = found.items()
        if name in COMMANDS:
            where = "no corner"
        single_rows.append({**base, "value": f"{value:.5g}", "where": where})

    header = f"# generated by: python3 scripts/record.py from {values_csv}\n"
    for path, table, columns in (
        (out / "corners.csv", corner_rows, ["row", "characteristic", "limit", "unit", *CORNERS, "source"]),
        (out / "single.csv", single_rows, ["row", "characteristic", "limit", "unit", "value", "where", "source"]),
    ):
        with open(path, "w", newline="") as handle:
            handle.write(header)
            writer = csv.DictWriter(handle, columns, extrasaction="ignore")
            writer.writeheader()
            writer.writerows(table)
        list_table(path.with_suffix(".rst"), table, columns, values_csv)


def list_table(path, rows, columns, source):
    """An RST list-table of rows for the datasheet to include."""
    lines = [f".. generated by python3 scripts/record.py from {source}", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [dict(zip(columns, columns))] + rows:
        for position, column in enumerate(columns):
            text = str(row.get(column, "")) or " "
            lines.append(("   * - " if position == 0 else "     - ") + text)
    path.write_text("\n".join(lines) + "\n")


def bench_figures(log):
    """The settling figures that the model bench printed, each exactly once."""
    text = log.read_text() if log.is_file() else ""
    figures = {}
    for name in BENCH_FIGURES:
        found = re.findall(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"record: {log} holds {len(found)} lines of {name}, not one")
        figures[name] = found[0]
    return figures


def parameter_rows(run):
    rows = []
    for path in sorted((run / "spec" / "model").glob("*/parameters.json")):
        parameters = amplifier.load(path)
        f_u, margin = amplifier.crossover(parameters)
        rows.append({
            **bench_figures(path.parent / "command.log"),
            "corner": path.parent.name,
            "gain": f"{parameters.gain:g}",
            "beta": f"{parameters.beta:.4f}",
            "a0_db": f"{20 * math.log10(parameters.a0):.2f}",
            "f_p1_khz": f"{parameters.f_p1 / 1e3:.2f}",
            "f_p2_mhz": f"{parameters.f_p2 / 1e6:.1f}",
            "fu_mhz": f"{f_u / 1e6:.1f}",
            "pm_deg": f"{margin:.1f}",
            "slew_v_us": f"{parameters.slew / 1e6:.1f}",
            "offset_uv": f"{parameters.offset * 1e6:.2f}",
            "noise_nv": f"{parameters.noise * 1e9:.2f}",
            "output_noise_uv": f"{amplifier.output_noise(parameters) * 1e6:.1f}",
        })
    if not rows:
        raise SystemExit(f"record: no model parameters under {run / 'spec' / 'model'}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/record.py")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/gumsettle")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    run = arguments.run

    # check the run and that its inputs are the tree's
    result, name = verdict(run)
    count = check_inputs(run)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # copy the figures as signoff wrote them, under a line that names their source
    source = run / "spec" / "values.csv"
    if not source.is_file():
        raise SystemExit(f"record: {source} does not exist")
    (arguments.out / "values.csv").write_text(f"# copied by: python3 scripts/record.py from {source}\n" + source.read_text())
    print(f"record: {run / 'spec' / 'values.csv'} copied", file=sys.stderr)

    # tabulate the figures by corner
    characteristics(arguments.out / "values.csv", arguments.out)

    # tabulate the model's parameters of every corner
    with open(arguments.out / "model_parameters.csv", "w", newline="") as handle:
        handle.write(f"# generated by: python3 scripts/record.py {run} --out {arguments.out}\n")
        writer = csv.DictWriter(handle, PARAMETER_COLUMNS)
        writer.writeheader()
        model_rows = parameter_rows(run)
        writer.writerows(model_rows)
    list_table(arguments.out / "model_parameters.rst", model_rows, PARAMETER_COLUMNS, run / "spec" / "model")

    # say which run made them
    (arguments.out / "run.txt").write_text(
        f"command: signoff run signoff/{name}.toml\n"
        f"verdict: SIGNOFF {result}\n"
        f"inputs: {count} files, as in the tree at {commit or 'an unknown commit'} when recorded\n"
        f"recorded by: python3 scripts/record.py {run} --out {arguments.out}\n"
    )
    print(f"record: SIGNOFF {result} on {commit}, written to {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
