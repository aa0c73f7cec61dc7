#!/usr/bin/env python3
"""gradient: VOUT's shift in a thermal gradient of 1 K across the drawn core, along x and along y.

Every device of the IP takes the temperature of its drawn position: the gradient is 1 K across the
drawn core's bounding box (layout/vr_core.py's own placement; x across its width, y across its
height), centred on the box, so a device at the right or top edge is 0.5 K above the centre. Each
finger, resistor unit and pnp cell has its own position; a device drawn as several of them takes
their mean temperature (its fingers or units are of one size, so this is the W- or L-weighted mean).
Devices that are not drawn, every block's but vr_core's, stand beside the core: at the middle of its
right edge for the gradient in x and of its top edge for the gradient in y, 0.5 K above its centre.
The logic's standard cells take no shift: their outputs sit at the rails and none of their current
flows in an analog node.

How each device takes its temperature in ngspice, at the IP's own operating point:
- MOS (BSIM4 takes no dtemp): a source in series with the gate of -s dT, where s = dVGS/dT is the
  gate voltage change that keeps the device's drain current at the corner's temperature + 1 K with
  its VDS and VBS held, found on the device alone at its bias (a heated device at VGS carries what
  the device at the corner's temperature carries at VGS - s dT).
- MOS that are off (drain current under OFF_CURRENT, which no gate voltage sets): current sources
  that draw from its drain, source and bulk the change of its terminal currents for dT, found on the
  device alone at its bias at the corner's temperature and 1 K above it (junction and channel leakage).
  A MOS that is on takes the same sources for what its gate shift leaves of that change (the
  junctions' leakage to the bulk, which the gate does not set).
- pnp (Gummel-Poon, level 1): dtemp on the inner Q of a copy of the kit's subcircuit.
- res_xhigh_po: the body's change under the kit's body TC, by its length (res_tc.py), once for each
  kit reading, with its heads' change under their own TC (which ngspice keeps: -2.7e-3 /K at 100 C)
  folded into that length: they are 0.1 % of a core resistor but 4.6 % of a trim unit.
The schematic of vr_core is simulated (the extracted netlist renumbers its devices), with the other
blocks as $SIGNOFF_NETLIST has them. The whole IP, its pins and loads and its start values are those
of benches/func.sp at mid code.

As a check of the method, a uniform +1 K given the same way (resistor bodies unchanged, as ngspice
runs them) is compared with the IP simulated at the corner's temperature + 1 K.

A schematic device of vr_core that layout/vr_core.py does not draw fails the bench. For design work
only, VETREF_GRADIENT_PROVISIONAL=1 places such devices at the centroid of Mp5/Mp6's fingers (MOS, pnp,
capacitors) or of R5A/R5B/R6A/R6B's units (resistors), as if drawn common-centroid with them, lists
them, and prints the shift as gradient_shift_provisional_mv, which no row reads.

Figures: gradient_x_mv and gradient_y_mv (the continuous library's card), gradient_x_ref_mv and
gradient_y_ref_mv (the reference library's instance TC), gradient_shift_mv (the largest magnitude of
the four), the base VOUT, the checks of the state and the uniform check's figures, and counts of the
devices beside the core, undrawn, off, and over 0.2 mV/K alone. The log lists the devices placed
beside the core and the MOS that are off, and VOUT's shift per kelvin of each device alone, from 0.5 K
above and below the rest (continuous card; a drawn device's fingers or units together, the other
blocks' devices by name), with its share of each gradient: a device over 0.2 mV/K alone is drawn with
its matching partner, and a matched group's shares add to what the group does at one temperature.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import res_tc  # noqa: E402

ACROSS = 1.0          # K across the drawn core's bounding box, along x or along y
BESIDE = 0.5 * ACROSS # K, devices that are not drawn: at the middle of the core's right or top edge
PROBE_K = 1.0         # K, the temperature step at which each MOS's dVGS/dT is found
PROBE_STEP = 0.005    # V, gate copies at VGS - 5 mV, VGS and VGS + 5 mV
MATCH = 1e-4          # the shifted gate must give back the drain current within this share
PROBE_PASSES = 4      # at most this many correction runs of the probe deck
# A, MOS with less drain current than this at their bias are off (or capacitors, or switches with no
# current through them): what their drain carries there is mostly junction leakage and the simulator's
# gmin, which no gate voltage sets (their shifts came out at -62 to +97 mV/K, or none), and 0.5 K moves
# it by picoamperes, against the 50 pA leakage budget of the core's nodes. On the present netlists the
# devices that are on carry 1.5 nA or more (the start-up comparator's tail units at ss_cold), the off
# ones 93 pA at most (trim switch 4 at ff_hot). A device above this whose gate does not set its
# current fails the bench. Those below take the change of their terminal currents as current sources:
# without them a uniform +1 K at ff_hot read -0.044 mV by the offsets against -0.068 mV in truth.
OFF_CURRENT = 3e-10
VOUT_WINDOW = (0.55, 0.65)
V5_VX_MAX = 1.46      # bipolars conduct: V5/VX below the linear divider's 1.49 (func.sp)
VR1_MIN_MV = 30.0     # and a PTAT drop across R1
UNIFORM_TOLERANCE = 0.05  # share of the true +1 K shift that the method may miss
UNIFORM_FLOOR_MV = 0.02  # mV, VOUT and V5
UNIFORM_FLOOR_VR1_MV = 0.005
TIMEOUT = 1800
ALONE_LIMIT_MV = 0.2  # mV/K, a device whose own temperature moves VOUT more is drawn with its partner
ALONE_K = 1.0         # K, from ALONE_K / 2 below to ALONE_K / 2 above the rest, for that figure
# Set to 1 to place vr_core's undrawn schematic devices provisionally (for design work): the shift is
# then printed as gradient_shift_provisional_mv, which no row reads. Unset, an undrawn device fails.
PROVISIONAL = "VETREF_GRADIENT_PROVISIONAL"

MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
PNP = re.compile(r"^sky130_fd_pr__pnp_", re.I)
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$", re.I)
NO_DC = re.compile(r"^sky130_fd_pr__cap_", re.I)
LOGIC_CELL = re.compile(r"^sky130_fd_sc_", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                   r"^Undefined parameter|Unable to open input file|is not a valid .* line|"
                   r"^Too (few|many) parameters for subcircuit")


class BenchError(Exception):
    """A simulation failed, or an input is missing or not understood."""


# ---- netlists ---------------------------------------------------------------------------------

def statements(text):
    """Statements of a SPICE text, continuation lines joined, comments and $ tails dropped."""
    out = []
    for line in text.split("\n"):
        stripped = line.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise BenchError(f"continuation line with nothing to continue: {stripped!r}")
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def instance(statement):
    """name, nets, model, parameter words of an x-instance."""
    words = statement.split()
    nets = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if len(nets) < 2 or any(w == "=" or w.startswith("=") or w.endswith("=") for w in params):
        raise BenchError(f"instance not understood: {statement!r}")
    return words[0], nets[:-1], nets[-1], params


def parse_netlist(text):
    """{subckt name: (ports, statements)} and the statements outside any subcircuit."""
    subckts, top, current = {}, [], None
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            words = statement.split()
            if current is not None or len(words) < 2:
                raise BenchError(f"subcircuit not understood: {statement!r}")
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1]
            subckts[current] = (ports, [])
        elif word == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            subckts[current][1].append(statement)
        else:
            top.append(statement)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return subckts, top


def flatten(top, subckts):
    """Kit devices of the IP below the top's instances: dicts of block, name, path, nets, model, params.

    Nets are the simulator's global names (lower case). Devices inside the kit's standard cells are
    counted apart. Each block with devices must be instantiated once, since its offsets are written
    into the block itself."""
    leaves, logic, seen = [], [0], {}

    def walk(statements_, prefix, nets_of, block):
        for statement in statements_:
            if statement[0] not in "xX":
                continue
            name, nets, model, params = instance(statement)
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise BenchError(f"{prefix}{name}: {len(nets)} nets for {len(ports)} ports of {model}")
                mapping = {p.lower(): nets_of(n) for p, n in zip(ports, nets)}
                path = f"{prefix}{name}".lower()
                if LOGIC_CELL.match(model):
                    logic[0] += sum(1 for s in body if s[0] in "xXmM")
                    continue

                def child(net, mapping=mapping, path=path):
                    return mapping.get(net.lower(), f"{path}.{net.lower()}")
                walk(body, path + ".", child, model)
            elif model.lower().startswith("sky130_fd_pr__"):
                if block is None:
                    raise BenchError(f"kit device {name} outside the IP's blocks")
                seen.setdefault(block, set()).add(prefix)
                leaves.append({"block": block, "name": name, "path": f"{prefix}{name}".lower(),
                               "nets": [nets_of(n) for n in nets], "model": model, "params": params})
            else:
                raise BenchError(f"{prefix}{name}: {model} is neither a subcircuit of the netlist nor a kit device")

    def top_net(net):
        net = net.lower()
        return "0" if net in ("0", "gnd") else net
    walk(top, "", top_net, None)
    for block, prefixes in seen.items():
        if len(prefixes) > 1:
            raise BenchError(f"{block} is instantiated {len(prefixes)} times; its offsets would be shared")
    return leaves, logic[0]


def replace_subckt(text, name, replacement):
    """text with subcircuit name's definition swapped for replacement's."""
    pattern = re.compile(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*")
    new = pattern.search(replacement)
    if not new:
        raise BenchError(f"no subcircuit {name} in the replacement")
    if not pattern.search(text):
        raise BenchError(f"no subcircuit {name} in the netlist")
    return pattern.sub(lambda _: new.group(0), text, count=1)


def bench_top(func_text):
    """The func deck's circuit around the IP: parameters, sources, loads, start values and options."""
    lines = func_text.split("\n")
    try:
        end = next(k for k, line in enumerate(lines) if line.strip().lower().startswith(".control"))
    except StopIteration:
        raise BenchError("the func deck has no .control section") from None
    keep = []
    for line in lines[1:end]:
        low = line.strip().lower()
        if low.startswith((".include", ".lib", ".end")) or re.match(r"\.param\s+vdd\s*=", low):
            continue
        keep.append(line)
    text = "\n".join(keep)
    if not re.search(r"(?im)^\s*xdut\s", text) or ".nodeset" not in text.lower():
        raise BenchError("the func deck's circuit has no xdut or no .nodeset")
    return text


# ---- positions and temperatures ----------------------------------------------------------------

def delta_t(point, bbox, axis, across=ACROSS):
    """Temperature above the box's centre of a point, for `across` kelvin across the box along axis."""
    x0, y0, x1, y1 = bbox
    if axis == "x":
        low, high, value = x0, x1, point[0]
    elif axis == "y":
        low, high, value = y0, y1, point[1]
    else:
        raise BenchError(f"no axis {axis!r}")
    if not high > low:
        raise BenchError(f"the box {bbox} has no extent along {axis}")
    return across * (value - (low + high) / 2) / (high - low)


def device_delta_t(centres, bbox, axis, across=ACROSS):
    """Mean temperature of a device's fingers or units (each an equal share of it)."""
    if not centres:
        raise BenchError("a drawn device with no finger")
    return sum(delta_t(p, bbox, axis, across) for p in centres) / len(centres)


def temperatures(leaves, positions, bbox, axis):
    """{device path: dT} along axis; drawn devices from their positions, the rest beside the core."""
    out, beside = {}, []
    for leaf in leaves:
        if leaf["block"] == "vr_core":
            key = leaf["name"].lower()
            if key not in positions:
                raise BenchError(f"vr_core's {leaf['name']} has no drawn position")
            out[leaf["path"]] = device_delta_t(positions[key], bbox, axis)
        else:
            out[leaf["path"]] = BESIDE
            beside.append(leaf)
    return out, beside


# ---- MOS gate shifts ---------------------------------------------------------------------------

def probe_deck(header, devices, volts, temp, gates):
    """One deck of each MOS alone at its bias, copies at the gate voltages gates[k], at temp and temp + PROBE_K."""
    lines = ["* gradient: MOS alone at their bias", f".include {header}"]
    for k, leaf in enumerate(devices):
        vd, vg, vs, vb = (volts[n] for n in leaf["nets"])
        for j, gate in enumerate(gates[k]):
            tag = f"p{k}_{j}"
            lines += [f"vd{tag} d{tag} 0 {vd:.12g}", f"vg{tag} g{tag} 0 {gate:.12g}",
                      f"vs{tag} s{tag} 0 {vs:.12g}", f"vb{tag} b{tag} 0 {vb:.12g}",
                      f"x{tag} d{tag} g{tag} s{tag} b{tag} {leaf['model']} {' '.join(leaf['params'])}"]
    # abstol 1e-15 A: a thousandth of the smallest current probed (1e-18 left the whole deck without an
    # operating point once the cascoded core joined it)
    lines += [".option reltol=1e-7 abstol=1e-15", ".control", "set filetype=ascii", f"set temp = {temp}",
              "op", "write cold.raw", f"set temp = {temp + PROBE_K}", "op", "write hot.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_currents(raw, devices, copies, terminal="d"):
    """{(k, j): current of the terminal's source} from a raw file's branch currents."""
    out = {}
    for k in range(len(devices)):
        for j in range(copies):
            name = f"v{terminal}p{k}_{j}#branch"
            if name not in raw:
                raise BenchError(f"the probe run has no {name}")
            out[(k, j)] = raw[name]
    return out


def vgs_shift(gates, hot_currents, target):
    """Gate shift from gates[1] at which the hot current equals target, from three points (quadratic in ln|I|)."""
    if len(gates) != 3 or len(hot_currents) != 3:
        raise BenchError("three gate points are needed")
    if target == 0 or any(i == 0 or (i > 0) != (target > 0) for i in hot_currents):
        raise BenchError("currents of mixed sign or zero")
    x = [g - gates[1] for g in gates]
    y = [math.log(abs(i)) for i in hot_currents]
    # Newton form through the three points
    d1 = (y[1] - y[0]) / (x[1] - x[0])
    d2 = (y[2] - y[1]) / (x[2] - x[1])
    a = (d2 - d1) / (x[2] - x[0])
    b = d1 - a * (x[0] + x[1])
    c = y[0] - b * x[0] - a * x[0] * x[0]
    c -= math.log(abs(target))
    if abs(a) < 1e-12 * max(abs(b), 1e-30):
        if b == 0:
            raise BenchError("the current does not depend on the gate")
        return -c / b
    disc = b * b - 4 * a * c
    if disc < 0:
        raise BenchError("no gate voltage gives the current back")
    roots = [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
    return min(roots, key=abs)


def gate_source(shift_per_k, dtemp):
    """The series gate source, V(inner gate) - V(gate), that stands for dtemp kelvin of heating."""
    return -shift_per_k * dtemp


def read_raw(path):
    """{variable name: value} of a one-point ASCII raw file; anything else is an error."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = next(k for k, l in enumerate(lines) if l.startswith("Variables:")) + 1
        values_at = next(k for k, l in enumerate(lines) if l.startswith("Values:")) + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name} is not an ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path.name} holds {points} points, not one")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise BenchError(f"{path.name}: variable line {line!r}")
        name = words[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif name.startswith("i(") and name.endswith(")"):
            name = name[2:-1] + "#branch"
        names.append(name)
    words = " ".join(lines[values_at:]).split()
    if not words or words[0] != "0":
        raise BenchError(f"{path.name}: the values do not start with point 0")
    values = words[1:]
    if len(values) != count:
        raise BenchError(f"{path.name}: {len(values)} values for {count} variables")
    try:
        return dict(zip(names, (float(v) for v in values)))
    except ValueError:
        raise BenchError(f"{path.name}: a value is not a number") from None


def run_ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = folder / (deck_name.rsplit(".", 1)[0] + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name} ran past {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode or ERROR.search(done.stdout + done.stderr):
        raise BenchError(f"{deck_name} failed; see {log}")
    return done.stdout


def leak_slopes(cold_raw, hot_raw, devices, indices, hot_devices=None, hot_copy=1, hot_copies=3):
    """{device path: (dId, dIs, dIb) in A/K}, the change of the current into each terminal for
    PROBE_K of heating, at the device's bias (cold: gate copy 1 of the first probe; hot: copy hot_copy
    of hot_raw, whose devices are hot_devices in their order, or the same); gmin, which no temperature
    moves, drops out."""
    hot_devices = devices if hot_devices is None else hot_devices
    where = {leaf["path"]: j for j, leaf in enumerate(hot_devices)}
    out = {}
    for terminal in ("d", "s", "b"):
        cold = drain_currents(cold_raw, devices, 3, terminal)
        hot = drain_currents(hot_raw, hot_devices, hot_copies, terminal)
        for k in indices:
            # a source's branch current flows into its + node from the circuit: the device's terminal
            # current is its negative
            j = where[devices[k]["path"]]
            out.setdefault(devices[k]["path"], []).append((cold[(k, 1)] - hot[(j, hot_copy)]) / PROBE_K)
    return {path: tuple(values) for path, values in out.items()}


def leak_sources(name, nets, slopes, dtemp):
    """Current sources that draw, from a device's drain, source and bulk, the change of its terminal
    currents for dtemp kelvin (each from its net to ground; they add to zero)."""
    return [f"ilk{terminal}_{name} {net} 0 dc {slope * dtemp:.9g}"
            for terminal, net, slope in zip("dsb", (nets[0], nets[2], nets[3]), slopes)]


def gate_shifts(folder, header, devices, volts, temp):
    """{device path: dVGS/dT in V/K} of each MOS at its bias, the MOS that are off (no shift), and
    their terminal currents' change {path: (dId, dIs, dIb) in A/K}."""
    gates = [[volts[d["nets"][1]] + (j - 1) * PROBE_STEP for j in range(3)] for d in devices]
    run_ngspice(folder, "probe.sp", probe_deck(header, devices, volts, temp, gates))
    cold_raw, hot_raw = read_raw(folder / "cold.raw"), read_raw(folder / "hot.raw")
    cold = drain_currents(cold_raw, devices, 3)
    hot = drain_currents(hot_raw, devices, 3)
    shifts, idle = {}, []
    for k, leaf in enumerate(devices):
        target = cold[(k, 1)]
        if abs(target) < OFF_CURRENT:
            idle.append(k)
            continue
        shifts[k] = vgs_shift(gates[k], [hot[(k, j)] for j in range(3)], target) / PROBE_K
    # verify at the hot temperature with the shifted gate, and correct by the local slope
    live = sorted(shifts)
    for attempt in range(PROBE_PASSES):
        probe = [[volts[devices[k]["nets"][1]] + shifts[k] * PROBE_K] for k in live]
        sub = [devices[k] for k in live]
        sub_dir = folder / f"verify{attempt}"
        sub_dir.mkdir(exist_ok=True)
        run_ngspice(sub_dir, "probe.sp", probe_deck(header, sub, volts, temp, probe))
        hot_now = drain_currents(read_raw(sub_dir / "hot.raw"), sub, 1)
        left = []
        for index, k in enumerate(live):
            target = cold[(k, 1)]
            got = hot_now[(index, 0)]
            if abs(got / target - 1) <= MATCH:
                continue
            slope = (math.log(abs(hot[(k, 2)])) - math.log(abs(hot[(k, 0)]))) / (2 * PROBE_STEP)
            if slope == 0 or got == 0 or (got > 0) != (target > 0):
                raise BenchError(f"{devices[k]['path']}: the gate does not set its drain current")
            shifts[k] += (math.log(abs(target)) - math.log(abs(got))) / slope / PROBE_K
            left.append(k)
        if not left:
            break
        live = left
    else:
        raise BenchError("gate shifts of " + ", ".join(devices[k]["path"] for k in live)
                         + f" do not give back the drain current within {MATCH:g}")
    leaks = leak_slopes(cold_raw, hot_raw, devices, idle)
    # what the gate shift leaves of each terminal's change (the junctions' leakage to the bulk, and the
    # drain's last 1e-4), from the hot device at its final gate
    on = sorted(shifts)
    final_dir = folder / "final"
    final_dir.mkdir(exist_ok=True)
    final = [devices[k] for k in on]
    run_ngspice(final_dir, "probe.sp", probe_deck(header, final, volts, temp,
                                                  [[volts[devices[k]["nets"][1]] + shifts[k] * PROBE_K] for k in on]))
    leaks.update(leak_slopes(cold_raw, read_raw(final_dir / "hot.raw"), devices, on, final, 0, 1))
    return {devices[k]["path"]: s for k, s in shifts.items()}, [devices[k] for k in idle], leaks


# ---- the IP with its offsets -------------------------------------------------------------------

def pnp_copies(header, models):
    """Copies of the kit's pnp subcircuits with a parameter dt, passed to the inner Q as dtemp."""
    sources = [p for p in res_tc.header_includes(header) if p.exists()]
    out = []
    for model in sorted(models):
        for path in sources:
            match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b[^\n]*", path.read_text())
            if match:
                break
        else:
            raise BenchError(f"the header's files define no {model}")
        text = match.group(0)
        first, rest = text.split("\n", 1)
        first = re.sub(rf"(?i)^\.subckt\s+{re.escape(model)}\b", f".subckt {model}__dt", first) + " dt=0"
        inner = re.findall(r"(?im)^q\S*\s.*$", rest)
        if len(inner) != 1:
            raise BenchError(f"{model}: {len(inner)} bipolar instances inside, not one")
        rest = rest.replace(inner[0], inner[0].rstrip() + " dtemp={dt}")
        rest = re.sub(r"(?im)^\.ends\b.*$", f".ends {model}__dt", rest)
        out.append(first + "\n" + rest)
    return "\n\n".join(out)


def width_of(params):
    values = [p.split("=", 1)[1] for p in params if p.lower().startswith("w=")]
    if len(values) != 1 or not NUMBER.match(values[0]):
        raise BenchError(f"no plain width in {' '.join(params)!r}")
    return float(values[0])


def length_of(params):
    values = [p.split("=", 1)[1] for p in params if p.lower().startswith("l=")]
    if len(values) != 1 or not NUMBER.match(values[0]):
        raise BenchError(f"no plain length in {' '.join(params)!r}")
    return float(values[0])


def offset_cells(cells, leaves, gate, dtemp, rfactor, offset, leak=None):
    """The cells' text with each device's offsets: gate[path] in V, dtemp[path] in K, rfactor[path],
    and for the MOS that are off leak[path] = (dId, dIs, dIb in A/K, dT in K)."""
    leak = leak or {}
    by_block = {}
    for leaf in leaves:
        by_block.setdefault(leaf["block"], {})[leaf["name"].lower()] = leaf
    out, block = [], None
    for statement in statements(cells):
        word = statement.split()[0].lower()
        if word == ".subckt":
            block = statement.split()[1]
        elif word == ".ends":
            block = None
        leaf = by_block.get(block, {}).get(statement.split()[0].lower()) if block and statement[0] in "xX" else None
        if leaf is None:
            out.append(statement)
            continue
        name, nets, model, params = instance(statement)
        if MOS.match(model):
            if len(nets) != 4:
                raise BenchError(f"{name}: a MOS with {len(nets)} nets")
            inner = f"{name}__gt"
            out.append(" ".join([name, nets[0], inner, nets[2], nets[3], model] + params))
            out.append(f"vgt_{name} {inner} {nets[1]} dc {gate.get(leaf['path'], 0.0):.9g}")
            if leaf["path"] in leak:
                *slopes, dt = leak[leaf["path"]]
                out += leak_sources(name, nets, slopes, dt)
        elif PNP.match(model):
            out.append(" ".join([name] + nets + [f"{model}__dt"] + params + [f"dt={dtemp.get(leaf['path'], 0.0):.9g}"]))
        elif RESISTOR.match(model):
            length = res_tc.scaled_length(length_of(params), rfactor.get(leaf["path"], 1.0), offset)
            params = [p if not p.lower().startswith("l=") else f"l={length:.12g}" for p in params]
            out.append(" ".join([name] + nets + [model] + params))
        elif NO_DC.match(model):
            out.append(statement)
        else:
            raise BenchError(f"{name}: no temperature offset for a {model}")
    return "\n".join(out) + "\n"


def base_nodesets(volts):
    """.nodeset lines that start a case from the base operating point (node voltages only)."""
    return "\n".join(f".nodeset v({name})={value:.12g}" for name, value in sorted(volts.items())
                     if "#" not in name and name != "0")


def ip_deck(title, header, top, temp=None, write_raw=False, start=""):
    control = ["set filetype=ascii"]
    if temp is not None:
        control.append(f"set temp = {temp}")
    control += ["op"]
    if write_raw:
        control.append("write op.raw")
    control += ["let gr_vout = v(vout)", "let gr_v5 = v(xdut.xana.v5)", "let gr_vx = v(xdut.xana.vx)",
                "let gr_vr1 = v(xdut.xana.v6) - v(xdut.xana.ve1)",
                "print gr_vout gr_v5 gr_vx gr_vr1"]
    return "\n".join([f"* gradient: {title}", f".include {header}", ".include cells.spice",
                      ".include vetref_top.spice", top, start, ".option reltol=1e-6", ".control"] + control
                     + [".endc", ".end"]) + "\n"


def read_state(stdout, what):
    """VOUT and the bipolar check from a run's printout."""
    values = {}
    for name in ("gr_vout", "gr_v5", "gr_vx", "gr_vr1"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", stdout)
        if len(found) != 1 or not NUMBER.match(found[0]):
            raise BenchError(f"{what}: no single {name} printed")
        values[name] = float(found[0])
    ratio = values["gr_v5"] / values["gr_vx"] if values["gr_vx"] else math.inf
    state = {"vout": values["gr_vout"], "v5_vx": ratio, "vr1_mv": values["gr_vr1"] * 1000,
             "v5": values["gr_v5"], "vr1": values["gr_vr1"]}
    state["bipolar_on"] = int(ratio < V5_VX_MAX and state["vr1_mv"] > VR1_MIN_MV)
    if not state["bipolar_on"]:
        raise BenchError(f"{what}: the bipolars do not conduct (V5/VX {ratio:.4f}, V(R1) {state['vr1_mv']:.2f} mV)")
    if not VOUT_WINDOW[0] <= state["vout"] <= VOUT_WINDOW[1]:
        raise BenchError(f"{what}: VOUT {state['vout']:.4f} V lies outside {VOUT_WINDOW[0]} to {VOUT_WINDOW[1]} V")
    return state


UNIFORM_CHECKS = (("vout", 1e3, "mv", UNIFORM_FLOOR_MV), ("v5", 1e3, "mv", UNIFORM_FLOOR_MV),
                  ("vr1", 1e3, "mv", UNIFORM_FLOOR_VR1_MV))


def check_uniform(uniform):
    """The offsets' uniform +1 K against the IP at +1 K: VOUT, V5 and the drop across R1 (resistor bodies
    unchanged on both sides, as ngspice runs them; heads heated on both)."""
    for key, _, unit, floor in UNIFORM_CHECKS:
        got, true = uniform[f"uniform_{key}_offsets_{unit}"], uniform[f"uniform_{key}_true_{unit}"]
        if abs(got - true) > max(UNIFORM_TOLERANCE * abs(true), floor):
            raise BenchError(f"uniform +1 K: {key} moves {got:.4g} {unit} by the offsets against {true:.4g} {unit} "
                             "at the corner's temperature + 1 K")


def worst(figures):
    """Name and value of the figure of largest magnitude."""
    if not figures:
        raise BenchError("no figures to pick from")
    name = max(figures, key=lambda n: abs(figures[n]))
    return name, figures[name]


class IP:
    """The whole IP's netlists and the func deck's circuit around it, run case by case."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header = folder, header
        self.header_text = pathlib.Path(header).read_text()
        self.readings = res_tc.readings(self.header_text)
        self.heads = res_tc.head_card(self.header_text)
        self.offset = self.readings["card"]["leff_offset"]
        self.schematic = (ROOT / "ip" / "vr_core.spice").read_text()
        cells = replace_subckt(netlist, "vr_core", self.schematic)
        top_lines = [line for line in (ROOT / "ip" / "vetref.spice").read_text().split("\n")
                     if not line.strip().lower().startswith(".include")]
        self.top_text = "\n".join(top_lines) + "\n"
        self.top = bench_top((ROOT / "benches" / "func.sp").read_text())
        subckts, _ = parse_netlist(cells + "\n" + self.top_text)
        self.leaves, self.logic_devices = flatten([s for s in statements(self.top) if s[0] in "xX"], subckts)
        models = {leaf["model"] for leaf in self.leaves if PNP.match(leaf["model"])}
        self.cells = cells + "\n" + pnp_copies(self.header_text, models) + "\n"
        # both heads' share of each resistor's body, whose change is folded into the body's length
        self.head_share = {leaf["path"]: res_tc.head_share(self.readings["card"], self.heads, width_of(leaf["params"]),
                                                          length_of(leaf["params"]))
                           for leaf in self.leaves if RESISTOR.match(leaf["model"])}
        self.start = ""

    def case(self, name, gate, dtemp, rfactor, leak=None, temp=None, write_raw=False):
        """One operating point with the offsets given, in its own folder, and its checked state."""
        sub = self.folder / name
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "cells.spice").write_text(offset_cells(self.cells, self.leaves, gate, dtemp, rfactor, self.offset, leak))
        (sub / "vetref_top.spice").write_text(self.top_text)
        deck = ip_deck(name, self.header, self.top, temp, write_raw, self.start)
        return read_state(run_ngspice(sub, "ip.sp", deck), name)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "gradient"
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"gradient: {missing} is not set; the bench runs under signoff") from None
    try:
        figures = bench(folder, header, netlist, temp, provisional=os.environ.get(PROVISIONAL) == "1")
    except (BenchError, res_tc.KitError, ValueError, OSError) as error:
        raise SystemExit(f"gradient: {error}") from None
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def drawn_split(devices, layout):
    """Instances of the schematic vr_core that the drawing has (by the layout's tables and its pnp
    array) and those it has not, each sorted."""
    names = [n.lower() for n in list(layout.MOS) + list(layout.RES)]
    exact = {"x" + n for n in names}
    drawn, undrawn = [], []
    for inst, (_, model, _) in devices.items():
        # x<name>, x<name>_N, or a series unit x<name>a, x<name>b, ... that is not itself a drawn name
        if PNP.match(model) or inst in exact or any(
                re.fullmatch(rf"x{re.escape(n)}_\d+", inst) or re.fullmatch(rf"x{re.escape(n)}[a-z]", inst)
                for n in names):
            drawn.append(inst)
        else:
            undrawn.append(inst)
    return sorted(drawn), sorted(undrawn)


def without_instances(text, instances):
    """A SPICE text without the lines (and their continuations) of the given instances."""
    out, dropping = [], False
    for line in text.split("\n"):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        dropping = bool(stripped) and stripped.split()[0].lower() in instances
        if not dropping:
            out.append(line)
    return "\n".join(out)


def provisional_place(positions, names, devices, undrawn):
    """Positions for undrawn instances: MOS, pnp and capacitors at the centroid of Mp5/Mp6's fingers,
    resistors at the centroid of R5A/R5B/R6A/R6B's units (as if drawn common-centroid with them)."""
    def centroid(group):
        points = [p for inst, name in names.items() if name in group for p in positions[inst]]
        if not points:
            raise BenchError(f"none of {', '.join(group)} is drawn")
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    mirror, divider = centroid(("Mp5", "Mp6")), centroid(("R5A", "R5B", "R6A", "R6B"))
    placed = {}
    for inst in undrawn:
        model = devices[inst][1]
        placed[inst] = [divider] if RESISTOR.match(model) else [mirror]
    return placed, {"mirror": mirror, "divider": divider}


def drawn_lengths(text, devices, layout):
    """The schematic text with each single-instance resistor of the layout's table at its drawn total
    length, and the list of (instance, schematic length, drawn length) so changed."""
    changed = []
    for name, row in layout.RES.items():
        instance = "x" + name.lower()
        if instance not in devices:
            continue
        drawn = row[3] * row[4]
        length = float(devices[instance][2].get("l", "nan"))
        if abs(length - drawn) <= 1e-3 * drawn:
            continue
        pattern = re.compile(rf"(?im)^(\s*{re.escape(instance)}\s.*?\bl\s*=\s*)\S+")
        text, count = pattern.subn(lambda m: m.group(1) + f"{drawn:.12g}", text, count=1)
        if count != 1:
            raise BenchError(f"{instance}: no length to set")
        changed.append((instance, length, drawn))
    return text, changed


def core_positions(schematic, layout, provisional):
    """Drawn positions of the schematic vr_core's instances, the drawn box, each instance's drawn name,
    the instances with no drawn position, and those drawn at another length. Without provisional, an
    instance with no drawn position fails the bench (and one drawn at another size fails in the layout's
    schematic_positions); with it, undrawn instances are placed at the centroids and resistors of
    another length take their drawn units' positions."""
    devices = layout.netlist_devices(schematic)
    _, undrawn = drawn_split(devices, layout)
    if undrawn and not provisional:
        raise BenchError("schematic devices of vr_core with no drawn position in layout/vr_core.py: "
                         + ", ".join(undrawn) + "; the bench does not place them")
    text = without_instances(schematic, set(undrawn))
    if provisional:
        text, relengthed = drawn_lengths(text, devices, layout)
        if relengthed:
            print("PROVISIONAL: resistors drawn at another length than the schematic's, placed at their drawn units: "
                  + ", ".join(f"{name} (schematic {l_s:g}, drawn {l_d:g} um)" for name, l_s, l_d in relengthed))
    else:
        relengthed = []
    positions, bbox, names = layout.schematic_positions(text)
    if undrawn:
        placed, centres = provisional_place(positions, names, devices, undrawn)
        positions.update(placed)
        for inst in undrawn:
            names[inst] = "(undrawn) " + group_name(inst)
    return positions, bbox, names, undrawn, [name for name, _, _ in relengthed]


def group_name(instance):
    """A device's name without the unit's number or letter: xmp8_3 -> mp8, xr7c -> r7, xmn7 -> mn7."""
    name = instance.lower()[1:] if instance[0] in "xX" else instance.lower()
    name = re.sub(r"_\d+$", "", name)
    match = re.fullmatch(r"(r\d+)[a-z]", name)
    return match.group(1) if match else name


def bench(folder, header, netlist, temp, provisional=False):
    import vr_core  # the layout script: gdstk and the kit's pnp cell
    folder.mkdir(parents=True, exist_ok=True)
    ip = IP(folder, header, netlist)
    leaves = ip.leaves
    positions, bbox, drawn, undrawn, relengthed = core_positions(ip.schematic, vr_core, provisional)
    print(f"drawn core's bounding box (layout/vr_core.py): x {bbox[0]:.2f} to {bbox[2]:.2f} um, "
          f"y {bbox[1]:.2f} to {bbox[3]:.2f} um; {ACROSS:g} K across it along x and along y, centred")
    print("schematic of vr_core with its drawn positions (a device of several fingers or units at their mean"
          " temperature); the other blocks as the sign-off netlist has them")
    if undrawn:
        print(f"PROVISIONAL: {len(undrawn)} schematic devices of vr_core have no drawn position and are placed as if"
              " drawn common-centroid with Mp5/Mp6 (MOS, pnp, capacitors) or R5A/R5B/R6A/R6B (resistors): "
              + " ".join(undrawn))

    # Base operating point with zero offsets, from the func deck's start; every later case starts from it
    base = ip.case("base", {}, {}, {}, write_raw=True)
    volts = read_raw(folder / "base" / "op.raw")
    volts["0"] = 0.0
    ip.start = base_nodesets(volts)

    # dVGS/dT of each MOS at its own bias
    mos = [leaf for leaf in leaves if MOS.match(leaf["model"])]
    for leaf in mos:
        for net in leaf["nets"]:
            if net not in volts:
                raise BenchError(f"{leaf['path']}: net {net} is not in the operating point")
    shifts, idle, leaks = gate_shifts(folder, header, mos, volts, temp)
    with open(folder / "gate_shifts.csv", "w") as table:
        table.write("device,dvgs_dt_mv_per_k\n")
        for path, s in sorted(shifts.items()):
            table.write(f"{path},{s * 1000:.6f}\n")
    if idle:
        print(f"MOS off at their bias (under {OFF_CURRENT:g} A), no gate shift, their terminal currents' change"
              " drawn by current sources: " + " ".join(d["path"] for d in idle))
    with open(folder / "leak_slopes.csv", "w") as table:
        table.write("device,did_pa_per_k,dis_pa_per_k,dib_pa_per_k\n")
        for path, slopes in sorted(leaks.items()):
            table.write(f"{path}," + ",".join(f"{s * 1e12:.6g}" for s in slopes) + "\n")

    def offsets(dt, reading):
        gate = {p: gate_source(shifts[p], dt[p]) for p in shifts}
        dtemp = {leaf["path"]: dt[leaf["path"]] for leaf in leaves if PNP.match(leaf["model"])}
        rfactor = {p: res_tc.device_factor(ip.readings[reading] if reading else None, ip.heads, share, temp, dt[p])
                   for p, share in ip.head_share.items()}
        leak = {p: (*slopes, dt[p]) for p, slopes in leaks.items()}
        return gate, dtemp, rfactor, leak

    results, beside, spread = {}, [], {}
    for axis in ("x", "y"):
        dt, beside = temperatures(leaves, positions, bbox, axis)
        spread[axis] = dt
        for reading, suffix in (("card", ""), ("ref", "_ref")):
            state = ip.case(f"{axis}_{reading}", *offsets(dt, reading))
            results[f"gradient_{axis}{suffix}_mv"] = (state["vout"] - base["vout"]) * 1000

    # Each device alone ALONE_K / 2 above and below the rest (its fingers or units together; other blocks'
    # devices by name), a central difference: one side alone carries the loop's square term (Mp5 at +1 K
    # moved VOUT +10.39 mV, at -1 K -11.13 mV), which leaves the shares of a matched group unadded; by
    # the central difference Mp3 to Mp8's shares add to +0.015 mV/K against +0.004 mV/K for all of them
    # heated at once (tt, schematic core)
    group = {leaf["path"]: (drawn[leaf["name"].lower()] if leaf["block"] == "vr_core"
                            else f"{leaf['block']}.{group_name(leaf['name'])}") for leaf in leaves}
    heated = {leaf["path"] for leaf in leaves
              if leaf["path"] in shifts or leaf["path"] in leaks or PNP.match(leaf["model"]) or RESISTOR.match(leaf["model"])}
    sensitivity = {}
    for name in sorted(set(group.values())):
        members = [p for p in group if group[p] == name]
        if not any(p in heated for p in members):
            continue
        tag = re.sub(r"[^\w.]+", "_", name)
        vout = {}
        for sign, label in ((1, "up"), (-1, "down")):
            alone = {p: (sign * ALONE_K / 2 if group[p] == name else 0.0) for p in group}
            vout[sign] = ip.case(f"alone/{tag}_{label}", *offsets(alone, "card"))["vout"]
        sensitivity[name] = (vout[1] - vout[-1]) / ALONE_K * 1000
    by_block = {}
    for leaf in beside:
        by_block.setdefault(leaf["block"], []).append(leaf["name"])
    print(f"devices not drawn, beside the core at +{BESIDE:g} K in x and in y:")
    for block, names in by_block.items():
        print(f"  {block}: {' '.join(names)}")
    print(f"standard-cell transistors of the logic, no shift: {ip.logic_devices}")
    print(f"VOUT's shift per kelvin of one device alone, from {ALONE_K / 2:g} K above and below the rest (continuous"
          " card), and its share of each gradient (that times its mean dT); devices over the limit are marked *:")
    for name, value in sorted(sensitivity.items(), key=lambda item: -abs(item[1])):
        members = [p for p in group if group[p] == name]
        means = {a: sum(spread[a][p] for p in members) / len(members) for a in ("x", "y")}
        mark = "*" if abs(value) > ALONE_LIMIT_MV else " "
        print(f"  {mark} {name:<24} {value:+8.3f} mV/K   x: dT {means['x']:+.3f} K {value * means['x']:+.3f} mV"
              f"   y: dT {means['y']:+.3f} K {value * means['y']:+.3f} mV")
    with open(folder / "alone.csv", "w") as table:
        table.write("device,vout_mv_per_k,dt_x_k,dt_y_k\n")
        for name, value in sorted(sensitivity.items()):
            members = [p for p in group if group[p] == name]
            table.write(f"{name},{value:.6f},{sum(spread['x'][p] for p in members) / len(members):.6f},"
                        f"{sum(spread['y'][p] for p in members) / len(members):.6f}\n")
    for axis in ("x", "y"):
        linear = sum(value * sum(spread[axis][p] for p in group if group[p] == name)
                     / sum(1 for p in group if group[p] == name) for name, value in sensitivity.items())
        print(f"  along {axis}: sum of the shares {linear:+.3f} mV, together {results[f'gradient_{axis}_mv']:+.3f} mV")
    over = sorted(name for name, value in sensitivity.items() if abs(value) > ALONE_LIMIT_MV)

    # Check of the method: a uniform +1 K by the same offsets against the IP at temp + 1 K
    by_offsets = ip.case("uniform_offsets", *offsets({leaf["path"]: 1.0 for leaf in leaves}, None))
    true = ip.case("uniform_true", {}, {}, {}, temp=temp + 1)
    uniform = {}
    for key, scale, unit, _ in UNIFORM_CHECKS:
        uniform[f"uniform_{key}_offsets_{unit}"] = (by_offsets[key] - base[key]) * scale
        uniform[f"uniform_{key}_true_{unit}"] = (true[key] - base[key]) * scale
    print("uniform +1 K, by the offsets and at the corner's temperature + 1 K: "
          + ", ".join(f"{k} {v:.4g}" for k, v in uniform.items()))
    check_uniform(uniform)

    shift_name, shift = worst(results)
    print(f"largest shift: {shift_name}")
    # A run with devices placed provisionally prints its shift under another name, so no row reads it
    shift_figure = "gradient_shift_provisional_mv" if undrawn or relengthed else "gradient_shift_mv"
    return ([("vout_base", base["vout"]), ("v5_vx", base["v5_vx"]), ("vr1_mv", base["vr1_mv"]),
             ("bipolar_on", base["bipolar_on"])]
            + [(name, results[name]) for name in ("gradient_x_mv", "gradient_y_mv", "gradient_x_ref_mv",
                                                  "gradient_y_ref_mv")]
            + [(shift_figure, abs(shift))] + list(uniform.items())
            + [("beside_devices", len(beside)), ("undrawn_devices", len(undrawn)),
               ("relengthed_devices", len(relengthed)), ("mos_off", len(idle)),
               ("alone_over_limit", len(over))])


if __name__ == "__main__":
    main()
