import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import wrdata  # noqa: E402


def write(tmp_path, lines):
    path = tmp_path / "record.dat"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_repeated_time_keeps_first(tmp_path):
    rows = [" time a"] + [f"{t} {t * 10}" for t in (0, 1, 2, 2, 3, 4, 5, 6, 7, 8, 9)]
    rows[4] = "2 99"
    record = wrdata.read(write(tmp_path, rows), ("a",))
    assert list(record["time"]) == list(range(10))
    assert record["a"][2] == 20


def test_time_going_backwards_fails(tmp_path):
    rows = [" time a"] + [f"{t} 0" for t in (0, 1, 2, 3, 1, 5, 6, 7, 8, 9, 10)]
    with pytest.raises(wrdata.RecordError, match="backwards"):
        wrdata.read(write(tmp_path, rows), ("a",))


def test_missing_column_fails(tmp_path):
    rows = [" time a"] + [f"{t} 0" for t in range(12)]
    with pytest.raises(wrdata.RecordError, match="missing columns b"):
        wrdata.read(write(tmp_path, rows), ("a", "b"))


def test_short_line_fails(tmp_path):
    rows = [" time a"] + [f"{t} 0" for t in range(12)]
    rows[5] = "4"
    with pytest.raises(wrdata.RecordError, match="1 fields"):
        wrdata.read(write(tmp_path, rows), ("a",))


def test_exact_header_refuses_another_order(tmp_path):
    rows = ["# a comment line", " time b a"] + [f"{t} 1 2" for t in range(12)]
    path = write(tmp_path, rows)
    assert wrdata.read(path, ("a", "b"))["a"][0] == 2
    with pytest.raises(wrdata.RecordError, match="header"):
        wrdata.read(path, ("a", "b"), header_exact=("time", "a", "b"))
