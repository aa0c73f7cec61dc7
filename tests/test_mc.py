"""Tests of the Monte Carlo record's reading of the trim bench's samples"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mc_trim_tt_4_samples"
sys.path.insert(0, str(ROOT / "scripts"))

import mc  # noqa: E402
from mc import McError  # noqa: E402

# Four samples: untrimmed +6, -2, +4, -8 mV (mean 0, sample sigma sqrt(120 / 3) = 6.3246 mV);
# sample 3 trims to 3.5 mV, over the 3 mV limit; sample 4 is refused.
SIGMA = 40 ** 0.5
STDOUT = (CASE / "stdout.log").read_text(encoding="utf-8")


@pytest.fixture
def run(tmp_path):
    """A copy of the case run's spec folder that a test may change."""
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def sample_log(run, number):
    return run / "trim" / f"tt_sample_{number}" / "command.log"


def edit(run, number, old, new):
    path = sample_log(run, number)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_answers():
    samples = mc.read_samples(CASE, 4)
    stats = mc.statistics_of(samples, 3.0)
    assert stats["measured"] == 4 and stats["count"] == 4
    assert stats["mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert stats["sigma_mv"] == pytest.approx(SIGMA)
    assert stats["worst_untrimmed"].number == 4
    assert stats["worst_untrimmed"].figures["err_untrimmed_mv"] == pytest.approx(-8.0)
    assert stats["worst_trimmed"].number == 3
    assert [number for number, _ in stats["misses"]] == [3, 4]
    assert "over 3 mV" in stats["misses"][0][1]
    assert "refused" in stats["misses"][1][1] and "TrimError" in stats["misses"][1][1]


def test_sigma_is_the_sample_sigma_that_signoff_prints():
    stats = mc.statistics_of(mc.read_samples(CASE, 4), 3.0)
    signoff = [value for row, _, value, _, _ in mc.read_values(CASE / "values.csv") if row == "untrimmed_sigma"]
    assert stats["sigma_mv"] == pytest.approx(signoff[0]) and stats["sigma_mv"] != pytest.approx(30 ** 0.5)


@pytest.mark.parametrize("first, second, worst", [(-8.0, 6.0, 1), (6.0, -8.0, 2), (8.0, -6.0, 1), (-6.0, 8.0, 2)])
def test_worst_untrimmed_by_magnitude_in_both_orders(run, first, second, worst):
    edit(run, 1, "err_untrimmed_mv = 6\n", f"err_untrimmed_mv = {first}\n")
    edit(run, 2, "err_untrimmed_mv = -2\n", f"err_untrimmed_mv = {second}\n")
    stats = mc.statistics_of(mc.read_samples(run, 4), 3.0)
    assert stats["worst_untrimmed"].number == worst


@pytest.mark.parametrize("first, second, worst", [(0.25, 0.5, 2), (0.5, 0.25, 1)])
def test_worst_trimmed_in_both_orders(run, first, second, worst):
    edit(run, 1, "err_trimmed_mv = 0.25\n", f"err_trimmed_mv = {first}\n")
    edit(run, 2, "err_trimmed_mv = 0.5\n", f"err_trimmed_mv = {second}\n")
    edit(run, 3, "err_trimmed_mv = 3.5\n", "err_trimmed_mv = 0.1\n")
    stats = mc.statistics_of(mc.read_samples(run, 4), 3.0)
    assert stats["worst_trimmed"].number == worst


def test_a_refused_sample_is_never_the_worst_trimmed():
    stats = mc.statistics_of(mc.read_samples(CASE, 4), 3.0)
    assert stats["worst_trimmed"].number != 4


def test_a_sample_without_figures_is_a_miss(run):
    sample_log(run, 4).write_text("trim: no pass found a valid operating point at code 14\n")
    samples = mc.read_samples(run, 4)
    assert samples[4].failure == "no figures printed: trim: no pass found a valid operating point at code 14"
    stats = mc.statistics_of(samples, 3.0)
    assert stats["measured"] == 3 and stats["misses"][-1][0] == 4 and "no figures" in stats["misses"][-1][1]


def test_a_sample_without_its_log_is_a_miss(run):
    sample_log(run, 2).unlink()
    samples = mc.read_samples(run, 4)
    assert samples[2].failure.startswith("no command.log")


@pytest.mark.parametrize("old, new", [
    ("err_untrimmed_mv = 6\n", "err_untrimmed_mv = 6x\n"),
    ("err_untrimmed_mv = 6\n", "err_untrimmed_mv = nan\n"),
    ("err_untrimmed_mv = 6\n", "err_untrimmed_mv = 6\nerr_untrimmed_mv = 7\n"),
    ("code = 13\n", ""),
])
def test_garbled_or_partial_figures_fail(run, old, new):
    edit(run, 1, old, new)
    with pytest.raises(McError):
        mc.read_samples(run, 4)


def test_a_sample_beyond_the_count_fails(run):
    with pytest.raises(McError):
        mc.read_samples(run, 3)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(McError):
        mc.read_samples(tmp_path, 4)


def test_too_few_samples_with_figures_fail(run):
    for number in (2, 3, 4):
        sample_log(run, number).write_text("")
    with pytest.raises(McError):
        mc.statistics_of(mc.read_samples(run, 4), 3.0)


def test_the_nominal_die_is_read():
    nominal = mc.read_nominal(CASE)
    assert nominal.figures["err_untrimmed_mv"] == pytest.approx(-2.655) and nominal.figures["code"] == 17


def test_values_are_read_and_a_bad_file_fails(tmp_path):
    rows = mc.read_values(CASE / "values.csv")
    assert ("untrimmed_sigma", "tt, sigma of 4 samples", pytest.approx(SIGMA), "mV", "schematic") in rows
    with pytest.raises(McError):
        mc.read_values(tmp_path / "missing.csv")
    for name, text in (("garbled", "row,where,value,unit,netlist\nuntrimmed_sigma,tt,6.3x,mV,schematic\n"),
                       ("short", "row,where,value,unit,netlist\nuntrimmed_sigma,tt,6.3\n"),
                       ("headless", "untrimmed_sigma,tt,6.3,mV,schematic\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(McError):
            mc.read_values(tmp_path / name)


def test_values_must_agree_with_the_samples(run):
    samples = mc.read_samples(run, 4)
    values = mc.read_values(run / "values.csv")
    mc.check_against_values(samples, values)
    changed = [(row, where, 0.35 if where == "tt sample 2" else value, unit, netlist)
               for row, where, value, unit, netlist in values]
    with pytest.raises(McError):
        mc.check_against_values(samples, changed)


def test_netlist_state_is_read_and_its_absence_fails():
    assert mc.netlist_state(STDOUT).startswith("Schematic of vr_start")
    with pytest.raises(McError):
        mc.netlist_state(STDOUT.split("Not a sign-off")[0])


def test_the_limit_is_the_locked_rows():
    assert mc.trimmed_limit() == pytest.approx(3.0)


def test_document_lists_every_sample_and_miss():
    samples = mc.read_samples(CASE, 4)
    stats = mc.statistics_of(samples, 3.0)
    text = mc.document(samples, mc.read_values(CASE / "values.csv"), stats, "signoff sim x",
                       "Schematic of a", "abc, sources as committed", 3.0, mc.read_nominal(CASE))
    assert "| untrimmed spread, one sigma (n - 1) | 6.32 mV |" in text
    assert "| worst untrimmed error | -8.00 mV | sample 4 |" in text
    assert "- sample 3: trimmed error 3.50 mV over 3 mV" in text and "- sample 4: refused" in text
    assert sum(line.startswith(tuple(f"| {n} |" for n in range(1, 5))) for line in text.splitlines()) == 4
    assert "`signoff sim x`" in text and "-2.65 mV, 0.76 mV, 17" in text
