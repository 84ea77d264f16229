# Recorder and sweep tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import record  # noqa: E402
from model import amplifier, sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_bench_figures_of_a_log():
    figures = record.bench_figures(CASES / "record_model.log")
    assert figures == {"model_settle_ns": "15.7974", "transistor_settle_ns": "13.7618", "settle_error_pct": "14.7920"}


@pytest.mark.parametrize("name", ["record_model_twice.log", "record_model_garbled.log", "no_such.log"])
def test_bench_figures_refuse(name):
    with pytest.raises(SystemExit):
        record.bench_figures(CASES / name)


@pytest.mark.parametrize("report", [{"verdict": "FAIL", "name": "gumsettle", "not_run": []},
                                    {"verdict": "OPEN", "name": "gumsettle", "not_run": ["spec"]}])
def test_verdict_refuses_an_unfinished_run(tmp_path, report):
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(SystemExit):
        record.verdict(tmp_path)


def test_verdict_of_an_open_run(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "name": "gumsettle", "not_run": []}))
    assert record.verdict(tmp_path) == ("OPEN", "gumsettle")


def test_sweep_of_a_one_pole_loop():
    parameters = amplifier.load(CASES / "model_parameters.json")
    parameters = amplifier.Parameters(**{**parameters.__dict__, "f_p1": 1e4})
    rows = sweep.sweep(parameters, "tt")
    assert len(rows) == 2 * len(sweep.STEPS)
    assert all(row["status"] == "settled" for row in rows)
    tau = 1 / (2 * 3.141592653589793 * parameters.f_p1 * (1 + parameters.t0))
    small = next(row for row in rows if row["step_v"] == "0.01" and row["direction"] == "fall")
    # a 10 mV step settles to 1 mV after about ln(10) time constants
    assert float(small["settle_ns"]) == pytest.approx(tau * 2.302585 * 1e9, rel=0.02)


def test_sweep_keeps_a_failed_step():
    parameters = amplifier.load(CASES / "model_parameters.json")
    slow = amplifier.Parameters(**{**parameters.__dict__, "f_p1": 10.0})
    rows = sweep.sweep(slow, "tt")
    large = [row for row in rows if row["step_v"] == "1"]
    assert large and all(row["status"].startswith("failed") for row in large)


# worst sample of a two-sided row, in both orders
@pytest.mark.parametrize("values", [(1.996, 2.015), (2.015, 1.996)])
def test_margin_picks_the_nearer_bound(values):
    row = {"min": 1.98, "max": 2.02}
    found = {f"tt sample {index}": value for index, value in enumerate(values, 1)}
    worst = min(found, key=lambda key: record.margin(row, found[key]))
    assert found[worst] == 2.015


def test_margin_is_negative_outside():
    assert record.margin({"max": 70}, 75.0) == pytest.approx(-5.0)
    assert record.margin({"min": 66}, 69.0) == pytest.approx(3.0)


def test_characteristics_refuse_a_missing_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsettle,tt,13.7,ns,schematic\n")
    with pytest.raises(SystemExit):
        record.characteristics(values, tmp_path)


def test_check_inputs_refuses_a_changed_file(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {"deck.sp": "0" * 64}}))
    with pytest.raises(SystemExit):
        record.check_inputs(tmp_path, root=tmp_path)


def test_check_inputs_counts_matching_files(tmp_path):
    import hashlib
    (tmp_path / "deck.sp").write_text("* deck\n")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    (tmp_path / "report.json").write_text(json.dumps({"inputs": {"deck.sp": digest}}))
    assert record.check_inputs(tmp_path, root=tmp_path) == 1
