"""Tests of the gradient bench's pieces: temperatures of positions, gate shifts, netlist rewrite, checks."""

import math
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gradient  # noqa: E402

BOX = (-10.0, 0.0, 30.0, 100.0)


def test_delta_t_along_each_axis():
    # 1 K across 40 um in x: a point 10 um right of the centre (10) is +0.25 K, the left edge -0.5 K
    assert gradient.delta_t((20.0, 0.0), BOX, "x") == pytest.approx(0.25)
    assert gradient.delta_t((-10.0, 50.0), BOX, "x") == pytest.approx(-0.5)
    # along y the box is 100 um: 25 um below the centre is -0.25 K
    assert gradient.delta_t((20.0, 25.0), BOX, "y") == pytest.approx(-0.25)
    assert gradient.delta_t((20.0, 25.0), BOX, "y", across=2.0) == pytest.approx(-0.5)


def test_delta_t_refuses_a_flat_box_or_unknown_axis():
    with pytest.raises(gradient.BenchError):
        gradient.delta_t((0, 0), (0, 0, 0, 10), "x")
    with pytest.raises(gradient.BenchError):
        gradient.delta_t((0, 0), BOX, "z")


def test_device_delta_t_is_the_mean_of_its_fingers():
    assert gradient.device_delta_t([(30.0, 0.0), (0.0, 0.0)], BOX, "x") == pytest.approx((0.5 - 0.25) / 2)
    with pytest.raises(gradient.BenchError):
        gradient.device_delta_t([], BOX, "x")


def test_vgs_shift_known_answer():
    # exponential device, I = I0 exp(g / n VT) with n VT = 40 mV: heating lowers the current by 5 %,
    # so the gate must move by 40 mV * ln(1/0.95) = +2.052 mV to give the current back
    gates = [0.495, 0.500, 0.505]
    hot = [0.95 * math.exp((g - 0.5) / 0.04) for g in gates]
    assert gradient.vgs_shift(gates, hot, 1.0) == pytest.approx(0.04 * math.log(1 / 0.95), rel=1e-9)
    # the other way round: a hotter device that carries 5 % more needs the gate lowered
    hot = [1.05 * math.exp((g - 0.5) / 0.04) for g in gates]
    assert gradient.vgs_shift(gates, hot, 1.0) == pytest.approx(-0.04 * math.log(1.05), rel=1e-9)
    # a PMOS's drain current is negative: the magnitude counts
    hot = [-0.95 * math.exp((g - 0.5) / 0.04) for g in gates]
    assert gradient.vgs_shift(gates, hot, -1.0) == pytest.approx(0.04 * math.log(1 / 0.95), rel=1e-9)


def test_vgs_shift_refuses_mixed_signs():
    with pytest.raises(gradient.BenchError):
        gradient.vgs_shift([0.495, 0.5, 0.505], [1.0, -1.0, 1.0], 1.0)
    with pytest.raises(gradient.BenchError):
        gradient.vgs_shift([0.5, 0.505], [1.0, 1.0], 1.0)


def test_gate_source_sign():
    # a device that needs +2 mV/K more gate drive when hot gets a source of -1 mV at +0.5 K in series
    assert gradient.gate_source(0.002, 0.5) == pytest.approx(-0.001)
    assert gradient.gate_source(0.002, -0.5) == pytest.approx(0.001)


RAW = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vout)\tvoltage
\t1\tv(xdut.xana.v5)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.6
\t0.7
\t-1e-05
"""


def test_read_raw(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    values = gradient.read_raw(tmp_path / "op.raw")
    assert values == {"vout": 0.6, "xdut.xana.v5": 0.7, "vdd#branch": -1e-05}


@pytest.mark.parametrize("text", [
    RAW.replace("No. Points: 1", "No. Points: 2"),
    RAW.replace("\t-1e-05\n", ""),
    RAW.replace("0.7", "garbled"),
    RAW.replace("No. Variables: 3\n", ""),
])
def test_read_raw_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(gradient.BenchError):
        gradient.read_raw(tmp_path / "op.raw")
    with pytest.raises(gradient.BenchError):
        gradient.read_raw(tmp_path / "missing.raw")


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert gradient.worst({"a": 0.3, "b": -0.9}) == ("b", -0.9)
    assert gradient.worst({"b": -0.9, "a": 0.3}) == ("b", -0.9)
    assert gradient.worst({"a": 0.9, "b": -0.3}) == ("a", 0.9)
    with pytest.raises(gradient.BenchError):
        gradient.worst({})


def uniform(got, true):
    out = {}
    for key, _, unit, _ in gradient.UNIFORM_CHECKS:
        out[f"uniform_{key}_offsets_{unit}"] = got
        out[f"uniform_{key}_true_{unit}"] = true
    return out


def test_check_uniform():
    gradient.check_uniform(uniform(-1.80, -1.82))
    with pytest.raises(gradient.BenchError):
        gradient.check_uniform(uniform(-0.91, -1.82))       # half of it
    with pytest.raises(gradient.BenchError):
        gradient.check_uniform(uniform(1.82, -1.82))        # the sign swapped


STATE = "gr_vout = 0.6001\ngr_v5 = 0.68\ngr_vx = 0.48\ngr_vr1 = 0.0495\n"


def test_read_state():
    state = gradient.read_state(STATE, "t")
    assert state["vout"] == pytest.approx(0.6001)
    assert state["vr1_mv"] == pytest.approx(49.5)
    assert state["bipolar_on"] == 1


@pytest.mark.parametrize("text", [
    STATE.replace("gr_vout = 0.6001\n", ""),
    STATE.replace("0.6001", "garbled"),
    STATE.replace("gr_vx = 0.48", "gr_vx = 0.45"),     # V5/VX above 1.46: the bipolars are off
    STATE.replace("0.0495", "0.0100"),                  # no PTAT drop across R1
    STATE.replace("0.6001", "0.7000"),                  # VOUT outside its window
])
def test_read_state_refuses_a_bad_run(text):
    with pytest.raises(gradient.BenchError):
        gradient.read_state(text, "t")


CELLS = """.subckt blk a b vss
xm1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=100
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends blk
"""


def test_offset_cells_writes_each_kind_of_offset():
    subckts, _ = gradient.parse_netlist(CELLS)
    leaves, logic = gradient.flatten(["xdut n1 n2 0 blk"], subckts)
    assert [leaf["path"] for leaf in leaves] == ["xdut.xm1", "xdut.xq1", "xdut.xr1", "xdut.xc1"]
    assert leaves[0]["nets"] == ["n1", "xdut.g", "0", "0"] and logic == 0
    text = gradient.offset_cells(CELLS, leaves, {"xdut.xm1": -0.001}, {"xdut.xq1": 0.5}, {"xdut.xr1": 1.01}, 0.0592)
    lines = text.split("\n")
    assert "xm1 a xm1__gt vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "vgt_xm1 xm1__gt g dc -0.001" in lines
    assert "xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40__dt dt=0.5" in lines
    resistor = next(line for line in lines if line.startswith("xr1 "))
    length = float(resistor.split("l=")[1])
    assert length - 0.0592 == pytest.approx((100 - 0.0592) * 1.01, rel=1e-9)
    assert "xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines


def test_offset_cells_refuses_an_unknown_device():
    cells = CELLS.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__ind_03")
    subckts, _ = gradient.parse_netlist(cells)
    leaves, _ = gradient.flatten(["xdut n1 n2 0 blk"], subckts)
    with pytest.raises(gradient.BenchError):
        gradient.offset_cells(cells, leaves, {}, {}, {}, 0.0592)


def test_flatten_refuses_a_block_used_twice_and_an_unknown_model():
    subckts, _ = gradient.parse_netlist(CELLS)
    with pytest.raises(gradient.BenchError):
        gradient.flatten(["xa n1 n2 0 blk", "xb n3 n4 0 blk"], subckts)
    with pytest.raises(gradient.BenchError):
        gradient.flatten(["xa n1 n2 0 nosuchblock"], subckts)


# A stand-in for layout/vr_core.py: two drawn devices, one with two units
SCHEMATIC = """.subckt vr_core a b vss
xmp5_1 a g vss vss sky130_fd_pr__pfet_01v8 w=64 l=2
xmp5_2 a g vss vss sky130_fd_pr__pfet_01v8 w=64 l=2
xmp6 b g vss vss sky130_fd_pr__pfet_01v8 w=128 l=2
xmp8_1 b g vss vss sky130_fd_pr__pfet_01v8 w=64 l=2
xr5a a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10
xr7a a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10
+ m=1
xq2 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends vr_core
"""


def fake_layout():
    layout = types.SimpleNamespace(MOS={"Mp5": (), "Mp6": ()},
                                   RES={"R5A": ("a", "b", 5.73, 5.0, 2), "R5B": (), "R6A": (), "R6B": ()})

    def netlist_devices(text):
        out = {}
        for statement in gradient.statements(text):
            if statement[0] in "xX":
                name, nets, model, params = gradient.instance(statement)
                out[name.lower()] = (nets, model, dict(p.split("=", 1) for p in params))
        return out

    def schematic_positions(text):
        devices = netlist_devices(text)
        assert "xmp8_1" not in devices and "xr7a" not in devices
        positions = {"xmp5_1": [(0.0, 10.0)], "xmp5_2": [(20.0, 10.0)], "xmp6": [(8.0, 10.0), (12.0, 10.0)],
                     "xr5a": [(10.0, 0.0)], "xq2": [(0.0, 0.0)]}
        names = {"xmp5_1": "Mp5", "xmp5_2": "Mp5", "xmp6": "Mp6", "xr5a": "R5A", "xq2": "pnp A"}
        return positions, (0.0, 0.0, 20.0, 20.0), names
    layout.netlist_devices = netlist_devices
    layout.schematic_positions = schematic_positions
    return layout


def test_undrawn_devices_fail_without_the_provisional_placement():
    with pytest.raises(gradient.BenchError, match="xmp8_1, xr7a"):
        gradient.core_positions(SCHEMATIC, fake_layout(), provisional=False)


def test_provisional_placement_at_the_centroids():
    positions, box, names, undrawn, relengthed = gradient.core_positions(SCHEMATIC, fake_layout(), provisional=True)
    assert undrawn == ["xmp8_1", "xr7a"] and relengthed == []
    assert positions["xmp8_1"] == [(10.0, 10.0)]      # Mp5/Mp6's centroid
    assert positions["xr7a"] == [(10.0, 0.0)]         # the divider's units
    assert names["xmp8_1"] == "(undrawn) mp8" and names["xr7a"] == "(undrawn) r7"


def test_without_instances_drops_continuations():
    text = gradient.without_instances(SCHEMATIC, {"xr7a"})
    assert "xr7a" not in text and "+ m=1" not in text and "xq2 " in text


def test_group_name():
    assert gradient.group_name("xmp8_3") == "mp8"
    assert gradient.group_name("xr7c") == "r7"
    assert gradient.group_name("xr4_12") == "r4"
    assert gradient.group_name("xmn7") == "mn7"
    assert gradient.group_name("xmtail5") == "mtail5"


def test_bench_top_needs_the_func_circuit():
    top = gradient.bench_top((ROOT / "benches" / "func.sp").read_text())
    assert ".include" not in top and "xdut" in top
    with pytest.raises(gradient.BenchError):
        gradient.bench_top("* t\nxdut a b c\n.end\n")


def test_main_needs_signoffs_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        gradient.main()


def test_leak_slopes_and_sources_sign():
    # an off device whose drain draws 10 pA more when 1 K hotter, all of it out through its bulk
    devices = [{"path": "xdut.xm9"}]
    cold = {f"v{t}p0_{j}#branch": 0.0 for t in "dsb" for j in range(3)}
    hot = dict(cold)
    hot["vdp0_1#branch"] = -10e-12     # the drain's source delivers 10 pA more into the drain
    hot["vbp0_1#branch"] = +10e-12     # and the bulk's source takes it back
    slopes = gradient.leak_slopes(cold, hot, devices, [0])["xdut.xm9"]
    assert slopes == pytest.approx((10e-12 / gradient.PROBE_K, 0.0, -10e-12 / gradient.PROBE_K))
    lines = gradient.leak_sources("xm9", ["d", "g", "s", "b"], slopes, 0.5)
    # at +0.5 K, 5 pA is drawn out of the drain net into ground and 5 pA put into the bulk net
    assert lines == ["ilkd_xm9 d 0 dc 5e-12", "ilks_xm9 s 0 dc 0", "ilkb_xm9 b 0 dc -5e-12"]


def test_offset_cells_adds_the_sources_of_an_off_device():
    subckts, _ = gradient.parse_netlist(CELLS)
    leaves, _ = gradient.flatten(["xdut n1 n2 0 blk"], subckts)
    text = gradient.offset_cells(CELLS, leaves, {}, {}, {}, 0.0592, {"xdut.xm1": (2e-12, 0.0, -2e-12, 1.0)})
    assert "ilkd_xm1 a 0 dc 2e-12" in text.split("\n")
    assert "ilkb_xm1 vss 0 dc -2e-12" in text.split("\n")


def test_provisional_resistor_of_another_length_takes_its_drawn_units():
    layout = fake_layout()
    seen = {}
    inner = layout.schematic_positions

    def positions(text):
        seen["text"] = text
        return inner(text)
    layout.schematic_positions = positions
    schematic = SCHEMATIC.replace("xr5a a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10",
                                  "xr5a a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10.4")
    *_, relengthed = gradient.core_positions(schematic, layout, provisional=True)
    assert relengthed == ["xr5a"]
    assert "xr5a a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10\n" in seen["text"]
    # the drawn length itself is no change
    *_, relengthed = gradient.core_positions(SCHEMATIC, fake_layout(), provisional=True)
    assert relengthed == []


def test_leak_slopes_from_a_later_probe_of_fewer_devices():
    # device 1 of the first probe is device 0 of the later one, with one copy
    devices = [{"path": "a"}, {"path": "b"}]
    cold = {f"v{t}p{k}_{j}#branch": 0.0 for t in "dsb" for k in range(2) for j in range(3)}
    cold["vdp1_1#branch"] = -1e-6
    hot = {f"v{t}p0_0#branch": 0.0 for t in "dsb"}
    hot["vdp0_0#branch"] = -1e-6
    hot["vbp0_0#branch"] = -3e-12      # the bulk's source delivers 3 pA more into the bulk...
    hot["vsp0_0#branch"] = +3e-12      # ...which leaves through the source
    slopes = gradient.leak_slopes(cold, hot, devices, [1], [devices[1]], 0, 1)
    assert slopes["b"] == pytest.approx((0.0, -3e-12, 3e-12))


def test_series_units_by_letter_count_as_drawn():
    layout = types.SimpleNamespace(MOS={"Mp5": ()}, RES={"R7": (), "R5A": ()})
    devices = {"xr7a": ([], "sky130_fd_pr__res_xhigh_po", {}), "xr7b": ([], "sky130_fd_pr__res_xhigh_po", {}),
               "xr5a": ([], "sky130_fd_pr__res_xhigh_po", {}), "xr5b": ([], "sky130_fd_pr__res_xhigh_po", {}),
               "xmp5_1": ([], "sky130_fd_pr__pfet_01v8", {}), "xmp5c_1": ([], "sky130_fd_pr__pfet_01v8", {})}
    drawn, undrawn = gradient.drawn_split(devices, layout)
    assert drawn == ["xmp5_1", "xr5a", "xr7a", "xr7b"]
    # R5B is no unit of R5A, and a cascode no finger of Mp5
    assert undrawn == ["xmp5c_1", "xr5b"]
