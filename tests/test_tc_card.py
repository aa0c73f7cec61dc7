"""Tests of the card-mode characterisation's netlist rewrite and log reading."""

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import tc_card  # noqa: E402


def test_body_and_heads_of_one_resistor():
    text = "xr1 a b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=100"
    lines = tc_card.card_resistors(text, 2000.0).split("\n")
    body = next(line for line in lines if line.startswith("rxr1_b "))
    heads = [line for line in lines if line.startswith("rxr1_h")]
    assert float(body.split()[3]) == pytest.approx(2000 * (100 - 0.0592) / 5.674, rel=1e-6)
    assert [float(line.split()[3]) for line in heads] == pytest.approx([188.2 / 7.084] * 2, rel=1e-4)
    assert body.split()[1:3] == ["xr1_t1", "xr1_t2"]
    assert heads[0].split()[1] == "a" and heads[1].split()[2] == "b"


def test_extracted_unit_takes_its_width_from_the_cell_name():
    # 5.73 um from the name, against 2.85 um: a unit of the drawn core, as Magic names it
    wide = tc_card.card_resistors("X12 a b VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.09", 2000.0)
    narrow = tc_card.card_resistors("X12 a b VSS sky130_fd_pr__res_xhigh_po_2p85 l=98.09", 2000.0)
    bodies = [float(next(line for line in text.split("\n") if line.startswith("rX12_b ")).split()[3])
              for text in (wide, narrow)]
    assert bodies == pytest.approx([2000 * (98.09 - 0.0592) / 5.674, 2000 * (98.09 - 0.0592) / 2.794], rel=1e-6)
    assert "sky130_fd_pr__res_xhigh_po" not in wide.split("\n", 2)[2]


@pytest.mark.parametrize("line", [
    "X12 a b VSS sky130_fd_pr__res_xhigh_po l=98.09",
    "X12 a b VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73",
    "xr1 a b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=garbled",
])
def test_resistor_without_width_or_length_fails(line):
    with pytest.raises(SystemExit):
        tc_card.card_resistors(line, 2000.0)


def test_card_tc1_follows_the_sheet_resistance():
    nominal = tc_card.card_resistors("", 2000.0)
    high = tc_card.card_resistors("", 2300.0)
    assert "tc1=-0.00247 " in nominal
    assert "tc1=-0.00262 " in high


def test_other_lines_pass_unchanged():
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nxr2 a b VSS sky130_fd_pr__res_high_po w=1 l=1"
    assert tc_card.card_resistors(text, 2000.0).endswith(text)


class Done:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.returncode = stdout, returncode


GOOD = "tc_ppm = 32.2\ntilt_mv = 1.9\nvout_avg = 0.601\nbipolar_on = 1\nop_ok = 1\n"


def test_parse_reads_figures(tmp_path):
    assert tc_card.parse(Done(GOOD), tmp_path)["tc_ppm"] == pytest.approx(32.2)


@pytest.mark.parametrize("stdout, code", [
    (GOOD.replace("tc_ppm = 32.2\n", ""), 0),
    (GOOD.replace("tc_ppm = 32.2", "tc_ppm = garbled"), 0),
    (GOOD, 1),
    (GOOD + "Error: no such vector\n", 0),
    (GOOD.replace("op_ok = 1", "op_ok = 0"), 0),
    (GOOD.replace("bipolar_on = 1", "bipolar_on = 0"), 0),
])
def test_parse_refuses_a_bad_run(tmp_path, stdout, code):
    with pytest.raises(SystemExit):
        tc_card.parse(Done(stdout, code), tmp_path)


def test_missing_model_library_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(SystemExit):
        tc_card.model_lines("tt", "nom")
