#!/usr/bin/env python3
"""Card-mode temperature characterisation of vetref.

ngspice drops the temperature coefficient of res_xhigh_po, whose body is a behavioural resistor.
This script writes a copy of the IP in which each res_xhigh_po is replaced by its body and heads as
plain resistors carrying the card's tc1 and tc2 (tnom 25 C), and runs the tc bench on both the kit
netlist (ngspice mode) and the copy (card mode) at each corner. The card-mode figures are a
characterisation, labelled as such; signoff's tc rows judge the ngspice mode.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["vr_core", "vr_start", "vr_buf", "vr_rtrim", "vr_tmux"]
CORNERS = {  # name: (process, vdd, temp, passive corner)
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 100, "low"),
}
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
# The schematic names W; the extracted core names the fixed-width cell, as in res_xhigh_po_5p73
RESISTOR = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def card_resistors(text, sheet):
    """Replace each res_xhigh_po by head, body and head as plain resistors with the card's TC."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    out = [f".model card_xhigh_body r tc1={tc1:.6g} tc2=2.7e-6 tnom=25",
           ".model card_xhigh_head r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25"]
    for line in text.split("\n"):
        match = RESISTOR.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, a, b = match.group(1, 2, 3)
        values = {key.lower(): value for key, value in PARAMETER.findall(match.group(6))}
        try:
            width = float(f"{match.group(4)}.{match.group(5)}" if match.group(4) else values["w"])
            length = float(values["l"])
        except (KeyError, ValueError):
            raise SystemExit(f"tc_card: no W and L in {line.strip()!r}") from None
        weff = width - 0.056
        head = 188.2 / (weff + 1.41)
        body = sheet * (length - 0.0592) / weff
        out += [f"r{name}_h1 {a} {name}_t1 {head:.4f} card_xhigh_head",
                f"r{name}_b {name}_t1 {name}_t2 {body:.4f} card_xhigh_body",
                f"r{name}_h2 {name}_t2 {b} {head:.4f} card_xhigh_head"]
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


def write_ip(folder, mode, sheet, source):
    """The IP's netlists for one mode, with the logic netlist beside them."""
    folder.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        text = (source / f"{block}.spice").read_text()
        (folder / f"{block}.spice").write_text(card_resistors(text, sheet) if mode == "card" else text)
    (folder / "vetref.spice").write_text((source / "vetref.spice").read_text())
    logic = ROOT / "build" / "vr_ctrl.spice"
    if not logic.exists():
        raise SystemExit("tc_card: build/vr_ctrl.spice is missing; run make logic")
    kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    (folder / "vr_ctrl.spice").write_text(f".include {kit_cells}\n" + logic.read_text())


def run(corner, mode, out, source):
    process, vdd, temp, passive = CORNERS[corner]
    folder = out / f"{mode}_{corner}"
    write_ip(folder, mode, SHEET[passive], source)
    deck = (ROOT / "benches" / "tc.sp").read_text()
    deck = deck.replace("../ip/vetref.spice", "vetref.spice").replace("../build/vr_ctrl.spice", "vr_ctrl.spice")
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".param vdd=1.8", f".param vdd={vdd}")
    header = f"{title} ({mode} mode, {corner})\n{model_lines(process, passive)}\n"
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


def run_signoff():
    """One corner under signoff: the cells of $SIGNOFF_NETLIST in card mode, the models of $SIGNOFF_HEADER."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "card"
    folder.mkdir(parents=True, exist_ok=True)
    passive = {"typ": "nom", "high": "high", "low": "low"}.get(os.environ.get("SIGNOFF_RES", ""))
    if passive is None:
        raise SystemExit(f"tc_card: unknown passive corner {os.environ.get('SIGNOFF_RES')!r}")
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if "sky130_fd_pr__res_xhigh_po" not in cells:
        raise SystemExit("tc_card: the netlist holds no res_xhigh_po to replace")
    (folder / "cells_card.spice").write_text(card_resistors(cells, SHEET[passive]))
    top = "\n".join(line for line in (ROOT / "ip" / "vetref.spice").read_text().split("\n") if not line.lower().startswith(".include"))
    (folder / "vetref_top.spice").write_text(top)
    deck = (ROOT / "benches" / "tc.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = "\n".join(line for line in rest.split("\n") if not line.startswith((".include", ".param vdd")))
    header = (f"{title} (card mode, {os.environ.get('SIGNOFF_CORNER')})\n.include {os.environ['SIGNOFF_HEADER']}\n"
              f".include cells_card.spice\n.include vetref_top.spice\n")
    (folder / "tc.sp").write_text(header + rest)
    done = subprocess.run(["ngspice", "-b", "tc.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "tc.log").write_text(done.stdout + done.stderr)
    figures = parse(done, folder)
    for name in ("v5_vx", "vr1_mv", "bipolar_on", "op_ok", "op_retries", "vout_avg", "tc_ppm", "tilt_mv"):
        print(f"{name} = {figures[name]:.6g}")


def main():
    if "SIGNOFF_NETLIST" in os.environ:
        run_signoff()
        return
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--modes", nargs="+", default=["ngspice", "card"])
    parser.add_argument("--out", default=str(ROOT / "build" / "tc_card"))
    parser.add_argument("--ip", default=str(ROOT / "ip"), help="folder of the block netlists (default ip/)")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    print("| corner | mode | tc (ppm/C) | VOUT(100 C) - VOUT(0 C) (mV) | mean VOUT (V) | bipolars on |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for corner in args.corners:
        for mode in args.modes:
            print(f"running {mode} mode at {corner}", file=sys.stderr)
            figures = run(corner, mode, out, pathlib.Path(args.ip))
            worst = max(worst, figures["tc_ppm"])
            print(f"| {corner} | {mode} | {figures['tc_ppm']:.1f} | {figures['tilt_mv']:+.2f} | "
                  f"{figures['vout_avg']:.4f} | {int(figures['bipolar_on'])} |", flush=True)
    print(f"worst tc_ppm = {worst:.1f}")


if __name__ == "__main__":
    main()
