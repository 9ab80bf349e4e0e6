import math
import time

import numpy as np
import pytest

from rovsar.sizing import runs

NAMES = ("time", "voltage", "current")


class OwnError(ValueError):
    pass


def _table(path, rows=runs.ROWS_MIN, columns=3):
    np.savetxt(path, np.arange(rows * columns, dtype=float).reshape(rows, columns) * 1e-9)
    return path


def test_columns_in_order(tmp_path):
    time_s, voltage, current = runs.read_columns(_table(tmp_path / "wave.txt"), NAMES, "wave")
    assert time_s[1] == pytest.approx(3e-9) and voltage[0] == pytest.approx(1e-9)
    assert current[-1] == pytest.approx(29e-9)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OwnError, match="no wave"):
        runs.read_columns(tmp_path / "missing.txt", NAMES, "wave", OwnError)


def test_a_garbled_value_fails(tmp_path):
    path = _table(tmp_path / "wave.txt")
    path.write_text(path.read_text().replace("0.000000000000000000e+00", "garbled", 1))
    with pytest.raises(OwnError, match="no wave"):
        runs.read_columns(path, NAMES, "wave", OwnError)


def test_a_wave_cut_off_inside_a_line_fails(tmp_path):
    path = _table(tmp_path / "wave.txt")
    path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(OwnError):
        runs.read_columns(path, NAMES, "wave", OwnError)


def test_a_wave_one_row_short_fails(tmp_path):
    path = _table(tmp_path / "wave.txt", rows=runs.ROWS_MIN - 1)
    with pytest.raises(OwnError, match="expected time, voltage and current"):
        runs.read_columns(path, NAMES, "wave", OwnError)
    runs.read_columns(_table(path, rows=runs.ROWS_MIN), NAMES, "wave", OwnError)


def test_a_missing_column_fails(tmp_path):
    with pytest.raises(OwnError, match="columns"):
        runs.read_columns(_table(tmp_path / "wave.txt", columns=2), NAMES, "wave", OwnError)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_value_that_is_not_finite_fails(tmp_path, value):
    path = tmp_path / "wave.txt"
    table = np.ones((runs.ROWS_MIN, 3))
    table[4, 2] = value
    np.savetxt(path, table)
    with pytest.raises(OwnError, match="finite"):
        runs.read_columns(path, NAMES, "wave", OwnError)


def test_parallel_keeps_the_order_of_the_jobs():
    def job(value, wait_s):
        time.sleep(wait_s)
        return value

    assert runs.parallel([lambda: job("slow", 0.2), lambda: job("fast", 0.0), lambda: job("third", 0.0)]) == [
        "slow", "fast", "third"]


def test_a_failing_job_fails():
    def broken():
        raise OwnError("no run")

    with pytest.raises(OwnError, match="no run"):
        runs.parallel([lambda: 1, broken])
