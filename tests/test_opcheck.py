# Operating-point checker tests

from pathlib import Path

import pytest

from extract import opcheck

CASES = Path(__file__).parent / "cases"


def hold_values():
    return opcheck.read(CASES / "op_hold.txt")


def test_read_names():
    values = hold_values()
    print("names", list(values))
    assert values["v(xdut.gp)"] == pytest.approx(0.9000123)
    assert values["@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"] == pytest.approx(1.002e-3)
    assert values["i(vdd)"] == pytest.approx(-4.51008e-4)
    assert len(values) == 7


def test_all_rules_pass():
    rules = [
        opcheck.Near("v(xdut.gp)", 0.9, 0.01),
        opcheck.Near("V(XDUT.GN)", 0.9, 0.01),
        opcheck.Near("vcmo", 0.8, 0.01),
        opcheck.Within("v(xdut.x1p)", 0.45, 1.35),
        opcheck.Within("@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]", 0.8e-3, 1.2e-3),
    ]
    failures = opcheck.check(hold_values(), rules)
    print("failures", failures)
    assert failures == []


def test_target_miss():
    values = {"v(gp)": 0.915, "v(gn)": 0.905, "v(gx)": 0.885}
    rules = [opcheck.Near(name, 0.9, 0.01) for name in values]
    failures = opcheck.check(values, rules)
    for failure in failures:
        print(failure.message)
    assert [failure.name for failure in failures] == ["v(gp)", "v(gx)"]
    assert "v(gp) at 0.915 misses target 0.9 by +0.015 (tolerance 0.01)" == failures[0].message
    assert "by -0.015" in failures[1].message


def test_window_miss():
    values = hold_values()
    rules = [opcheck.Within("v(xdut.x1p)", 0.7, 1.2), opcheck.Within("v(xdut.x1n)", 0.7, 1.2)]
    failures = opcheck.check(values, rules)
    for failure in failures:
        print(failure.message)
    assert len(failures) == 2
    assert failures[0].message == "v(xdut.x1p) at 0.612 is 0.088 below the window [0.7, 1.2]"
    assert failures[1].message == "v(xdut.x1n) at 1.31 is 0.11 above the window [0.7, 1.2]"


def test_missing_name_fails():
    with pytest.raises(opcheck.OpCheckError, match="v\\(xdut.sn\\) is missing"):
        opcheck.check(hold_values(), [opcheck.Near("v(xdut.sn)", 0.8, 0.01)])
    print("missing name refused")


@pytest.mark.parametrize("name, message", [
    ("op_garbled.txt", "op_garbled.txt:2: unparsed line"),
    ("op_twice.txt", "given twice"),
    ("op_missing.txt", "no such file"),
    ("wrdata_empty.txt", "no values"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(opcheck.OpCheckError, match=message):
        opcheck.read(CASES / name)
    print(f"{name} refused")


def test_command_line(capsys):
    status = opcheck.main([str(CASES / "op_hold.txt"), "v(xdut.gp)=0.9+-0.01", "v(xdut.x1n)=0.45..1.2"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "op_failures = 1" in printed.splitlines()
    assert "v(xdut.x1n) at 1.31 is 0.11 above the window [0.45, 1.2]" in printed
