"""Tests of the vetref model and its command bench, without ngspice."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import vetref_model as model  # noqa: E402
import model as bench  # noqa: E402


def constant(value):
    return (value, 0.0, 0.0, 0.0)


def hand_parameters(offset=0.0, sheet=model.SHEET["nom"]):
    """Round numbers: ideal bipolars, R1 at its design value, alpha 0.2, a plain buffer."""
    bipolar = model.Bipolar(vg0=1.2, eta=4.0, veb0=0.68, ideality=constant(1.0), delta_gain=constant(1.0))
    core = model.Core(r1=constant(model.R1_DESIGN), r5a=constant(200e3), r5b=constant(350e3),
                      alpha=constant(0.2), alpha_y=constant(0.2), mismatch=constant(0.0), offset=constant(offset))
    buffer = model.Buffer(r_zero=constant(250e3), gain=constant(5 / 6), unit=constant(1.2e3), switch_on=constant(0.0))
    return model.Parameters(bipolar=bipolar, core=core, buffer=buffer, sheet=sheet)


# Known answers

def test_card_tilt_of_veb2_is_design_review_dr2():
    # VT ln(R1(25) / R1(T)) with tc1 = -2.47e-3 and tc2 = 2.7e-6: +6.0 mV at 100 C, -1.45 mV at 0 C
    shift = model.card_veb_shift([0.0, 100.0]) * 1e3
    assert shift[0] == pytest.approx(-1.45, abs=0.01)
    assert shift[1] == pytest.approx(6.0, abs=0.02)


def test_card_mode_moves_q2_through_iq_by_dr2():
    params = hand_parameters()
    for temp, expected in ((0.0, -1.45), (100.0, 6.0)):
        ngspice = model.solve_core(params, temp, "ngspice")
        card = model.solve_core(params, temp, "card")
        assert (card["v5"] - ngspice["v5"]) * 1e3 == pytest.approx(expected, abs=0.02)
        assert card["iq2"] / ngspice["iq2"] == pytest.approx(1 / model.card_factor(temp), rel=1e-6)


def test_iref_at_hand_parameters():
    # IQ = VT ln8 / R1; I5 (S + alpha R5B) = VEB2 + S IQ with VEB2 = 0.68 V at IQ, 27 C
    vt = 8.617333262e-5 * 300.15
    iq = vt * math.log(8) / 52.45e3
    expected = (0.68 + 550e3 * iq) / (550e3 + 0.2 * 350e3)
    solution = model.solve_core(hand_parameters(), 27.0)
    assert solution["i5"] == pytest.approx(expected, rel=1e-6)
    assert solution["i5"] == pytest.approx(2.0065e-6, rel=1e-3)
    assert solution["iq1"] == pytest.approx(iq, rel=1e-6)
    assert solution["iq2"] == pytest.approx(iq, rel=1e-6)


def test_vout_at_hand_parameters_and_trim_slope():
    params = hand_parameters()
    i5 = model.solve_core(params, 27.0)["i5"]
    # mid code: segment 4 in, 16 units; code 0: none; code 31: 31 units
    assert model.vout(params, 27.0, 16) == pytest.approx(i5 * (250e3 + 5 / 6 * 16 * 1.2e3), rel=1e-9)
    assert model.vout(params, 27.0, 0) == pytest.approx(i5 * 250e3, rel=1e-9)
    assert model.vout(params, 27.0, 31) == pytest.approx(i5 * (250e3 + 5 / 6 * 31 * 1.2e3), rel=1e-9)
    assert model.vout(params, 27.0, 16) == pytest.approx(0.5337, abs=0.0005)
    step = (model.vout(params, 27.0, 31) - model.vout(params, 27.0, 0)) / 31
    assert step == pytest.approx(i5 * 1e3, rel=1e-9)  # 5/6 x 1.2 kOhm x I5, rising with the code


def test_mirror_offset_is_held_between_the_halves():
    solution = model.solve_core(hand_parameters(offset=1e-3), 27.0)
    assert solution["vy"] - solution["vx"] == pytest.approx(1e-3, abs=1e-9)
    assert solution["i5"] != pytest.approx(model.solve_core(hand_parameters(), 27.0)["i5"], rel=1e-3)


@pytest.mark.parametrize("field,value", [("alpha", ()), ("alpha", (float("nan"), 0.0)), ("r5b", None),
                                         ("offset", ("1e-3",))])
def test_missing_or_garbled_parameter_fails(field, value):
    params = hand_parameters()
    setattr(params.core, field, value)
    with pytest.raises(model.ModelError):
        model.vout(params, 27.0)


def test_string_resistance_by_code():
    assert model.string_resistance(0, 1000.0, 0.0) == 0.0
    assert model.string_resistance(16, 1000.0, 0.0) == pytest.approx(16000.0)
    assert model.string_resistance(31, 1000.0, 0.0) == pytest.approx(31000.0)
    assert model.string_resistance(1, 1000.0, 0.0) == pytest.approx(1000.0)
    # a closed switch in parallel with its segment
    assert model.string_resistance(30, 1000.0, 100.0) == pytest.approx(30000.0 + 1000.0 * 100.0 / 1100.0)


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_string_code_out_of_range_fails(code):
    with pytest.raises(model.ModelError):
        model.string_resistance(code, 1000.0, 0.0)


def test_box_tc_known_answer():
    values = [0.6, 0.6006, 0.6003]
    assert model.box_tc_ppm(values) == pytest.approx(0.0006 / 0.6003 / 100 * 1e6, rel=1e-9)
    assert model.box_tc_ppm(values[::-1]) == pytest.approx(model.box_tc_ppm(values))


def test_fit_bipolar_recovers_a_known_curve():
    temps = np.array(model.TEMPERATURES, dtype=float)
    reference = model.replica_current(temps)
    truth = model.Bipolar(vg0=1.15, eta=4.5, veb0=0.67, ideality=constant(1.01), delta_gain=constant(1.012))
    veb2 = truth.veb2(temps, reference, reference)
    veb2_double = truth.veb2(temps, 2 * reference, reference)
    veb1 = truth.veb1(temps, reference, reference)
    fitted, residual, delta_residual = model.fit_bipolar(temps, veb2, veb2_double, veb1)
    assert fitted.vg0 == pytest.approx(1.15, abs=1e-9)
    assert fitted.eta == pytest.approx(4.5, abs=1e-6)
    assert fitted.veb0 == pytest.approx(0.67, abs=1e-9)
    assert model.polynomial(fitted.ideality, 50.0) == pytest.approx(1.01, abs=1e-9)
    assert model.polynomial(fitted.delta_gain, 50.0) == pytest.approx(1.012, abs=1e-9)
    assert residual < 1e-9 and delta_residual < 1e-9


def test_resistance_card_mode_scales_the_body_only():
    heads = 2 * model.head_resistance(model.CARD_TNOM)
    value = model.resistance(constant(10e3), 100.0, "card", heads=2)
    expected = (10e3 - heads) * model.card_factor(100.0) + 2 * model.head_resistance(100.0)
    assert value == pytest.approx(expected, rel=1e-12)
    assert model.resistance(constant(10e3), 100.0, "ngspice") == 10e3
    with pytest.raises(model.ModelError):
        model.resistance(constant(10e3), 100.0, "silicon")


def test_noise_integral_of_a_flat_density():
    frequency = np.logspace(1, 5, 81)
    assert model.integrated_noise(frequency, np.full(81, 100e-9)) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)


@pytest.mark.parametrize("frequency,density", [([10.0], [1e-9]), ([10.0, 5.0], [1e-9, 1e-9]),
                                               ([10.0, 100.0], [1e-9, float("nan")]), ([10.0, 100.0], [1e-9, -1e-9])])
def test_noise_garbled_spectrum_fails(frequency, density):
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density)


def test_spread_is_root_sum_square():
    assert model.spread([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(model.ModelError):
        model.spread([3.0, float("nan")])


# Worst picks, both orders

def test_max_deviation_both_orders():
    predicted = [0.6000, 0.6010, 0.6003]
    measured = [0.6001, 0.6005, 0.6003]
    assert model.max_deviation_mv(predicted, measured) == pytest.approx((0.5, 1))
    assert model.max_deviation_mv(measured, predicted) == pytest.approx((0.5, 1))
    assert model.max_deviation_mv(predicted[::-1], measured[::-1]) == pytest.approx((0.5, 1))
    # a deviation below the model counts as much as one above
    assert model.max_deviation_mv([0.6, 0.6], [0.6007, 0.6002])[0] == pytest.approx(0.7)
    assert model.max_deviation_mv([0.6, 0.6], [0.6002, 0.5993])[0] == pytest.approx(0.7)


def test_worst_corner_both_orders():
    assert model.worst_corner({"tt": 0.14, "ss_cold": 0.33, "ff_hot": 0.2}) == ("ss_cold", 0.33)
    assert model.worst_corner({"ff_hot": 0.2, "ss_cold": 0.33, "tt": 0.14}) == ("ss_cold", 0.33)
    assert model.worst_corner({"tt": 0.5, "ss_cold": 0.1}) == ("tt", 0.5)


@pytest.mark.parametrize("predicted,measured", [([], []), ([0.6], [0.6, 0.6]), ([0.6, float("nan")], [0.6, 0.6])])
def test_max_deviation_garbled_fails(predicted, measured):
    with pytest.raises(model.ModelError):
        model.max_deviation_mv(predicted, measured)


# Bench: logs

def test_recorded_tt_run_fits_and_matches():
    points = bench.block_points((CASES / "model_blocks_tt.log").read_text())
    measured = bench.whole_points((CASES / "model_whole_tt.log").read_text())
    params = bench.fit(points)
    lines = dict(line.split(" = ") for line in bench.report(params, measured) if not line.startswith("#"))
    assert float(lines["max_dev_mv"]) < 1.0
    assert float(lines["iref_model_error_pct"]) < 0.05
    assert 1.05 < params.bipolar.vg0 < 1.25
    assert float(lines["s_over_r1"]) == pytest.approx(10.5, abs=0.1)
    assert float(lines["trim_unit_kohm"]) == pytest.approx(1.2, abs=0.05)
    # card mode tilts up against the ngspice mode, as the tc_card bench reads (DR-2)
    assert float(lines["tilt_card_model_mv"]) - float(lines["tilt_model_mv"]) > 2.0


def test_shifted_transistor_curve_is_caught():
    params = bench.fit(bench.block_points((CASES / "model_blocks_tt.log").read_text()))
    measured = bench.whole_points((CASES / "model_whole_tt.log").read_text()) - 0.002
    lines = dict(line.split(" = ") for line in bench.report(params, measured) if not line.startswith("#"))
    assert float(lines["max_dev_mv"]) > 1.5


def block_text():
    return (CASES / "model_blocks_tt.log").read_text()


def test_block_log_with_a_missing_probe_fails():
    text = block_text()
    lines = text.splitlines()
    index = max(number for number, line in enumerate(lines) if line.strip().startswith("izc ="))
    with pytest.raises(bench.BenchError, match="izc"):
        bench.block_points("\n".join(lines[:index] + lines[index + 1:]))


def test_block_log_with_a_garbled_value_fails():
    text = block_text().replace("v5 = ", "v5 = 6.8e-01x\nunused = ", 1)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.block_points(text)


def test_block_log_with_a_doubled_point_fails():
    text = block_text()
    with pytest.raises(bench.BenchError, match="second"):
        bench.block_points(text + "\nblock_point 0\n")


def test_block_log_with_the_core_off_fails():
    lines = block_text().splitlines()
    # the core at its zero-current state: VX carries V5 / 1.6
    out, point = [], None
    for line in lines:
        if line.startswith("block_point"):
            point = line.split()[1]
        if point == "50" and line.strip().startswith("vx ="):
            v5 = next(float(other.split("=")[1]) for other in lines[lines.index(line) - 3:lines.index(line)]
                      if other.strip().startswith("v5 ="))
            line = f"vx = {v5 / 1.6:.9e}"
        out.append(line)
    with pytest.raises(bench.BenchError, match="bipolars are off at 50 C"):
        bench.block_points("\n".join(out))


def test_empty_block_log_fails():
    with pytest.raises(bench.BenchError):
        bench.block_points("")


def test_whole_log_without_a_valid_point_fails():
    text = (CASES / "model_whole_tt.log").read_text()
    with pytest.raises(bench.BenchError, match="op_ok"):
        bench.whole_points(text.replace("op_ok = 1.0000000000e+00", "op_ok = 0"))
    with pytest.raises(bench.BenchError, match="point 10"):
        bench.whole_points(text.replace("whole_point 10", "whole_point 12"))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.whole_points(text.replace("bipolar_on = 1.0000000000e+00", "bipolar_on = one", 1))


# Bench: netlist

def test_schematic_core_chains():
    chains = bench.core_chains((ROOT / "ip" / "vr_core.spice").read_text())
    assert [len(chains[name]) for name in ("r1", "r5a", "r5b", "r6a", "r6b")] == [1, 1, 1, 1, 1]
    assert "l=584.67" in chains["r5a"][0][2]
    assert "l=980.35" in chains["r5b"][0][2]
    assert "l=146.32" in chains["r1"][0][2]


def test_drawn_core_chains_skip_dummies():
    chains = bench.core_chains((CASES / "model_core_units.spice").read_text())
    assert [len(chains[name]) for name in ("r1", "r5a", "r5b", "r6a", "r6b")] == [2, 2, 3, 2, 3]
    lines = bench.chain_lines("r5b", chains["r5b"], "top", "bottom")
    assert lines[0].split()[1:4] == ["top", "r5b_1", "0"]
    assert lines[-1].split()[2] == "bottom"


def test_core_chain_that_branches_or_is_missing_fails():
    text = (CASES / "model_core_units.spice").read_text()
    branched = text.replace(".ends", "X90 n_a5 n_stub VSS sky130_fd_pr__res_xhigh_po_5p73 l=10\n.ends")
    with pytest.raises(bench.BenchError, match="ends or branches"):
        bench.core_chains(branched)
    missing = "\n".join(line for line in text.splitlines() if not line.startswith(("X6 ", "X7 ")))
    with pytest.raises(bench.BenchError, match="from v6 to ve1"):
        bench.core_chains(missing)
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.core_chains("* nothing\n")


def test_trim_unit_read_from_the_netlist():
    width, length = bench.trim_unit((ROOT / "ip" / "vr_rtrim.spice").read_text())
    assert (width, length) == (5.73, 3.403)
    text = ".subckt vr_rtrim VFB VT VSS\nxr0_0 VFB t1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=4.5\n.ends\n"
    assert bench.trim_unit(text) == (5.73, 4.5)
    with pytest.raises(bench.BenchError, match="no W and L"):
        bench.trim_unit(text.replace("l=4.5", "l=four"))
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.trim_unit(text.replace("l=4.5", "l=-4.5"))
    with pytest.raises(bench.BenchError, match="no unit"):
        bench.trim_unit(text.replace("xr0_0", "xr9_9"))
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.trim_unit("* nothing\n")


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


@pytest.mark.parametrize("line,failed", [
    ("Error: no such vector v5", True), ("doAnalyses: TRAN:  Timestep too small", True),
    ("simulation(s) aborted", True), ("Undefined parameter [vdd]", True),
    ("v5 = 7.2935448730e-01", False), ("Warning: singular matrix:  check node xcore.v3", False)])
def test_ngspice_log_errors(line, failed):
    assert bool(bench.ERROR.search(line)) == failed


def test_core_solution_is_judged_by_its_residual(monkeypatch):
    """fsolve's status 5 at the floating-point floor is a solution; a large residual is not."""
    real = model.optimize.fsolve

    def stalled(function, start, **options):
        solution, info, _, _ = real(function, start, **options)
        return solution, info, 5, "The iteration is not making good progress"

    monkeypatch.setattr(model.optimize, "fsolve", stalled)
    assert model.solve_core(hand_parameters(), 27.0)["i5"] > 0

    def wrong(function, start, **options):
        solution, info, _, _ = real(function, start, **options)
        info = dict(info, fvec=np.array([1e-3, 0.0, 0.0]))
        return solution, info, 1, "converged"

    monkeypatch.setattr(model.optimize, "fsolve", wrong)
    with pytest.raises(model.ModelError, match="residual"):
        model.solve_core(hand_parameters(), 27.0)
