"""Tests of the model records' readers and spread draw, without ngspice."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_records as records  # noqa: E402


def test_sensitivity_table_reads_pairs_without_the_total():
    pairs = records.sensitivity_table(CASES / "model_sensitivity_table.md")
    assert pairs == {"Mp3/Mp4": (3.0, 0.3), "R5B/R6B": (4.0, 0.4)}
    assert records.model.spread(value[0] for value in pairs.values()) == pytest.approx(5.0)


def test_sensitivity_table_garbled_or_missing_fails(tmp_path):
    garbled = tmp_path / "garbled.md"
    garbled.write_text((CASES / "model_sensitivity_table.md").read_text().replace("| 4.00 |", "| four |"))
    with pytest.raises(records.RecordError, match="garbled"):
        records.sensitivity_table(garbled)
    missing = tmp_path / "missing.md"
    missing.write_text("# nothing\n")
    with pytest.raises(records.RecordError, match="no section"):
        records.sensitivity_table(missing)


def test_dice_without_mismatch_keep_the_nominal_figure():
    nominal = 0.6 + np.linspace(0.0, 0.0006, 11)
    figures = records.dice(nominal, 0.0, 0.0, np.random.default_rng(1))
    assert np.allclose(figures, records.model.box_tc_ppm(nominal))


def test_dice_tilt_against_the_nominal_slope():
    # a falling nominal curve: dice tilted up flatten it, dice tilted down steepen it
    nominal = 0.6 - np.linspace(0.0, 0.001, 11)
    figures = records.dice(nominal, 0.0, 0.001, np.random.default_rng(1))
    assert figures.min() < records.model.box_tc_ppm(nominal) < figures.max()
    assert np.mean(figures) > records.model.box_tc_ppm(nominal) * 0.9


def test_interpolated_density_at_a_decade():
    frequency = np.array([10.0, 100.0, 1000.0])
    density = np.array([3e-7, 2e-7, 1e-7])
    assert records.at(frequency, density, 100.0) == pytest.approx(2e-7)
    assert records.at(frequency, density, 10 ** 1.5) == pytest.approx(2.5e-7)
