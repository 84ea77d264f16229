# Flow figure tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "flow" / "figures.tcl"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
FIGURE_LINE = re.compile(r"^\w+ = ", re.MULTILINE)


def figures(**settings):
    env = dict(os.environ, **{f"FIGURE_{key.upper()}": str(value) for key, value in settings.items()})
    env["FIGURE"] = env.pop("FIGURE_CHECK")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FIGURES)],
                            env=env, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def slack(check, sdc):
    result = figures(check=check, lib=PLATFORM / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                     design=CASES / "flow_pair.v", sdc=CASES / sdc,
                     lefs=f"{PLATFORM / 'lef' / 'sky130_fd_sc_hd.tlef'} {PLATFORM / 'lef' / 'sky130_fd_sc_hd_merged.lef'}")
    return result


def value(result, name):
    assert result.returncode == 0
    lines = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert len(lines) == 1
    return float(lines[0])


# Slacks of a two-flop netlist at the typical corner
@pytest.mark.parametrize("check, sdc, low, high", [
    ("setup", "flow_pair_relaxed.sdc", 9.0, 9.9),
    ("hold", "flow_pair_relaxed.sdc", 0.1, 0.8),
    ("setup", "flow_pair_tight.sdc", -0.5, -0.01),
    ("hold", "flow_pair_tight.sdc", -0.95, -0.2),
], ids=["setup_met", "hold_met", "setup_missed", "hold_missed"])
def test_slack(check, sdc, low, high):
    found = value(slack(check, sdc), f"{check}_slack_ns")
    print(check, sdc, found)
    assert low < found < high


def test_slack_without_clock_refused():
    result = slack("setup", "flow_pair_unclocked.sdc")
    assert result.returncode != 0
    assert "no constrained setup path" in result.stdout + result.stderr
    assert not FIGURE_LINE.search(result.stdout)


# Router violation counts
@pytest.mark.parametrize("log, count", [
    ("flow_route.log", 3),
    ("flow_route_clean.log", 0),
    ("flow_route_rerun.log", 1),
], ids=["last_of_two", "clean", "antenna_rerun"])
def test_route_violations(log, count):
    assert value(figures(check="route", log=CASES / log), "route_violations") == count


@pytest.mark.parametrize("log, message", [
    ("flow_route_missing.log", "couldn't open"),
    ("flow_route_cut.log", "after the last completed route"),
    ("flow_route_garbled.log", "no violation count"),
], ids=["missing", "cut_short", "garbled"])
def test_route_violations_refused(log, message):
    result = figures(check="route", log=CASES / log)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not FIGURE_LINE.search(result.stdout)


# The script's refusal to print after a failed flow
def run_script(tmp_path, makefile, **extra):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    if makefile:
        shutil.copy(CASES / makefile, flow_home / "Makefile")
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"), **extra)
    result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("makefile, message", [
    (None, "the flow failed"),
    ("flow_fails.mk", "the flow failed"),
    ("flow_empty.mk", "no final layout"),
    ("flow_junk_layout.mk", "OpenROAD failed on setup_slack_ns"),
], ids=["no_flow", "flow_fails", "no_layout", "junk_layout"])
def test_script_refuses(tmp_path, makefile, message):
    result = run_script(tmp_path, makefile)
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE_LINE.search(result.stdout)


def test_script_needs_kit(tmp_path):
    result = run_script(tmp_path, "flow_empty.mk", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "no sky130A extraction rules" in result.stderr
    assert not FIGURE_LINE.search(result.stdout)
