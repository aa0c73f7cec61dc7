"""vetref leakage bench: off devices on the high-gain nodes (DR-5)"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MINUTES = 10

# Off devices on the core's and the buffer's nodes, found by the nets at their terminals
# (block, gate net, drain net), so that the drawn core's extracted netlist is read as the schematic is.
# The buffer holds V8 and VOUT at VSS until ready (RDYB) and while off (EN_B); the test
# multiplexer's gates from VOUT are off with TSEL = 00. V7 has no off device.
TARGETS = (
    ("vr_core", "EN", "V1"),
    ("vr_core", "EN", "V2G"),
    ("vr_start", "SUG", "V2"),
    ("vr_buf", "RDYB", "V8"),
    ("vr_buf", "EN_B", "V8"),
    ("vr_buf", "RDYB", "VOUT"),
    ("vr_buf", "EN_B", "VOUT"),
    ("vr_tmux", "TOUT", "VOUT"),
    ("vr_tmux", "TOUTB", "VOUT"),
)
# The high-gain nodes, held to 50 pA unmatched at ff, 1.98 V, 100 C (DR-5): leak_worst_pa is theirs.
# VOUT (the ladder's 120 kOhm) is printed beside them; dvout_uv shows what all of them together move.
HIGH_GAIN = ("V1", "V2G", "V2", "V8")
NODES = HIGH_GAIN + ("VOUT",)
MOS = re.compile(r"^[xXmM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|no such vector|simulation\(s\) aborted", re.M)

DECK = """\
* leakage: whole IP at mid code with the off devices {mode}
.include {header}
.include {netlist}
{top}

* supply and pins through 1 kOhm: mid code, TSEL = 00
vdd vdd 0 dc {{vdd}}
rpd pd 0 1k
vt4 t4i 0 {{vdd}}
rt4 t4i t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rs1 ts1 0 1k
rs0 ts0 0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 ts1 ts0 vout tp vetref

* loads
rlad vout 0 120k
cl vout 0 10p
rtp tp 0 100meg
ctp tp 0 30p

.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6

.control
op
let vout = v(vout)
let v5_vx = v(xdut.xana.v5) / v(xdut.xana.vx)
let vr1_mv = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
print vout v5_vx vr1_mv
{prints}
.endc
.end
"""


class LeakageError(Exception):
    """A netlist or a run cannot be read."""


def joined(text):
    """The netlist with its continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


def subcircuits(text):
    """Each subcircuit's text by lower-case name, from a joined netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def rewritten(text, cells, changed):
    """The whole netlist with the changed subcircuits in place of the original ones."""
    for block, body in changed.items():
        text = text.replace(cells[block], body, 1)
    return text


def find_targets(cells):
    """(block, instance line) of each off device; a target that matches nothing is an error."""
    found = []
    for block, gate, drain in TARGETS:
        text = cells.get(block)
        if text is None:
            raise LeakageError(f"the netlist has no subcircuit {block}")
        lines = [line for line in text.split("\n") if (match := MOS.match(line.strip()))
                 and match.group(2).lower() == gate.lower() and match.group(1).lower() == drain.lower()]
        if not lines:
            raise LeakageError(f"{block}: no device with gate {gate} and drain {drain}")
        found += [(block, drain.upper(), line.strip()) for line in lines]
    return found


def with_ammeters(cells, targets):
    """Each off device's drain through its own 0 V source, named vlk<k> in its block."""
    out = dict(cells)
    names = []
    for index, (block, drain, line) in enumerate(targets):
        match = MOS.match(line)
        moved = line.replace(f" {match.group(1)} ", f" lk{index} ", 1)
        out[block] = out[block].replace(line, f"{moved}\nvlk{index} {match.group(1)} lk{index} 0", 1)
        names.append((block, drain, f"vlk{index}"))
    return out, names


def without(cells, targets):
    out = dict(cells)
    for block, _, line in targets:
        out[block] = out[block].replace(line, "* removed: " + line, 1)
    return out


def instance_path(block):
    return {"vr_core": "xdut.xana.xcore", "vr_start": "xdut.xana.xstart",
            "vr_buf": "xdut.xana.xbuf", "vr_tmux": "xdut.xana.xtmux"}[block]


def parse(stdout, code, needed):
    """Figures that a run printed; a failed run or a missing figure is an error."""
    figures = {}
    for line in stdout.split("\n"):
        if match := FIGURE.match(line.strip()):
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in figures]
    if code or missing or ERROR.search(stdout):
        raise LeakageError(f"the run failed (exit {code}, missing {missing})")
    return figures


def bipolars_on(figures):
    return figures["v5_vx"] < 1.46 and figures["vr1_mv"] > 30 and abs(figures["vout"] - 0.6) < 0.05


def summary(leaks, vout_with, vout_without):
    """Figures from the ammeters' currents (A, by node) and the two outputs (V). Each node's
    figure is the sum of its devices' magnitudes, the worst case; a node with no ammeter is an error."""
    figures = {}
    for node in NODES:
        currents = leaks.get(node)
        if not currents:
            raise LeakageError(f"no off device was metered on {node}")
        figures[f"leak_{node.lower()}_pa"] = sum(abs(value) for value in currents) * 1e12
    figures["leak_worst_pa"] = max(figures[f"leak_{node.lower()}_pa"] for node in HIGH_GAIN)
    figures["dvout_uv"] = abs(vout_with - vout_without) * 1e6
    return figures


def run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=MINUTES * 60)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = joined(Path(netlist).read_text())
    cells = subcircuits(text)
    top = "\n".join(line for line in (ROOT / "ip" / "vetref.spice").read_text().split("\n")
                    if not line.lower().startswith(".include"))
    try:
        targets = find_targets(cells)
        metered, names = with_ammeters(cells, targets)
        (folder / "cells_metered.spice").write_text(rewritten(text, cells, metered))
        (folder / "cells_removed.spice").write_text(rewritten(text, cells, without(cells, targets)))
        prints = "\n".join(f"let lk_{index} = i(v.{instance_path(block)}.{name})\nprint lk_{index}"
                           for index, (block, _, name) in enumerate(names))
        first = run(folder, "with", DECK.format(mode="in place", header=header, netlist="cells_metered.spice",
                                                 top=top, prints=prints))
        with_figures = parse(first.stdout, first.returncode,
                             ["vout", "v5_vx", "vr1_mv"] + [f"lk_{index}" for index in range(len(names))])
        second = run(folder, "without", DECK.format(mode="removed", header=header, netlist="cells_removed.spice",
                                                     top=top, prints=""))
        without_figures = parse(second.stdout, second.returncode, ["vout", "v5_vx", "vr1_mv"])
    except LeakageError as error:
        print(f"leakage: {error}; see {folder}", file=sys.stderr)
        return 1
    if not (bipolars_on(with_figures) and bipolars_on(without_figures)):
        print("leakage: an operating point is not the conducting one", file=sys.stderr)
        return 1
    leaks = {}
    for index, (_, drain, _) in enumerate(names):
        leaks.setdefault(drain, []).append(with_figures[f"lk_{index}"])
    try:
        figures = summary(leaks, with_figures["vout"], without_figures["vout"])
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    figures["bipolar_on"] = 1
    figures["off_devices"] = len(targets)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
