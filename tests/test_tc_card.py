"""Tests of the characterisation at both kit readings of the body TC: netlist and deck rewrite, log reading."""

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import res_tc  # noqa: E402
import tc_card  # noqa: E402


OFFSET = 0.0592


def body_length(expression, factor):
    """The length that an l={a+b*rtc_fac} expression gives at rtc_fac = factor."""
    inner = expression.split("=", 1)[1].strip("{}")
    return eval(inner.replace("rtc_fac", repr(factor)), {"__builtins__": {}})


def test_kit_resistor_keeps_the_device_and_scales_its_body():
    text = "xr1 a b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=100"
    line = tc_card.kit_resistors(text, OFFSET)
    words = line.split()
    assert words[:6] == ["xr1", "a", "b", "VSS", "sky130_fd_pr__res_xhigh_po", "w=5.73"]
    assert body_length(words[6], 1.0) == pytest.approx(100.0, rel=1e-12)
    # the effective length l - 0.0592, and so the body, scales with rtc_fac; l itself does not
    assert body_length(words[6], 1.01) - OFFSET == pytest.approx((100 - OFFSET) * 1.01, rel=1e-12)
    assert body_length(words[6], 0.98) - OFFSET == pytest.approx((100 - OFFSET) * 0.98, rel=1e-12)


def test_extracted_unit_of_the_fixed_width_cell():
    # a unit of the drawn core, as Magic names it
    line = tc_card.kit_resistors("X12 a b VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.09", OFFSET)
    assert line.startswith("X12 a b VSS sky130_fd_pr__res_xhigh_po_5p73 l={")
    assert body_length(line.split()[5], 1.02) - OFFSET == pytest.approx((98.09 - OFFSET) * 1.02, rel=1e-12)


@pytest.mark.parametrize("line", [
    "X12 a b VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73",
    "xr1 a b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=garbled",
    "xr1 a b VSS sky130_fd_pr__res_xhigh_po w=5.73 l=0.05",
])
def test_resistor_without_a_plain_length_fails(line):
    with pytest.raises(SystemExit):
        tc_card.kit_resistors(line, OFFSET)


def test_other_lines_pass_unchanged():
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nxr2 a b VSS sky130_fd_pr__res_high_po w=1 l=1"
    assert tc_card.kit_resistors(text, OFFSET) == text


DECK = """* tc
.param vdd=1.8
.control
set temp = 27
op
foreach t 0 100
  set temp = $t
  op
end
option noopiter
foreach t 0 100
  set temp = $t
  op
end
.endc
.end"""
READING = {"tc1": -2.0e-3, "tc2": 3.0e-6, "tnom": 25.0}


def test_card_deck_sets_the_temperature_before_each_operating_point():
    lines = tc_card.card_deck(DECK, READING, "test").split("\n")
    control = lines.index(".control")
    factor = next(line for line in lines if line.startswith(".param rtc_fac="))
    assert lines.index(factor) < control
    assert factor == ".param rtc_fac={1+(-0.002)*(rtc_temp-25)+(3e-06)*(rtc_temp-25)*(rtc_temp-25)}"
    assert lines[control + 1] == "set rtc_opts = ( )"
    # each set temp: the parameter, a reset, the options again, then the temperature itself
    sets = [k for k, line in enumerate(lines) if line.strip().startswith("set temp")]
    assert len(sets) == 3
    for k in sets:
        value = lines[k].split("=")[1].strip()
        block = [line.strip() for line in lines[k - 5:k]]
        assert block == [f"alterparam rtc_temp = {value}", "reset", "if $#rtc_opts > 0", "option $rtc_opts", "end"]
    option = lines.index("option noopiter")
    assert lines[option + 1] == "set rtc_opts = ( $rtc_opts noopiter )"


@pytest.mark.parametrize("deck", [DECK.replace(".control", "* no control"), DECK.replace("set temp", "let temp")])
def test_card_deck_refuses_a_deck_it_cannot_patch(deck):
    with pytest.raises(SystemExit):
        tc_card.card_deck(deck, READING, "test")


def test_card_deck_restores_the_body_tc_in_ngspice(tmp_path):
    # one kit resistor at 0 and 100 C: ngspice alone drops its body TC, the patched deck restores it
    models = tc_card.model_lines("tt", "nom")
    reading = res_tc.readings(models)["card"]
    deck = (f"* body TC\n{models}\nvr r 0 1\nxr r 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1000\n"
            ".control\nset temp = 0\nop\nlet i0 = -i(vr)\nset i0 = $&i0\nset temp = 100\nop\nlet i1 = -i(vr)\n"
            "let ratio = $i0 / i1\nprint ratio\n.endc\n.end\n")
    ratios = {}
    for mode, text in (("ngspice", deck), ("card", tc_card.card_deck(tc_card.kit_resistors(deck, OFFSET), reading, "card"))):
        (tmp_path / f"{mode}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{mode}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        ratios[mode] = float(next(line for line in done.stdout.split("\n") if line.strip().startswith("ratio")).split("=")[1])
    poly = lambda t: 1 + reading["tc1"] * (t - 25) + reading["tc2"] * (t - 25) ** 2  # noqa: E731
    assert ratios["ngspice"] == pytest.approx(1.0, abs=1e-3)
    # R(100) / R(0); the heads (53 of 352,000 ohm) keep their own TC
    assert ratios["card"] == pytest.approx(poly(100) / poly(0), rel=1e-3)


def test_reference_reading_names():
    assert tc_card.printed_name("tc_ppm", "ref") == "tc_ref_ppm"
    assert tc_card.printed_name("tilt_mv", "ref") == "tilt_ref_mv"
    assert tc_card.printed_name("bipolar_on", "ref") == "bipolar_on_ref"
    assert tc_card.printed_name("tc_ppm", "card") == "tc_ppm"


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
