"""Tests of the datasheet table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from datasheet_table import read_values, worst  # noqa: E402

MAX_ROW = {"name": "noise", "max": 0.6}
MIN_ROW = {"name": "sndr", "min": 57}
REPORTED = {"name": "gain"}


@pytest.mark.parametrize("entries", [[("tt", 0.3, "x"), ("ss_hot", 0.5, "x")],
                                     [("ss_hot", 0.5, "x"), ("tt", 0.3, "x")]])
def test_worst_follows_the_bound_in_either_order(entries):
    print("picking the worst of two values given in either order")
    assert worst(MAX_ROW, entries)[:2] == (0.5, "ss_hot")
    assert worst(MIN_ROW, entries)[:2] == (0.3, "tt")
    assert worst(REPORTED, entries) == (0.3, "2 runs", 0.5)


def test_tie_names_the_first_run():
    entries = [("tt", 0.5, "x"), ("ss_hot", 0.5, "x"), ("ff_cold", 0.1, "x"), ("ss_cold", 0.1, "x")]
    assert worst(MAX_ROW, entries)[:2] == (0.5, "tt")
    assert worst(MIN_ROW, entries)[:2] == (0.1, "ff_cold")


def test_row_without_values_fails():
    with pytest.raises(ValueError):
        worst(MAX_ROW, [])


def test_values_file_read_and_garbled_or_missing_fails(tmp_path):
    print("reading a values file and refusing a garbled or missing one")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,ss_hot,0.293,mV,extracted\nnoise,tt,0.25,mV,extracted\n")
    assert read_values(path)["noise"] == [("ss_hot", 0.293, "extracted"), ("tt", 0.25, "extracted")]
    path.write_text("row,where,value,unit,netlist\nnoise,ss_hot,n/a,mV,extracted\n")
    with pytest.raises(ValueError):
        read_values(path)
    path.write_text("row,value\nnoise,0.3\n")
    with pytest.raises(ValueError):
        read_values(path)
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "missing.csv")
