# Crossing-run parser tests

import pytest

from scripts import crossings

GOOD = """loop fs_typ: output_cm_mv=1.378, dc_gain_db=70.651, pm_dm_deg=70.165, pm_cm_deg=59.474
row dc_gain, met on the schematic: 70.651 dB (at least 66) at fs_typ
row pm_cm, missed on the schematic: 40.1 deg (at least 45) at fs_typ
Not a sign-off."""

FAILED = """conv ss_cold: the post of bench conv exited with 1: step 0: waveform still moves
row settle, not measured: 1 of 1 runs gave no value
row wake, not measured: 1 of 1 runs gave no value
Not a sign-off. Schematic of gs_seq, gs_bias, gs_core, gs_capnet; runs in build/crossings/conv-ss_cold/spec"""


def test_parse_figures():
    result = crossings.parse(GOOD, "loop", "fs_typ")
    print(result)
    assert result["figures"] == {"output_cm_mv": 1.378, "dc_gain_db": 70.651, "pm_dm_deg": 70.165,
                                 "pm_cm_deg": 59.474}
    assert result["misses"] == ["pm_cm"]
    assert result["netlists"] == "not reported"


def test_parse_failed_post():
    result = crossings.parse(FAILED, "conv", "ss_cold")
    print(result)
    assert result["error"].startswith("the post of bench conv exited with 1")
    assert result["misses"] == ["settle", "wake"]
    assert result["netlists"] == "Schematic of gs_seq, gs_bias, gs_core, gs_capnet"


@pytest.mark.parametrize("text, bench, corner, message", [
    (GOOD, "loop", "tt", "no line"),
    ("", "loop", "fs_typ", "no line"),
    ("loop tt: dc_gain_db=70.1, pm_dm_deg", "loop", "tt", "unreadable figure"),
    ("loop tt: dc_gain_db=70.1, pm_dm_deg=high", "loop", "tt", "unreadable value"),
], ids=["other_corner", "empty", "cut_short", "garbled_value"])
def test_parse_refused(text, bench, corner, message):
    with pytest.raises(crossings.ParseError, match=message) as error:
        crossings.parse(text, bench, corner)
    print("refused:", error.value)


@pytest.mark.parametrize("first, later, slower", [((10.0, 15.0), (12.0, 14.0), "b"), ((15.0, 10.0), (14.0, 12.0), "a")],
                         ids=["second_slower", "first_slower"])
def test_first_step_note(first, later, slower):
    # The corner whose first step is slower than its later steps must be named, whichever comes first,
    # and a corner whose run failed must be left out of the ranges.
    results = {("conv", "a"): {"figures": {"first_settle_ns": first[0], "settle_ns": later[0]}},
               ("conv", "b"): {"figures": {"first_settle_ns": first[1], "settle_ns": later[1]}},
               ("conv", "c"): {"error": "the post of bench conv exited with 1"}}
    text = crossings.first_step_note(results, ["a", "b", "c"])[0]
    print(text)
    assert "settled in 10.0 to 15.0 ns" in text
    assert "against 12.0 to 14.0 ns" in text
    assert text.endswith(f"It was the slower one at {slower}.")


def test_first_step_note_faster_everywhere():
    results = {("conv", "a"): {"figures": {"first_settle_ns": 9.0, "settle_ns": 12.0}}}
    text = crossings.first_step_note(results, ["a"])[0]
    print(text)
    assert text.endswith("It was the faster one at every corner.")
