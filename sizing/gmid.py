# gm/ID tables for nfet_01v8_lvt and pfet_01v8

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TABLES = Path(__file__).resolve().parent / "tables"
KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 100.0}
DEVICES = {"nfet_01v8_lvt": "n", "pfet_01v8": "p"}
LENGTHS = (1, 2, 4, 8)
WIDTH = 10.0
VDS = 0.3
VGS_STOP = 1.8
VGS_STEP = 0.005
QUANTITIES = ("id", "gm", "gds", "cgg")
GM_ID_FIRST = 4
GM_ID_STEP = 2
COLUMNS = ("id", "L_um", "gm_id", "id_w", "vgs", "gm_gds", "ft_hz")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
OUTPUT = "sweep.txt"
TIMEOUT = 600
PARALLEL = 2
# The device's gm must agree with d|ID|/dVGS of the sweep to this fraction.
DERIVATIVE_TOLERANCE = 0.05
# Sweep points below 1 fA/um (W = 10 um) lie below any bias of the design and are left out.
CURRENT_FLOOR = 1e-14


def instance(device, length):
    return f"x{DEVICES[device]}{length}"


def vector(device, length, quantity):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def expected_columns():
    return [vector(d, length, q) for d in DEVICES for length in LENGTHS for q in QUANTITIES]


def sweep_points():
    return int(round(VGS_STOP / VGS_STEP)) + 1


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT / LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"kit library not found: {path}")
    return path


def deck(corner, library):
    lines = [
        f"* gm/ID sweep, {KIT} section {corner}",
        f".lib {library} {corner}",
        f".temp {CORNERS[corner]:g}",
        "vgate ngate 0 0",
        "* pfet gate at -VSG, source and bulk at 0",
        "egate pgate 0 ngate 0 -1",
        f"vndrain ndrain 0 {VDS:g}",
        f"vpdrain pdrain 0 {-VDS:g}",
    ]
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    geometry = f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}"
    for device, letter in DEVICES.items():
        for length in LENGTHS:
            lines.append(
                f"{instance(device, length)} {letter}drain {letter}gate 0 0 "
                f"sky130_fd_pr__{device} w={WIDTH:g} l={length:g} {geometry}"
            )
    vectors = " ".join(expected_columns())
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}",
        f"wrdata {OUTPUT} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice output: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"empty ngspice output: {path}")
    header = lines[0].split()
    columns = expected_columns()
    if header != ["v-sweep"] + columns:
        raise ValueError(f"unexpected columns in {path}: {header[:3]}...")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if len(data) != sweep_points():
        raise ValueError(f"{path}: {len(data)} sweep points, expected {sweep_points()}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    expected = np.linspace(0.0, VGS_STOP, sweep_points())
    if not np.allclose(data[:, 0], expected, atol=VGS_STEP / 10):
        raise ValueError(f"{path}: sweep does not run 0 to {VGS_STOP} V in {VGS_STEP} V steps")
    sweep = {"vgs": data[:, 0]}
    for index, name in enumerate(columns, start=1):
        sweep[name] = data[:, index]
    return sweep


def characteristics(vgs, drain_current, gm, gds, cgg, width):
    vgs = np.abs(np.asarray(vgs, dtype=float))
    drain_current = np.abs(np.asarray(drain_current, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if not (len(vgs) == len(drain_current) == len(gm) == len(gds) == len(cgg)):
        raise ValueError("sweep vectors differ in length")
    if np.any(drain_current == 0) or np.any(gds == 0) or np.any(cgg == 0):
        raise ValueError("zero current, gds or cgg in sweep")
    return {
        "vgs": vgs,
        "id": drain_current,
        "gm": gm,
        "gm_id": gm / drain_current,
        "id_w": drain_current / width,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
    }


def inversion_segment(vgs, gm_id, drain_current):
    """Indices, by rising VGS, from the gm/ID peak above the current floor to the sweep end."""
    vgs = np.asarray(vgs, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if not (len(vgs) == len(gm_id) == len(drain_current)):
        raise ValueError("sweep vectors differ in length")
    order = np.argsort(vgs, kind="stable")
    if np.any(np.diff(vgs[order]) <= 0):
        raise ValueError("repeated VGS in sweep")
    usable = np.isfinite(gm_id[order]) & (drain_current[order] > CURRENT_FLOOR)
    if not np.any(usable):
        raise ValueError("no sweep point above the current floor")
    start = int(np.argmax(np.where(usable, gm_id[order], -np.inf)))
    segment = order[start:]
    if len(segment) < 2 or not np.all(usable[start:]):
        raise ValueError("current falls below the floor after the gm/ID peak")
    return segment


def crossing(vgs, gm_id, curve, target):
    """Highest VGS where the interpolated gm/ID equals target, or None."""
    above = gm_id - target
    for index in range(len(vgs) - 2, -1, -1):
        left, right = above[index], above[index + 1]
        if right == 0:
            return float(vgs[index + 1])
        if left * right < 0:
            return brentq(lambda v: curve(v) - target, vgs[index], vgs[index + 1], xtol=1e-9)
    if above[0] == 0:
        return float(vgs[0])
    return None


def check_derivative(vgs, drain_current, gm, tolerance=DERIVATIVE_TOLERANCE):
    numeric = np.gradient(drain_current, vgs)
    error = np.max(np.abs(numeric[1:-1] / gm[1:-1] - 1)) if len(vgs) > 2 else 0.0
    if error > tolerance:
        raise ValueError(f"device gm differs from d|ID|/dVGS by {error:.1%}")


def table_rows(curves, device, corner, length):
    segment = inversion_segment(curves["vgs"], curves["gm_id"], curves["id"])
    vgs = curves["vgs"][segment]
    gm_id = curves["gm_id"][segment]
    check_derivative(vgs, curves["id"][segment], curves["gm"][segment])
    curve = PchipInterpolator(vgs, gm_id)
    logs = {
        name: PchipInterpolator(vgs, np.log(curves[name][segment]))
        for name in ("id_w", "gm_gds", "ft_hz")
    }
    rows = []
    target = GM_ID_FIRST
    while target <= gm_id[0]:
        point = crossing(vgs, gm_id, curve, target)
        if point is not None:
            rows.append(
                {
                    "id": f"{DEVICES[device]}-{corner}-L{length}-g{target}",
                    "L_um": length,
                    "gm_id": target,
                    "id_w": float(np.exp(logs["id_w"](point))),
                    "vgs": float(point),
                    "gm_gds": float(np.exp(logs["gm_gds"](point))),
                    "ft_hz": float(np.exp(logs["ft_hz"](point))),
                }
            )
        target += GM_ID_STEP
    if not rows:
        raise ValueError(f"{device} {corner} L={length}: no gm/ID row in range")
    return rows


def sweep_rows(sweep, device, corner):
    rows = []
    for length in LENGTHS:
        curves = characteristics(
            sweep["vgs"],
            *(sweep[vector(device, length, q)] for q in QUANTITIES),
            width=WIDTH,
        )
        try:
            rows += table_rows(curves, device, corner, length)
        except ValueError as error:
            raise ValueError(f"{device} {corner} L={length}: {error}") from None
    return rows


def ngspice_version(ngspice="ngspice"):
    result = subprocess.run([ngspice, "--version"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"cannot read the version of {ngspice}")
    return match.group(1)


def run_corner(corner, library, ngspice="ngspice"):
    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.sp").write_text(deck(corner, library))
        result = subprocess.run(
            [ngspice, "-b", "sweep.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=TIMEOUT,
        )
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on corner {corner}: {result.stderr[-2000:]}")
        return parse_sweep(folder / OUTPUT)


def header_comment(device, corner, version):
    sign = "VSD" if DEVICES[device] == "p" else "VDS"
    gate = "VSG" if DEVICES[device] == "p" else "VGS"
    return (
        f"# Generated by `python3 sizing/gmid.py` (make tables); do not edit. "
        f"{KIT} sky130_fd_pr__{device}, {LIBRARY} section {corner}, {CORNERS[corner]:g} C, "
        f"{sign} = {VDS:g} V, bulk at source, W = {WIDTH:g} um, ngspice-{version} "
        f".dc sweep of {gate} 0 to {VGS_STOP:g} V in {VGS_STEP * 1000:g} mV steps; "
        f"rows interpolated (PCHIP) at fixed gm/ID, at the highest {gate} where gm/ID crosses more than once; vgs is {gate}, id_w is |ID|/W in A/um, "
        f"ft_hz = gm/(2 pi cgg)."
    )


def format_row(row):
    return [
        row["id"],
        f"{row['L_um']:d}",
        f"{row['gm_id']:d}",
        f"{row['id_w']:.4e}",
        f"{row['vgs']:.4f}",
        f"{row['gm_gds']:.4g}",
        f"{row['ft_hz']:.4e}",
    ]


def write_table(path, comment, rows):
    with open(path, "w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(format_row(row))


def table_path(device, corner, tables=TABLES):
    return Path(tables) / f"{device}_{corner}.csv"


def read_table(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise ValueError(f"{path}: missing generated-file comment")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields")
        try:
            row = {"id": fields[0], "L_um": int(fields[1]), "gm_id": int(fields[2])}
            for name, field in zip(COLUMNS[3:], fields[3:]):
                row[name] = float(field)
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def lookup(device, corner, length, gm_id, tables=TABLES):
    if device not in DEVICES or corner not in CORNERS:
        raise KeyError(f"no table for {device} {corner}")
    for row in read_table(table_path(device, corner, tables)):
        if row["L_um"] == length and row["gm_id"] == gm_id:
            return row
    raise KeyError(f"no row {DEVICES[device]}-{corner}-L{length}-g{gm_id}")


def generate(tables=TABLES, ngspice="ngspice"):
    library = library_path()
    version = ngspice_version(ngspice)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        sweeps = dict(zip(CORNERS, pool.map(lambda c: run_corner(c, library, ngspice), CORNERS)))
    tables = Path(tables)
    tables.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, sweep in sweeps.items():
        for device in DEVICES:
            path = table_path(device, corner, tables)
            write_table(path, header_comment(device, corner, version), sweep_rows(sweep, device, corner))
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 devices")
    parser.add_argument(
        "--check",
        nargs=4,
        metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
        help="print one row of the committed tables",
    )
    arguments = parser.parse_args(argv)
    if arguments.check:
        device, corner, length, gm_id = arguments.check
        try:
            row = lookup(device, corner, int(length), int(gm_id))
        except (KeyError, ValueError, FileNotFoundError) as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        print(",".join(COLUMNS))
        print(",".join(format_row(row)))
        return 0
    start = time.monotonic()
    for path in generate():
        print(f"wrote {path}")
    print(f"done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
