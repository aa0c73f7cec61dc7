"""vetref sensitivity deck: VOUT against one-device perturbations (DR-1)"""

import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from trim import string_nodes  # noqa: E402  the trim string's nodes, defined once
BUILD = ROOT / "build" / "sens"
DOC = ROOT / "doc" / "sensitivity.md"
CELLS = ("vr_core", "vr_start", "vr_buf", "vr_rtrim", "vr_tmux")
LOGIC = ROOT / "build" / "vr_ctrl.spice"
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SECTION = "tt"
VDD = 1.8
TEMP = 27  # offset column
COLD = 0  # tilt column: VOUT at HOT less VOUT at COLD
HOT = 100
TEMPS = (TEMP, COLD, HOT)
BATCH = 8  # perturbed instances a deck; each deck also holds its own unperturbed instance
JOBS = 2  # ngspice runs at once, one thread each
MINUTES = 20

# Perturbation sizes
GATE_MV = 1.0  # source in series with the gate
WIDTH_PERCENT = 1.0
BODY_PERCENT = 0.1  # resistor body
AREA_PERCENT = 0.1  # bipolar area, through the device multiplier m
LEFF_SHRINK = 0.0592  # um; res_xhigh_po leff = l - 0.0592 in the kit's card

# Kit mismatch coefficients, read from the card by kit_mismatch()
MOS_KEYS = {"nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
            "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
            "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8"}
RES_KEY = "sw_mm_sky130_fd_pr__res_xhigh_po"
PNP_IS_KEY = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"
PNP_BF_KEY = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf"
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


class SensError(Exception):
    """A netlist, the kit's card or the simulation cannot be read."""


@dataclass(frozen=True)
class Device:
    label: str  # as in the architecture: Mp1, R5A, Q1
    pair: str  # row of the table
    cell: str
    instances: tuple  # instance names in the cell; several for a group of units


@dataclass(frozen=True)
class Perturbation:
    device: Device
    kind: str  # gate, width, body, area, or none for a reference
    amount: float  # mV for gate, % otherwise

    @property
    def text(self):
        unit = " mV" if self.kind == "gate" else " %"
        return {"none": "none"}.get(self.kind, f"{self.kind} {self.amount:+g}{unit}")


def device(label, pair, cell, *instances):
    return Device(label, pair, cell, tuple(instances) or (f"x{label.lower()}",))


def fingers(label, count):
    return [f"x{label.lower()}_{unit}" for unit in range(1, count + 1)]


DEVICES = [
    device("Mp1", "Mp1/Mp2", "vr_core", *fingers("Mp1", 2)), device("Mp2", "Mp1/Mp2", "vr_core", *fingers("Mp2", 2)),
    device("Mp3", "Mp3/Mp4", "vr_core", *fingers("Mp3", 10)), device("Mp4", "Mp3/Mp4", "vr_core", *fingers("Mp4", 10)),
    device("Mp5", "Mp5/Mp6", "vr_core", *fingers("Mp5", 6)),
    device("Mp6", "Mp5/Mp6", "vr_core", *fingers("Mp6", 6)),
    device("Mn1", "Mn1/Mn2", "vr_core", *fingers("Mn1", 2)), device("Mn2", "Mn1/Mn2", "vr_core", *fingers("Mn2", 2)),
    device("Mn3", "Mn3/Mn4", "vr_core", *fingers("Mn3", 10)), device("Mn4", "Mn3/Mn4", "vr_core", *fingers("Mn4", 10)),
    device("Mp7", "Mp7/Mp8", "vr_core"), device("Mp8", "Mp7/Mp8", "vr_core", *fingers("Mp8", 6)),
    device("Mn7", "Mn7/Mn8", "vr_buf"), device("Mn8", "Mn7/Mn8", "vr_buf"),
    device("Mn7c", "Mn7c/Mn8c", "vr_buf"), device("Mn8c", "Mn7c/Mn8c", "vr_buf"),
    device("R5A", "R5A/R6A", "vr_core"), device("R6A", "R5A/R6A", "vr_core"),
    device("R5B", "R5B/R6B", "vr_core"), device("R6B", "R5B/R6B", "vr_core"),
    device("R1", "R1", "vr_core"),
    device("R7", "R7/R8", "vr_core", *(f"xr7{unit}" for unit in "abcdef")),
    device("R8", "R7/R8", "vr_core", *(f"xr8{unit}" for unit in "abcdef")),
    device("R4", "R4 and segment 4", "vr_buf"),
    device("S4", "R4 and segment 4", "vr_rtrim", *(f"xr4_{unit}" for unit in range(16))),
    device("Q1", "Q1/Q2", "vr_core", *(f"xq1{unit}" for unit in "abcdefgh")),
    device("Q2", "Q1/Q2", "vr_core"),
]
BY_LABEL = {item.label: item for item in DEVICES}
WIDTH_LABELS = ("Mp1", "Mp2", "Mp3", "Mp4", "Mp5", "Mp6", "Mn1", "Mn2", "Mn3", "Mn4",
                "Mp7", "Mp8", "Mn7", "Mn8")


# Mismatch budget at VOUT (vetref architecture, Budgets: untrimmed spread), mV
# The core's share of 5 mV leaves the buffer its 3 mV within the 7 mV total, with margin.
CORE = ("Mp1/Mp2", "Mp3/Mp4", "Mp5/Mp6", "Mn1/Mn2", "Mn3/Mn4", "R5A/R6A", "R5B/R6B", "R1", "Q1/Q2")
CORE_BUDGET = 5.0
BUDGET = [
    ("Mn1/Mn2 and Mn3/Mn4", ("Mn1/Mn2", "Mn3/Mn4"), 4.0),
    ("Mp pairs and Mp5/Mp6", ("Mp1/Mp2", "Mp3/Mp4", "Mp5/Mp6"), 4.0),
    ("R5B/R6B and R5A/R6A", ("R5B/R6B", "R5A/R6A"), 4.0),
    ("Q1/Q2 and R1", ("Q1/Q2", "R1"), 2.0),
    ("buffer", ("Mn7/Mn8", "Mn7c/Mn8c", "Mp7/Mp8", "R7/R8", "R4 and segment 4"), 3.0),
]
TOTAL_BUDGET = 7.0


def budget_rows(pairs):
    """(group, sigma mV, budget mV) for each budget group; every pair must fall in one."""
    grouped = {pair for _, members, _ in BUDGET for pair in members}
    if set(pairs) - grouped:
        raise SensError(f"pairs outside the budget groups: {', '.join(sorted(set(pairs) - grouped))}")
    return [(name, math.sqrt(sum(pairs.get(pair, 0.0) ** 2 for pair in members)), limit)
            for name, members, limit in BUDGET]


def perturbations(pairs=None):
    """The reference instances first, then one perturbation of one device each (of the named pairs)."""
    mn1 = BY_LABEL["Mn1"]
    runs = [Perturbation(mn1, "none", 0.0), Perturbation(mn1, "none", 0.0),
            Perturbation(mn1, "gate", 0.0), Perturbation(mn1, "gate", -GATE_MV)]
    chosen = [item for item in DEVICES if pairs is None or item.pair in pairs]
    for item in chosen:
        if item.label.startswith("M"):
            runs.append(Perturbation(item, "gate", GATE_MV))
    runs += [Perturbation(item, "width", WIDTH_PERCENT) for item in chosen if item.label in WIDTH_LABELS]
    for item in chosen:
        if item.label[0] in "RS":
            runs.append(Perturbation(item, "body", BODY_PERCENT))
        elif item.label[0] == "Q":
            runs.append(Perturbation(item, "area", AREA_PERCENT))
    return runs


# Netlists

def subckts(text):
    """{name: text} of every .subckt in a netlist, from .subckt to .ends."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def words(line):
    """An instance line's words, its '$' comment dropped."""
    return line.split("$")[0].split()


def param(tokens, name):
    for token in tokens:
        key, _, value = token.partition("=")
        if key.lower() == name:
            return float(value)
    raise SensError(f"no {name}= in {' '.join(tokens)}")


def set_params(tokens, values):
    out = []
    for token in tokens:
        key, sign, _ = token.partition("=")
        out.append(f"{key}={values[key.lower()]:.10g}" if sign and key.lower() in values else token)
    return out


def perturb_line(line, kind, amount):
    """An instance line (and any added source) with the perturbation applied."""
    tokens = words(line)
    name = tokens[0]
    if kind == "gate":
        gate = tokens[2]
        tokens[2] = f"{name}_gate"
        # gate net + amount: more drive for an NMOS, less for a PMOS
        return f"{' '.join(tokens)}\nv{name}_gate {name}_gate {gate} dc {amount * 1e-3:.6g}"
    if kind == "width":
        scale = 1 + amount / 100
        width = param(tokens, "w")
        values = {"w": width * scale, "ad": param(tokens, "ad") * scale, "as": param(tokens, "as") * scale,
                  "pd": param(tokens, "pd") + 2 * width * (scale - 1),
                  "ps": param(tokens, "ps") + 2 * width * (scale - 1)}
        return " ".join(set_params(tokens, values))
    if kind == "body":
        length = param(tokens, "l")
        values = {"l": LEFF_SHRINK + (length - LEFF_SHRINK) * (1 + amount / 100)}
        return " ".join(set_params(tokens, values))
    if kind == "area":
        return " ".join(tokens + [f"m={1 + amount / 100:.6g}"])
    raise SensError(f"unknown perturbation {kind}")


def perturb_cell(text, instances, kind, amount, suffix):
    """A renamed copy of a cell with the named instances perturbed."""
    lines = text.splitlines()
    name = words(lines[0])[1]
    lines[0] = re.sub(rf"(?i)^(\.subckt\s+){name}\b", rf"\g<1>{name}{suffix}", lines[0])
    lines[-1] = f".ends {name}{suffix}"
    wanted = {item.lower() for item in instances}
    done = set()
    for index, line in enumerate(lines):
        tokens = words(line)
        if tokens and tokens[0].lower() in wanted and kind != "none":
            lines[index] = perturb_line(line, kind, amount)
            done.add(tokens[0].lower())
    if kind != "none" and done != wanted:
        raise SensError(f"{name} has no instance {', '.join(sorted(wanted - done))}")
    return "\n".join(lines)


def rename_use(text, old, new):
    """Point instances of subcircuit old at new (the last word of an X line)."""
    return re.sub(rf"(?im)^(x\S*\s.*\s){old}\s*$", rf"\g<1>{new}", text)


def netlists():
    """The cells of the IP as text: five analog cells, vr_analog, vetref and the logic."""
    cells = {}
    for name in CELLS:
        found = subckts((ROOT / "ip" / f"{name}.spice").read_text(encoding="ascii"))
        if name not in found:
            raise SensError(f"ip/{name}.spice has no subcircuit {name}")
        cells[name] = found[name]
    top = subckts((ROOT / "ip" / "vetref.spice").read_text(encoding="ascii"))
    for name in ("vr_analog", "vetref"):
        if name not in top:
            raise SensError(f"ip/vetref.spice has no subcircuit {name}")
        cells[name] = top[name]
    if not LOGIC.exists():
        raise SensError(f"{LOGIC} is missing: run make logic")
    logic = LOGIC.read_text(encoding="ascii")
    library = subckts(STD_CELLS.read_text(encoding="ascii"))
    used = sorted({name.lower() for name in re.findall(r"(?im)^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", logic)})
    if not used or any(name not in library for name in used):
        raise SensError(f"standard cells of {LOGIC} not found in {STD_CELLS}")
    cells["logic"] = "\n".join([library[name] for name in used] + [logic])
    return cells


def digest(cells):
    return hashlib.sha256("\n".join(cells[name] for name in sorted(cells)).encode()).hexdigest()[:12]


# Models

def kit_section(path, section):
    """The lines of a .lib section with includes made absolute, as the library call would read them."""
    lines, inside = [], False
    for line in Path(path).read_text(encoding="ascii").splitlines():
        text = line.strip()
        low = text.lower()
        if low.startswith(".lib ") and low.split()[1] == section and len(low.split()) == 2:
            inside = True
        elif inside and low.startswith(".endl"):
            return lines
        elif inside and low.startswith(".include"):
            lines.append(f".include {Path(path).parent / text.split()[1].strip(chr(34))}")
        elif inside and low.startswith(".lib"):
            raise SensError(f"nested .lib in section {section} of {path}")
        elif inside and low.startswith("."):
            lines.append(text)
    raise SensError(f"no section {section} in {path}")


def kit_mismatch(combined=KIT):
    """Per-device mismatch of the card: MOS sigma(Vth) in mV um, res body %um, pnp IS and BF %."""
    text = (combined / "continuous" / "models_global.spice").read_text(encoding="ascii")
    values = {key: float(value) for key, value in
              re.findall(r"(?m)^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text)}
    bjt = (combined / "continuous" / "models_bjt.spice").read_text(encoding="ascii")
    cell = re.search(rf"(?ims)^\.subckt\s+{PNP_CELL}\b.*?^\.ends", bjt)
    if not cell:
        raise SensError(f"no {PNP_CELL} in the card")
    factor = {key: float(value) for value, key in
              re.findall(r"mm_\w+\s*=\s*\{([0-9.]+)\*(sw_mm_\w+)", cell[0])}
    gain = re.search(r"dkbfpp5x\s*=\s*([0-9.eE+-]+)", cell[0])
    base = re.search(r"bf\s*=\s*'([0-9.]+)\*dkbfpp5x", bjt)
    try:
        mos = {kind: values[key] * 1e3 for kind, key in MOS_KEYS.items()}
        return {"mos_mv_um": mos, "res_percent_um": values[RES_KEY] * 100,
                "pnp_is_percent": factor[PNP_IS_KEY] * values[PNP_IS_KEY] * 100,
                "pnp_bf_percent": factor[PNP_BF_KEY] * values[PNP_BF_KEY] * 100,
                "pnp_bf": float(base[1]) * float(gain[1])}
    except (KeyError, TypeError) as error:
        raise SensError(f"the card lacks a mismatch coefficient: {error}") from None


def parameter_sigma(item, kind, cells, kit):
    """Kit sigma of the perturbed quantity, in the perturbation's unit (mV or %); 0 where the kit has none."""
    lines = {words(line)[0].lower(): words(line) for line in cells[item.cell].splitlines() if words(line)}
    tokens = [lines[name.lower()] for name in item.instances]
    if kind == "gate":
        model = tokens[0][5].replace("sky130_fd_pr__", "")
        unit = kit["mos_mv_um"][model] / math.sqrt(param(tokens[0], "w") * param(tokens[0], "l"))
        return unit / math.sqrt(len(tokens))  # independent units, each shifted by the step
    if kind == "width":
        return 0.0  # the card draws threshold alone: no current-factor mismatch
    if kind == "body":
        unit = kit["res_percent_um"] / math.sqrt(param(tokens[0], "w") * param(tokens[0], "l"))
        return unit / math.sqrt(len(tokens))  # independent units in series
    if kind == "area":
        # IS directly, BF through the collector's share 1/(1 + BF) of the emitter current
        unit = math.hypot(kit["pnp_is_percent"], kit["pnp_bf_percent"] / (1 + kit["pnp_bf"]))
        return unit / math.sqrt(len(tokens))
    return 0.0


# Deck

# Nodesets at mid code, tt, 1.8 V: the unperturbed die's solution at each temperature of TEMPS (tc
# bench, drawn core), on every node that can stray. With the cell's nodes alone set, one instance
# (Mp8 width +1 %) came to rest at 0 C on the resistor model's false solution, VOUT 6.9 V.
NODESETS = {
    27: {"xana.v5": 0.681, "xana.v6": 0.681, "xana.vx": 0.486, "xana.xcore.vy": 0.486, "xana.ve1": 0.626,
         "v2": 0.900, "xana.v1": 0.900, "xana.xcore.v3": 0.899, "xana.xcore.v4": 0.899, "xana.vt": 0.569,
         "xana.vzb": 0.491, "xana.xbuf.vza": 0.490, "xana.xbuf.v7": 0.968, "xana.xbuf.v8": 1.088,
         "xana.xbuf.p8": 1.257, "xana.xbuf.m7": 0.540, "xana.xbuf.m8": 0.541, "xana.xbuf.vc": 0.245,
         "xana.xstart.da": 0.917, "xana.xstart.s": 0.221, "xana.xstart.td": 0.342},
    0: {"xana.v5": 0.729, "xana.v6": 0.729, "xana.vx": 0.515, "xana.xcore.vy": 0.515, "xana.ve1": 0.680,
        "v2": 0.842, "xana.v1": 0.844, "xana.xcore.v3": 0.956, "xana.xcore.v4": 0.956, "xana.vt": 0.569,
        "xana.vzb": 0.490, "xana.xbuf.vza": 0.490, "xana.xbuf.v7": 0.988, "xana.xbuf.v8": 1.108,
        "xana.xbuf.p8": 1.303, "xana.xbuf.m7": 0.535, "xana.xbuf.m8": 0.536, "xana.xbuf.vc": 0.245,
        "xana.xstart.da": 0.862, "xana.xstart.s": 0.234, "xana.xstart.td": 0.368},
    100: {"xana.v5": 0.544, "xana.v6": 0.544, "xana.vx": 0.403, "xana.xcore.vy": 0.403, "xana.ve1": 0.476,
          "v2": 1.047, "xana.v1": 1.044, "xana.xcore.v3": 0.742, "xana.xcore.v4": 0.742, "xana.vt": 0.568,
          "xana.vzb": 0.489, "xana.xbuf.vza": 0.489, "xana.xbuf.v7": 0.913, "xana.xbuf.v8": 1.034,
          "xana.xbuf.p8": 1.137, "xana.xbuf.m7": 0.553, "xana.xbuf.m8": 0.555, "xana.xbuf.vc": 0.244,
          "xana.xstart.da": 1.058, "xana.xstart.s": 0.181, "xana.xstart.td": 0.272},
}
# R7's taps divide VZA in sixths; the start-up's logic rests at its rails once RDY is up.
R7_TAPS = ("xana.xbuf.r7a", "xana.xbuf.r7b", "xana.xbuf.r7c", "xana.xbuf.r7d", "xana.xbuf.r7e")
RAILS = {"xana.xstart.ok": VDD - 0.06, "xana.xstart.dl": VDD, "xana.xstart.dlb": 0.0,
         "xana.xstart.sug": 0.0, "rdy": VDD}
VOUT_SET = 0.600  # V


def nodesets(temp):
    """{node below the instance: volts} at mid code: segments 0 to 3 shorted at VOUT, segment 4's
    sixteen units from VOUT down to VT."""
    if temp not in NODESETS:
        raise SensError(f"no nodesets for {temp} C")
    sets = dict(NODESETS[temp])
    sets.update({tap: sets["xana.xbuf.vza"] * (5 - k) / 6 for k, tap in enumerate(R7_TAPS)})
    sets.update(RAILS)
    vt = sets["xana.vt"]
    for node in string_nodes():
        if node.startswith("u4_"):
            unit = int(node.split("_")[1])
            sets[f"xana.xtrim.{node}"] = VOUT_SET - unit * (VOUT_SET - vt) / 16
        else:
            sets[f"xana.xtrim.{node}"] = VOUT_SET
    return sets


def batches(count, size=BATCH):
    """Instance numbers of each deck: 0, the unperturbed reference, then up to size others."""
    return [[0, *range(start, min(start + size, count))] for start in range(1, count, size)] or [[0]]


def deck(runs, cells, models, temp=TEMP, numbers=None):
    """One deck at one temperature: an instance of the whole IP for each numbered perturbation, all
    at mid code."""
    numbers = list(range(len(runs))) if numbers is None else numbers
    # KLU halves the run time of this large operating point (it is unfit for .noise only). At the
    # default reltol Newton stops up to 0.3 mV from VOUT's solution, as much as a small tilt; a
    # tighter one needs more iterations, or gmin stepping lands on the held state.
    parts = [f"* sens: {len(numbers)} instances of vetref at mid code, {temp} C", *models,
             ".option klu reltol=1e-4 itl1=500",
             f".temp {temp}", f".param vdd={VDD}", cells["logic"]]
    parts += [cells[name] for name in CELLS]
    top = [f"vdd vdd 0 dc {VDD}", "vpd pdi 0 0", "rpd pdi pd 1k", f"vt4 t4i 0 {VDD}", "rt4 t4i t4 1k"]
    top += [f"vt{bit} t{bit}i 0 0\nrt{bit} t{bit}i t{bit} 1k" for bit in range(4)]
    top += ["vs1 s1i 0 0", "rs1 s1i s1 1k", "vs0 s0i 0 0", "rs0 s0i s0 1k"]
    control = [".control", "op"]
    for index in numbers:
        run = runs[index]
        suffix = f"_p{index:02d}"
        cell = perturb_cell(cells[run.device.cell], run.device.instances, run.kind, run.amount, suffix)
        analog = rename_use(cells["vr_analog"], run.device.cell, run.device.cell + suffix)
        analog = re.sub(r"(?i)^(\.subckt\s+vr_analog)\b", rf"\g<1>{suffix}", analog)
        analog = re.sub(r"(?im)^\.ends\b.*$", f".ends vr_analog{suffix}", analog)
        vetref = rename_use(cells["vetref"], "vr_analog", "vr_analog" + suffix)
        vetref = re.sub(r"(?i)^(\.subckt\s+vetref)\b", rf"\g<1>{suffix}", vetref)
        vetref = re.sub(r"(?im)^\.ends\b.*$", f".ends vetref{suffix}", vetref)
        parts += [f"* {index:02d}: {run.device.label} {run.text}", cell, analog, vetref]
        dut = f"xdut{index:02d}"
        top += [f"{dut} vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout{index:02d} tp{index:02d} vetref{suffix}",
                f"rlad{index:02d} vout{index:02d} 0 120k", f"rtp{index:02d} tp{index:02d} 0 100meg"]
        sets = [f"v({dut}.{node})={value:.4g}" for node, value in nodesets(temp).items()]
        sets.append(f"v(vout{index:02d})={VOUT_SET}")
        top += [".nodeset " + " ".join(sets[:8])] + ["+ " + " ".join(sets[start:start + 8])
                                                     for start in range(8, len(sets), 8)]
        probes = {"vout": f"vout{index:02d}", "v5": f"{dut}.xana.v5", "vx": f"{dut}.xana.vx",
                  "v6": f"{dut}.xana.v6", "ve1": f"{dut}.xana.ve1", "vt": f"{dut}.xana.vt"}
        control += [f"let {key}_p{index:02d} = v({node})" for key, node in probes.items()]
        control.append("print " + " ".join(f"{key}_p{index:02d}" for key in probes))
    control += [".endc", ".end"]
    return "\n".join(parts + top + control) + "\n"


# Results

PROBES = ("vout", "v5", "vx", "v6", "ve1", "vt")
ROW = re.compile(r"^\s*(vout|v5|vx|v6|ve1|vt)_p(\d+)\s*=\s*(\S+)\s*$")
# The kit resistor's false solution puts the trim string at volts or hundreds of volts.
WINDOW = (0.3, 0.9)  # V, VOUT and the bottom of the trim string
SAME_V = 25e-6  # unperturbed instances of two decks at one temperature (the first cut: 21 uV at 0 C)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|no such vector|"
                   r"^Too (few|many) parameters for subcircuit")


def parse(text, numbers):
    """{index: {probe: volts}} for every numbered instance; anything missing or garbled raises."""
    numbers = range(numbers) if isinstance(numbers, int) else numbers
    rows = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise SensError(f"ngspice: {line.strip()}")
        match = ROW.match(line)
        if not match:
            continue
        index = int(match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise SensError(f"not a voltage: {line.strip()!r}") from None
        if not math.isfinite(value) or index not in numbers:
            raise SensError(f"not a reading: {line.strip()!r}")
        if match[1] in rows.setdefault(index, {}):
            raise SensError(f"second {match[1]} of instance {index}")
        rows[index][match[1]] = value
    for index in numbers:
        missing = set(PROBES) - set(rows.get(index, {}))
        if missing:
            raise SensError(f"instance {index} has no {', '.join(sorted(missing))}")
    return rows


def bipolars_on(row):
    return row["v5"] / row["vx"] < 1.46 and (row["v6"] - row["ve1"]) * 1e3 > 30


def in_window(row):
    return all(WINDOW[0] < row[probe] < WINDOW[1] for probe in ("vout", "vt"))


def changes(results, count):
    """{temp: {index: dVOUT mV}} from {(temp, deck): rows}: each instance against the unperturbed
    instance of its own deck; {temp: VOUT of that instance in V}; and the largest difference
    between the unperturbed instances of two decks at one temperature, in mV.

    Every instance must be read at every temperature of TEMPS, with its bipolars on and its trim
    string inside the window."""
    out, nominal, apart = {}, {}, 0.0
    for (temp, _), rows in sorted(results.items()):
        bad = [index for index, row in rows.items() if not (bipolars_on(row) and in_window(row))]
        if bad:
            raise SensError(f"false or zero-current operating point at {temp} C in instance "
                            f"{', '.join(map(str, sorted(bad)))}")
        if 0 not in rows:
            raise SensError(f"a deck at {temp} C has no unperturbed instance")
        reference = rows[0]["vout"]
        if temp in nominal and abs(reference - nominal[temp]) > SAME_V:
            raise SensError(f"the unperturbed instances at {temp} C differ by "
                            f"{(reference - nominal[temp]) * 1e6:.3g} uV between decks")
        apart = max(apart, abs(reference - nominal.setdefault(temp, reference)) * 1e3)
        for index, row in rows.items():
            out.setdefault(temp, {})[index] = (row["vout"] - reference) * 1e3
    for temp in TEMPS:
        missing = sorted(set(range(count)) - set(out.get(temp, {})))
        if missing:
            raise SensError(f"no reading at {temp} C of instance {', '.join(map(str, missing))}")
    return out, nominal, apart


def table(runs, change, cells, kit):
    """Rows of (perturbation, dVOUT at TEMP, COLD and HOT in mV, tilt HOT less COLD in mV, parameter
    sigma, sigma at VOUT and sigma of tilt in mV)."""
    out = []
    for index, run in enumerate(runs):
        at = {temp: change[temp][index] for temp in TEMPS}
        tilt = at[HOT] - at[COLD]
        sigma = parameter_sigma(run.device, run.kind, cells, kit) if run.kind != "none" else 0.0
        scale = sigma / abs(run.amount) if run.amount else 0.0
        out.append({"run": run, "dvout_mv": at[TEMP], "cold_mv": at[COLD], "hot_mv": at[HOT],
                    "tilt_mv": tilt, "sigma": sigma, "at_vout_mv": abs(at[TEMP]) * scale,
                    "tilt_sigma_mv": abs(tilt) * scale})
    return out


def pair_sigmas(entries, key="at_vout_mv"):
    """{pair: root-sum-square of its members' key}, perturbations of kind gate, body, area."""
    pairs = {}
    for entry in entries:
        run = entry["run"]
        if run.kind in ("gate", "body", "area") and run.amount > 0:
            pairs[run.device.pair] = pairs.get(run.device.pair, 0.0) + entry[key] ** 2
    return {pair: math.sqrt(total) for pair, total in pairs.items()}


def ranked(pairs, tilts):
    """(pair, sigma mV, sigma of tilt mV), largest sigma first, then by name."""
    return sorted(((pair, value, tilts[pair]) for pair, value in pairs.items()), key=lambda item: (-item[1], item[0]))


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def spread_from(values_csv):
    """The 30-sample sigma from a signoff values.csv: (value mV, where)."""
    with open(values_csv, encoding="utf-8") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ("untrimmed_sigma", "vout_untrimmed_spread"):
                try:
                    return float(row["value"]), row["where"]
                except (KeyError, TypeError, ValueError):
                    raise SensError(f"{values_csv}: not a figure: {row}") from None
    raise SensError(f"{values_csv} has no untrimmed_sigma or vout_untrimmed_spread row")


def markdown(entries, ident, nominal, apart, spread=None):
    """doc/sensitivity.md."""
    checks = entries[:4]
    rows = entries[4:]
    pairs = pair_sigmas(entries)
    tilts = pair_sigmas(entries, "tilt_sigma_mv")
    total = rss(pairs.values())
    unit = {"gate": "mV", "width": "%", "body": "%", "area": "%"}
    lines = [
        "# VOUT sensitivity to one-device mismatch (DR-1, R-4)",
        "",
        f"Schematic, tt, 1.8 V, mid code (10000), ladder on VOUT, at {TEMP} C for the offset and at {COLD} "
        f"and {HOT} C for the tilt. Generated by scripts/sens.py (make sens): {len(entries)} instances of "
        "the whole IP, one perturbation each, in ngspice decks of up to "
        f"{BATCH + 1} instances that each hold their own unperturbed instance; netlist digest {ident} "
        "(SHA-256 of the IP's subcircuit texts and the logic netlist).",
        "",
        "dVOUT is each instance's VOUT less that of the unperturbed instance at the same temperature. "
        f"The tilt is dVOUT at {HOT} C less dVOUT at {COLD} C: the slope that the perturbation adds to "
        "the die, which a trim at one temperature leaves in place. The kit sigma is the "
        "card's per-device mismatch of the perturbed quantity: threshold "
        "(sw_mm_vth0 / sqrt(W L), over sqrt(n) for n units) for a gate, body resistance "
        "(sw_mm_res_xhigh_po / sqrt(W L), over sqrt(n) for n units in series) for a resistor, IS and BF "
        "for a pnp (sqrt of 0.13 sw_mm_is squared plus (0.45 sw_mm_bf / (1 + BF)) squared, over sqrt(n) "
        "for n devices in parallel). The card has no current-factor mismatch, so width steps show "
        "sensitivity alone. Sigma at VOUT is |dVOUT| / step x kit sigma, and the sigma of tilt is "
        "|tilt| / step x kit sigma. A pair's sigma is the root-sum-square of its members. A gate step "
        "puts the gate 1 mV above its net (an NMOS threshold 1 mV lower, a PMOS threshold 1 mV higher "
        "in magnitude).",
        "",
        "Not perturbed: the start-up branch and the test multiplexer (gates only on core nodes), the "
        "trim switches, the output device and its compensation, and the resistor heads (the card's "
        "head mismatch, 6.3 % / sqrt(W) of 27 to 45 Ohm a head, adds under 1 % to any resistor's "
        "sigma here).",
        "",
        "## Checks of the deck",
        "",
        "| instance | dVOUT (mV) | tilt (mV) |",
        "|---|---|---|",
    ]
    names = ["second unperturbed copy", "Mn1 gate source of 0 mV", "Mn1 gate -1 mV"]
    lines += [f"| {name} | {entry['dvout_mv']:+.4f} | {entry['tilt_mv']:+.4f} |"
              for name, entry in zip(names, checks[1:])]
    lines.append(f"| unperturbed instances of two decks, largest difference | {apart:.4f} | |")
    lines += ["", "The unperturbed die: VOUT " + ", ".join(f"{nominal[temp] * 1e3:.2f} mV at {temp} C"
                                                         for temp in (COLD, TEMP, HOT)) + "."]
    lines += ["", "## Perturbations", "",
              f"| pair | device | perturbation | dVOUT (mV) | at {COLD} C | at {HOT} C | tilt (mV) | kit sigma "
              "| sigma at VOUT (mV) | sigma of tilt (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        run = entry["run"]
        sigma = f"{entry['sigma']:.4g} {unit[run.kind]}" if entry["sigma"] else "none in the card"
        lines.append(f"| {run.device.pair} | {run.device.label} | {run.text} | {entry['dvout_mv']:+.4f} "
                     f"| {entry['cold_mv']:+.4f} | {entry['hot_mv']:+.4f} | {entry['tilt_mv']:+.4f} "
                     f"| {sigma} | {entry['at_vout_mv']:.3f} | {entry['tilt_sigma_mv']:.3f} |")
    lines += ["", "## Sigma at VOUT by pair", "", "| pair | sigma (mV) | sigma of tilt (mV) |", "|---|---|---|"]
    lines += [f"| {pair} | {value:.2f} | {tilt:.2f} |" for pair, value, tilt in ranked(pairs, tilts)]
    lines += [f"| root-sum-square | {total:.2f} | {rss(tilts.values()):.2f} |", ""]
    lines += ["## Against the budget", "",
              "The budget is the untrimmed-spread row of the vetref architecture, Budgets. The core's "
              f"share of {CORE_BUDGET:g} mV leaves the buffer its 3 mV within the total.", "",
              "| group | sigma (mV) | budget (mV) | |", "|---|---|---|---|"]
    lines += [f"| {name} | {value:.2f} | {limit:g} | {'within' if value <= limit else 'over'} |"
              for name, value, limit in budget_rows(pairs)]
    core = rss(pairs.get(pair, 0.0) for pair in CORE)
    lines += [f"| core | {core:.2f} | {CORE_BUDGET:g} | {'within' if core <= CORE_BUDGET else 'over'} |",
              f"| all | {total:.2f} | {TOTAL_BUDGET:g} | {'within' if total <= TOTAL_BUDGET else 'over'} |", ""]
    if spread:
        lines.append(f"Measured: sigma of the untrimmed error over mismatch samples, {spread[0]:.2f} mV "
                     f"({spread[1]}; {spread[2]}).")
    else:
        lines.append("No mismatch run was given to compare with (--spread).")
    return "\n".join(lines) + "\n", total


def summary(entries):
    """Pair table for the terminal, and the root-sum-squares."""
    pairs = pair_sigmas(entries)
    tilts = pair_sigmas(entries, "tilt_sigma_mv")
    lines = [f"{'pair':<18} {'sigma mV':>9} {'tilt mV':>9}"]
    lines += [f"{pair:<18} {value:9.3f} {tilt:9.3f}" for pair, value, tilt in ranked(pairs, tilts)]
    core = [pair for pair in CORE if pair in pairs]
    lines.append(f"{'core':<18} {rss(pairs[pair] for pair in core):9.3f} {rss(tilts[pair] for pair in core):9.3f}")
    lines.append(f"{'all':<18} {rss(pairs.values()):9.3f} {rss(tilts.values()):9.3f}")
    return "\n".join(lines)


# Run

def simulate(text, name="sens"):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n",
        encoding="ascii")
    path = folder / "sens.sp"
    path.write_text(text, encoding="ascii")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"sens: ngspice {path.relative_to(ROOT)}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SensError(f"ngspice ran over {MINUTES} minutes in {folder}") from None
    (folder / "sens.log").write_text(done.stdout, encoding="utf-8")
    if done.returncode != 0:
        raise SensError(f"ngspice exited with {done.returncode}; see {folder / 'sens.log'}")
    return done.stdout


def run_all(runs, cells, models, jobs=JOBS):
    """{(temp, deck number): rows} over every temperature of TEMPS and every batch of instances."""
    work = [(temp, number, numbers) for temp in TEMPS for number, numbers in enumerate(batches(len(runs)))]

    def one(item):
        temp, number, numbers = item
        text = simulate(deck(runs, cells, models, temp, numbers), f"t{temp}_d{number}")
        return (temp, number), parse(text, numbers)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, work))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spread", metavar="VALUES_CSV",
                        help="signoff values.csv of a trim run with samples, to compare with")
    parser.add_argument("--run", default="", help="words naming that run, for the document")
    parser.add_argument("--pairs", help="comma-separated pairs (Mp3/Mp4,R1): print their rows and leave "
                                        "doc/sensitivity.md as it is")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        pairs = None
        if args.pairs:
            pairs = {name.strip() for name in args.pairs.split(",") if name.strip()}
            unknown = pairs - {item.pair for item in DEVICES}
            if unknown or not pairs:
                raise SensError(f"no such pair: {', '.join(sorted(unknown)) or args.pairs}")
        cells = netlists()
        kit = kit_mismatch()
        runs = perturbations(pairs)
        models = kit_section(KIT / "sky130.lib.spice", SECTION)
        change, nominal, apart = changes(run_all(runs, cells, models, args.jobs), len(runs))
        entries = table(runs, change, cells, kit)
        if pairs:
            print(summary(entries))
            return 0
        spread = (*spread_from(args.spread), args.run or args.spread) if args.spread else None
        text, total = markdown(entries, digest(cells), nominal, apart, spread)
    except (SensError, OSError) as error:
        print(f"sens: {error}", file=sys.stderr)
        return 1
    DOC.parent.mkdir(exist_ok=True)
    DOC.write_text(text, encoding="utf-8")
    print(text)
    print(summary(entries))
    print(f"sigma_vout_mv = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
