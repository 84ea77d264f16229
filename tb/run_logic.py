#!/usr/bin/env python3
# Sequencer logic bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_MODELS = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v"]
RTL = ROOT / "rtl" / "gs_seq.sv"
NETLIST = ROOT / "build" / "gs_seq.v"
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

# (run, testbench, top module, view, summary name)
RUNS = [
    ("bench_rtl", "tb/gs_seq_tb.sv", "gs_seq_tb", RTL, "failures"),
    ("bench_netlist", "tb/gs_seq_tb.sv", "gs_seq_tb", NETLIST, "failures"),
    ("reset_rtl", "tb/gs_seq_reset_tb.sv", "gs_seq_reset_tb", RTL, "unknown_outputs"),
    ("reset_netlist", "tb/gs_seq_reset_tb.sv", "gs_seq_reset_tb", NETLIST, "unknown_outputs"),
]
FIGURES = ["failures", "unknown_outputs"]


class LogicError(RuntimeError):
    pass


def read_summary(text, name):
    """The count N on the one line 'NAME = N' of a simulation log."""
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(rf"\s*{name}\b", line):
            continue
        match = re.fullmatch(rf"{name} = (\d+)\s*", line)
        if match is None:
            raise LogicError(f"garbled summary on line {number}: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise LogicError(f"no '{name} = N' line, so the simulation did not finish")
    if len(counts) > 1:
        raise LogicError(f"'{name} = N' is printed {len(counts)} times")
    return counts[0]


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_inputs():
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    for path in CELL_MODELS + [RTL]:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST.relative_to(ROOT)} is missing; make seq builds it")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicError(f"{NETLIST.relative_to(ROOT)} is older than the RTL; make seq rebuilds it")


def simulate(folder, run, testbench, top, view, name):
    """Compile and run one testbench on one view, and return its summary count."""
    program = folder / f"{run}.vvp"
    compile_log = folder / f"{run}.compile.log"
    sim_log = folder / f"{run}.log"

    # Compile with the kit's functional cell models
    command = ["iverilog", "-g2012", *DEFINES, "-I", str(ROOT / "tb"), "-s", top, "-o", str(program),
               str(ROOT / testbench), str(view), *map(str, CELL_MODELS)]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{run}: iverilog failed, see {compile_log}")
    if re.search(r"^\S*:\d+: sorry:", result.stderr, re.MULTILINE):
        raise LogicError(f"{run}: iverilog left out a construct, see {compile_log}")

    # Run and keep the log
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    sim_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{run}: vvp exited with {result.returncode}, see {sim_log}")
    try:
        return read_summary(result.stdout, name)
    except LogicError as error:
        raise LogicError(f"{run}: {error}, see {sim_log}") from None


def main():
    folder = run_folder()
    totals = dict.fromkeys(FIGURES, 0)
    try:
        check_inputs()
        for run, testbench, top, view, name in RUNS:
            count = simulate(folder, run, testbench, top, view, name)
            print(f"{run}: {count} {name.replace('_', ' ')} on {view.relative_to(ROOT)}",
                  file=sys.stderr)
            totals[name] += count
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
