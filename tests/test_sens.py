"""Tests of the sensitivity deck's reading, offset and tilt columns"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sens  # noqa: E402
from sens import Device, Perturbation, SensError  # noqa: E402

CORE = """.subckt vr_core VDD VSS
xmp3 V3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmn1 V1 V4 VX VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr5b VX VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=991.27
xu1 a b c VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4
xu2 d b c VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4
.ends vr_core"""
CELLS = {"vr_core": CORE}
KIT = {"mos_mv_um": {"pfet_01v8": 5.856, "nfet_01v8_lvt": 5.46}, "res_percent_um": 4.64}
MN1 = Device("Mn1", "Mn1/Mn2", "vr_core", ("xmn1",))
MP3 = Device("Mp3", "Mp3/Mp4", "vr_core", ("xmp3",))
R5B = Device("R5B", "R5B/R6B", "vr_core", ("xr5b",))
UNITS = Device("Mu", "Mu", "vr_core", ("xu1", "xu2"))
RUNS = [Perturbation(MN1, "none", 0.0), Perturbation(MN1, "none", 0.0), Perturbation(MN1, "gate", 0.0),
        Perturbation(MN1, "gate", -1.0), Perturbation(MP3, "gate", 1.0), Perturbation(R5B, "body", 0.1)]
# VOUT of each instance in V at 27, 0 and 100 C
VOUT = {27: [0.600, 0.600, 0.600, 0.6042, 0.590, 0.602],
        0: [0.601, 0.601, 0.601, 0.6052, 0.590, 0.6032],
        100: [0.598, 0.598, 0.598, 0.6019, 0.590, 0.5997]}


def row(vout, **changed):
    values = {"vout": vout, "v5": 0.68, "vx": 0.48, "v6": 0.69, "ve1": 0.635, "vt": vout - 0.03}
    values.update(changed)
    return values


def results(vout=VOUT, decks=((0, 1, 2, 3, 4, 5),)):
    """{(temp, deck): rows} with each deck holding instance 0 and the listed others."""
    return {(temp, number): {index: row(vout[temp][index]) for index in numbers}
            for temp in vout for number, numbers in enumerate(decks)}


def log(numbers, values=None, extra=()):
    lines = ["Circuit: * sens", "Doing analysis at TEMP = 27.000000"]
    for index in numbers:
        for probe in sens.PROBES:
            lines.append(f"{probe}_p{index:02d} = {(values or {}).get((probe, index), 0.5):.10e}")
    return "\n".join([*lines, *extra]) + "\n"


# Known answers

def test_offset_and_tilt_of_a_gate_and_a_resistor():
    change, nominal, apart = sens.changes(results(), len(RUNS))
    entries = sens.table(RUNS, change, CELLS, KIT)
    gate, body = entries[4], entries[5]
    unit = 5.856 / math.sqrt(160 * 4)  # 0.23148 mV
    # Mp3: -10 mV at 27 C, -11 at 0 C, -8 at 100 C; tilt is hot less cold, +3 mV
    assert gate["dvout_mv"] == pytest.approx(-10.0, abs=1e-9)
    assert gate["tilt_mv"] == pytest.approx(3.0, abs=1e-9)
    assert gate["sigma"] == pytest.approx(unit, rel=1e-9)
    assert gate["at_vout_mv"] == pytest.approx(10.0 * unit, rel=1e-9)
    assert gate["tilt_sigma_mv"] == pytest.approx(3.0 * unit, rel=1e-9)
    # R5B +0.1 %: +2 mV at 27 C, +2.2 at 0 C, +1.7 at 100 C; tilt -0.5 mV
    body_sigma = 4.64 / math.sqrt(5.73 * 991.27)  # 0.061563 %
    assert body["tilt_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert body["at_vout_mv"] == pytest.approx(20.0 * body_sigma, rel=1e-9)
    assert body["tilt_sigma_mv"] == pytest.approx(5.0 * body_sigma, rel=1e-9)
    assert nominal == {27: 0.600, 0: 0.601, 100: 0.598}
    assert apart == 0.0


def test_check_instances_read_zero_and_the_minus_one_millivolt_step():
    change, _, _ = sens.changes(results(), len(RUNS))
    entries = sens.table(RUNS, change, CELLS, KIT)
    assert [entry["dvout_mv"] for entry in entries[1:3]] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert entries[3]["dvout_mv"] == pytest.approx(4.2, abs=1e-9)
    assert entries[3]["tilt_mv"] == pytest.approx(3.9 - 4.2, abs=1e-9)


def test_units_in_series_or_parallel_divide_the_sigma():
    assert sens.parameter_sigma(UNITS, "gate", CELLS, KIT) == pytest.approx(5.46 / math.sqrt(40) / math.sqrt(2))
    assert sens.parameter_sigma(MN1, "width", CELLS, KIT) == 0.0


def test_each_deck_is_measured_against_its_own_unperturbed_instance():
    # the second deck's instances sit 3 uV higher, its own reference too
    vout = {temp: list(values) for temp, values in VOUT.items()}
    decks = ((0, 1, 2, 3), (0, 4, 5))
    data = results(vout, decks)
    for temp in vout:
        for index in (0, 4, 5):
            data[(temp, 1)][index]["vout"] += 3e-6
    change, _, apart = sens.changes(data, len(RUNS))
    assert change[27][4] == pytest.approx(-10.0, abs=1e-9)
    assert change[100][5] == pytest.approx(1.7, abs=1e-9)
    assert apart == pytest.approx(0.003, abs=1e-9)


def test_batches_hold_the_reference_first():
    assert sens.batches(20, 8) == [[0, *range(1, 9)], [0, *range(9, 17)], [0, 17, 18, 19]]
    assert sens.batches(1, 8) == [[0]]


def test_deck_runs_at_the_given_temperature_and_instances():
    cells = sens.netlists()
    runs = sens.perturbations({"R1"})
    text = sens.deck(runs, cells, [], 100, [0, len(runs) - 1])
    assert "\n.temp 100\n" in text
    assert f"print vout_p{len(runs) - 1:02d}" in text and "vout_p01" not in text


def test_nodesets_follow_mid_code_and_the_temperature():
    cold = sens.nodesets(0)
    assert cold["xana.xtrim.t1"] == pytest.approx(0.600)  # segments 0 to 3 shorted at VOUT
    assert cold["xana.xtrim.u3_7"] == pytest.approx(0.600)
    assert cold["xana.xtrim.u4_8"] == pytest.approx(0.600 - 8 * (0.600 - 0.569) / 16)  # halfway to VT
    assert cold["xana.xtrim.u4_15"] < cold["xana.xtrim.u4_1"]  # falling towards VT, not rising
    assert cold["xana.xbuf.r7c"] == pytest.approx(0.490 / 2)
    assert cold["xana.v5"] > sens.nodesets(100)["xana.v5"]  # VEB falls as it warms
    with pytest.raises(SensError, match="50 C"):
        sens.nodesets(50)


def test_deck_sets_every_inner_node_of_each_instance():
    cells = sens.netlists()
    runs = sens.perturbations({"R1"})
    text = sens.deck(runs, cells, [], 0, [0])
    assert "v(xdut00.xana.xbuf.p8)=1.303" in text
    assert "v(xdut00.xana.xtrim.u4_15)=" in text and "v(vout00)=0.6" in text


def test_partial_run_keeps_the_reference_instances():
    runs = sens.perturbations({"R1", "Mp5/Mp6"})
    assert [run.kind for run in runs[:4]] == ["none", "none", "gate", "gate"]
    assert {run.device.label for run in runs[4:]} == {"R1", "Mp5", "Mp6"}


# Worst first, in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_pairs_ranked_largest_first_in_either_order(reverse):
    mp4 = Device("Mp4", "Mp3/Mp4", "vr_core", ("xmp4",))
    r6b = Device("R6B", "R5B/R6B", "vr_core", ("xr6b",))
    entries = [{"run": Perturbation(MP3, "gate", 1.0), "at_vout_mv": 3.0, "tilt_sigma_mv": 0.1},
               {"run": Perturbation(mp4, "gate", 1.0), "at_vout_mv": 4.0, "tilt_sigma_mv": 0.2},
               {"run": Perturbation(R5B, "body", 0.1), "at_vout_mv": 1.0, "tilt_sigma_mv": 0.6},
               {"run": Perturbation(r6b, "body", 0.1), "at_vout_mv": 2.0, "tilt_sigma_mv": 0.8},
               {"run": Perturbation(mp4, "width", 1.0), "at_vout_mv": 0.0, "tilt_sigma_mv": 0.0}]
    if reverse:
        entries.reverse()
    pairs = sens.pair_sigmas(entries)
    tilts = sens.pair_sigmas(entries, "tilt_sigma_mv")
    ranking = sens.ranked(pairs, tilts)
    assert [item[0] for item in ranking] == ["Mp3/Mp4", "R5B/R6B"]
    assert ranking[0][1:] == pytest.approx((5.0, math.hypot(0.1, 0.2)))
    assert ranking[1][1:] == pytest.approx((math.hypot(1.0, 2.0), 1.0))


# Missing or garbled input must fail

def test_garbled_reading_fails():
    with pytest.raises(SensError, match="not a voltage"):
        sens.parse(log([0]).replace("vout_p00 = 5", "vout_p00 = 5x"), [0])


def test_missing_probe_fails():
    with pytest.raises(SensError, match="instance 3 has no vt"):
        sens.parse("\n".join(line for line in log([0, 3]).splitlines() if not line.startswith("vt_p03")), [0, 3])


def test_unexpected_or_repeated_instance_fails():
    with pytest.raises(SensError, match="not a reading"):
        sens.parse(log([0, 5]), [0])
    with pytest.raises(SensError, match="second vout"):
        sens.parse(log([0]) + "vout_p00 = 0.6\n", [0])


def test_ngspice_error_fails():
    with pytest.raises(SensError, match="ngspice"):
        sens.parse(log([0], extra=["Error: 5.04617e+166, 2 out of range for ^"]), [0])


def test_missing_temperature_fails():
    data = {key: value for key, value in results().items() if key[0] != 100}
    with pytest.raises(SensError, match="no reading at 100 C"):
        sens.changes(data, len(RUNS))


def test_false_operating_point_fails():
    data = results()
    data[(0, 0)][4]["vt"] = 325.0
    with pytest.raises(SensError, match="false or zero-current operating point at 0 C in instance 4"):
        sens.changes(data, len(RUNS))
    data = results()
    data[(27, 0)][5]["v6"] = data[(27, 0)][5]["ve1"]  # no current in R1
    with pytest.raises(SensError, match="instance 5"):
        sens.changes(data, len(RUNS))


def test_deck_without_its_reference_or_with_another_one_fails():
    data = results(decks=((0, 1, 2, 3), (0, 4, 5)))
    del data[(27, 1)][0]
    with pytest.raises(SensError, match="no unperturbed instance"):
        sens.changes(data, len(RUNS))
    data = results(decks=((0, 1, 2, 3), (0, 4, 5)))
    data[(0, 1)][0]["vout"] += 100e-6
    with pytest.raises(SensError, match="differ by"):
        sens.changes(data, len(RUNS))


def test_spread_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(OSError):
        sens.spread_from(tmp_path / "none.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nuntrimmed_sigma,tt,abc,mV,schematic\n")
    with pytest.raises(SensError, match="not a figure"):
        sens.spread_from(garbled)
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\nvout_trimmed,tt sample 1,0.5,mV,schematic\n")
    with pytest.raises(SensError, match="has no untrimmed_sigma"):
        sens.spread_from(other)
