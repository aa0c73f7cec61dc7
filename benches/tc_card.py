#!/usr/bin/env python3
"""Temperature characterisation of vetref at both kit readings of res_xhigh_po's body TC.

ngspice drops the temperature coefficient of res_xhigh_po, whose body is a behavioural resistor.
This script restores it on the kit devices themselves, so that they keep their mismatch and their
voltage coefficient: each res_xhigh_po's l becomes an expression that scales its body (leff =
l - 0.0592 in the kit) by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, and the tc deck sets T at each of
its temperature points before the operating point (benches/res_tc.py reads both readings from the
kit: the continuous library's res_xhigh_po card, tc1 = -1.47e-3 - 5e-7 rsheet, tc2 = 2.7e-6,
tnom 25 C; the reference library's res_xhigh_po instance, tc1 = -1.47e-3, tc2 = 2.7e-6, at the
simulator's tnom, 27 C). The heads keep the TC that ngspice already gives them. Under signoff it runs
the tc bench on $SIGNOFF_NETLIST's cells at both readings; alone (make tc-card) it runs the kit
netlist (ngspice mode) and both readings at each corner. The figures are a characterisation,
labelled as such; signoff's tc rows judge the ngspice mode.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import res_tc  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["vr_core", "vr_start", "vr_buf", "vr_rtrim", "vr_tmux"]
CORNERS = {  # name: (process, vdd, temp, passive corner)
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 100, "low"),
}
READINGS = {"card": "the continuous library's card", "ref": "the reference library's instance"}
# The schematic names W; the extracted core names the fixed-width cell, as in res_xhigh_po_5p73
RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?)(\s+.*)?$", re.I)
LENGTH = re.compile(r"(?i)(?<![\w.])l\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SET_TEMP = re.compile(r"^(\s*)set\s+temp\s*=\s*(\S+)\s*$", re.I)
OPTION = re.compile(r"^\s*option\s+(\S.*?)\s*$", re.I)


def kit_resistors(text, offset):
    """Each res_xhigh_po's length as the expression that scales its body by rtc_fac."""
    out = []
    for line in text.split("\n"):
        match = RESISTOR.match(line.strip())
        if not match:
            out.append(line)
            continue
        lengths = LENGTH.findall(match.group(6) or "")
        if len(lengths) != 1 or not NUMBER.match(lengths[0]):
            raise SystemExit(f"tc_card: no plain length in {line.strip()!r}")
        length = float(lengths[0])
        if length <= offset:
            raise SystemExit(f"tc_card: length {length} is not longer than the kit's offset {offset}")
        expression = f"l={{{offset:.6g}+{length - offset:.12g}*rtc_fac}}"
        out.append(LENGTH.sub(lambda _: expression, line, count=1))
    return "\n".join(out)


def card_deck(deck, reading, label):
    """The tc deck with the body TC of one reading: T set before each temperature point's operating point.

    Each `set temp = T` of the control section becomes alterparam rtc_temp = T and a reset (which
    keeps the mismatch sample), the options that the control section set again (a reset drops them),
    and set temp = T. rtc_fac = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 scales every body."""
    lines = deck.split("\n")
    try:
        start = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise SystemExit("tc_card: the tc deck has no .control line") from None
    tc1, tc2, tnom = reading["tc1"], reading["tc2"], reading["tnom"]
    params = [f"* body TC: {label}, tc1 = {tc1:.6g}, tc2 = {tc2:.6g}, tnom = {tnom:g} C",
              ".param rtc_temp=27",
              f".param rtc_fac={{1+({tc1:.9g})*(rtc_temp-{tnom:g})+({tc2:.9g})*(rtc_temp-{tnom:g})*(rtc_temp-{tnom:g})}}"]
    out = lines[:start] + params + [lines[start], "set rtc_opts = ( )"]
    points = 0
    for line in lines[start + 1:]:
        option = OPTION.match(line)
        temp = SET_TEMP.match(line)
        if temp:
            indent, value = temp.groups()
            out += [f"{indent}alterparam rtc_temp = {value}", f"{indent}reset", f"{indent}if $#rtc_opts > 0",
                    f"{indent}  option $rtc_opts", f"{indent}end", line]
            points += 1
        else:
            out.append(line)
            if option:
                out.append(f"set rtc_opts = ( $rtc_opts {option.group(1)} )")
    if not points:
        raise SystemExit("tc_card: the tc deck sets no temperature in its control section")
    return "\n".join(out)


def model_lines(process, passive):
    """The kit's model section for the process, with the passive corner swapped in."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"tc_card: no model library at {library}")
    text = library.read_text()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SystemExit(f"tc_card: no section {process} in {library}")
    lines = []
    for line in section.group(1).split("\n"):
        line = line.strip()
        if line.startswith(".include"):
            path = line.split(None, 1)[1].strip("\"'")
            lines.append(f".include {library.parent / path}")
        elif line.startswith(".param"):
            lines.append(line)
    body = "\n".join(lines)
    if passive != "nom":
        body = body.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        body = body.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return body


def write_ip(folder, mode, offset, source):
    """The IP's netlists for one mode, with the logic netlist beside them."""
    folder.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        text = (source / f"{block}.spice").read_text()
        (folder / f"{block}.spice").write_text(text if mode == "ngspice" else kit_resistors(text, offset))
    (folder / "vetref.spice").write_text((source / "vetref.spice").read_text())
    logic = ROOT / "build" / "vr_ctrl.spice"
    if not logic.exists():
        raise SystemExit("tc_card: build/vr_ctrl.spice is missing; run make logic")
    kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    (folder / "vr_ctrl.spice").write_text(f".include {kit_cells}\n" + logic.read_text())


def readings_of(header):
    try:
        return res_tc.readings(header)
    except res_tc.KitError as error:
        raise SystemExit(f"tc_card: {error}") from None


def run(corner, mode, out, source):
    """The tc deck in one mode (ngspice, card or ref) at one corner, alone."""
    process, vdd, temp, passive = CORNERS[corner]
    folder = out / f"{mode}_{corner}"
    models = model_lines(process, passive)
    readings = readings_of(models)
    write_ip(folder, mode, readings["card"]["leff_offset"], source)
    deck = (ROOT / "benches" / "tc.sp").read_text()
    deck = deck.replace("../ip/vetref.spice", "vetref.spice").replace("../build/vr_ctrl.spice", "vr_ctrl.spice")
    if mode != "ngspice":
        deck = card_deck(deck, readings[mode], READINGS[mode])
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".param vdd=1.8", f".param vdd={vdd}")
    header = f"{title} ({mode} mode, {corner})\n{models}\n"
    (folder / "tc.sp").write_text(header + rest)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "tc.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "tc.log").write_text(done.stdout + done.stderr)
    return parse(done, folder, f"the {mode} run at {corner}")


def parse(done, folder, what="the run"):
    """The figures that the tc deck printed; a failed run or a missing figure is an error."""
    figures = {}
    for line in done.stdout.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ("tc_ppm", "tilt_mv", "vout_avg", "bipolar_on", "op_ok")
    if done.returncode or any(name not in figures for name in needed) or re.search(r"(?m)^Error", done.stdout):
        raise SystemExit(f"tc_card: {what} failed; see {folder / 'tc.log'}")
    if figures["op_ok"] != 1 or figures["bipolar_on"] != 1:
        raise SystemExit(f"tc_card: {what} found no valid operating point at every temperature")
    return figures


# Printed for each reading; the reference reading's names carry _ref
PRINTED = ("v5_vx", "vr1_mv", "bipolar_on", "op_ok", "op_retries", "vout_avg", "tc_ppm", "tilt_mv")


def printed_name(name, mode):
    """tc_ppm for the continuous card, tc_ref_ppm for the reference reading (the unit stays last)."""
    if mode == "card":
        return name
    for unit in ("_ppm", "_mv"):
        if name.endswith(unit):
            return name[:-len(unit)] + "_ref" + unit
    return name + "_ref"


def run_signoff():
    """One corner or sample under signoff: $SIGNOFF_NETLIST's cells with the kit resistors' body TC of
    each reading in turn, the models of $SIGNOFF_HEADER."""
    header = os.environ["SIGNOFF_HEADER"]
    readings = readings_of(pathlib.Path(header).read_text())
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if "sky130_fd_pr__res_xhigh_po" not in cells:
        raise SystemExit("tc_card: the netlist holds no res_xhigh_po")
    top = "\n".join(line for line in (ROOT / "ip" / "vetref.spice").read_text().split("\n") if not line.lower().startswith(".include"))
    deck = (ROOT / "benches" / "tc.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = "\n".join(line for line in rest.split("\n") if not line.startswith((".include", ".param vdd")))
    out = []
    for mode in ("card", "ref"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / mode
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells_kit.spice").write_text(kit_resistors(cells, readings["card"]["leff_offset"]))
        (folder / "vetref_top.spice").write_text(top)
        head = (f"{title} ({READINGS[mode]}'s body TC, {os.environ.get('SIGNOFF_CORNER')})\n.include {header}\n"
                f".include cells_kit.spice\n.include vetref_top.spice\n")
        (folder / "tc.sp").write_text(card_deck(head + rest, readings[mode], READINGS[mode]))
        done = subprocess.run(["ngspice", "-b", "tc.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        (folder / "tc.log").write_text(done.stdout + done.stderr)
        figures = parse(done, folder, f"the run with {READINGS[mode]}'s TC")
        out += [(printed_name(name, mode), figures[name]) for name in PRINTED]
    for name, value in out:
        print(f"{name} = {value:.6g}")


def main():
    if "SIGNOFF_NETLIST" in os.environ:
        run_signoff()
        return
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--modes", nargs="+", default=["ngspice", "card", "ref"], choices=["ngspice", "card", "ref"])
    parser.add_argument("--out", default=str(ROOT / "build" / "tc_card"))
    parser.add_argument("--ip", default=str(ROOT / "ip"), help="folder of the block netlists (default ip/)")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    print("| corner | mode | tc (ppm/C) | VOUT(100 C) - VOUT(0 C) (mV) | mean VOUT (V) | bipolars on |")
    print("|---|---|---|---|---|---|")
    worst = {}
    for corner in args.corners:
        for mode in args.modes:
            print(f"running {mode} mode at {corner}", file=sys.stderr)
            figures = run(corner, mode, out, pathlib.Path(args.ip))
            worst[mode] = max(worst.get(mode, 0.0), figures["tc_ppm"])
            print(f"| {corner} | {mode} | {figures['tc_ppm']:.1f} | {figures['tilt_mv']:+.2f} | "
                  f"{figures['vout_avg']:.4f} | {int(figures['bipolar_on'])} |", flush=True)
    for mode, value in worst.items():
        print(f"worst tc_ppm, {mode} mode = {value:.1f}")


if __name__ == "__main__":
    main()
