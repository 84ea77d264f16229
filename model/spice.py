# Model bench decks and ngspice runs

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ROOT / "spice" / "gs_amp.spice"
# bench files that the decks include as they are
SUPPLIED = {path.name: path for path in (ROOT / "benches" / "fixtures.spice", ROOT / "benches" / "replicas.spice")}

# ngspice settings of every run, as signoff sets them for its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# log lines that void a run even when ngspice exits with 0
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix", re.I)


class SimulationError(RuntimeError):
    pass


def amplifier_subcircuit(path=AMPLIFIER):
    """The gs_amp subcircuit without its includes, whose cells come from the netlist."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt gs_amp ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends gs_amp")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError(f"{path} holds no single gs_amp subcircuit")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def compose(deck, header, netlist):
    """Text of a bench deck with the signoff header, the cells and the fixtures in place of its includes."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{deck} has no title line")
    out = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line)
            continue
        name = Path(match.group(1)).name
        if name == AMPLIFIER.name:
            out.append(amplifier_subcircuit())
        elif name in SUPPLIED:
            out.append(f".include {SUPPLIED[name]}")
        else:
            raise SimulationError(f"{deck} includes {match.group(1)}, which the model bench does not supply")
    return "\n".join(out) + "\n"


def run(deck, folder, header, netlist, outputs):
    """Run one deck in its own folder and return the paths of the files it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(compose(deck, header, netlist))
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # run ngspice and check its log
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{Path(deck).name} failed in {folder}: {detail}")
    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.exists() or path.stat().st_size == 0]
    if missing:
        raise SimulationError(f"{Path(deck).name} wrote no {', '.join(missing)} in {folder}")
    return paths
