"""vetref logic bench: tb/vr_ctrl_tb.sv in Icarus, on the RTL and on the synthesised netlist

Prints failures and unknown_outputs (the sums over both views) and each view's own counts.
Exits non-zero when a tool or file is missing, a compile or a run fails, or the bench's output
holds a line that is not one of its own forms or lacks a count.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb" / "vr_ctrl_tb.sv"
RTL = ROOT / "rtl" / "vr_ctrl.sv"
NETLIST = ROOT / "build" / "vr_ctrl.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# What the bench must have done: every input vector, every output, two reset phases (X and Z)
VECTORS = 256
OUTPUTS = 16
RESET_PHASES = 2
COUNTS = ("vectors", "outputs", "reset_checks", "failures", "unknown_outputs", "unpowered_unknown")
# Miss lines copied to the bench's output for each view; the rest stay in its log
SHOWN = 20
# A run of both views takes about a second; this only stops a hung simulator.
RUN_TIMEOUT_S = 300

FAIL = re.compile(r"^fail (0x[0-9a-f]{2}|reset_x|reset_z) (\w+) got ([01xz]) expected ([01])$")
UNKNOWN = re.compile(r"^unknown (reset_x|reset_z) (\w+) ([xz])$")
COUNT = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def parse_log(text):
    """Counts of one run of the bench. Every line must be one of the bench's forms, each count
    printed once, 'done' last, and the fail and unknown lines must agree with their counts."""
    counts = {}
    fails = unknowns = 0
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if done:
            raise BenchError(f"line {number} after 'done': {line!r}")
        if line == "done":
            done = True
        elif FAIL.match(line):
            fails += 1
        elif UNKNOWN.match(line):
            unknowns += 1
        elif (m := COUNT.match(line)) and m.group(1) in COUNTS:
            if m.group(1) in counts:
                raise BenchError(f"line {number}: {m.group(1)} printed twice")
            counts[m.group(1)] = int(m.group(2))
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    if not done:
        raise BenchError("the bench did not finish (no 'done' line)")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"counts missing: {', '.join(missing)}")
    if counts["vectors"] != VECTORS or counts["outputs"] != OUTPUTS:
        raise BenchError(f"{counts['vectors']} vectors of {counts['outputs']} outputs checked, "
                         f"expected {VECTORS} of {OUTPUTS}")
    if counts["reset_checks"] != RESET_PHASES * OUTPUTS:
        raise BenchError(f"{counts['reset_checks']} reset checks, expected {RESET_PHASES * OUTPUTS}")
    if fails != counts["failures"]:
        raise BenchError(f"{fails} fail lines against failures = {counts['failures']}")
    if unknowns != counts["unknown_outputs"]:
        raise BenchError(f"{unknowns} unknown lines against unknown_outputs = {counts['unknown_outputs']}")
    return counts


def check_view(view, counts):
    """The netlist's reset test means something only if its cells model their supplies: with both
    supplies at 0, every output of the kit's power-aware models must be X."""
    if view == "netlist" and counts["unpowered_unknown"] != RESET_PHASES * OUTPUTS:
        raise BenchError(f"netlist: {counts['unpowered_unknown']} of {RESET_PHASES * OUTPUTS} outputs "
                         "unknown while unpowered; the cell models' supply pins are not in effect")


def run(cmd, cwd, what):
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {RUN_TIMEOUT_S} s")
    if done.returncode != 0:
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return done


def sources(view):
    if view == "rtl":
        return ["-DUSE_POWER_PINS", str(TB), str(RTL)]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    files = [NETLIST, kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for f in files:
        if not f.is_file():
            raise BenchError(f"missing {f}" + (" (make logic)" if f == NETLIST else ""))
    # FUNCTIONAL: the cells' zero-delay models with their supply pins; the bench's frame sets the timing.
    return ["-DUSE_POWER_PINS", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(TB)] + [str(f) for f in files]


def simulate(view, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = work / f"vr_ctrl_{view}.vvp"
    log = work / f"vr_ctrl_{view}.log"
    run(["iverilog", "-g2012", "-o", str(image)] + sources(view), work, f"{view}: iverilog")
    done = run(["vvp", "-n", str(image)], work, f"{view}: vvp")
    log.write_text(done.stdout + done.stderr)
    if done.stderr.strip():
        raise BenchError(f"{view}: vvp wrote to stderr:\n{done.stderr}")
    counts = parse_log(done.stdout)
    check_view(view, counts)
    return counts, done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "unknown_outputs": 0}
    try:
        for view in ("rtl", "netlist"):
            counts, text = simulate(view, work)
            misses = [line for line in text.splitlines() if line.startswith(("fail ", "unknown "))]
            for line in misses[:SHOWN]:
                print(f"# {view}: {line}")
            if len(misses) > SHOWN:
                print(f"# {view}: {len(misses) - SHOWN} more in {work / f'vr_ctrl_{view}.log'}")
            for name in totals:
                print(f"{name}_{view} = {counts[name]}")
                totals[name] += counts[name]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
