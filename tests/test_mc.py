"""Tests of the Monte Carlo record's reading of the trim bench's samples"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import mc  # noqa: E402
from mc import McError  # noqa: E402

# Four samples: untrimmed +6, -2, +4, -8 mV (mean 0, sample sigma sqrt(120 / 3) = 6.3246 mV);
# sample 3 trims to 3.5 mV, over the 3 mV limit; sample 4 is refused.
LOG = (CASES / "mc_trim_tt_4_samples.log").read_text(encoding="utf-8")
SIGMA = 40 ** 0.5


def sample_lines(text=LOG):
    return [line for line in text.splitlines() if line.startswith("trim tt sample")]


def test_known_answers():
    samples = mc.parse_samples(LOG, 4)
    stats = mc.statistics_of(samples, 3.0)
    assert stats["measured"] == 4 and stats["count"] == 4
    assert stats["mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert stats["sigma_mv"] == pytest.approx(SIGMA)
    assert stats["worst_untrimmed"].number == 4
    assert stats["worst_untrimmed"].figures["err_untrimmed_mv"] == pytest.approx(-8.0)
    assert stats["worst_trimmed"].number == 3
    assert [number for number, _ in stats["misses"]] == [3, 4]
    assert "over 3 mV" in stats["misses"][0][1] and "refused" in stats["misses"][1][1]


def test_sigma_is_not_the_population_sigma():
    stats = mc.statistics_of(mc.parse_samples(LOG, 4), 3.0)
    assert stats["sigma_mv"] != pytest.approx(30 ** 0.5)


@pytest.mark.parametrize("first, second, worst", [(-8.0, 6.0, 1), (6.0, -8.0, 2), (8.0, -6.0, 1), (-6.0, 8.0, 2)])
def test_worst_untrimmed_by_magnitude_in_both_orders(first, second, worst):
    lines = sample_lines()[:2]
    lines[0] = lines[0].replace("err_untrimmed_mv=6,", f"err_untrimmed_mv={first},")
    lines[1] = lines[1].replace("err_untrimmed_mv=-2,", f"err_untrimmed_mv={second},")
    stats = mc.statistics_of(mc.parse_samples("\n".join(lines), 2), 3.0)
    assert stats["worst_untrimmed"].number == worst


@pytest.mark.parametrize("first, second, worst", [(0.25, 0.5, 2), (0.5, 0.25, 1)])
def test_worst_trimmed_in_both_orders(first, second, worst):
    lines = sample_lines()[:2]
    lines[0] = lines[0].replace("err_trimmed_mv=0.25,", f"err_trimmed_mv={first},")
    lines[1] = lines[1].replace("err_trimmed_mv=0.5,", f"err_trimmed_mv={second},")
    stats = mc.statistics_of(mc.parse_samples("\n".join(lines), 2), 3.0)
    assert stats["worst_trimmed"].number == worst and stats["misses"] == []


def test_a_refused_sample_is_a_miss_and_not_the_worst_trimmed():
    stats = mc.statistics_of(mc.parse_samples(LOG, 4), 3.0)
    assert stats["worst_trimmed"].number != 4


def test_a_sample_that_printed_nothing_is_a_miss():
    text = "\n".join(sample_lines()[:3])
    samples = mc.parse_samples(text, 4)
    assert samples[4].failure == "no figures printed"
    stats = mc.statistics_of(samples, 3.0)
    assert stats["measured"] == 3 and (4, "no figures: no figures printed") in stats["misses"]


def test_a_failed_sample_keeps_what_signoff_said():
    text = "\n".join(sample_lines()[:3]) + "\ntrim tt sample 4: run failed (exit 1)\n"
    samples = mc.parse_samples(text, 4)
    assert samples[4].failure == "run failed (exit 1)"


@pytest.mark.parametrize("change", [
    ("err_untrimmed_mv=6,", "err_untrimmed_mv=6x,"),
    ("err_untrimmed_mv=6,", "err_untrimmed_mv=nan,"),
    ("err_untrimmed_mv=6,", "err_untrimmed_mv 6,"),
    ("err_untrimmed_mv=6, ", ""),
    ("code=13, ", ""),
    ("trim tt sample 2:", "trim tt sample 1:"),
    ("trim tt sample 2:", "trim tt sample 9:"),
])
def test_garbled_missing_or_doubled_figures_fail(change):
    with pytest.raises(McError):
        mc.parse_samples(LOG.replace(*change, 1), 4)


def test_too_few_samples_with_figures_fail():
    with pytest.raises(McError):
        mc.statistics_of(mc.parse_samples(sample_lines()[0], 3), 3.0)


def test_other_corners_and_benches_are_not_read():
    text = LOG.replace("trim tt sample 4:", "trim ff_hot sample 4:").replace("trim tt sample 3:", "tc tt sample 3:")
    samples = mc.parse_samples(text, 4)
    assert samples[3].failure and samples[4].failure


def test_values_are_read_and_a_bad_file_fails(tmp_path):
    rows = mc.read_values(CASES / "mc_values.csv")
    assert ("untrimmed_sigma", "tt", pytest.approx(6.32456), "mV", "schematic") in rows
    with pytest.raises(McError):
        mc.read_values(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nuntrimmed_sigma,tt,6.3x,mV,schematic\n")
    with pytest.raises(McError):
        mc.read_values(garbled)
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nuntrimmed_sigma,tt,6.3\n")
    with pytest.raises(McError):
        mc.read_values(short)
    headless = tmp_path / "headless.csv"
    headless.write_text("untrimmed_sigma,tt,6.3,mV,schematic\n")
    with pytest.raises(McError):
        mc.read_values(headless)


def test_netlist_state_is_read_and_its_absence_fails():
    assert mc.netlist_state(LOG).startswith("Schematic of vr_ctrl")
    with pytest.raises(McError):
        mc.netlist_state("\n".join(sample_lines()))


def test_the_limit_is_the_locked_rows():
    assert mc.trimmed_limit() == pytest.approx(3.0)


def test_document_lists_every_sample_and_miss():
    samples = mc.parse_samples(LOG, 4)
    stats = mc.statistics_of(samples, 3.0)
    text = mc.document(samples, mc.read_values(CASES / "mc_values.csv"), stats, "signoff sim x", "Schematic of a",
                       "abc, sources as committed", 3.0)
    assert "| untrimmed spread, one sigma (n - 1) | 6.32 mV |" in text
    assert "| worst untrimmed error | -8.00 mV | sample 4 |" in text
    assert "- sample 3: trimmed error 3.50 mV over 3 mV" in text and "- sample 4: refused" in text
    assert sum(line.startswith("| 1 |") or line.startswith("| 2 |") or line.startswith("| 3 |")
               or line.startswith("| 4 |") for line in text.splitlines()) == 4
    assert "`signoff sim x`" in text
