"""Tests of the trim bench's figures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from trim import BenchError  # noqa: E402


# Rule of every generated log:
#   VOUT(code) = 0.600 V + offset + step * (code - 16), TP = VOUT + tp_offset,
#   V5 = 0.68 V, VX = 0.486 V (V5/VX = 1.399), V6 - VE1 = 55 mV, VT = VOUT - 40 mV.
def rows(offset, step, tp_offset=0.0):
    table = {}
    for code in range(32):
        vout = 0.600 + offset + step * (code - 16)
        table[code] = {"vout": vout, "tp": vout + tp_offset, "v5": 0.68, "vx": 0.486,
                       "v6": 0.685, "ve1": 0.630, "vt": vout - 0.040}
    return table


def log(table, order=range(32), skip=(), errors=None):
    """ngspice's printed lines for a table, in the given order of codes; errors maps a code to an
    error line printed inside its step."""
    lines = ["Circuit: * trim", "No. of Data Rows : 1"]
    for code in order:
        lines.append(f"code_start {code}")
        if errors and code in errors:
            lines.append(errors[code])
        for probe in trim.PROBES:
            if (probe, code) not in skip:
                lines.append(f"{probe}_c{code:02d} = {table[code][probe]:.10e}")
    return "\n".join(lines) + "\n"


# Known answers

def test_in_range_part_is_trimmed_to_the_nearest_code():
    # +21.3 mV, 2.10 mV steps: 16 - 21.3 / 2.10 = 5.86 -> code 6, residual 21.3 - 10 * 2.1 = +0.3 mV
    result, refusal = trim.figures(trim.parse(log(rows(0.0213, 0.0021))))
    assert refusal is None
    assert result["err_untrimmed_mv"] == pytest.approx(21.3, abs=1e-6)
    assert result["code"] == 6
    assert result["best_code"] == 6
    assert result["err_trimmed_mv"] == pytest.approx(0.3, abs=1e-6)
    assert result["code_error_lsb"] == 0
    assert result["refused"] == 0


def test_low_part_keeps_its_sign():
    # -21.3 mV, 2.10 mV steps: 16 + 10.14 -> code 26, residual -0.3 mV
    result, _ = trim.figures(trim.parse(log(rows(-0.0213, 0.0021))))
    assert result["err_untrimmed_mv"] == pytest.approx(-21.3, abs=1e-6)
    assert result["code"] == 26
    assert result["err_trimmed_mv"] == pytest.approx(0.3, abs=1e-6)


def test_code_comes_from_the_test_pin_and_the_error_from_vout():
    # TP reads 4.6 mV above VOUT: TP(16) = 0.6046 V, estimate 13.7 -> 14, TP at 13, 14, 15 is
    # -1.4, +0.6, +2.6 mV -> 14. VOUT(14) = 0.596 V: 4.0 mV; the best code is 16, 2 LSB away.
    result, _ = trim.figures(trim.parse(log(rows(0.0, 0.002, tp_offset=0.0046))))
    assert result["code"] == 14
    assert result["best_code"] == 16
    assert result["code_error_lsb"] == 2
    assert result["err_trimmed_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["err_untrimmed_mv"] == pytest.approx(0.0, abs=1e-6)


# Logs of the first cut (cell current equal to IREF) print no VT; their readings serve as they are.
FIRST_CUT_PROBES = ("vout", "tp", "v5", "vx", "v6", "ve1")


def test_transistor_sample_20():
    # tt sample 20: VOUT(16) = 628.766 mV; VOUT(2) = 599.544 mV, VOUT(3) = 601.582 mV -> code 2
    result, refusal = trim.figures(trim.parse((CASES / "trim_bench_tt_sample_20.log").read_text(), probes=FIRST_CUT_PROBES))
    assert refusal is None
    assert result["err_untrimmed_mv"] == pytest.approx(28.765539, abs=1e-6)
    assert result["code"] == result["best_code"] == 2
    assert result["err_trimmed_mv"] == pytest.approx(0.45610745, abs=1e-6)


def test_report_prints_bipolar_check_first():
    lines = trim.report(trim.parse(log(rows(0.0213, 0.0021))))
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["v5_vx", "vr1_mv", "bipolar_on", "err_untrimmed_mv", "err_trimmed_mv",
                     "code_error_lsb", "code", "best_code", "refused"]
    assert lines[0] == "v5_vx = 1.39918"
    assert lines[1] == "vr1_mv = 55"
    assert lines[2] == "bipolar_on = 1"
    assert lines[5] == "code_error_lsb = 0"


# Refusals

def test_part_beyond_the_range_is_refused_and_left_at_mid_code():
    # +40 mV with 2 mV steps needs code -4
    result, refusal = trim.figures(trim.parse(log(rows(0.040, 0.002))))
    assert refusal.startswith("TrimRangeError")
    assert result["refused"] == 1
    assert result["code"] == 16
    assert result["best_code"] == 0
    assert result["err_trimmed_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["code_error_lsb"] == 32


def test_transistor_sample_18_is_refused():
    table = trim.parse((CASES / "trim_bench_tt_sample_18.log").read_text(), probes=FIRST_CUT_PROBES)
    result, refusal = trim.figures(table)
    assert refusal.startswith("TrimRangeError")
    assert result["err_untrimmed_mv"] == pytest.approx(75.5016, abs=1e-3)
    assert result["err_trimmed_mv"] == pytest.approx(75.5016, abs=1e-3)
    lines = trim.report(table)
    assert lines[-1].startswith("# the tester procedure refused (TrimRangeError")


def test_inverted_step_is_refused_even_when_mid_code_is_best():
    result, refusal = trim.figures(trim.parse(log(rows(0.0, -0.002))))
    assert refusal.startswith("StepError")
    assert result["best_code"] == 16
    assert result["code_error_lsb"] == 32


# Worst and best, in both orders

@pytest.mark.parametrize("offset, best", [(0.032, 0), (-0.030, 31)])
@pytest.mark.parametrize("descending", [False, True])
def test_best_code_at_either_end_in_either_order(offset, best, descending):
    order = range(31, -1, -1) if descending else range(32)
    table = trim.parse(log(rows(offset, 0.002), order=order))
    assert trim.best_code({code: row["vout"] for code, row in table.items()}) == best


def test_best_code_on_a_tie_is_the_lower():
    vout = {code: 0.600 + 0.002 * (code - 16) + 0.001 for code in range(32)}
    vout[16] = 0.601
    vout[15] = 0.599
    assert trim.best_code(vout) == 15


@pytest.mark.parametrize("bad", [0, 31])
def test_bipolar_worst_is_found_at_either_end(bad):
    table = rows(0.0, 0.002)
    table[bad]["vx"] = 0.34  # V5/VX = 2.0: the linear-divider state
    table[31 - bad]["ve1"] = 0.660  # V6 - VE1 = 25 mV
    check = trim.bipolar(trim.parse(log(table)))
    assert check["v5_vx"] == pytest.approx(2.0, abs=1e-9)
    assert check["vr1_mv"] == pytest.approx(25.0, abs=1e-6)
    assert check["bipolar_on"] == 0


def test_bipolar_on_needs_both_conditions():
    table = rows(0.0, 0.002)
    assert trim.bipolar(table)["bipolar_on"] == 1
    table[5]["ve1"] = 0.660
    assert trim.bipolar(table)["bipolar_on"] == 0
    table = rows(0.0, 0.002)
    table[5]["vx"] = 0.457  # 1.488, the linear-divider state of this core
    assert trim.bipolar(table)["bipolar_on"] == 0


def test_log_order_does_not_matter():
    table = rows(0.0213, 0.0021)
    forward = trim.figures(trim.parse(log(table)))
    backward = trim.figures(trim.parse(log(table, order=range(31, -1, -1))))
    assert forward == backward


# Missing and garbled logs

@pytest.mark.parametrize("probe, code", [("vout", 0), ("tp", 16), ("ve1", 31)])
def test_missing_value_fails(probe, code):
    with pytest.raises(BenchError, match=f"no {probe} at code {code}"):
        trim.parse(log(rows(0.0, 0.002), skip={(probe, code)}))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        trim.parse("")


@pytest.mark.parametrize("value", ["6.0O00e-01", "nan", "inf", "-"])
def test_garbled_value_fails(value):
    text = log(rows(0.0, 0.002)).replace("vout_c16 = 6.0000000000e-01", f"vout_c16 = {value}")
    assert f"vout_c16 = {value}" in text
    with pytest.raises(BenchError):
        trim.parse(text)


def test_second_value_fails():
    text = log(rows(0.0, 0.002)) + "tp_c05 = 6.0e-01\n"
    with pytest.raises(BenchError, match="second tp at code 5"):
        trim.parse(text)


def test_code_beyond_the_range_fails():
    text = log(rows(0.0, 0.002)) + "tp_c32 = 6.0e-01\n"
    with pytest.raises(BenchError, match="code 32"):
        trim.parse(text)


def test_error_lines_are_found():
    text = "Circuit: x\nError: 4.8e+192, 2 out of range for ^\nop simulation(s) aborted\nbipolar_on = 1\n"
    assert trim.errors(text) == ["Error: 4.8e+192, 2 out of range for ^", "op simulation(s) aborted"]
    assert trim.errors(log(rows(0.0, 0.002))) == []


# Deck

def test_deck_sets_each_code_msb_first():
    text = trim.deck("h.spice", "n.spice", ".subckt vetref\n.ends")
    assert text.count("\nop\n") == 32
    # code 22 = 10110
    block = text.split("* code 22\n")[1].split("reset")[0]
    assert block.split() == ["alterparam", "c4=1", "alterparam", "c3=0", "alterparam", "c2=1",
                             "alterparam", "c1=1", "alterparam", "c0=0"]
    assert ".include h.spice\n.include n.spice\n" in text
    assert "s1=0 s0=1" in text  # TSEL = 01, VOUT onto TP


def test_string_nodeset_names_every_inner_node_once():
    names = trim.string_nodeset().replace("+", " ").split()
    nodes = [name.split(")")[0].split(".")[-1] for name in names]
    assert len(nodes) == len(set(nodes)) == 30  # 1 + 2 + 4 + 8 + 16 units, 31 resistors
    assert {"t1", "t2", "t3", "t4", "u4_15"} <= set(nodes)
    assert "u4_16" not in nodes and "vt" not in nodes


def test_top_cells_drop_the_includes(tmp_path):
    text = trim.top_cells()
    assert ".include" not in text.lower()
    assert ".subckt vr_analog" in text and ".subckt vetref" in text
    path = tmp_path / "top.spice"
    path.write_text(".include vr_core.spice\n.subckt vr_analog a\n.ends\n")
    with pytest.raises(BenchError, match="vetref"):
        trim.top_cells(path)


# Run

def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 2


def fake_ngspice(monkeypatch, tmp_path, text, returncode=0):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(
        args[0], returncode, stdout=text))


def test_main_prints_figures_and_readings(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, log(rows(0.0213, 0.0021)))
    assert trim.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "code = 6" in out and "err_trimmed_mv = 0.3" in out
    readings = (tmp_path / "trim_tp.csv").read_text().splitlines()
    assert readings[1] == "code,volts"
    assert readings[2] == "0,0.587700000"
    both = (tmp_path / "trim_readings.csv").read_text().splitlines()
    assert both[1] == "code,vout,tp"
    assert both[2] == "0,0.587700000,0.587700000"
    assert both[-1] == "31,0.652800000,0.652800000"
    assert (tmp_path / "trim.sp").exists()


@pytest.mark.parametrize("text, returncode", [
    ("Error: 4.8e+192, 2 out of range for ^\n", 0),  # an error line, though every value is there
    ("", 1),  # ngspice's own failure
    ("", 0),  # no values
])
def test_main_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys, text, returncode):
    fake_ngspice(monkeypatch, tmp_path, log(rows(0.0, 0.002)) + text if text else text, returncode)
    assert trim.main() == 1
    assert capsys.readouterr().out == ""


# Operating points: the second pass for the kit resistor's false solution

def test_each_code_from_the_first_pass_that_found_it():
    good = rows(0.0, 0.002)
    false = rows(0.0, 0.002)
    false[5]["vt"] = 325.0  # the kit resistor's false solution
    false[9]["vout"] = 1.71
    first = (trim.parse(log(false)), {})
    second = (trim.parse(log(good)), {})
    merged, retried = trim.merge([first, second])
    assert retried == 2
    assert merged[5] == pytest.approx(good[5]) and merged[9] == pytest.approx(good[9])
    assert merged[6] is first[0][6]


def test_an_error_inside_a_code_sends_that_code_to_the_next_pass():
    text = log(rows(0.0, 0.002), errors={7: "Error: 2.45e+154, 2 out of range for ^"})
    failures = trim.code_errors(text)
    assert list(failures) == [7]
    merged, retried = trim.merge([(trim.parse(text), failures), (trim.parse(log(rows(0.0, 0.002))), {})])
    assert retried == 1


def test_a_code_that_no_pass_found_fails():
    false = rows(0.0, 0.002)
    false[31]["tp"] = 2.6
    with pytest.raises(BenchError, match="code 31"):
        trim.merge([(trim.parse(log(false)), {}), (trim.parse(log(false)), {})])


def test_a_code_with_a_missing_reading_goes_to_the_next_pass():
    first = trim.parse(log(rows(0.0, 0.002), skip={("vx", 25)}), complete=False)
    merged, retried = trim.merge([(first, {}), (trim.parse(log(rows(0.0, 0.002))), {})])
    assert retried == 1 and "vx" in merged[25]


def test_transistor_ss_cold_sample_10_needs_its_second_pass():
    # ss_cold sample 10 (cell current I5/4.5): the first pass overflowed at code 17 and found VT at
    # -0.81 V at code 28; gmin stepping from the start found both. VOUT(16) = 615.186 mV, code 9.
    first = (CASES / "trim_bench_ss_cold_sample_10_first.log").read_text()
    second = (CASES / "trim_bench_ss_cold_sample_10_noopiter.log").read_text()
    one = (trim.parse(first, complete=False), trim.code_errors(first))
    assert list(one[1]) == [17] and not trim.sane(one[0][28])
    with pytest.raises(BenchError, match="code 17"):
        trim.merge([one])
    merged, retried = trim.merge([one, (trim.parse(second, complete=False), trim.code_errors(second))])
    assert retried == 2
    result, refusal = trim.figures(merged)
    assert refusal is None
    assert result["err_untrimmed_mv"] == pytest.approx(15.186065, abs=1e-5)
    assert result["code"] == result["best_code"] == 9
    assert result["err_trimmed_mv"] == pytest.approx(0.706303, abs=1e-5)


def test_transistor_tt_sample_2_low_part():
    # tt sample 2 (cell current I5/4.5): VOUT(16) = 578.495 mV, trimmed at code 27 to 599.541 mV
    result, refusal = trim.figures(trim.parse((CASES / "trim_bench_tt_sample_2.log").read_text()))
    assert refusal is None
    assert result["err_untrimmed_mv"] == pytest.approx(-21.504717, abs=1e-5)
    assert result["code"] == result["best_code"] == 27
    assert result["err_trimmed_mv"] == pytest.approx(0.459325, abs=1e-5)


def test_an_error_outside_every_code_fails_the_run(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path, "Error: no such vector v(x)\n" + log(rows(0.0, 0.002)))
    assert trim.main() == 1


@pytest.mark.parametrize("probe, value", [("vout", 0.29), ("vout", 0.91), ("tp", 1.7), ("vt", -6.4)])
def test_windows_of_the_true_solution(probe, value):
    row = dict(rows(0.0, 0.002)[16])
    assert trim.sane(row)
    row[probe] = value
    assert not trim.sane(row)


# Sensitivity deck (scripts/sens.py)

sys.path.insert(0, str(ROOT / "scripts"))
import sens  # noqa: E402
from sens import SensError  # noqa: E402

CORE = """.subckt vr_core VDD VSS
xmp1 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ diode
xmn1 V1 V4 VX VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr5b VX VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=445.317   $ 157 kOhm
xq1a VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS VSS V5 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends vr_core"""
BUF = """.subckt vr_buf VDD VSS
xr7a VZA r7a VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7b r7a VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
.ends vr_buf"""
KIT = {"mos_mv_um": {"pfet_01v8": 5.856, "nfet_01v8_lvt": 5.456}, "res_percent_um": 4.64,
       "pnp_is_percent": 0.3, "pnp_bf_percent": 4.0, "pnp_bf": 9.0}


def test_gate_source_raises_the_gate_only():
    line = sens.perturb_line(CORE.splitlines()[1], "gate", 1.0)
    device, source = line.splitlines()
    assert device.split()[:5] == ["xmp1", "V1", "xmp1_gate", "VDD", "VDD"]
    assert source.split() == ["vxmp1_gate", "xmp1_gate", "V1", "dc", "0.001"]


def test_width_step_scales_width_and_junctions():
    tokens = sens.perturb_line(CORE.splitlines()[2], "width", 1.0).split()
    assert sens.param(tokens, "w") == pytest.approx(32.32)
    assert sens.param(tokens, "l") == pytest.approx(8.0)
    assert sens.param(tokens, "ad") == pytest.approx(9.3728)
    assert sens.param(tokens, "ps") == pytest.approx(65.22)


def test_body_step_is_on_the_effective_length():
    tokens = sens.perturb_line(CORE.splitlines()[3], "body", 0.1).split()
    leff = sens.param(tokens, "l") - 0.0592
    assert leff / (445.317 - 0.0592) == pytest.approx(1.001, abs=1e-7)
    assert sens.param(tokens, "w") == pytest.approx(5.73)


def test_area_step_is_a_multiplier():
    assert sens.perturb_line(CORE.splitlines()[6], "area", 0.1).endswith(" m=1.001")


def test_cell_copy_is_renamed_and_every_unit_perturbed():
    text = sens.perturb_cell(CORE, ("xq1a", "xq1b"), "area", 0.1, "_p07")
    assert text.splitlines()[0] == ".subckt vr_core_p07 VDD VSS"
    assert text.splitlines()[-1] == ".ends vr_core_p07"
    assert text.count("m=1.001") == 2
    assert "xq2 VSS VSS V5 sky130_fd_pr__pnp_05v5_W3p40L3p40\n" in text
    with pytest.raises(SensError, match="xq1c"):
        sens.perturb_cell(CORE, ("xq1a", "xq1c"), "area", 0.1, "_p07")


def test_instances_point_at_the_copy():
    analog = ".subckt vr_analog A\nxcore VDD VSS V5 vr_core\nxbuf VDD vr_core_in vr_buf\n.ends vr_analog"
    text = sens.rename_use(analog, "vr_core", "vr_core_p03")
    assert "xcore VDD VSS V5 vr_core_p03\n" in text
    assert "xbuf VDD vr_core_in vr_buf\n" in text


@pytest.mark.parametrize("label, kind, cell, instances, sigma", [
    ("Mp1", "gate", "vr_core", ("xmp1",), 5.856 / 128 ** 0.5),  # 0.518 mV
    ("Mn1", "gate", "vr_core", ("xmn1",), 5.456 / 16),  # 0.341 mV
    ("Mn1", "width", "vr_core", ("xmn1",), 0.0),
    ("R5B", "body", "vr_core", ("xr5b",), 4.64 / (5.73 * 445.317) ** 0.5),  # 0.0919 %
    ("R7", "body", "vr_buf", ("xr7a", "xr7b"), 4.64 / (2.85 * 279.33) ** 0.5 / 2 ** 0.5),
    ("Q1", "area", "vr_core", ("xq1a", "xq1b"), 0.5 / 2 ** 0.5),  # hypot(0.3, 4.0 / 10)
    ("Q2", "area", "vr_core", ("xq2",), 0.5),
])
def test_kit_sigma_of_each_kind(label, kind, cell, instances, sigma):
    item = sens.Device(label, "pair", cell, instances)
    cells = {"vr_core": CORE, "vr_buf": BUF}
    assert sens.parameter_sigma(item, kind, cells, KIT) == pytest.approx(sigma, rel=1e-9)


def test_kit_coefficients_from_the_card():
    kit = sens.kit_mismatch()
    assert kit["mos_mv_um"]["nfet_01v8_lvt"] == pytest.approx(5.456)
    assert kit["mos_mv_um"]["pfet_01v8"] == pytest.approx(5.856)
    assert kit["res_percent_um"] == pytest.approx(4.64)
    assert kit["pnp_is_percent"] == pytest.approx(0.13 * 1.662)
    assert kit["pnp_bf_percent"] == pytest.approx(0.45 * 5.537)
    assert kit["pnp_bf"] == pytest.approx(16.603 * 1.1288)


def test_card_without_a_coefficient_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.7e-03\n")
    (tmp_path / "continuous" / "models_bjt.spice").write_text("")
    with pytest.raises(SensError):
        sens.kit_mismatch(tmp_path)


def test_kit_section_is_expanded(tmp_path):
    lib = tmp_path / "kit.lib.spice"
    lib.write_text(".lib ff\n.include continuous/ff.spice\n.endl ff\n"
                   ".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/tt.spice\n.endl tt\n")
    assert sens.kit_section(lib, "tt") == [".param MC_MM_SWITCH=0", f".include {tmp_path}/continuous/tt.spice"]
    with pytest.raises(SensError):
        sens.kit_section(lib, "ss")


def sens_rows(vouts):
    return {index: {"vout": vout, "v5": 0.68, "vx": 0.486, "v6": 0.685, "ve1": 0.630, "vt": 0.57}
            for index, vout in enumerate(vouts)}


def sens_results(vouts, tilt=0.0):
    """{(temp, deck): rows} of one deck at each temperature of the tilt column; instance i moves by
    tilt x i mV from the cold to the hot end."""
    cold, hot = sens.COLD, sens.HOT
    return {(sens.TEMP, 0): sens_rows(vouts),
            (cold, 0): sens_rows([vout - tilt * index * 0.5e-3 for index, vout in enumerate(vouts)]),
            (hot, 0): sens_rows([vout + tilt * index * 0.5e-3 for index, vout in enumerate(vouts)])}


def test_table_scales_each_change_by_its_kit_sigma():
    mp1 = sens.Device("Mp1", "Mp1/Mp2", "vr_core", ("xmp1",))
    r5b = sens.Device("R5B", "R5B/R6B", "vr_core", ("xr5b",))
    runs = [sens.Perturbation(mp1, "none", 0.0), sens.Perturbation(mp1, "gate", 1.0),
            sens.Perturbation(r5b, "body", 0.1)]
    change, _, _ = sens.changes(sens_results([0.600, 0.585, 0.605], tilt=2.0), len(runs))
    entries = sens.table(runs, change, {"vr_core": CORE}, sens.kit_mismatch())
    assert entries[1]["dvout_mv"] == pytest.approx(-15.0)
    assert entries[1]["at_vout_mv"] == pytest.approx(15.0 * 5.856 / 128 ** 0.5)  # 7.77 mV
    assert entries[1]["tilt_mv"] == pytest.approx(2.0)  # hot less cold, not the other way
    assert entries[1]["tilt_sigma_mv"] == pytest.approx(2.0 * 5.856 / 128 ** 0.5)
    assert entries[2]["dvout_mv"] == pytest.approx(5.0)
    assert entries[2]["at_vout_mv"] == pytest.approx(5.0 / 0.1 * 4.64 / (5.73 * 445.317) ** 0.5)
    assert entries[2]["tilt_mv"] == pytest.approx(4.0)


def test_table_refuses_an_instance_whose_bipolars_are_off():
    mp1 = sens.Device("Mp1", "Mp1/Mp2", "vr_core", ("xmp1",))
    runs = [sens.Perturbation(mp1, "none", 0.0), sens.Perturbation(mp1, "gate", 1.0)]
    results = sens_results([0.600, 0.585])
    results[(sens.HOT, 0)][1]["vx"] = 0.34
    with pytest.raises(SensError, match="instance 1"):
        sens.changes(results, len(runs))


@pytest.mark.parametrize("order", [1, -1])
def test_pair_sigma_is_the_root_sum_square_of_its_members(order):
    mp1 = sens.Device("Mp1", "Mp1/Mp2", "vr_core", ("xmp1",))
    mp2 = sens.Device("Mp2", "Mp1/Mp2", "vr_core", ("xmp2",))
    entries = [{"run": sens.Perturbation(mp1, "gate", 1.0), "at_vout_mv": 3.0},
               {"run": sens.Perturbation(mp2, "gate", 1.0), "at_vout_mv": 4.0},
               {"run": sens.Perturbation(mp1, "gate", -1.0), "at_vout_mv": 9.0},  # a check: left out
               {"run": sens.Perturbation(mp1, "width", 1.0), "at_vout_mv": 0.0}][::order]
    assert sens.pair_sigmas(entries) == {"Mp1/Mp2": pytest.approx(5.0)}


def test_sens_log_missing_garbled_or_failed_fails():
    good = "\n".join(f"{probe}_p{index:02d} = 6.0e-01" for index in range(2)
                     for probe in ("vout", "v5", "vx", "v6", "ve1", "vt"))
    assert sens.parse(good, 2)[1]["vout"] == pytest.approx(0.6)
    with pytest.raises(SensError, match="instance 2"):
        sens.parse(good, 3)
    with pytest.raises(SensError):
        sens.parse(good.replace("vout_p01 = 6.0e-01", "vout_p01 = 6.O"), 2)
    with pytest.raises(SensError):
        sens.parse(good + "\nError: no such vector vout_p05", 2)


def test_spread_is_read_from_the_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout_trimmed,tt sample 1,0.05,mV,schematic\n"
                    "vout_untrimmed_spread,\"tt, sigma of 30 samples\",26.53834,mV,schematic\n")
    assert sens.spread_from(path) == (pytest.approx(26.53834), "tt, sigma of 30 samples")
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SensError):
        sens.spread_from(path)


def test_budget_groups_take_the_root_sum_square_and_refuse_a_stray_pair():
    rows = sens.budget_rows({"Mn1/Mn2": 3.0, "Mn3/Mn4": 4.0, "Mp3/Mp4": 19.0})
    assert rows[0] == ("Mn1/Mn2 and Mn3/Mn4", pytest.approx(5.0), 4.0)
    assert rows[1][1] == pytest.approx(19.0)
    assert rows[4][1] == 0.0
    with pytest.raises(SensError, match="Mx9/Mx10"):
        sens.budget_rows({"Mx9/Mx10": 1.0})


def test_code_path_starts_at_mid_code_and_steps_one_lsb_from_a_code_already_run():
    path = trim.code_path()
    assert path[0] == 16 and sorted(path) == list(range(32))
    for index, code in enumerate(path[1:], start=1):
        assert code + 1 in path[:index] or code - 1 in path[:index]
    text = trim.deck("h.spice", "n.spice", ".subckt vetref\n.ends")
    assert text.index("* code 31\n") < text.index("alterparam ns_v5=$keep_ns_v5") < text.index("* code 15\n")
