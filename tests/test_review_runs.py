"""Tests of the review runs' record (doc/review-runs.md)"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import review_runs  # noqa: E402
from crossings import Run  # noqa: E402


def results(runs_for_first):
    """One result per review run: the first bench gets the given runs, the rest one empty failure each."""
    out = [("signoff sim first", runs_for_first)]
    for bench, corners, _, _ in review_runs.RUNS[1:]:
        out.append((f"signoff sim {bench}", [Run(bench, corners.split(",")[0], 1, error="no figures printed (exit 1)")]))
    return out


def first_bench():
    return review_runs.RUNS[0][0]


def test_figures_by_condition_in_one_table():
    run = Run(first_bench(), "tt", figures={("cload=10p", "t_us"): 12.345678, ("cload=100p", "t_us"): 30.0,
                                              ("cload=10p", "peak"): 1.5})
    text = review_runs.document(results([run]))
    assert "| figure | cload=100p | cload=10p |" in text
    assert "| t_us | 30 | 12.346 |" in text
    assert "| peak |  | 1.5 |" in text


def test_a_figure_without_condition_is_a_value_column():
    run = Run(first_bench(), "ff_hot", figures={("", "leak_worst_pa"): 37.931})
    text = review_runs.document(results([run]))
    assert "### ff_hot" in text and "| figure | value |" in text and "| leak_worst_pa | 37.931 |" in text


def test_rows_and_failures_are_written():
    good = Run(first_bench(), "tt", rows=[("dr5_leakage", "met on the schematic", "37.9 pA (at most 50) at tt")],
               figures={("", "x"): 1.0})
    bad = Run(first_bench(), "ss_cold", 1, error="no figures printed (exit 1)")
    text = review_runs.document(results([good, bad]))
    assert "- row dr5_leakage: met on the schematic, 37.9 pA (at most 50) at tt" in text
    assert "- ss_cold: run failed: no figures printed (exit 1)" in text


def test_every_review_run_has_its_section_and_command():
    text = review_runs.document(results([Run(first_bench(), "tt", figures={("", "x"): 1.0})]))
    for bench, _, _, purpose in review_runs.RUNS:
        assert f"## {bench}\n\n{purpose}." in text
    assert "`signoff sim first`" in text


def test_a_result_missing_for_a_run_fails():
    with pytest.raises(ValueError):
        review_runs.document(results([])[:-1])
