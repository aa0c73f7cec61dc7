"""Tests of the two kit readings of res_xhigh_po's body TC and of the length that restores it."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import res_tc  # noqa: E402
import tc_card  # noqa: E402

CASES = ROOT / "tests" / "cases" / "res_tc"


def header(sheet="nom", extra=""):
    return (f".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            f".include {CASES / f'parameters_res_{sheet}.spice'}\n.include {CASES / 'models_resistors.spice'}\n{extra}")


def test_continuous_card_reads_the_corner_sheet_resistance():
    nominal = res_tc.continuous_card(header("nom"))
    high = res_tc.continuous_card(header("high"))
    assert nominal["rsheet"] == pytest.approx(1500.0)
    assert high["rsheet"] == pytest.approx(1750.0)
    assert nominal["tc1"] == pytest.approx(-1.0e-3 - 4e-7 * 1500)
    assert high["tc1"] == pytest.approx(-1.7e-3)
    assert (high["tc2"], high["tnom"], high["leff_offset"]) == pytest.approx((3.0e-6, 24.0, 0.05))


def test_reference_instance_takes_the_simulators_tnom_when_its_own_is_commented_out():
    ref = res_tc.reference_instance(CASES / "pdk")
    assert (ref["tc1"], ref["tc2"], ref["tnom"]) == pytest.approx((-1.2e-3, 2.0e-6, 27.0))
    assert res_tc.reference_instance(CASES / "pdk", ".options tnom=25\n")["tnom"] == pytest.approx(25.0)


def test_reference_instance_with_its_own_tnom(tmp_path):
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_pr/spice"
    folder.mkdir(parents=True)
    text = (CASES / "pdk/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice").read_text()
    (folder / "sky130_fd_pr__res_xhigh_po.model.spice").write_text(text.replace("*+ tnom = 25.0", "+ tnom = 20.0"))
    assert res_tc.reference_instance(tmp_path)["tnom"] == pytest.approx(20.0)


def test_the_kits_own_readings():
    # the kit on this machine: the continuous card at 2000 and 2300 ohm/sq, the reference instance
    nominal = res_tc.readings(tc_card.model_lines("tt", "nom"))
    high = res_tc.readings(tc_card.model_lines("ss", "high"))
    assert nominal["card"]["tc1"] == pytest.approx(-2.47e-3)
    assert high["card"]["tc1"] == pytest.approx(-2.62e-3)
    assert (nominal["card"]["tc2"], nominal["card"]["tnom"]) == pytest.approx((2.7e-6, 25.0))
    assert (nominal["ref"]["tc1"], nominal["ref"]["tc2"], nominal["ref"]["tnom"]) == pytest.approx((-1.47e-3, 2.7e-6, 27.0))
    assert nominal["card"]["leff_offset"] == pytest.approx(0.0592)


@pytest.mark.parametrize("text", [
    ".param MC_PR_SWITCH=0\n.param corner_factor=1\n",                       # no card included
    header().replace("parameters_res_nom", "parameters_res_missing"),      # no sheet resistance
    header().replace(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1"),      # drawn, not read
    header().replace(".param corner_factor=1\n", ""),                       # no corner factor
])
def test_missing_inputs_fail(text):
    with pytest.raises(res_tc.KitError):
        res_tc.continuous_card(text)


def test_garbled_card_fails(tmp_path):
    card = (CASES / "models_resistors.spice").read_text().replace("tc2 = 3.0e-6", "tc2 = garbled")
    (tmp_path / "models_resistors.spice").write_text(card)
    with pytest.raises(res_tc.KitError):
        res_tc.continuous_card(header().replace(str(CASES / "models_resistors.spice"), str(tmp_path / "models_resistors.spice")))


def test_missing_reference_library_fails():
    with pytest.raises(res_tc.KitError):
        res_tc.reference_instance("/nonexistent/nokit")


def test_body_factor_known_answer():
    card = {"tc1": -2.47e-3, "tc2": 2.7e-6, "tnom": 25.0}
    poly = lambda t: 1 - 2.47e-3 * (t - 25) + 2.7e-6 * (t - 25) ** 2  # noqa: E731
    assert res_tc.body_factor(card, 100.0, 0.5) == pytest.approx(poly(100.5) / poly(100.0), rel=1e-12)
    # half a kelvin at 27 C: (tc1 0.5 + tc2 (2.5^2 - 2^2)) / (1 + 2 tc1 + 4 tc2), with its sign
    assert res_tc.body_factor(card, 27.0, 0.5) - 1 == pytest.approx(-1.23501e-3, rel=1e-4)
    assert res_tc.body_factor(card, 27.0, -0.5) - 1 == pytest.approx(1.23637e-3, rel=1e-4)
    assert res_tc.body_factor(card, 27.0, 0.0) == 1.0


def test_scaled_length_scales_the_effective_length():
    length = res_tc.scaled_length(100.0, 1.01, 0.0592)
    assert length - 0.0592 == pytest.approx((100.0 - 0.0592) * 1.01, rel=1e-12)


def test_head_card_reads_the_heads_at_the_corner():
    heads = res_tc.head_card(header("high"))
    assert (heads["tc1"], heads["tc2"], heads["tnom"]) == pytest.approx((-5.0e-4, -1.0e-5, 20.0))
    assert (heads["k"], heads["c"], heads["w0"], heads["d"], heads["e"]) == pytest.approx((100.0, 0.05, 0.7, 1.5, 0.06))
    assert heads["head_res"] == pytest.approx(1.2)
    assert heads["polycd"] == pytest.approx(0.01)


def test_head_share_known_answer():
    card = res_tc.continuous_card(header("nom"))            # 1500 ohm/sq, leff = l - 0.05
    heads = res_tc.head_card(header("nom"))
    # w 5: weff 4.94, one head 100 / 6.44 = 15.53 ohm, body 1500 * 9.95 / 4.94 = 3021 ohm
    assert res_tc.head_share(card, heads, 5.0, 10.0) == pytest.approx(2 * (100 / 6.44) / (1500 * 9.95 / 4.94), rel=1e-9)
    # below w0 the current-crowding term narrows both
    narrow = 0.4 - 0.06 + 0.0 - 0.05 * 0.3
    assert res_tc.head_share(card, heads, 0.4, 10.0) == pytest.approx(2 * (100 / (narrow + 1.5)) / (1500 * 9.95 / narrow), rel=1e-9)


def test_head_card_fails_on_a_garbled_head():
    card = (CASES / "models_resistors.spice").read_text().replace("rhead0 = {100.0/", "rhead0 = {garbled/")
    folder = pathlib.Path(__file__).resolve().parent / "cases" / "res_tc"
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        path = pathlib.Path(tmp) / "models_resistors.spice"
        path.write_text(card)
        with pytest.raises(res_tc.KitError):
            res_tc.head_card(header().replace(str(folder / "models_resistors.spice"), str(path)))


def test_device_factor_folds_the_heads_in():
    body = {"tc1": -2.0e-3, "tc2": 0.0, "tnom": 25.0}
    heads = {"tc1": -1.0e-3, "tc2": 0.0, "tnom": 25.0}
    # at tnom, +1 K: body -0.2 %, heads -0.1 % of a tenth of the body: -0.21 % in all
    assert res_tc.device_factor(body, heads, 0.1, 25.0, 1.0) - 1 == pytest.approx(-2.1e-3, rel=1e-9)
    # without a body reading only the heads move (ngspice's own run)
    assert res_tc.device_factor(None, heads, 0.1, 25.0, 1.0) - 1 == pytest.approx(-1.0e-4, rel=1e-9)
    assert res_tc.device_factor(None, heads, 0.1, 25.0, -1.0) - 1 == pytest.approx(1.0e-4, rel=1e-9)
