"""vetref model bench: block runs, fitted model, and the whole IP over temperature"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import vetref_model as model  # noqa: E402

TEMPERATURES = model.TEMPERATURES
MINUTES = 10
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PASSIVE = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}

# Resistor chains of the core, between these nets (schematic: one device; drawn: series units)
CHAINS = {"r5a": ("v5", "vx"), "r5b": ("vx", "vss"), "r1": ("v6", "ve1"), "r6a": ("v6", "vy"), "r6b": ("vy", "vss")}
STOPS = {"v5", "vx", "v6", "ve1", "vy", "vss"}
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_xhigh_po\w*)\s*(.*)$", re.I)

# Bipolar replicas and string parts
REPLICA_DOUBLE = 2.0  # second replica of Q2 at twice the current, for the ideality
UNIT_CURRENT = 1.67e-6  # A, IZC through one trim unit
SWITCH_CURRENT = 1.67e-6  # A
STRING_LEVEL = 0.58  # V, where the string's units and switches sit
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^\s*(block|whole)_point\s+(\d+)\s*$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|no such vector|"
                   r"^Too (few|many) parameters for subcircuit", re.M)

# Windows of the circuit's true operating point
V5_VX_MAX = 1.46
VR1_MIN = 0.030  # V
VOUT_WINDOW = (0.3, 0.9)  # V

BLOCK_PROBES = ("v5", "vx", "v6", "ve1", "vy", "i5", "i6", "e2", "e2d", "e1",
                "ir5a", "ir5b", "ir1", "ir6a", "ir6b", "vunit", "vswitch", "vt0", "izc")


class BenchError(Exception):
    """A simulation failed or its output cannot be read."""


# Netlist

def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", joined)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(1).split("\n")[1:]


def core_chains(text):
    """{name: [(model, parameters), ...]} for R1, R5A, R5B, R6A, R6B of vr_core, unit by unit."""
    edges = []
    for line in subcircuit(text, "vr_core"):
        match = RESISTOR.match(line.strip())
        if not match:
            continue
        a, b = match.group(2).lower(), match.group(3).lower()
        if a == b:
            continue  # dummy unit
        parameters = match.group(6).split("$")[0].strip()
        edges.append((a, b, match.group(4), match.group(5), parameters))
    chains = {}
    for name, (start, end) in CHAINS.items():
        found = [chain for chain in walks(edges, start) if chain[0] == end]
        if len(found) != 1:
            raise BenchError(f"vr_core: {len(found)} resistor chains from {start} to {end}, not one")
        chains[name] = found[0][1]
    return chains


def trim_unit(text):
    """(width, length) of the trim string's one-unit segment xr0_0 in vr_rtrim; the block run copies it."""
    for line in subcircuit(text, "vr_rtrim"):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == "xr0_0":
            values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", " ".join(fields[1:])))
            try:
                width, length = float(values["w"]), float(values["l"])
            except (KeyError, ValueError):
                raise BenchError(f"vr_rtrim: no W and L on {line.strip()!r}") from None
            if width <= 0 or length <= 0:
                raise BenchError(f"vr_rtrim: W or L not positive on {line.strip()!r}")
            return width, length
    raise BenchError("vr_rtrim: no unit xr0_0")


def walks(edges, start):
    """Every resistor chain from start through inner nets to a stop net: (end, units)."""
    result = []
    for first in [edge for edge in edges if start in edge[:2]]:
        units, node, edge, used = [], start, first, set()
        while True:
            used.add(id(edge))
            units.append(edge[2:])
            node = edge[1] if edge[0] == node else edge[0]
            if node in STOPS:
                break
            following = [other for other in edges if node in other[:2] and id(other) not in used]
            if len(following) != 1:
                raise BenchError(f"vr_core: resistor net {node} ends or branches")
            edge = following[0]
        result.append((node, units))
    return result


def chain_lines(name, units, top, bottom):
    """A copy of one chain between nets top and bottom, with the units' own substrate net."""
    lines, nodes = [], [top] + [f"{name}_{index}" for index in range(1, len(units))] + [bottom]
    for index, (substrate, device, parameters) in enumerate(units):
        substrate = "0" if substrate.lower() in ("vss", "0") else substrate
        lines.append(f"x{name}_u{index} {nodes[index]} {nodes[index + 1]} {substrate} {device} {parameters}")
    return lines


# Decks

BLOCK_DECK = """\
* model: block runs of vetref from 0 to 100 C
.include {header}
.include {netlist}

vdd vdd 0 dc {{vdd}}
vdds vdds 0 dc {{vdd}}

* core with its start-up, loop closed
xcore vdd 0 vdd v1 v2 v2 v5 vx v6 ve1 v7 v8 vza vzb vcp vr_core
xstart vdds 0 vdd v2 v6 ve1 rdy vr_start

* buffer on the core's copies, string shorted through an ammeter
xbuf vdd 0 0 vdd vo vt v7 v8 vza vzb vr_buf
vizc vo vt 0
rlad vo 0 120k

* copies of Mp5 and Mp6 with their cascodes at the core's gate, cascode bias and drain voltages
{mirror}

* Q2 at the replica current and twice it, Q1's eight emitters at the replica current
iq2 0 e2 dc 1u
xq2r 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
iq2d 0 e2d dc 2u
xq2d 0 0 e2d sky130_fd_pr__pnp_05v5_W3p40L3p40
iq1 0 e1 dc 1u
{q1}

* copies of the core's resistor chains at the core's voltages
{chains}

* one trim unit and one segment switch at the string's level
vlevel level 0 dc {level}
iunit 0 unit dc {unit_current}
xunit unit level 0 sky130_fd_pr__res_xhigh_po w={width} l={unit_length}
isw 0 swd dc {switch_current}
xsw swd vdd level 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

.nodeset v(v5)=0.68 v(v6)=0.68 v(ve1)=0.63 v(vx)=0.45 v(xcore.vy)=0.45 v(v2)=0.8 v(v1)=0.8
+ v(xstart.da)={{vdd-0.88}} v(xstart.s)=0.22 v(xstart.td)=0.34 v(xstart.ok)={{vdd-0.05}}
+ v(xstart.dl)={{vdd}} v(xstart.dlb)=0 v(xstart.sug)=0 v(rdy)={{vdd}}
+ v(vo)=0.57 v(vt)=0.57 v(vzb)=0.5 v(vza)=0.5 v(v7)=0.95 v(v8)=1.1 v(vcp)={{vdd-1.2}}
+ v(xcore.p3)={{vdd-0.25}} v(xcore.p4)={{vdd-0.25}} v(xcore.p5)={{vdd-0.25}} v(xcore.p6)={{vdd-0.25}}
+ v(xcore.p7)={{vdd-0.25}} v(xcore.p8)={{vdd-0.25}} v(xbuf.m7)=0.53 v(xbuf.m8)=0.53

.option reltol=1e-5
.control
{steps}
.endc
.end
"""

BLOCK_STEP = """\
set temp = {temp}
alter @iq2[dc] = {iq:.9e}
alter @iq2d[dc] = {iq_double:.9e}
alter @iq1[dc] = {iq:.9e}
echo block_point {temp}
op
let v5 = v(v5)
let vx = v(vx)
let v6 = v(v6)
let ve1 = v(ve1)
let vy = v(xcore.vy)
let i5 = i(vi5)
let i6 = i(vi6)
let e2 = v(e2)
let e2d = v(e2d)
let e1 = v(e1)
let ir5a = i(vr5a)
let ir5b = i(vr5b)
let ir1 = i(vr1)
let ir6a = i(vr6a)
let ir6b = i(vr6b)
let vunit = v(unit) - v(level)
let vswitch = v(swd) - v(level)
let vt0 = v(vt)
let izc = i(vizc)
print v5 vx v6 ve1 vy i5 i6 e2 e2d e1 ir5a ir5b ir1 ir6a ir6b vunit vswitch vt0 izc
"""

MIRROR = "\n".join(
    [f"xmr{side}_{unit} p{side}r v2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58"
     for side in (5, 6) for unit in range(1, 7)]
    + [f"xmr{side}c_{unit} d{side}r vcp p{side}r vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58"
       for side in (5, 6) for unit in range(1, 7)]
    + ["vi5 d5r d5 0", "ed5 d5 0 v5 0 1", "vi6 d6r d6 0", "ed6 d6 0 v6 0 1"])

Q1 = "\n".join(f"xq1r{unit} 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40" for unit in "abcdefgh")

# Each chain copy: top net driven to the core's net, bottom through an ammeter
CHAIN_ENDS = {"r5a": ("v5", "vx"), "r5b": ("vx", None), "r1": ("v6", "ve1"), "r6a": ("v6", "xcore.vy"), "r6b": ("xcore.vy", None)}


def chain_block(chains):
    lines = []
    for name, units in chains.items():
        top, bottom = CHAIN_ENDS[name]
        lines.append(f"e{name}t {name}t 0 {top} 0 1")
        lines += chain_lines(name, units, f"{name}t", f"{name}b")
        if bottom:
            lines.append(f"v{name} {name}b {name}m 0")
            lines.append(f"e{name}b {name}m 0 {bottom} 0 1")
        else:
            lines.append(f"v{name} {name}b 0 0")
    return "\n".join(lines)


def block_deck(header, netlist, chains, sheet=model.SHEET["nom"], unit=(model.WIDTH, model.UNIT_LENGTH)):
    steps = "".join(BLOCK_STEP.format(temp=temp, iq=float(model.replica_current(temp, sheet)),
                                      iq_double=REPLICA_DOUBLE * float(model.replica_current(temp, sheet)))
                    for temp in TEMPERATURES)
    return BLOCK_DECK.format(header=header, netlist=netlist, mirror=MIRROR, q1=Q1, chains=chain_block(chains),
                             level=STRING_LEVEL, unit_current=UNIT_CURRENT, width=unit[0],
                             unit_length=unit[1], switch_current=SWITCH_CURRENT, steps=steps)


WHOLE_PRINT = """\
* every point of the sweep, 0 to 100 C
let point = 0
while point < 11
  let vout_point = vout_t[point]
  echo whole_point $&point
  print vout_point
  let point = point + 1
end
"""


def whole_deck(header, netlist):
    """benches/tc.sp on the run's cells: the whole IP at mid code, 0 to 100 C, each point printed."""
    deck = (ROOT / "benches" / "tc.sp").read_text(encoding="ascii")
    title, rest = deck.split("\n", 1)
    rest = "\n".join(line for line in rest.split("\n") if not line.startswith((".include", ".param vdd")))
    if rest.count("\n.endc") != 1:
        raise BenchError("benches/tc.sp has no single .endc")
    rest = rest.replace("\n.endc", "\n" + WHOLE_PRINT + ".endc")
    top = "\n".join(line for line in (ROOT / "ip" / "vetref.spice").read_text(encoding="ascii").split("\n")
                    if not line.lower().startswith(".include"))
    return f"{title} (model bench)\n.include {header}\n.include {netlist}\n{top}\n{rest}"


# Logs

def read_points(text, kind, probes):
    """{temp or index: {probe: value}} from a log; garbled or doubled values raise."""
    points, current = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        mark = MARK.match(line)
        if mark:
            current = int(mark.group(2)) if mark.group(1) == kind else None
            if current is not None:
                if current in points:
                    raise BenchError(f"line {number}: second {kind} point {current}")
                points[current] = {}
            continue
        match = FIGURE.match(line)
        if current is None or not match or match.group(1) not in probes:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"line {number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: not a finite number: {line.strip()!r}")
        if match.group(1) in points[current]:
            raise BenchError(f"line {number}: second {match.group(1)} at {kind} point {current}")
        points[current][match.group(1)] = value
    return points


def block_points(text):
    """Every probe at every temperature of the block runs, each inside its window."""
    points = read_points(text, "block", BLOCK_PROBES)
    for temp in TEMPERATURES:
        missing = [probe for probe in BLOCK_PROBES if probe not in points.get(temp, {})]
        if missing:
            raise BenchError(f"block runs: no {', '.join(missing)} at {temp} C")
        point = points[temp]
        if not (point["v5"] / point["vx"] < V5_VX_MAX and point["v6"] - point["ve1"] > VR1_MIN):
            raise BenchError(f"block runs: the core's bipolars are off at {temp} C (V5/VX {point['v5'] / point['vx']:.3f})")
        if not VOUT_WINDOW[0] < point["vt0"] < VOUT_WINDOW[1]:
            raise BenchError(f"block runs: the buffer's output {point['vt0']:.4f} V lies outside its window at {temp} C")
    return points


def whole_points(text):
    """VOUT of the whole IP at 0, 10, ... 100 C, after the deck's own checks."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("op_ok", "bipolar_on"):
            figures[match.group(1)] = match.group(2)
    for name in ("op_ok", "bipolar_on"):
        if name not in figures:
            raise BenchError(f"whole IP: no {name} printed")
        try:
            if float(figures[name]) != 1:
                raise BenchError(f"whole IP: {name} = {figures[name]}, no valid operating point at every temperature")
        except ValueError:
            raise BenchError(f"whole IP: garbled {name} = {figures[name]!r}") from None
    points = read_points(text, "whole", ("vout_point",))
    values = []
    for index in range(len(TEMPERATURES)):
        if "vout_point" not in points.get(index, {}):
            raise BenchError(f"whole IP: no VOUT at point {index}")
        values.append(points[index]["vout_point"])
    return np.array(values)


# Fit

def fit(points, sheet=model.SHEET["nom"]):
    """The model's parameters from the block runs."""
    temps = np.array(TEMPERATURES, dtype=float)
    column = {probe: np.array([points[temp][probe] for temp in TEMPERATURES]) for probe in BLOCK_PROBES}
    bipolar, veb_residual, delta_residual = model.fit_bipolar(temps, column["e2"], column["e2d"], column["e1"], sheet)
    reference = model.replica_current(temps, sheet)

    # resistors at their operating voltages
    r5a = (column["v5"] - column["vx"]) / column["ir5a"]
    r5b = column["vx"] / column["ir5b"]
    r1 = (column["v6"] - column["ve1"]) / column["ir1"]
    r6a = (column["v6"] - column["vy"]) / column["ir6a"]
    r6b = column["vy"] / column["ir6b"]

    # currents of the core: Q2 and Q1 from their replicas, I5 and I6 from the copies of Mp5 and Mp6
    iq2 = reference * np.exp((column["v5"] - bipolar.veb2(temps, reference, reference)) / (model.polynomial(bipolar.ideality, temps) * model.thermal_voltage(temps)))
    iq1 = reference * np.exp((column["ve1"] - bipolar.veb1(temps, reference, reference)) / (model.polynomial(bipolar.ideality, temps) * model.thermal_voltage(temps)))
    i5, i6 = column["i5"], column["i6"]
    ix = column["ir5b"] - (i5 - iq2)
    iy = column["ir6b"] - (i6 - iq1)
    core = model.Core(
        r1=model.fit_polynomial(temps, r1), r5a=model.fit_polynomial(temps, (r5a + r6a) / 2),
        r5b=model.fit_polynomial(temps, (r5b + r6b) / 2),
        alpha=model.fit_polynomial(temps, ix / i5), alpha_y=model.fit_polynomial(temps, iy / i6),
        mismatch=model.fit_polynomial(temps, i6 / i5 - 1.0), offset=model.fit_polynomial(temps, column["vy"] - column["vx"]))
    buffer = model.Buffer(
        r_zero=model.fit_polynomial(temps, column["vt0"] / i5), gain=model.fit_polynomial(temps, column["izc"] / i5),
        unit=model.fit_polynomial(temps, column["vunit"] / UNIT_CURRENT),
        switch_on=model.fit_polynomial(temps, column["vswitch"] / SWITCH_CURRENT))
    params = model.Parameters(bipolar=bipolar, core=core, buffer=buffer, sheet=sheet)
    params.fit = {"veb_residual_uv": veb_residual * 1e6, "delta_veb_residual_uv": delta_residual * 1e6,
                  "r_halves_pct": float(np.max(np.abs(np.concatenate([r6a / r5a - 1, r6b / r5b - 1])))) * 100,
                  "i5_model_pct": 0.0}
    predicted = np.array([model.solve_core(params, temp)["i5"] for temp in TEMPERATURES])
    params.fit["i5_model_pct"] = float(np.max(np.abs(predicted / i5 - 1.0))) * 100
    return params


def parameter_lines(params):
    """The fitted parameters as figures, each at 27 C where it follows temperature."""
    bipolar, core, buffer = params.bipolar, params.core, params.buffer
    lines = {
        "vg0_v": bipolar.vg0, "eta": bipolar.eta, "veb2_27c_v": bipolar.veb0, "ideality": bipolar.ideality[0],
        "delta_veb_gain": bipolar.delta_gain[0], "r1_kohm": core.r1[0] / 1e3, "r5a_kohm": core.r5a[0] / 1e3,
        "r5b_kohm": core.r5b[0] / 1e3, "s_over_r1": (core.r5a[0] + core.r5b[0]) / core.r1[0],
        "alpha": core.alpha[0], "alpha_y": core.alpha_y[0], "mirror_mismatch_pct": core.mismatch[0] * 100,
        "mirror_offset_mv": core.offset[0] * 1e3, "buffer_r_zero_kohm": buffer.r_zero[0] / 1e3,
        "buffer_gain": buffer.gain[0], "trim_unit_kohm": buffer.unit[0] / 1e3, "switch_on_ohm": buffer.switch_on[0],
        "veb_fit_residual_uv": params.fit["veb_residual_uv"],
        "delta_veb_fit_residual_uv": params.fit["delta_veb_residual_uv"], "r_halves_pct": params.fit["r_halves_pct"],
        "iref_model_error_pct": params.fit["i5_model_pct"],
    }
    return [f"{name} = {value:.6g}" for name, value in lines.items()]


# Run

def simulate(folder, name, text):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    path = folder / f"{name}.sp"
    path.write_text(text, encoding="ascii")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(path)], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {MINUTES} minutes on {path}") from None
    (folder / f"{name}.log").write_text(done.stdout, encoding="utf-8")
    failures = ERROR.findall(done.stdout)
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout


def report(params, measured):
    """Printed lines: parameters, the model's curve, the transistors' curve and the deviation."""
    predicted = model.vout_curve(params)
    deviation, index = model.max_deviation_mv(predicted, measured)
    lines = parameter_lines(params)
    for temp, value, reference in zip(TEMPERATURES, predicted, measured):
        lines.append(f"# {temp:3d} C  model {value * 1e3:9.4f} mV  transistors {reference * 1e3:9.4f} mV  "
                     f"difference {(value - reference) * 1e3:+7.4f} mV")
    card = model.vout_curve(params, mode="card")
    lines += [f"vout_model_27c_mv = {model.vout(params, 27.0) * 1e3:.6g}",
              f"tc_model_ppm = {model.box_tc_ppm(predicted):.6g}",
              f"tc_transistors_ppm = {model.box_tc_ppm(measured):.6g}",
              f"tilt_model_mv = {(predicted[-1] - predicted[0]) * 1e3:.6g}",
              f"tilt_transistors_mv = {(measured[-1] - measured[0]) * 1e3:.6g}",
              f"tc_card_model_ppm = {model.box_tc_ppm(card):.6g}",
              f"tilt_card_model_mv = {(card[-1] - card[0]) * 1e3:.6g}",
              f"max_dev_temp_c = {TEMPERATURES[index]}",
              f"max_dev_mv = {deviation:.6g}"]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        passive = PASSIVE[os.environ.get("SIGNOFF_RES", "typ")]
    except KeyError as name:
        print(f"model: {name} is not set or unknown; run through signoff", file=sys.stderr)
        return 2
    try:
        cells = Path(netlist).read_text(encoding="utf-8")
        chains = core_chains(cells)
        unit = trim_unit(cells)
        print("model: block runs", file=sys.stderr, flush=True)
        points = block_points(simulate(folder, "blocks", block_deck(header, netlist, chains, model.SHEET[passive], unit)))
        params = fit(points, model.SHEET[passive])
        print("model: whole IP over temperature", file=sys.stderr, flush=True)
        measured = whole_points(simulate(folder, "whole", whole_deck(header, netlist)))
        lines = report(params, measured)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
