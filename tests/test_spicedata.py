import numpy as np
import pytest

from conftest import CASES, run_post
from lica.errors import MeasurementError
from lica.spicedata import read_params, read_table

TABLES = CASES / "tables"


def test_reads_complex_and_real_vectors():
    # known answer: v(a) row 2 is 0.9 - 0.1j, v(b) row 4 is 0.2
    names, data = read_table(TABLES / "good.txt", expect=["frequency", "v(a)", "v(b)"])
    assert names == ["frequency", "v(a)", "v(b)"]
    assert np.iscomplexobj(data["v(a)"]) and not np.iscomplexobj(data["v(b)"])
    assert data["v(a)"][1] == pytest.approx(0.9 - 0.1j)
    assert data["v(b)"][3] == pytest.approx(0.2)
    assert np.allclose(data["frequency"], [1e9, 2e9, 3e9, 4e9])


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("cut_number.txt", "truncated"),
    ("cut_row.txt", "fields"),
    ("ragged.txt", "fields"),
    ("word.txt", "'overflow' is not a number"),
    ("nan.txt", "not finite"),
    ("no_header.txt", "header"),
    ("wrong_header.txt", "expected"),
    ("repeated_name.txt", "repeats"),
    ("not_increasing.txt", "strictly increasing"),
])
def test_bad_table_fails(name, message):
    # known answer: each bad file fails with its own message, naming the file
    with pytest.raises(MeasurementError, match=message) as error:
        read_table(TABLES / name, expect=["frequency", "v(a)", "v(b)"])
    assert name in str(error.value)


def test_too_few_rows_fails():
    # known answer: good.txt holds 4 rows
    read_table(TABLES / "good.txt", min_rows=4)
    with pytest.raises(MeasurementError, match="4 data rows, expected at least 5"):
        read_table(TABLES / "good.txt", min_rows=5)


def test_params(tmp_path):
    # known answer: the four wakeup.par values; a word or a missing name fails
    path = tmp_path / "wakeup.par"
    path.write_text("freq 4e9\npin_dbm -40\nvdd 1.2\nsettle_window 50e-9\n")
    params = read_params(path, ["freq", "vdd"])
    assert params == {"freq": 4e9, "pin_dbm": -40.0, "vdd": 1.2, "settle_window": 50e-9}

    path.write_text("freq 4e9\nvdd high\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_params(path, ["freq", "vdd"])
    path.write_text("freq 4e9\n")
    with pytest.raises(MeasurementError, match="missing vdd"):
        read_params(path, ["freq", "vdd"])


def test_post_exits_nonzero_on_garbled_input(tmp_path):
    # known answer: exit code 1, the file and the fault on stderr, nothing on stdout
    (tmp_path / "noise.txt").write_text(
        " frequency       inoise_spectrum\n"
        " 3.00000000e+09  1.57683541e-09 \n"
        " 4.00000000e+09  1.5768e-09x    \n"
        " 5.00000000e+09  1.57683541e-09 \n")
    result = run_post("noise", tmp_path)
    assert result.returncode == 1
    assert "noise.txt" in result.stderr and "not a number" in result.stderr
    assert result.stdout == ""


def test_post_exits_nonzero_on_missing_input(tmp_path):
    # known answer: exit code 1 for an empty run folder
    result = run_post("sparam", tmp_path)
    assert result.returncode == 1
    assert "sparam.txt: file is missing" in result.stderr
