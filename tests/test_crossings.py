"""Tests of the crossings run's reading of signoff's output."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

GOOD = """psrr ss_cold_hv cload=10p: psrr_100hz_db=46.625, vout_op=0.59973
psrr ss_cold_hv cload=100p: psrr_100hz_db=45.1, vout_op=0.59973
row psrr_100hz, met on the schematic: 45.1 dB (at least 40) at ss_cold_hv cload=100p; 2 values from 45.1 to 46.625
Not a sign-off. Schematic of vr_ctrl, vr_core; runs in build/x
"""


def test_reads_rows_and_figures_by_condition():
    run = crossings.parse("psrr", "ss_cold_hv", GOOD, 0)
    assert run.rows == [("psrr_100hz", "met on the schematic",
                         "45.1 dB (at least 40) at ss_cold_hv cload=100p; 2 values from 45.1 to 46.625")]
    assert run.figures[("cload=10p", "psrr_100hz_db")] == pytest.approx(46.625)
    assert run.figures[("cload=100p", "psrr_100hz_db")] == pytest.approx(45.1)
    assert run.misses == []


@pytest.mark.parametrize("status", ["missed on the schematic", "missed", "not measured"])
def test_a_missed_or_unmeasured_row_is_a_miss(status):
    text = GOOD.replace("met on the schematic", status)
    run = crossings.parse("psrr", "ss_cold_hv", text, 1)
    assert len(run.misses) == 1 and run.misses[0].startswith("psrr_100hz: " + status.split(" on")[0])


def test_misses_keep_their_order():
    text = GOOD + "row psrr_band, missed on the schematic: 3 dB (at least 20) at ss_cold_hv cload=10p\n"
    text = text.replace("row psrr_100hz, met", "row psrr_100hz, missed")
    run = crossings.parse("psrr", "ss_cold_hv", text, 1)
    assert [miss.split(":")[0] for miss in run.misses] == ["psrr_100hz", "psrr_band"]


def test_figures_of_another_corner_are_not_taken():
    run = crossings.parse("psrr", "ff_hot_lv", GOOD, 0)
    assert run.figures == {} and run.misses[0].startswith("run failed: no figures")


@pytest.mark.parametrize("text, code, words", [
    ("", 0, "no figures"),
    (GOOD.split("row ")[0], 0, "no rows"),
    (GOOD, 2, "exited with 2"),
])
def test_a_run_with_nothing_to_read_fails(text, code, words):
    run = crossings.parse("psrr", "ss_cold_hv", text, code)
    assert words in run.error and run.misses[0].startswith("run failed")


def test_a_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("psrr", "ss_cold_hv", GOOD.replace("=46.625", "=4x6"), 0)


def test_the_configuration_defines_the_crossings():
    corners = crossings.crossing_corners()
    assert "ss_cold_hv" in corners and "fs_hot_hv" in corners
    assert not {"tt", "ss_cold", "ff_hot"} & set(corners)
    # the two crossings that the project's configuration holds as corners are crossings too
    assert {"sf_cold_lv", "ff_cold_hv"} <= set(corners) and len(corners) == len(set(corners)) == 9


def test_a_configuration_without_corners_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/vetref.limits.toml"\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.crossing_corners(empty)


def test_sample_lines_keep_their_sample():
    text = ("startup tt cload=10p sample 3: t_settle_us=30.5\nstartup tt sample 4 cload=10p: t_settle_us=31.5\n"
            "row startup_time, met on the schematic: 31.5 us (at most 50) at tt cload=10p sample 4\n")
    run = crossings.parse("startup", "tt", text, 0)
    assert run.figures == {("cload=10p sample 3", "t_settle_us"): 30.5, ("sample 4 cload=10p", "t_settle_us"): 31.5}


def test_a_range_figure_is_read_as_its_ends():
    text = "startup tt cload=10p: vout_final=0.59993..0.60112, isu=2.8e-08\nrow startup_time, met on the schematic: 30 us (at most 50) at tt\n"
    run = crossings.parse("startup", "tt", text, 0)
    assert run.figures[("cload=10p", "vout_final")] == (0.59993, 0.60112)
    assert run.figures[("cload=10p", "isu")] == 2.8e-08
    assert not run.error


@pytest.mark.parametrize("value", ["0.6..", "..0.6", "0.7..0.6", "0.6..x"])
def test_a_garbled_range_fails(value):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("startup", "tt", f"startup tt: vout_final={value}\n", 0)


def test_a_shortened_line_keeps_its_figures():
    text = ("startup tt cload=10p: vout_final=0.6, vr1_mv=49.549 and 18 more\n"
            "row startup_time, met on the schematic: 30 us (at most 50) at tt\n")
    run = crossings.parse("startup", "tt", text, 0)
    assert run.figures[("cload=10p", "vr1_mv")] == 49.549
    assert not run.error
