"""vr_ctrl through the kit's stock OpenROAD flow (ORFS, sky130hd), then timed one corner at a time

Runs ORFS on flow/config.mk into build/flow, then OpenSTA (flow/sta.tcl, in openroad) on the final
database with its extracted parasitics, at the slow and at the fast Liberty, with a 5 % derate.
Prints slack_slow_ns and slack_fast_ns (the worse of setup and hold at each corner) and violations:
  the detailed router's DRC count (its JSON metric, which must agree with its DRC report),
  the router's antenna count and the antenna check on the final database,
  the flow's own final violation counts (max slew, max capacitance, max fanout, setup and hold),
  and OpenSTA's max slew and max capacitance counts at each corner.
Exits non-zero when a tool is missing, the flow or OpenSTA fails, or a report can't be read.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "vr_ctrl"
PLATFORM = "sky130hd"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# The corners that flow/config.mk gives the flow, each timed alone here
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
OUTPUTS = {"en", "en_b", "s4", "s3", "s2", "s1", "s0", "sb4", "sb3", "sb2", "sb1", "sb0",
           "tout", "toutb", "tvbe", "tvbeb"}
# The whole flow takes about a minute on two threads; these only stop a hung tool.
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
THREADS = 2

# Final metrics of the flow that count violations: file, key
FLOW_COUNTS = (
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count"),
    ("6_report.json", "finish__timing__drv__hold_violation_count"),
)
SECTIONS = ("units", "setup", "hold", "max_slew", "max_capacitance", "endpoints", "antenna",
            "paths", "end")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def sections(text):
    """The sta.tcl output split at its '== name' lines; each section once, in order, 'end' last."""
    found = {}
    name = None
    for line in text.splitlines():
        m = re.match(r"^== (\w+)$", line)
        if m:
            name = m.group(1)
            if name not in SECTIONS:
                raise FlowError(f"unknown section '{name}'")
            if name in found:
                raise FlowError(f"section '{name}' printed twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    missing = [s for s in SECTIONS if s not in found]
    if missing:
        raise FlowError(f"OpenSTA report lacks {', '.join(missing)}")
    if list(found) != list(SECTIONS):
        raise FlowError("OpenSTA report's sections are out of order")
    return found


def worst_slack(lines, kind):
    """report_worst_slack's one line: 'worst slack max -0.2000' (kind max or min), in ns."""
    text = [line for line in lines if line.strip()]
    if len(text) != 1:
        raise FlowError(f"{kind} slack: expected one line, got {text}")
    m = re.fullmatch(rf"worst slack {kind} ({NUMBER})", text[0].strip())
    if not m:
        raise FlowError(f"{kind} slack not understood: {text[0]!r}")
    return float(m.group(1))


def count(lines, what):
    """A section that holds one count; the antenna checker's INFO lines may stand before it."""
    text = [line.strip() for line in lines if line.strip() and not line.startswith("[INFO ANT-")]
    if len(text) != 1 or not re.fullmatch(r"\d+", text[0]):
        raise FlowError(f"{what}: expected one count, got {text}")
    return int(text[0])


def endpoints(lines):
    """The endpoints that report_checks lists with a slack; any unconstrained one is an error."""
    ends = {}
    for line in lines:
        m = re.match(rf"^(\S+) \((?:output|input)\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((MET|VIOLATED)\)$",
                     line.strip())
        if m:
            ends[m.group(1)] = float(m.group(2))
        elif "unconstrained" in line.lower():
            raise FlowError(f"unconstrained endpoint: {line.strip()}")
    return ends


def parse_sta(text):
    """Figures of one OpenSTA run of flow/sta.tcl."""
    part = sections(text)
    if not any(re.fullmatch(r"time 1ns", line.strip()) for line in part["units"]):
        raise FlowError("OpenSTA's time unit is not 1 ns")
    result = {
        "setup": worst_slack(part["setup"], "max"),
        "hold": worst_slack(part["hold"], "min"),
        "max_slew": count(part["max_slew"], "max slew violations"),
        "max_capacitance": count(part["max_capacitance"], "max capacitance violations"),
        "antenna": count(part["antenna"], "antenna violations"),
    }
    ends = endpoints(part["endpoints"])
    if set(ends) != OUTPUTS:
        raise FlowError(f"timed endpoints {sorted(ends)} are not the block's outputs")
    return result


def corner_slack(figures):
    """A corner's figure: the worse of its setup and hold slack."""
    return min(figures["setup"], figures["hold"])


def drc_report_count(text):
    """Violations in the detailed router's DRC report (one 'violation type:' line each)."""
    return sum(1 for line in text.splitlines() if re.match(r"^\s*violation type:", line))


def flow_counts(logs):
    counts = {}
    for name, key in FLOW_COUNTS:
        path = logs / name
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise FlowError(f"can't read {path}: {error}")
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def check_tools():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file() \
            or not (flow_home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError("FLOW_HOME does not hold ORFS with the sky130hd platform")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for lib in CORNERS.values():
        if not (pdk / KIT_LIB / lib).is_file():
            raise FlowError(f"missing {pdk / KIT_LIB / lib}")
    return flow_home, pdk


def run_flow(flow_home, pdk):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / part / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "orfs.log"
    env = dict(os.environ, PDK_ROOT=str(pdk))
    # A caller's make (make flow, make check) must not pass its flags or variables to the flow's make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
           f"NUM_CORES={THREADS}"]
    with open(log, "w") as out:
        try:
            done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow did not end in {FLOW_TIMEOUT_S} s (log {log})")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\[ERROR ", line)]
    if done.returncode != 0 or errors:
        raise FlowError(f"the flow failed (exit {done.returncode}; log {log}): " + "; ".join(errors[:5]))


def run_sta(corner, lib, results):
    env = dict(os.environ, VR_ODB=str(results / "6_final.odb"), VR_SPEF=str(results / "6_final.spef"),
               VR_SDC=str(SDC), VR_LIB=str(lib))
    log = WORK / f"sta_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                              capture_output=True, text=True, env=env, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner}: no end after {STA_TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed (exit {done.returncode}; log {log})")
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"^\[ERROR ", line)]
    if errors:
        raise FlowError(f"OpenSTA at {corner}: {errors[0]}")
    return parse_sta(done.stdout)


def main():
    start = time.monotonic()
    try:
        flow_home, pdk = check_tools()
        run_flow(flow_home, pdk)
        results = WORK / "results" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        for f in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt"):
            if not f.is_file():
                raise FlowError(f"the flow left no {f}")
        counts = flow_counts(logs)
        in_report = drc_report_count((reports / "5_route_drc.rpt").read_text())
        if in_report != counts["detailedroute__route__drc_errors"]:
            raise FlowError(f"the router's DRC report lists {in_report} violations, its metric "
                            f"{counts['detailedroute__route__drc_errors']}")
        figures = {corner: run_sta(corner, pdk / KIT_LIB / lib, results) for corner, lib in CORNERS.items()}
        if figures["slow"]["antenna"] != figures["fast"]["antenna"]:
            raise FlowError("the antenna check differs between two reads of one database")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    violations = sum(counts.values()) + figures["slow"]["antenna"] + sum(
        f["max_slew"] + f["max_capacitance"] for f in figures.values())
    for key, value in counts.items():
        print(f"{key.replace('__', '_')} = {value}")
    for corner, f in figures.items():
        print(f"setup_{corner}_ns = {f['setup']:.4f}")
        print(f"hold_{corner}_ns = {f['hold']:.4f}")
        print(f"sta_max_slew_{corner} = {f['max_slew']}")
        print(f"sta_max_capacitance_{corner} = {f['max_capacitance']}")
    print(f"antenna_final = {figures['slow']['antenna']}")
    print(f"run_time_s = {time.monotonic() - start:.0f}")
    print(f"slack_slow_ns = {corner_slack(figures['slow']):.4f}")
    print(f"slack_fast_ns = {corner_slack(figures['fast']):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
