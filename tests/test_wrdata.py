from pathlib import Path

import numpy as np
import pytest

from huerta_pa import wrdata

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(out)          i(vdd)\n"
ROW = " 0.00000000e+00  1.00000000e-01 -1.20000000e-02\n"
ROW_LATER = " 1.00000000e-12  2.00000000e-01 -1.30000000e-02\n"


def write(tmp_path, text):
    path = tmp_path / "bench.txt"
    path.write_text(text)
    return path


# GOOD FILES

def test_sparameter_columns_pair_into_complex():
    data = wrdata.read(CASES / "wrdata_sp_2port.txt")

    assert list(data) == ["frequency", "S_1_1", "S_2_1"]
    assert data["frequency"].dtype == float
    np.testing.assert_array_equal(data["frequency"], [1e9, 2e9, 3e9])
    assert np.iscomplexobj(data["S_1_1"])
    assert data["S_1_1"][0] == 3.19326122e-01 - 6.68795066e-02j
    assert data["S_2_1"][1] == 5.67154029e-01 - 2.37568924e-01j
    assert data["S_2_1"][2] == 4.76904320e-01 - 3.01906056e-01j


def test_transient_columns_stay_real_and_keep_case():
    data = wrdata.read(CASES / "wrdata_tran.txt")

    assert list(data) == ["time", "V(Out)", "i(vdd)"]
    assert "v(out)" not in data
    for vector in data.values():
        assert not np.iscomplexobj(vector)
        assert vector.shape == (4,)
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 3.5e-12, 4e-12])
    np.testing.assert_array_equal(data["V(Out)"], [0.0, 0.025, 0.061, 0.068])
    assert data["i(vdd)"][2] == -1.235e-2


def test_string_path_is_accepted():
    data = wrdata.read(str(CASES / "wrdata_tran.txt"))
    assert data["time"][-1] == 4e-12


# BAD FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        wrdata.read(write(tmp_path, ""))
    with pytest.raises(ValueError, match="empty"):
        wrdata.read(write(tmp_path, "\n  \n"))


def test_missing_header_fails(tmp_path):
    with pytest.raises(ValueError, match="no header"):
        wrdata.read(write(tmp_path, ROW + ROW_LATER + ROW_LATER))


@pytest.mark.parametrize("text, message", [
    (HEADER, "0 data rows"),
    (HEADER + ROW, "1 data rows"),
    (HEADER + ROW + " 1.00000000e-12  2.0e-01\n", "2 fields"),
    (HEADER + ROW + " 1.00000000e-12  2.0e-01 -1.3e-02 4.0\n", "4 fields"),
    (HEADER + ROW + " 1.00000000e-12  2.0e-O1 -1.3e-02\n", "non-numeric"),
    (HEADER + ROW + " 1.00000000e-12  nan -1.3e-02\n", "non-finite"),
    (HEADER + ROW + " 1.00000000e-12  2.0e-01 -inf\n", "non-finite"),
    (" time  v(a)  v(b)  v(a)\n" + " 0 1 2 3\n" * 2, "appears twice"),
    (" frequency  S_1_1  S_1_1  S_1_1\n" + " 1 2 3 4\n" * 2, "repeats 3 times"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        wrdata.read(write(tmp_path, text))


def test_bad_row_is_reported_by_line(tmp_path):
    text = HEADER + ROW + "\n" + ROW_LATER + " 2.0e-12  3.0e-01\n"
    with pytest.raises(ValueError, match=r":5: 2 fields"):
        wrdata.read(write(tmp_path, text))
