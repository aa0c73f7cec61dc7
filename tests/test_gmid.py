# gm/ID table generator tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402

VT = 0.5
K = 1e-4
LEAK = K / 1800  # puts the gm/ID peak of the square law at 30
LAMBDA = 0.05
CGG = 1e-13


def sweep_vgs():
    return np.linspace(0.0, gmid.VGS_STOP, gmid.sweep_points())


def square_law(vgs):
    overdrive = np.clip(vgs - VT, 0.0, None)
    drain_current = LEAK + K / 2 * overdrive**2
    return drain_current, K * overdrive


def square_law_curves(order=slice(None)):
    vgs = sweep_vgs()[order]
    drain_current, gm = square_law(vgs)
    return gmid.characteristics(vgs, drain_current, gm, LAMBDA * drain_current, np.full_like(vgs, CGG), 10.0)


def square_law_overdrive(target):
    # larger root of target*K/2*x^2 - K*x + target*LEAK = 0
    return (1 + math.sqrt(1 - 2 * target**2 * LEAK / K)) / target


def profile_curves(knots, values, order=slice(None)):
    vgs = sweep_vgs()
    gm_id = np.interp(vgs, knots, values)
    steps = np.diff(vgs) * (gm_id[1:] + gm_id[:-1]) / 2
    drain_current = 1e-9 * np.exp(np.concatenate(([0.0], np.cumsum(steps))))
    gm = gm_id * drain_current
    vgs, drain_current, gm = vgs[order], drain_current[order], gm[order]
    return gmid.characteristics(vgs, drain_current, gm, 0.01 * drain_current, np.full_like(vgs, CGG), 10.0)


# gm/ID from a sweep
def test_exponential_gm_id_is_one_over_n_vt():
    slope, thermal = 1.3, 0.025852
    vgs = np.linspace(0.0, 0.4, 81)
    drain_current = 1e-12 * np.exp(vgs / (slope * thermal))
    gm = drain_current / (slope * thermal)
    curves = gmid.characteristics(vgs, drain_current, gm, drain_current / 50, np.full_like(vgs, CGG), 10.0)
    assert np.allclose(curves["gm_id"], 1 / (slope * thermal), rtol=1e-12)
    assert np.allclose(curves["id_w"], drain_current / 10.0, rtol=1e-12)
    assert np.allclose(curves["gm_gds"], 50 / (slope * thermal), rtol=1e-12)
    assert np.allclose(curves["ft_hz"], gm / (2 * math.pi * CGG), rtol=1e-12)


def test_pfet_signs_give_magnitudes():
    vgs = -np.linspace(0.1, 0.4, 7)
    drain_current = -1e-9 * np.exp(-vgs / 0.03)
    gm = -drain_current / 0.03
    curves = gmid.characteristics(vgs, drain_current, gm, -1e-9 * np.ones(7), -CGG * np.ones(7), 2.0)
    assert np.allclose(curves["gm_id"], 1 / 0.03)
    assert np.all(curves["vgs"] > 0) and np.all(curves["id_w"] > 0)


def test_zero_current_raises():
    with pytest.raises(ValueError):
        gmid.characteristics([0.1, 0.2], [0.0, 1e-9], [1e-9, 1e-8], [1e-12, 1e-12], [CGG, CGG], 10.0)


def test_derivative_check_catches_factor_of_two():
    vgs = sweep_vgs()
    drain_current, gm = square_law(vgs)
    strong = vgs > VT + 0.05
    gmid.check_derivative(vgs[strong], drain_current[strong], gm[strong])
    with pytest.raises(ValueError):
        gmid.check_derivative(vgs[strong], drain_current[strong], 2 * gm[strong])
    with pytest.raises(ValueError):
        gmid.check_derivative(vgs[strong], drain_current[strong], gm[strong] / 2)


# rows at fixed gm/ID
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["rising", "falling"])
def test_square_law_rows(order):
    rows = gmid.table_rows(square_law_curves(order), "nfet_01v8_lvt", "tt", 8)
    assert [row["gm_id"] for row in rows] == list(range(4, 30, 2))
    for row in rows:
        target = row["gm_id"]
        overdrive = square_law_overdrive(target)
        assert row["id"] == f"n-tt-L8-g{target}"
        assert row["vgs"] == pytest.approx(VT + overdrive, abs=1e-3)
        assert row["id_w"] == pytest.approx((LEAK + K / 2 * overdrive**2) / 10.0, rel=0.02)
        assert row["gm_gds"] == pytest.approx(target / LAMBDA, rel=0.02)
        drain_current = LEAK + K / 2 * overdrive**2
        assert row["ft_hz"] == pytest.approx(target * drain_current / (2 * math.pi * CGG), rel=0.02)


def test_pfet_row_names():
    rows = gmid.table_rows(square_law_curves(), "pfet_01v8", "ss", 4)
    assert rows[2]["id"] == "p-ss-L4-g8"


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["rising", "falling"])
def test_hump_takes_highest_crossing(order):
    # gm/ID rises to a peak, falls, rises over a hump, then falls
    knots = [0.0, 0.3, 0.6, 0.7, 1.8]
    values = [10.0, 30.0, 18.0, 19.0, 2.0]
    rows = {row["gm_id"]: row for row in gmid.table_rows(profile_curves(knots, values, order), "pfet_01v8", "tt", 2)}
    assert max(rows) == 30
    assert rows[30]["vgs"] == pytest.approx(0.3, abs=1e-3)
    assert rows[20]["vgs"] == pytest.approx(0.3 + 10 / 12 * 0.3, abs=2e-3)
    assert rows[18]["vgs"] == pytest.approx(0.7 + 1.1 / 17, abs=2e-3)
    assert rows[4]["vgs"] == pytest.approx(0.7 + 15 * 1.1 / 17, abs=2e-3)
    assert 2 not in rows


@pytest.mark.parametrize(
    "values, peak",
    [([10.0, 30.0, 20.0, 25.0, 5.0], 0.2), ([10.0, 25.0, 20.0, 30.0, 5.0], 0.4)],
    ids=["first-higher", "second-higher"],
)
@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_segment_starts_at_peak(values, peak, reverse):
    vgs = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    gm_id = np.array(values)
    drain_current = np.array([1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    if reverse:
        vgs, gm_id, drain_current = vgs[::-1], gm_id[::-1], drain_current[::-1]
    segment = gmid.inversion_segment(vgs, gm_id, drain_current)
    assert vgs[segment][0] == pytest.approx(peak)
    assert np.all(np.diff(vgs[segment]) > 0)
    assert vgs[segment][-1] == pytest.approx(0.5)


def test_segment_ignores_points_below_current_floor():
    vgs = np.array([0.1, 0.2, 0.3, 0.4])
    gm_id = np.array([40.0, 28.0, 20.0, 10.0])
    drain_current = np.array([1e-16, 1e-12, 1e-10, 1e-8])
    segment = gmid.inversion_segment(vgs, gm_id, drain_current)
    assert vgs[segment][0] == pytest.approx(0.2)


def test_segment_without_fall_raises():
    with pytest.raises(ValueError):
        gmid.inversion_segment([0.1, 0.2, 0.3], [10.0, 20.0, 30.0], [1e-9, 2e-9, 3e-9])


def test_segment_all_below_floor_raises():
    with pytest.raises(ValueError):
        gmid.inversion_segment([0.1, 0.2, 0.3], [30.0, 20.0, 10.0], [1e-20, 1e-19, 1e-18])


# ngspice deck and output
def test_deck_names_the_saved_vectors():
    text = gmid.deck("ss", Path("/kit/sky130.lib.spice"))
    assert ".lib /kit/sky130.lib.spice ss" in text
    assert ".temp 0" in text
    assert "vndrain ndrain 0 0.3" in text
    assert "vpdrain pdrain 0 -0.3" in text
    assert "egate pgate 0 ngate 0 -1" in text
    assert "xn8 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=8" in text
    assert "xp1 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1" in text
    assert "dc vgate 0 1.8 0.005" in text
    for name in gmid.expected_columns():
        assert text.count(name) == 2
    assert "@m.xn4.msky130_fd_pr__nfet_01v8_lvt[cgg]" in text


def write_sweep(path, rows=None, header=None, edit=None):
    vgs = sweep_vgs()
    columns = gmid.expected_columns()
    header = header or ["v-sweep"] + columns
    lines = [" ".join(header)]
    for index, value in enumerate(vgs[:rows] if rows else vgs):
        fields = [f"{value:.8e}"] + [f"{1e-6 * (index + 1) * (column + 1):.8e}" for column in range(len(columns))]
        lines.append(" ".join(fields))
    if edit:
        lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parse_sweep_reads_columns(tmp_path):
    sweep = gmid.parse_sweep(write_sweep(tmp_path / "sweep.txt"))
    name = gmid.vector("pfet_01v8", 8, "gds")
    column = gmid.expected_columns().index(name) + 1
    assert sweep[name][2] == pytest.approx(1e-6 * 3 * column)
    assert sweep["vgs"][-1] == pytest.approx(1.8)
    assert len(sweep["vgs"]) == 361


def test_parse_sweep_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.parse_sweep(tmp_path / "absent.txt")


def test_parse_sweep_empty_file_raises(tmp_path):
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(ValueError):
        gmid.parse_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
        lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:],
        lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:],
        lambda lines: lines[:5] + [" ".join(["nan"] + lines[5].split()[1:])] + lines[6:],
        lambda lines: lines[:-1],
        lambda lines: lines[:1],
    ],
    ids=["bad-number", "short-row", "long-row", "nan", "truncated", "header-only"],
)
def test_parse_sweep_garbled_raises(tmp_path, edit):
    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "sweep.txt", edit=edit))


def test_parse_sweep_wrong_header_raises(tmp_path):
    columns = gmid.expected_columns()
    swapped = ["v-sweep", columns[1], columns[0]] + columns[2:]
    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "sweep.txt", header=swapped))


def test_parse_sweep_wrong_steps_raises(tmp_path):
    def shift(lines):
        fields = lines[3].split()
        fields[0] = "1.2e-02"
        return lines[:3] + [" ".join(fields)] + lines[4:]

    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "sweep.txt", edit=shift))


def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def test_run_corner_without_output_raises(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text("* empty\n")
    with pytest.raises(FileNotFoundError):
        gmid.run_corner("tt", library, fake_ngspice(tmp_path, "exit 0"))


def test_run_corner_failing_simulator_raises(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text("* empty\n")
    with pytest.raises(RuntimeError):
        gmid.run_corner("tt", library, fake_ngspice(tmp_path, "echo broken >&2; exit 1"))


def test_run_corner_garbled_output_raises(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text("* empty\n")
    with pytest.raises(ValueError):
        gmid.run_corner("tt", library, fake_ngspice(tmp_path, "echo 'v-sweep 0.0' > sweep.txt"))


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        gmid.library_path()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        gmid.library_path()


# tables and lookup
def test_table_round_trip_and_lookup(tmp_path):
    rows = gmid.table_rows(square_law_curves(), "nfet_01v8_lvt", "ff", 4)
    path = gmid.table_path("nfet_01v8_lvt", "ff", tmp_path)
    gmid.write_table(path, gmid.header_comment("nfet_01v8_lvt", "ff", "45"), rows)
    row = gmid.lookup("nfet_01v8_lvt", "ff", 4, 10, tmp_path)
    assert row["id"] == "n-ff-L4-g10"
    assert row["vgs"] == pytest.approx(VT + square_law_overdrive(10), abs=1e-3)
    with pytest.raises(KeyError):
        gmid.lookup("nfet_01v8_lvt", "ff", 8, 10, tmp_path)
    with pytest.raises(KeyError):
        gmid.lookup("nfet_01v8_lvt", "ff", 4, 11, tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid.lookup("pfet_01v8", "ff", 4, 10, tmp_path)
    with pytest.raises(KeyError):
        gmid.lookup("nfet_01v8_lvt", "nokit", 4, 10, tmp_path)


def test_header_comment_names_corner_and_bias():
    comment = gmid.header_comment("pfet_01v8", "ss", "45")
    assert comment.startswith("# Generated by `python3 sizing/gmid.py`")
    assert "section ss, 0 C" in comment and "VSD = 0.3 V" in comment and "do not edit" in comment
    assert "section ff, 100 C" in gmid.header_comment("nfet_01v8_lvt", "ff", "45")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "id,L_um,gm_id,id_w,vgs,gm_gds,ft_hz\nn-tt-L4-g10,4,10,1e-6,0.6,90,7e7\n",
        "# Generated by x\nid,L_um,gm_id,id_w,vgs,gm_gds,ft_hz\n",
        "# Generated by x\nid,L_um,gm_id,id_w,vgs,gm_gds\nn-tt-L4-g10,4,10,1e-6,0.6,90\n",
        "# Generated by x\nid,L_um,gm_id,id_w,vgs,gm_gds,ft_hz\nn-tt-L4-g10,4,10,1e-6,zero,90,7e7\n",
        "# Generated by x\nid,L_um,gm_id,id_w,vgs,gm_gds,ft_hz\nn-tt-L4-g10,4,10,1e-6,0.6,90\n",
    ],
    ids=["empty", "no-comment", "no-rows", "missing-column", "bad-number", "short-row"],
)
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        gmid.read_table(path)


# committed tables
@pytest.mark.parametrize("corner", sorted(gmid.CORNERS))
@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_committed_table_is_consistent(device, corner):
    rows = gmid.read_table(gmid.table_path(device, corner))
    assert f"section {corner}," in gmid.table_path(device, corner).read_text().splitlines()[0]
    for length in gmid.LENGTHS:
        mine = [row for row in rows if row["L_um"] == length]
        assert [row["gm_id"] for row in mine][:4] == [4, 6, 8, 10]
        for row in mine:
            assert row["id"] == f"{gmid.DEVICES[device]}-{corner}-L{length}-g{row['gm_id']}"
        assert np.all(np.diff([row["vgs"] for row in mine]) < 0)
        assert np.all(np.diff([row["id_w"] for row in mine]) < 0)


def test_committed_longer_channel_carries_less_current():
    for gm_id in (10, 16, 20):
        short = gmid.lookup("nfet_01v8_lvt", "tt", 4, gm_id)
        long = gmid.lookup("nfet_01v8_lvt", "tt", 8, gm_id)
        assert 1.5 < short["id_w"] / long["id_w"] < 2.5


def test_check_prints_row(capsys):
    assert gmid.main(["--check", "nfet_01v8_lvt", "tt", "8", "20"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0] == ",".join(gmid.COLUMNS)
    assert output[1].startswith("n-tt-L8-g20,8,20,")


def test_check_missing_row_fails(capsys):
    assert gmid.main(["--check", "nfet_01v8_lvt", "tt", "8", "21"]) == 1
    assert "no row n-tt-L8-g21" in capsys.readouterr().err
