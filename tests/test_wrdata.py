# wrdata reader tests

from pathlib import Path

import numpy as np
import pytest

from extract import wrdata

CASES = Path(__file__).parent / "cases"


def test_tran_file():
    vectors = wrdata.read(CASES / "wrdata_tran.txt")
    print("vectors", list(vectors))
    assert list(vectors) == ["time", "v(out)", "v(in) - v(out)"]

    t = vectors["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9)
    assert np.all(np.diff(t) > 0)
    assert all(value.dtype == float for value in vectors.values())

    # RC of 1 ns charged from 1 ns on
    expected = np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / 1e-9), 0.0)
    error = np.max(np.abs(vectors["v(out)"] - expected))
    print(f"RC error {error:.2e}")
    assert error < 5e-3
    late = t > 1.1e-9
    assert vectors["v(out)"][late] + vectors["v(in) - v(out)"][late] == pytest.approx(1.0, abs=1e-6)


def test_ac_file_is_complex():
    vectors = wrdata.read(CASES / "loopgain_tian_voltage.txt")
    print("vectors", list(vectors))
    assert list(vectors) == ["frequency", "v(dr)", "v(m)", "v(x1.e)", "v(out)"]
    assert vectors["frequency"].dtype == float
    assert vectors["v(dr)"].dtype == complex
    assert vectors["frequency"][0] == pytest.approx(10.0)

    # Vdr carries 1 V of AC between DR and m.
    assert vectors["v(dr)"] - vectors["v(m)"] == pytest.approx(np.ones(len(vectors["v(m)"])), abs=1e-7)
    assert np.max(np.abs(vectors["v(m)"].imag)) > 0.1


def test_expressions_and_mixed_columns():
    vectors = wrdata.read(CASES / "wrdata_expressions.txt")
    print("vectors", list(vectors))
    assert list(vectors) == ["frequency", "mag(v(a) - v(b))", "v(c)", "db(v(c))"]
    assert vectors["mag(v(a) - v(b))"] == pytest.approx([0.5, 0.25])
    assert vectors["v(c)"] == pytest.approx([1 - 2j, 3 + 4j])
    assert vectors["db(v(c))"].dtype == float
    assert wrdata.vector(vectors, "V(C)") is vectors["v(c)"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "unparsed row"),
    ("wrdata_short_row.txt", "row has 2 columns, expected 3"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backwards.txt", "not strictly monotonic"),
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_no_header.txt", "header row is missing"),
    ("wrdata_extra_column.txt", "header names 3 columns but the rows have 4"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_twice.txt", "v\\(a\\) is written twice"),
    ("wrdata_missing.txt", "no such file"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(CASES / name)
    print(f"{name} refused")


def test_unknown_vector_fails():
    vectors = wrdata.read(CASES / "wrdata_tran.txt")
    with pytest.raises(wrdata.WrdataError, match="v\\(nowhere\\) not found"):
        wrdata.vector(vectors, "v(nowhere)")
    print("unknown vector refused")
