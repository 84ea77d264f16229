# Logic bench driver tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def read(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, summary, count", [
    ("logic_bench_fault.log", "failures", 511),
    ("logic_bench_clean.log", "failures", 0),
    ("logic_reset_unknown.log", "unknown_outputs", 2796),
])
def test_good_log(name, summary, count):
    value = run_logic.read_summary(read(name), summary)
    print(f"{name}: {summary} {value}")
    assert value == count


def test_progress_lines_are_not_read():
    text = read("logic_bench_fault.log")
    progress = sum(int(line.split()[3]) for line in text.splitlines() if " checks " in line)
    print(f"scenario failures add up to {progress}")
    assert progress == run_logic.read_summary(text, "failures")
    assert run_logic.read_summary(text + "pd_glitch failures 4\n", "failures") == 511


@pytest.mark.parametrize("name, summary, message", [
    ("logic_no_summary.log", "failures", "no 'failures = N' line"),
    ("logic_reset_unknown.log", "failures", "no 'failures = N' line"),
    ("logic_garbled.log", "failures", "garbled summary on line 50: 'failures = 51l'"),
    ("logic_reset_garbled.log", "unknown_outputs", "garbled summary on line 31"),
    ("logic_twice.log", "failures", "printed 2 times"),
])
def test_bad_log_fails(name, summary, message):
    with pytest.raises(run_logic.LogicError, match=message):
        run_logic.read_summary(read(name), summary)
    print(f"{name} refused")


def test_driver_adds_up_both_views(tmp_path, monkeypatch, capsys):
    logs = {
        "bench_rtl": "logic_bench_fault.log",
        "bench_netlist": "logic_bench_clean.log",
        "reset_rtl": "logic_reset_unknown.log",
        "reset_netlist": "logic_reset_unknown.log",
    }

    def simulate(folder, run, testbench, top, view, name):
        return run_logic.read_summary(read(logs[run]), name)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "check_inputs", lambda: None)
    monkeypatch.setattr(run_logic, "simulate", simulate)
    assert run_logic.main() == 0
    out = capsys.readouterr().out
    print(out)
    assert out == "failures = 511\nunknown_outputs = 5592\n"


def test_driver_prints_nothing_when_a_log_is_cut(tmp_path, monkeypatch, capsys):
    def simulate(folder, run, testbench, top, view, name):
        return run_logic.read_summary(read("logic_no_summary.log"), name)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "check_inputs", lambda: None)
    monkeypatch.setattr(run_logic, "simulate", simulate)
    assert run_logic.main() == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "no 'failures = N' line" in captured.err


def test_driver_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "NETLIST", run_logic.ROOT / "build" / "missing" / "gs_seq.v")
    assert run_logic.main() == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "build/missing/gs_seq.v is missing" in captured.err
