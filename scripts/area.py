#!/usr/bin/env python3
"""Device area of vetref's schematic blocks, summed from their netlists (make area).

For each block in ip/, the drawn area of each kit device, summed: MOSFET W x L (gate area), poly
resistor W x L (body), MiM capacitor W x L, and the fixed pnp_05v5 cell's emitter 3.4 x 3.4 um. It is
the devices' own area, not a layout's: wiring, spacing, guard rings and wells add to it, and the two
MiM layers (m3_1 under m3_2) may stack in one footprint. The drawn core's area is its layout's
(signoff's vr_core.area_um2, from LVS); the logic's is the sum of its cells' Liberty areas (Yosys'
stat of build/vr_ctrl.v).
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["vr_core", "vr_start", "vr_buf", "vr_rtrim", "vr_tmux"]
PNP_AREA = 3.4 * 3.4  # um2, emitter of sky130_fd_pr__pnp_05v5_W3p40L3p40
KINDS = {
    "nfet_01v8": "MOS", "nfet_01v8_lvt": "MOS", "pfet_01v8": "MOS", "pfet_01v8_lvt": "MOS",
    "res_xhigh_po": "resistor", "cap_mim_m3_1": "capacitor", "cap_mim_m3_2": "capacitor",
    "pnp_05v5_W3p40L3p40": "bipolar",
}
DEVICE = re.compile(r"^x\S*\s.*?\bsky130_fd_pr__(\w+)(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class AreaError(Exception):
    """A device line that can't be read."""


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise AreaError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def device_area(line):
    """(kind, um2) of one kit device line, or None for a line that is not a kit device."""
    match = DEVICE.match(line.strip())
    if not match:
        return None
    model, rest = match.group(1), match.group(2)
    kind = KINDS.get(model)
    if kind is None:
        raise AreaError(f"unknown kit device {model!r} in {line.strip()!r}")
    if kind == "bipolar":
        return kind, PNP_AREA
    values = {key.lower(): value for key, value in PARAMETER.findall(rest)}
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise AreaError(f"no W and L in {line.strip()!r}") from None
    if width <= 0 or length <= 0:
        raise AreaError(f"W or L not positive in {line.strip()!r}")
    if "m" in values or "mult" in values or "nf" in values:
        raise AreaError(f"m, mult or nf in {line.strip()!r}: this project writes separate instances")
    return kind, width * length


def block_area(text):
    """Summed area by kind, and the device count, of one block's netlist."""
    sums = {"MOS": 0.0, "resistor": 0.0, "capacitor": 0.0, "bipolar": 0.0}
    count = 0
    for line in logical_lines(text):
        found = device_area(line)
        if found:
            kind, area = found
            sums[kind] += area
            count += 1
    if count == 0:
        raise AreaError("no kit device in the netlist")
    return sums, count


def logic_area(stat_text):
    """Chip area from Yosys' stat with Liberty."""
    match = re.search(r"Chip area for module '\\?vr_ctrl':\s*([0-9.]+)", stat_text)
    if not match:
        raise AreaError("no chip area of vr_ctrl in the Yosys stat")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ip", default=str(ROOT / "ip"))
    parser.add_argument("--stat", default=str(ROOT / "build" / "vr_ctrl.stat"))
    args = parser.parse_args(argv)
    try:
        print("| block | devices | MOS (um2) | resistors (um2) | MiM capacitors (um2) | bipolars (um2) | sum (um2) | source |")
        print("|---|---|---|---|---|---|---|---|")
        for block in BLOCKS:
            path = pathlib.Path(args.ip) / f"{block}.spice"
            sums, count = block_area(path.read_text())
            total = sum(sums.values())
            print(f"| {block} | {count} | {sums['MOS']:.0f} | {sums['resistor']:.0f} | {sums['capacitor']:.0f} | "
                  f"{sums['bipolar']:.0f} | {total:.0f} | ip/{block}.spice, device area summed |")
        area = logic_area(pathlib.Path(args.stat).read_text())
        print(f"| vr_ctrl | | | | | | {area:.1f} | build/vr_ctrl.stat, sky130_fd_sc_hd cell area (Yosys stat) |")
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
