"""Tests of the datasheet's table of rows (scripts/datasheet.py)."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

MAX_ROW = {"name": "step", "figure": "step.step_mv", "max": 10, "unit": "mV"}
MIN_ROW = {"name": "pm", "figure": "pm.pm_deg", "min": 45, "unit": "deg"}


@pytest.mark.parametrize("entries", [
    [("ss_cold cload=10p", 5.0), ("ss_cold cload=100p", 12.0), ("tt", 3.0)],
    [("ss_cold cload=100p", 12.0), ("ss_cold cload=10p", 5.0), ("tt", 3.0)],
])
def test_worst_against_a_max_in_both_orders(entries):
    by_corner = datasheet.worst(MAX_ROW, entries)
    assert by_corner == {"ss_cold": 12.0, "tt": 3.0}
    assert datasheet.verdict(MAX_ROW, by_corner) == "missed"


@pytest.mark.parametrize("entries", [
    [("ff_hot cload=10p", 80.0), ("ff_hot cload=100p", 44.0)],
    [("ff_hot cload=100p", 44.0), ("ff_hot cload=10p", 80.0)],
])
def test_worst_against_a_min_in_both_orders(entries):
    by_corner = datasheet.worst(MIN_ROW, entries)
    assert by_corner == {"ff_hot": 44.0}
    assert datasheet.verdict(MIN_ROW, by_corner) == "missed"
    assert datasheet.verdict(MIN_ROW, {"ff_hot": 45.0}) == "met"


def test_corner_and_verdict_words():
    assert datasheet.corner_of("tt sample 3") == "tt"
    assert datasheet.corner_of("tt, sigma of 30 samples") == "tt"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of(" ")
    assert datasheet.verdict(MAX_ROW, {}) == "not measured"
    assert datasheet.verdict(dict(MAX_ROW, stretch=True), {"tt": 11.0}) == "missed (stretch)"
    assert datasheet.verdict({"name": "s", "figure": "a.b"}, {"tt": 1.0}) == "printed"


def test_read_values_fails_on_garbled_or_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstep,tt,4.5,mV,schematic\n")
    assert datasheet.read_values(path) == {"step": [("tt", 4.5)]}
    path.write_text("row,where,value,unit,netlist\nstep,tt,four,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("name,corner\nstep,tt\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_table_marks_a_row_without_figures():
    text = datasheet.table([MAX_ROW, MIN_ROW], {"step": [("tt", 4.0)]}, {})
    lines = text.split("\n")
    assert "| 4 | - | - |" in lines[2] and lines[2].endswith("| met |")
    assert lines[3].endswith("| not measured |")


def test_splice_needs_both_markers_once():
    document = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    out = datasheet.splice(document, "TABLE", "run words")
    assert "old" not in out and "TABLE" in out and out.endswith("tail\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice("head\n" + datasheet.END + "\n" + datasheet.BEGIN, "T", "r")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice("head only", "T", "r")


def test_table_file_needs_a_table(tmp_path):
    path = tmp_path / "area.md"
    path.write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    assert datasheet.table_file(path, "area").startswith("| a |")
    path.write_text("area: no kit device\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_file(path, "area")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_file(tmp_path / "none.md", "area")
