"""Tests of the leakage bench's netlist rewrite and figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import leakage  # noqa: E402

CORE = """.subckt vr_core VDD VSS EN V1 V2G
xmp1 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4
xmpd1 V1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X7 V2G EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 w=0.42 l=1
.ends"""
NETLIST = ".include kit.spice\n" + CORE + "\n.subckt other A\n.ends\n"


def test_targets_are_found_by_gate_and_drain(monkeypatch):
    monkeypatch.setattr(leakage, "TARGETS", (("vr_core", "EN", "V1"), ("vr_core", "en", "v2g")))
    cells = leakage.subcircuits(leakage.joined(NETLIST))
    found = leakage.find_targets(cells)
    assert [line.split()[0] for _, _, line in found] == ["xmpd1", "X7"]
    assert [drain for _, drain, _ in found] == ["V1", "V2G"]


def test_a_target_that_matches_nothing_fails(monkeypatch):
    monkeypatch.setattr(leakage, "TARGETS", (("vr_core", "RDY", "V1"),))
    with pytest.raises(leakage.LeakageError):
        leakage.find_targets(leakage.subcircuits(NETLIST))


def test_a_missing_block_fails(monkeypatch):
    monkeypatch.setattr(leakage, "TARGETS", (("vr_buf", "RDY", "V8"),))
    with pytest.raises(leakage.LeakageError):
        leakage.find_targets(leakage.subcircuits(NETLIST))


def test_ammeters_go_in_the_drain_and_removal_keeps_the_rest(monkeypatch):
    monkeypatch.setattr(leakage, "TARGETS", (("vr_core", "EN", "V1"),))
    text = leakage.joined(NETLIST)
    cells = leakage.subcircuits(text)
    targets = leakage.find_targets(cells)
    metered, names = leakage.with_ammeters(cells, targets)
    assert "xmpd1 lk0 EN VDD VDD" in metered["vr_core"] and "vlk0 V1 lk0 0" in metered["vr_core"]
    assert "xmp1 V1 V1 VDD VDD" in metered["vr_core"] and names == [("vr_core", "V1", "vlk0")]
    out = leakage.rewritten(text, cells, leakage.without(cells, targets))
    assert out.startswith(".include kit.spice") and "* removed: xmpd1" in out and ".subckt other A" in out


def every_node(**given):
    """Ammeter currents for every node, 1 pA each unless given."""
    return {node: given.get(node.lower(), [1e-12]) for node in leakage.NODES}


def test_summary_sums_each_node_and_picks_the_worst():
    first = leakage.summary(every_node(v1=[20e-12, -30e-12], v8=[5e-12]), 0.6001, 0.6)
    second = leakage.summary(every_node(v1=[5e-12], v8=[20e-12, -30e-12]), 0.6, 0.6001)
    assert first["leak_v1_pa"] == pytest.approx(50.0) and first["leak_v8_pa"] == pytest.approx(5.0)
    assert second["leak_v1_pa"] == pytest.approx(5.0) and second["leak_v8_pa"] == pytest.approx(50.0)
    assert first["leak_worst_pa"] == pytest.approx(50.0) and second["leak_worst_pa"] == pytest.approx(50.0)
    assert first["dvout_uv"] == pytest.approx(100.0) and second["dvout_uv"] == pytest.approx(100.0)
    assert first["leak_v2g_pa"] == pytest.approx(1.0)


def test_the_worst_is_over_the_high_gain_nodes_alone():
    figures = leakage.summary(every_node(vout=[400e-12], v2g=[7e-12]), 0.6, 0.6)
    assert figures["leak_vout_pa"] == pytest.approx(400.0) and "leak_vc_pa" not in figures
    assert figures["leak_worst_pa"] == pytest.approx(7.0)


def test_a_node_with_no_ammeter_fails():
    leaks = every_node()
    del leaks["V8"]
    with pytest.raises(leakage.LeakageError):
        leakage.summary(leaks, 0.6, 0.6)


def test_the_targets_follow_the_buffer():
    assert ("vr_buf", "RDYB", "V8") in leakage.TARGETS and ("vr_buf", "EN_B", "V8") in leakage.TARGETS
    assert ("vr_buf", "RDYB", "VOUT") in leakage.TARGETS and ("vr_buf", "EN_B", "VOUT") in leakage.TARGETS
    assert not any(drain == "V7" for _, _, drain in leakage.TARGETS)
    assert set(leakage.NODES) == {drain for _, _, drain in leakage.TARGETS}


def test_every_target_matches_the_product_netlists():
    text = "\n".join((ROOT / "ip" / f"{block}.spice").read_text() for block in
                     ("vr_core", "vr_start", "vr_buf", "vr_tmux"))
    found = leakage.find_targets(leakage.subcircuits(leakage.joined(text)))
    names = sorted(line.split()[0] for _, _, line in found)
    assert names == sorted(["xmpd1", "xmpd2", "xmsua", "xmh8r", "xmh8e", "xmclampo", "xmoff", "xton", "xtop"])


@pytest.mark.parametrize("stdout, code", [
    ("vout = 0.6\nv5_vx = 1.4\n", 0),
    ("vout = 0.6\nv5_vx = 1.4\nvr1_mv = 5x\n", 0),
    ("vout = 0.6\nv5_vx = 1.4\nvr1_mv = 54\n", 1),
    ("vout = 0.6\nv5_vx = 1.4\nvr1_mv = 54\nError: no such vector lk_0\n", 0),
])
def test_a_bad_run_fails(stdout, code):
    with pytest.raises(leakage.LeakageError):
        leakage.parse(stdout, code, ["vout", "v5_vx", "vr1_mv"])


def test_the_conducting_state_is_told_from_the_false_ones():
    assert leakage.bipolars_on({"v5_vx": 1.40, "vr1_mv": 54.0, "vout": 0.600})
    assert not leakage.bipolars_on({"v5_vx": 1.49, "vr1_mv": 54.0, "vout": 0.600})
    assert not leakage.bipolars_on({"v5_vx": 1.40, "vr1_mv": 0.1, "vout": 0.600})
    assert not leakage.bipolars_on({"v5_vx": 1.40, "vr1_mv": 54.0, "vout": 325.0})
