#!/usr/bin/env python3
"""Stacked MIM pairs of the IP's schematics, checked for a terminal order that can be drawn stacked.

A pair is a cap_mim_m3_1 and a cap_mim_m3_2 of one subcircuit between the same two nets. Drawn
stacked, the lower device's top plate (c0, taken up to metal 4) and the upper device's bottom plate
(c1, metal 4) are one piece of metal, so they must be one net: the upper device names its terminals
in the reverse order of the lower one. A cap_mim_m3_2 with no cap_mim_m3_1 between the same nets is
reported too, since it cannot stand alone on metal 4 in this IP's plan.

    python3 scripts/mim_stack.py ip/*.spice     prints each pair; exit 1 on a pair that cannot be stacked
"""

import sys

LOWER = "sky130_fd_pr__cap_mim_m3_1"
UPPER = "sky130_fd_pr__cap_mim_m3_2"


class NetlistError(Exception):
    """A netlist that cannot be read."""


def mims(text):
    """(subcircuit, instance, model, c0, c1) of every MIM instance in a SPICE text."""
    out, cell = [], None
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit line not understood: {line!r}")
            cell = words[1]
        elif head == ".ends":
            cell = None
        elif head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            if nets and nets[-1] in (LOWER, UPPER):
                if len(nets) != 3:
                    raise NetlistError(f"MIM instance with {len(nets) - 1} terminals: {line!r}")
                out.append((cell, words[0], nets[-1], nets[0], nets[1]))
    return out


def pairs(devices):
    """(lower, upper or None, stackable) for each cap_mim_m3_2 of the devices, and the m3_2 alone.

    Each cap_mim_m3_2 takes the first cap_mim_m3_1 of its subcircuit between the same two nets."""
    result = []
    used = set()
    for cell, name, model, c0, c1 in devices:
        if model != UPPER:
            continue
        lower = next((d for d in devices if d[0] == cell and d[2] == LOWER and d[1] not in used
                      and {d[3], d[4]} == {c0, c1}), None)
        if lower is None:
            result.append((None, (cell, name, model, c0, c1), False))
            continue
        used.add(lower[1])
        result.append((lower, (cell, name, model, c0, c1), lower[3] == c1 and lower[4] == c0))
    return result


def main(paths):
    if not paths:
        print("mim_stack: no netlist given", file=sys.stderr)
        return 2
    devices = []
    for path in paths:
        with open(path) as handle:
            devices += mims(handle.read())
    bad = 0
    for lower, upper, ok in pairs(devices):
        if lower is None:
            print(f"mim_stack: {upper[0]} {upper[1]}: cap_mim_m3_2 with no cap_mim_m3_1 between {upper[3]} and {upper[4]}")
        else:
            print(f"mim_stack: {upper[0]} {lower[1]}/{upper[1]}: metal 4 is {lower[3]} and {upper[4]}: "
                  + ("stackable" if ok else "NOT stackable, two nets on the shared metal 4"))
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
