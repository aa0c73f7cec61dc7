"""Tests of the device-area sum (scripts/area.py) and the curve readers of scripts/plots.py."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402
import plots  # noqa: E402


def test_area_known_answer():
    text = "\n".join([
        ".subckt blk A B",
        "xm1 A B 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1 as=1 pd=1 ps=1  $ 8 um2",
        "xr1 A B 0 sky130_fd_pr__res_xhigh_po w=0.35",
        "+ l=100",
        "xc1 A 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xq1 0 0 A sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "c_wire A 0 5f",
        ".ends blk",
    ])
    sums, count = area.block_area(text)
    assert count == 4
    assert sums["MOS"] == pytest.approx(8.0)
    assert sums["resistor"] == pytest.approx(35.0)
    assert sums["capacitor"] == pytest.approx(100.0)
    assert sums["bipolar"] == pytest.approx(11.56)


@pytest.mark.parametrize("line", [
    "xm1 A B 0 0 sky130_fd_pr__nfet_01v8 l=2",            # no W
    "xm1 A B 0 0 sky130_fd_pr__nfet_01v8 w=x l=2",        # garbled W
    "xm1 A B 0 0 sky130_fd_pr__nfet_01v8 w=-1 l=2",       # negative W
    "xm1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=2",    # a copy count
    "xm1 A B 0 0 sky130_fd_pr__nokit_fet w=1 l=2",        # unknown device
])
def test_area_garbled_lines_fail(line):
    with pytest.raises(area.AreaError):
        area.block_area(line)


def test_area_empty_netlist_fails():
    with pytest.raises(area.AreaError):
        area.block_area(".subckt blk A\n.ends blk\n")


def test_logic_area():
    assert area.logic_area("   Chip area for module '\\vr_ctrl': 90.086400\n") == pytest.approx(90.0864)
    with pytest.raises(area.AreaError):
        area.logic_area("Number of cells: 3\n")


def test_read_columns(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text(" 1.0e1 -60.0 \n 1.0e2 -50.5 \n")
    freq, gain = plots.read_columns(path, 1)
    assert freq == [10.0, 100.0] and gain == [-60.0, -50.5]
    path.write_text(" 1.0e1 -60.0 1.0e1 \n 1.0e2 -50.5 \n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 1)
    path.write_text(" 1.0e1 nothing \n 1.0e2 -50.5 \n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 1)
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "missing.dat", 1)


def test_read_echo_points():
    text = "\n".join(f"curve_point {k} {0.6 + k * 1e-4}" for k in range(11))
    temps, volts = plots.read_echo_points("noise\n" + text)
    assert temps[10] == 100.0 and volts[10] == pytest.approx(0.601)
    with pytest.raises(plots.PlotError):
        plots.read_echo_points("\n".join(text.split("\n")[:10]))
    with pytest.raises(plots.PlotError):
        plots.read_echo_points(text + "\ncurve_point 3")


def test_add_lines_needs_its_anchor():
    deck = "t\n.control\nop\nac dec 20 10 100meg\n.endc\n"
    assert "wrdata curve.dat vdb(vout)" in plots.add_lines(deck, "psrr").split("\n")[4]
    with pytest.raises(plots.PlotError):
        plots.add_lines("t\n.control\nop\n.endc\n", "psrr")
    with pytest.raises(plots.PlotError):
        plots.add_lines("t\n.control\nop\n", "tc")


def test_read_trim_csv(tmp_path):
    path = tmp_path / "trim_tp.csv"
    path.write_text("# readings\ncode,volts\n" + "\n".join(f"{c},{0.57 + c * 0.002}" for c in range(32)) + "\n")
    codes, volts = plots.read_trim_csv(path)
    assert codes[-1] == 31 and volts[31] == pytest.approx(0.632)
    path.write_text("code,volts\n" + "\n".join(f"{c},{0.57 + c * 0.002}" for c in range(31)) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_trim_csv(path)
    path.write_text("code,volts\n0,0.57\n1,garbled\n")
    with pytest.raises(plots.PlotError):
        plots.read_trim_csv(path)
