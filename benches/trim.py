"""vetref trim bench: tester procedure on the test pin"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import tester  # noqa: E402

CODES = tester.CODES
MID_CODE = tester.MID_CODE
TARGET = tester.TARGET  # V
PROBES = ("vout", "tp", "v5", "vx", "v6", "ve1", "vt")
# Printed as code_error_lsb when the procedure refuses: one more than any distance between codes.
REFUSED_LSB = CODES
# Bipolars conduct: V5/VX below its linear-divider value (1 + R5A / (1.22 R5B) = 1.49) and a PTAT drop across R1.
V5_VX_MAX = 1.46
VR1_MIN_MV = 30.0
MINUTES = 10
# Second and third passes over the codes that the first did not find
RETRIES = ((".option noopiter", "trim_noopiter"), (".option noopiter itl1=500 gminsteps=50", "trim_gminsteps"))
# Without a guess on the string, the kit resistor's expression can overflow during gmin stepping.
STRING_NODESET = 0.57  # V

ROW = re.compile(r"^\s*(vout|tp|v5|vx|v6|ve1|vt)_c(\d+)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^\s*code_start\s+(\d+)\s*$")
# A reading is taken as the circuit's own only with the trim string and the output in their windows;
# the kit resistor's false solution puts them at volts or hundreds of volts.
WINDOW = {"vout": (0.3, 0.9), "tp": (0.3, 0.9), "vt": (0.3, 0.9)}
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|no such vector|"
                   r"^Too (few|many) parameters for subcircuit")

# Nodes that start each code's operating point: (parameter, node, start value). Mid code starts
# from these values; each further code from its neighbour's solution one LSB nearer mid code, when
# that lay in the windows. From fixed nodesets alone, 11 of 30 samples at ss_cold (drawn core) found no valid
# operating point at some code: one code step moves VOUT by 2 mV, but a start from fixed values
# let Newton's first steps run the 3.3 um trim units into the resistor body's negative region.
FOLLOW = [("ns_vout", "vout", "0.6"), ("ns_v2", "xdut.v2", "0.8"), ("ns_v1", "xdut.xana.v1", "0.8"),
          ("ns_v5", "xdut.xana.v5", "0.68"), ("ns_v6", "xdut.xana.v6", "0.68"),
          ("ns_ve1", "xdut.xana.ve1", "0.63"), ("ns_vx", "xdut.xana.vx", "0.45"),
          ("ns_vy", "xdut.xana.xcore.vy", "0.45"), ("ns_v3", "xdut.xana.xcore.v3", "0.9"),
          ("ns_v4", "xdut.xana.xcore.v4", "0.9"), ("ns_vt", "xdut.xana.vt", "0.57"),
          ("ns_vzb", "xdut.xana.vzb", "0.5"), ("ns_vza", "xdut.xana.vza", "0.5"),
          ("ns_v7", "xdut.xana.v7", "0.95"), ("ns_v8", "xdut.xana.v8", "1.1"),
          ("ns_vcp", "xdut.xana.vcp", "{vdd-1.2}"), ("ns_p3", "xdut.xana.xcore.p3", "{vdd-0.25}"),
          ("ns_p4", "xdut.xana.xcore.p4", "{vdd-0.25}"), ("ns_p5", "xdut.xana.xcore.p5", "{vdd-0.25}"),
          ("ns_p6", "xdut.xana.xcore.p6", "{vdd-0.25}"), ("ns_p7", "xdut.xana.xcore.p7", "{vdd-0.25}"),
          ("ns_p8", "xdut.xana.xcore.p8", "{vdd-0.25}"), ("ns_m7", "xdut.xana.xbuf.m7", "0.53"),
          ("ns_m8", "xdut.xana.xbuf.m8", "0.53"), ("ns_da", "xdut.xana.xstart.da", "{vdd-0.88}"),
          ("ns_s", "xdut.xana.xstart.s", "0.22"), ("ns_td", "xdut.xana.xstart.td", "0.34"),
          ("ns_ok", "xdut.xana.xstart.ok", "{vdd-0.06}"), ("ns_dl", "xdut.xana.xstart.dl", "{vdd}"),
          ("ns_dlb", "xdut.xana.xstart.dlb", "0"), ("ns_sug", "xdut.xana.xstart.sug", "0"),
          ("ns_rdy", "xdut.rdy", "{vdd}"),
          # the test multiplexer's V2R line
          ("ns_v2r", "xdut.xana.xtmux.v2r", "0.8"),
          ("ns_nd", "xdut.xana.xtmux.nd", "0.84"), ("ns_nm", "xdut.xana.xtmux.nm", "0.37"),
          ("ns_nb", "xdut.xana.xtmux.nb", "0.37")]


def follow_params():
    """.param lines with each followed node's start value."""
    items = [f"{name}={start}" for name, _, start in FOLLOW]
    return "\n".join((".param " if start == 0 else "+ ") + " ".join(items[start:start + 6])
                     for start in range(0, len(items), 6))


def follow_nodesets():
    """.nodeset lines that read the parameters."""
    items = [f"v({node})={{{name}}}" for name, node, _ in FOLLOW]
    return "\n".join((".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + 4])
                     for start in range(0, len(items), 4))


def follow_step():
    """Control lines that set each parameter to its node's present solution."""
    lines = []
    for name, node, _ in FOLLOW:
        lines += [f"let value = v({node})", "set value = $&value", f"alterparam {name}=$value"]
    return "\n".join(lines)


DECK = """\
* trim: whole IP, 32 codes by operating points, test pin with TSEL = 01
.include {header}
.include {netlist}
{top}
.param c4=1 c3=0 c2=0 c1=0 c0=0 s1=0 s0=1

* supply and pins through 1 kOhm
vdd vdd 0 dc {{vdd}}
vpd pdi 0 0
rpd pdi pd 1k
vt4 t4i 0 {{vdd*c4}}
vt3 t3i 0 {{vdd*c3}}
vt2 t2i 0 {{vdd*c2}}
vt1 t1i 0 {{vdd*c1}}
vt0 t0i 0 {{vdd*c0}}
vs1 s1i 0 {{vdd*s1}}
vs0 s0i 0 {{vdd*s0}}
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i s1 1k
rs0 s0i s0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout tp vetref

* loads: monitors' ladder and 10 pF, tester channel on TP
rlad vout 0 120k
cl vout 0 10p
rtp tp 0 100meg
ctp tp 0 30p

* Operating points to 6 uV: at the default reltol (1e-3) each code's point, found from its
* neighbour's, stopped up to 0.4 mV short and showed a false alternation of 0.2 LSB between codes.
.option reltol=1e-5
{option}
{follow_params}
{follow_nodesets}
{string}

.control
{steps}
.endc
.end
"""

STEP = """\
* code {code}
{params}
reset
echo code_start {code}
op
let vout_c{code:02d} = v(vout)
let tp_c{code:02d} = v(tp)
let v5_c{code:02d} = v(xdut.xana.v5)
let vx_c{code:02d} = v(xdut.xana.vx)
let v6_c{code:02d} = v(xdut.xana.v6)
let ve1_c{code:02d} = v(xdut.xana.ve1)
let vt_c{code:02d} = v(xdut.xana.vt)
print vout_c{code:02d} tp_c{code:02d} v5_c{code:02d} vx_c{code:02d} v6_c{code:02d} ve1_c{code:02d} vt_c{code:02d}
if vout_c{code:02d} > 0.3
  if vout_c{code:02d} < 0.9
    if vt_c{code:02d} > 0.3
      if vt_c{code:02d} < 0.9
{follow}
      end
    end
  end
end
"""


class BenchError(Exception):
    """The simulation failed or its log cannot be read."""


# Deck

def top_cells(path=ROOT / "ip" / "vetref.spice"):
    """vr_analog and vetref from the top file, without its includes (the cells come from signoff)."""
    lines = Path(path).read_text(encoding="ascii").splitlines()
    kept = [line for line in lines if not line.strip().lower().startswith(".include")]
    text = "\n".join(kept)
    for name in ("vr_analog", "vetref"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\b", text):
            raise BenchError(f"{path} has no subcircuit {name}")
    return text


def string_nodes():
    """The trim string's inner nodes: units within segment k, and the taps between segments."""
    nodes = []
    for segment in range(5):
        nodes += [f"u{segment}_{unit}" for unit in range(1, 2 ** segment)]
        if segment < 4:
            nodes.append(f"t{segment + 1}")
    return nodes


def string_nodeset():
    """Nodesets on the trim string's inner nodes, which lie between VT and VOUT at every code."""
    terms = [f"v(xdut.xana.xtrim.{node})={STRING_NODESET}" for node in string_nodes()]
    return "\n".join("+ " + " ".join(terms[start:start + 6]) for start in range(0, len(terms), 6))


MID_START = 16  # the path's first code: 16 up to 31, then 15 down to 0


def code_path():
    """Codes in the order the deck runs them: from mid code outwards, one LSB a step."""
    return [*range(MID_START, CODES), *range(MID_START - 1, -1, -1)]


def keep_step():
    """Control lines that keep the present solution of each followed node (mid code's)."""
    lines = ["set keep_ok = 1"]
    for name, node, _ in FOLLOW:
        lines += [f"let value = v({node})", f"set keep_{name} = $&value"]
    return "\n".join(lines)


def restore_step():
    """Control lines that start the downward half from mid code's solution, if it was a true one."""
    lines = ["if $keep_ok = 1"] + [f"  alterparam {name}=$keep_{name}" for name, _, _ in FOLLOW] + ["end"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, top, option=""):
    """The deck: every code in turn by alterparam, reset and op, each from its neighbour's solution."""
    steps = ["set keep_ok = 0\n" + "\n".join(f"set keep_{name} = 0" for name, _, _ in FOLLOW) + "\n"]
    for code in code_path():
        params = "\n".join(f"alterparam c{bit}={code >> bit & 1}" for bit in range(4, -1, -1))
        if code == MID_START - 1:
            steps.append(restore_step())
        follow = follow_step() + ("\n" + keep_step() if code == MID_START else "")
        steps.append(STEP.format(code=code, params=params, follow=follow))
    return DECK.format(header=header, netlist=netlist, top=top, string=string_nodeset(), option=option,
                       follow_params=follow_params(), follow_nodesets=follow_nodesets(),
                       steps="".join(steps))


# Log

def errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def code_errors(text):
    """{code: error lines} for the errors that fall inside one code's operating point; the rest
    under None. Each code's step begins with the line 'code_start N'."""
    found, code = {}, None
    for line in text.splitlines():
        mark = MARK.match(line)
        if mark:
            code = int(mark[1])
        elif ERROR.search(line):
            found.setdefault(code, []).append(line.strip())
    return found


def parse(text, complete=True, probes=PROBES):
    """{code: {probe: volts}}; anything garbled raises, and so does a missing probe when complete."""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = ROW.match(line)
        if not match:
            continue
        probe, code, value = match[1], int(match[2]), match[3]
        if not 0 <= code < CODES:
            raise BenchError(f"line {number}: code {code} outside 0 to {CODES - 1}")
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"line {number}: not a voltage: {line.strip()!r}") from None
        if not math.isfinite(volts):
            raise BenchError(f"line {number}: not a finite voltage: {line.strip()!r}")
        row = rows.setdefault(code, {})
        if probe in row:
            raise BenchError(f"line {number}: second {probe} at code {code}")
        row[probe] = volts
    for code in range(CODES) if complete else ():
        missing = [probe for probe in probes if probe not in rows.get(code, {})]
        if missing:
            raise BenchError(f"no {', '.join(missing)} at code {code}")
    return rows


def sane(row):
    """Whether one code's operating point lies in the windows of the circuit's true solution."""
    return all(low < row[probe] < high for probe, (low, high) in WINDOW.items())


def merge(passes):
    """Each code from the first pass that found it without error and in its windows.

    passes is a list of (rows, code_errors). A code that no pass found is an error, never a guess."""
    merged, retried = {}, 0
    for code in range(CODES):
        for number, (rows, failures) in enumerate(passes):
            row = rows.get(code)
            if row and all(probe in row for probe in PROBES) and code not in failures and sane(row):
                merged[code] = row
                retried += number > 0
                break
        else:
            raise BenchError(f"no pass found a valid operating point at code {code}")
    return merged, retried


# Figures

def bipolar(rows):
    """Worst bipolar check over the codes: highest V5/VX, lowest V6 - VE1 (mV), and 1 if both hold."""
    v5_vx = max(row["v5"] / row["vx"] for row in rows.values())
    vr1_mv = min((row["v6"] - row["ve1"]) * 1e3 for row in rows.values())
    on = int(v5_vx < V5_VX_MAX and vr1_mv > VR1_MIN_MV)
    return {"v5_vx": v5_vx, "vr1_mv": vr1_mv, "bipolar_on": on}


def best_code(vout, target=TARGET):
    """The code whose VOUT is closest to the target; the lower code on a tie."""
    return min(range(CODES), key=lambda code: (abs(vout[code] - target), code))


def figures(rows, target=TARGET):
    """Trim figures from the readings; the tester procedure reads TP, the errors are VOUT's."""
    vout = {code: row["vout"] for code, row in rows.items()}
    tp = {code: row["tp"] for code, row in rows.items()}
    best = best_code(vout, target)
    result = {
        "err_untrimmed_mv": (vout[MID_CODE] - target) * 1e3,
        "best_code": best,
    }
    try:
        chosen = tester.choose_code(tester.table_reader(tp), target)
    except tester.TrimError as error:
        # Refused: the part stays at mid code, untrimmed, and no code counts as chosen.
        result.update(err_trimmed_mv=abs(vout[MID_CODE] - target) * 1e3, code_error_lsb=REFUSED_LSB,
                      code=MID_CODE, refused=1)
        return result, f"{type(error).__name__}: {error}"
    result.update(err_trimmed_mv=abs(vout[chosen.code] - target) * 1e3,
                  code_error_lsb=abs(chosen.code - best), code=chosen.code, refused=0)
    return result, None


def report(rows, target=TARGET):
    """The printed lines: bipolar check first, then the trim figures, then a refusal's reason."""
    lines = [f"{name} = {value:.6g}" for name, value in bipolar(rows).items()]
    result, refusal = figures(rows, target)
    order = ("err_untrimmed_mv", "err_trimmed_mv", "code_error_lsb", "code", "best_code", "refused")
    lines += [f"{name} = {result[name]:.6g}" for name in order]
    if refusal:
        lines.append(f"# the tester procedure refused ({refusal}); err_trimmed_mv is the error at "
                     f"mid code and code_error_lsb is {REFUSED_LSB}, since no code was chosen")
    return lines


def readings_csv(rows):
    """Test-pin readings in the tester's code,volts form."""
    lines = ["# test-pin readings with TSEL = 01, written by benches/trim.py", "code,volts"]
    lines += [f"{code},{rows[code]['tp']:.9f}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


def both_csv(rows):
    """VOUT and TP at every code, for the procedure to be applied again offline (make trim-sweep)."""
    lines = ["# VOUT and TP with TSEL = 01 at every code, written by benches/trim.py", "code,vout,tp"]
    lines += [f"{code},{rows[code]['vout']:.9f},{rows[code]['tp']:.9f}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


# Run

def simulate(folder, header, netlist, option="", name="trim"):
    """Write and run one deck in folder; the log's text. Errors outside a code's step fail the run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n",
        encoding="ascii")
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, top_cells(), option), encoding="ascii")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        # Line buffering keeps ngspice's notes on stderr from landing inside a printed number.
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(path)], cwd=folder, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {MINUTES} minutes on {path}") from None
    text = done.stdout
    (folder / f"{name}.log").write_text(text, encoding="utf-8")
    outside = code_errors(text).get(None)
    if done.returncode != 0 or outside:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join((outside or [])[:3])}; see {folder / (name + '.log')}")
    return text


def operating_points(folder, header, netlist):
    """All 32 codes: plain Newton iteration first, then gmin stepping from the start (noopiter), then
    finer gmin stepping, for the codes where a pass hit the kit resistor model's false solution or
    overflowed. No option here adds a conductance to the circuit."""
    first = simulate(folder, header, netlist)
    passes = [(parse(first, complete=False), code_errors(first))]
    for option, name in RETRIES:
        try:
            return merge(passes)
        except BenchError:
            text = simulate(folder, header, netlist, option, name)
            passes.append((parse(text, complete=False), code_errors(text)))
    return merge(passes)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as name:
        print(f"trim: {name} is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        rows, retried = operating_points(folder, header, netlist)
    except (BenchError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    (folder / "trim_tp.csv").write_text(readings_csv(rows), encoding="ascii")
    (folder / "trim_readings.csv").write_text(both_csv(rows), encoding="ascii")
    print("\n".join(report(rows)))
    print(f"op_retried = {retried}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
