"""Tests of the logic bench's and the flow script's readers (benches/logic.py, flow/run.py)"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

# flow/run.py under a name of its own, so that no other module called run can stand in for it
_spec = importlib.util.spec_from_file_location("vr_ctrl_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def bench(name):
    return (CASES / "logic" / name).read_text()


def sta(name):
    return (CASES / "flow" / name).read_text()


# Logic bench

def test_bench_pass_reads_zero():
    counts = logic.parse_log(bench("bench_pass.log"))
    assert counts["failures"] == 0
    assert counts["unknown_outputs"] == 0
    assert counts["unpowered_unknown"] == 32


def test_bench_three_failures_read_three():
    counts = logic.parse_log(bench("bench_3_failures.log"))
    assert counts["failures"] == 3
    assert counts["unknown_outputs"] == 0


def test_bench_two_unknown_outputs_read_two():
    counts = logic.parse_log(bench("bench_2_unknown.log"))
    assert counts["unknown_outputs"] == 2
    assert counts["failures"] == 0


@pytest.mark.parametrize("name", ["bench_garbled.log", "bench_no_done.log", "bench_count_mismatch.log",
                                  "bench_foreign_line.log"])
def test_bench_bad_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_log(bench(name))


def test_bench_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_log("")


def test_bench_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "vr_ctrl.v")
    with pytest.raises(logic.BenchError):
        logic.sources("netlist")


def test_bench_without_iverilog_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    out = capsys.readouterr()
    assert "failures" not in out.out
    assert "iverilog is not installed" in out.err


def test_bench_fewer_vectors_fail():
    text = bench("bench_pass.log").replace("vectors = 256", "vectors = 128")
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def test_netlist_without_supply_models_fails():
    # The RTL has no supplies, so its outputs stay defined while unpowered; a netlist doing so
    # was compiled without the cell models' supply pins.
    counts = logic.parse_log(bench("bench_pass.log").replace("unpowered_unknown = 32", "unpowered_unknown = 0"))
    logic.check_view("rtl", counts)
    with pytest.raises(logic.BenchError):
        logic.check_view("netlist", counts)


# Flow: OpenSTA's report

def test_sta_met_reads_slacks_and_counts():
    figures = flow.parse_sta(sta("sta_slow_met.log"))
    assert figures["setup"] == pytest.approx(37.1809)
    assert figures["hold"] == pytest.approx(0.9771)
    assert figures["max_slew"] == 0
    assert figures["max_capacitance"] == 0
    assert figures["antenna"] == 0
    assert flow.corner_slack(figures) == pytest.approx(0.9771)


def test_sta_negative_slack_keeps_its_sign():
    figures = flow.parse_sta(sta("sta_setup_minus_0p2.log"))
    assert figures["setup"] == pytest.approx(-0.2)
    assert flow.corner_slack(figures) == pytest.approx(-0.2)


@pytest.mark.parametrize("name, setup, hold", [("sta_hold_worse.log", 1.5, 0.3),
                                               ("sta_setup_worse.log", 0.3, 1.5)])
def test_sta_worse_of_setup_and_hold_in_both_orders(name, setup, hold):
    figures = flow.parse_sta(sta(name))
    assert figures["setup"] == pytest.approx(setup)
    assert figures["hold"] == pytest.approx(hold)
    assert flow.corner_slack(figures) == pytest.approx(0.3)


def test_sta_slew_violations_counted():
    assert flow.parse_sta(sta("sta_two_slew.log"))["max_slew"] == 2


@pytest.mark.parametrize("name", ["sta_garbled_hold.log", "sta_setup_inf.log", "sta_truncated.log",
                                  "sta_endpoint_missing.log"])
def test_sta_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(sta(name))


def test_sta_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta("")


# Flow: the router's DRC report and the flow's metrics

def test_drc_report_three_violations_read_three():
    assert flow.drc_report_count(sta("route_drc_3.rpt")) == 3


def test_drc_report_empty_reads_zero():
    assert flow.drc_report_count("") == 0


def test_flow_counts_read():
    counts = flow.flow_counts(CASES / "flow" / "metrics_3_drc_2_slew")
    assert counts["detailedroute__route__drc_errors"] == 3
    assert counts["finish__timing__drv__max_slew"] == 2
    assert sum(counts.values()) == 5


@pytest.mark.parametrize("folder", ["metrics_missing_key", "metrics_garbled", "no_such_folder"])
def test_flow_counts_bad_metrics_fail(folder):
    with pytest.raises(flow.FlowError):
        flow.flow_counts(CASES / "flow" / folder)
