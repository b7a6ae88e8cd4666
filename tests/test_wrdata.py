# ----------------------------------------------------------------------------
# test_wrdata.py : ngspice wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from isocan import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    return path


# ============================================================================
# Real ngspice files
# ============================================================================

def test_complex_ac_file():
    table = read_wrdata(CASES / "ac.dat")
    assert table.scale_name == "frequency"
    assert table.scale[0] == 1e9 and table.scale[-1] == 1e10
    assert len(table.scale) == 51

    emf, out = table["v(emf)"], table["v(rfout)"]
    assert emf.dtype.kind == "c" and out.dtype.kind == "c"
    np.testing.assert_array_equal(emf, 1)

    # RC low-pass: the imaginary part is negative, and the pair must not swap
    assert out[0] == pytest.approx(0.487960068 - 0.0766485882j)
    expected = 0.5 / (1 + 2j * np.pi * table.scale * 25 * 1e-12)
    np.testing.assert_allclose(out, expected, rtol=1e-6)


def test_real_tran_file():
    table = read_wrdata(CASES / "tran.dat")
    assert table.scale_name == "time"
    assert table.scale[-1] == pytest.approx(20e-9)
    assert set(table.vectors) == {"v(emf)", "v(rfout)", "v(pd)", "v(ready)"}
    for values in table.vectors.values():
        assert values.dtype.kind == "f"
        assert len(values) == len(table.scale)
    assert table["v(ready)"][-1] == pytest.approx(1.2)
    assert table["v(pd)"][-1] == pytest.approx(0)


def test_names_fold_case():
    table = read_wrdata(CASES / "sp.dat")
    assert table["s_2_1"] is table["S_2_1"]
    assert "S_1_2" in table
    assert table["S_2_1"][0] != table["S_1_2"][0]


def test_missing_vector():
    table = read_wrdata(CASES / "ac.dat")
    with pytest.raises(MeasurementError, match="no vector v\\(out\\)"):
        table["v(out)"]


# ============================================================================
# Faulty files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column():
    with pytest.raises(MeasurementError, match=":4: 4 fields, header has 5"):
        read_wrdata(CASES / "missing_column.dat")


def test_garbled_number():
    with pytest.raises(MeasurementError, match=":3: not a number"):
        read_wrdata(CASES / "garbled.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency v(a)\n", "no data rows"),
    (" 1.0e9 2.0\n 2.0e9 3.0\n", "header is numeric"),
    (" frequency\n 1.0e9\n", "names no vector"),
    (" frequency v(a) frequency v(b)\n 1 2 1 3\n", "scale frequency repeated"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "appears twice apart"),
    (" time v(a) v(a) v(a)\n 0 1 2 3\n", "more than two columns"),
    (" time v(a)\n 0 nan\n", "not finite"),
    (" time v(a)\n 0 1\n 1 inf\n", "not finite"),
    (" time v(a)\n 0 1\n\n 1 2\n", ":3: 0 fields"),
    (" time v(a)\n 0 1\n 1 2 3\n", ":3: 3 fields"),
])
def test_faulty_tables(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text))


def test_trailing_blank_lines(tmp_path):
    table = read_wrdata(write(tmp_path, " time v(a)\n 0 1\n 1 2\n\n\n"))
    np.testing.assert_array_equal(table["v(a)"], [1, 2])
