# vr_core layout
import os
import sys
import warnings

import gdstk

# Transistors: drain, gate, source, W, L, fingers (ip/vr_core.spice)
# Current per micron of a weakly inverted pfet_01v8 grows as fingers narrow (3.3 % from 64 to
# 24 um at L 2), so Mp5/Mp6 use the 64 um width of vr_buf's Mp7/Mp8, which copy them, and each
# cell pair is drawn from one finger width, so that K = 5 is a ratio of equal fingers.
MOS = {
    "Mp1": ("V1", "V1", "VDD", 32, 4, 2),
    "Mp2": ("V2", "V1", "VDD", 32, 4, 2),
    "Mp3": ("P3", "V2G", "VDD", 160, 4, 10),
    "Mp4": ("P4", "V2G", "VDD", 160, 4, 10),
    "Mp5": ("P5", "V2G", "VDD", 384, 2, 6),
    "Mp6": ("P6", "V2G", "VDD", 384, 2, 6),
    "Mp7": ("P7", "V2G", "VDD", 64, 2, 1),
    "Mp8": ("P8", "V2G", "VDD", 384, 2, 6),
    "Mp3c": ("V3", "VCP", "P3", 3, 0.5, 1),
    "Mp4c": ("V4", "VCP", "P4", 3, 0.5, 1),
    "Mp5c": ("V5", "VCP", "P5", 18, 0.5, 6),
    "Mp6c": ("V6", "VCP", "P6", 18, 0.5, 6),
    "Mp7c": ("V7", "VCP", "P7", 3, 0.5, 1),
    "Mp8c": ("V8", "VCP", "P8", 18, 0.5, 6),
    "Mbd": ("VCP", "VCP", "VDD", 1, 8, 1),
    "Mcb": ("VDD", "VCP", "VDD", 32, 4, 2),
    "Mn1": ("V1", "V4", "VX", 32, 8, 2),
    "Mn2": ("V2", "V3", "VY", 32, 8, 2),
    "Mn3": ("V3", "V3", "VX", 160, 8, 10),
    "Mn4": ("V4", "V4", "VY", 160, 8, 10),
    "Mbe": ("RBB", "EN", "VSS", 0.42, 1, 1),
    "Mpd1": ("V1", "EN", "VDD", 0.42, 1, 1),
    "Mpd2": ("V2G", "EN", "VDD", 0.42, 1, 1),
}
# PMOS; NMOS of the low-threshold kind (the other NMOS are nfet_01v8)
PMOS = {name for name in MOS if name.startswith("Mp")} | {"Mbd", "Mcb"}
LVT = {"Mn1", "Mn2", "Mn3", "Mn4"}

# res_xhigh_po: end A, end B, W, unit length, units in series
RES = {
    "R1": ("V6", "VE1", 5.73, 73.16, 2),
    "R5A": ("V5", "VX", 5.73, 97.445, 6),
    "R6A": ("V6", "VY", 5.73, 97.445, 6),
    "R5B": ("VX", "VSS", 5.73, 98.035, 10),
    "R6B": ("VY", "VSS", 5.73, 98.035, 10),
    "R7": ("VZA", "VSS", 5.73, 118.26, 6),
    "R8": ("VZB", "VSS", 5.73, 118.26, 6),
    "Rb": ("VCP", "RBB", 0.35, 120, 2),
}

# Emitters of the 3 x 3 pnp array, Q2 at the centre
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_EMITTER = [["VE1", "VE1", "VE1"], ["VE1", "V5", "VE1"], ["VE1", "VE1", "VE1"]]

# Transistor rows (pairs, then unmatched devices) and resistor groups, left to right
ROWS = {
    "Mn1/Mn2": [("Mn1", "Mn2"), ("Mbe",)],
    "Mn3/Mn4": [("Mn3", "Mn4")],
    "Mp1/Mp2": [("Mp1", "Mp2"), ("Mpd1",), ("Mpd2",), ("Mbd",), ("Mcb",)],
    # the whole PMOS mirror about one centroid: Mp3/Mp4 apart from Mp5 to Mp8 moved VOUT 0.5 mV
    # in a 1 K gradient along x (gradient bench)
    "Mp3/Mp8": [("Mp5", "Mp6", "Mp8", "Mp7", "Mp3", "Mp4")],
    "cascodes": [("Mp5c", "Mp6c", "Mp8c"), ("Mp3c",), ("Mp4c",), ("Mp7c",)],
}
# R7/R8 beside R5/R6 and R1 in one common-centroid array; Rb apart
RES_GROUPS = [("R1", "R5A", "R6A", "R5B", "R6B", "R7", "R8"), ("Rb",)]

# Floorplan: bands bottom to top, blocks left to right
FLOORPLAN = [["resistors"], ["pnp", "Mn1/Mn2", "Mp1/Mp2", "cascodes"], ["Mn3/Mn4"], ["Mp3/Mp8"]]

PORTS = ["VDD", "VSS", "EN", "V1", "V2", "V2G", "V5", "VX", "V6", "VE1", "V7", "V8", "VZA", "VZB", "VCP"]
# internal nets that the benches start by name (nodesets), labelled so that extraction keeps the name
PROBED = ["VY", "V3", "V4", "P3", "P4", "P5", "P6", "P7", "P8"]
TRUNKS = ["VSS", "VDD", "EN", "V1", "V2", "V2G", "VCP", "P3", "P4", "P5", "P6", "P7", "P8", "V3", "V4",
          "V5", "V6", "V7", "V8", "VX", "VY", "VE1", "VZA", "VZB", "RBB"]

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "pin3": (70, 16), "text3": (70, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "urpm": (79, 20),
}

# Rules in nm (kit DRC deck and Magic's tech file)
GRID = 5
EXT = 600       # diffusion beside a gate, one contact column
TAP_SPACE = 400 # diffusion to tap column, implants abut halfway
BAR = (-1000, -350)  # gate strap under the diffusion
RING = 500      # guard ring tap width
CLEAR = 1000    # devices to guard ring
PITCH = 800     # metal 2 tracks
RES_SPACE = 600


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.buses = []   # (net, y, via x list)
        self.devices = [] # (device, x, y): centre of each drawn finger, resistor unit or pnp cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *LAYER[layer]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0, x0 + width, y1)
        self.rect(layer, x1 - width, y0, x1, y1)

    def column(self, layer, x, y0, y1, size, pitch):
        """Cuts centred on x, spread evenly over y0..y1."""
        count = max(1, (y1 - y0 - size) // pitch + 1)
        start = snap((y0 + y1 - (count - 1) * pitch) / 2)
        for k in range(count):
            self.square(layer, x, start + k * pitch, size)
        return start - size // 2, start + (count - 1) * pitch + size // 2

    def bus(self, net, y, xs):
        for x in xs:
            self.square("via1", x, y, 150)
        self.buses.append((net, y, list(xs)))

    def guard_ring(self, x0, y0, x1, y1, tap_type):
        """Tap ring around the box, contacted on local interconnect."""
        self.ring("tap", x0 - RING, y0 - RING, x1 + RING, y1 + RING, RING)
        self.ring(tap_type, x0 - RING - 125, y0 - RING - 125, x1 + RING + 125, y1 + RING + 125, RING + 250)
        self.ring("li", x0 - RING + 85, y0 - RING + 85, x1 + RING - 85, y1 + RING - 85, 330)
        middle = RING // 2
        for x in range(x0 + 340, x1 - 339, 680):
            self.square("licon", x, y0 - middle, 170)
            self.square("licon", x, y1 + middle, 170)
        for y in range(y0 + 340, y1 - 339, 680):
            self.square("licon", x0 - middle, y, 170)
            self.square("licon", x1 + middle, y, 170)


def snap(value):
    return int(round(value / GRID)) * GRID


def tracks(drawing, lines, y0):
    """Metal 1 lines (net, x, y start) up to one metal 2 track per net from y0."""
    nets = sorted({net for net, _, _ in lines})
    for k, net in enumerate(nets):
        y = y0 + k * PITCH
        xs = [x for n, x, _ in lines if n == net]
        for x in xs:
            start = min(s for n, xx, s in lines if n == net and xx == x)
            drawing.rect("met1", x - 165, start, x + 165, y + 200)
        drawing.bus(net, y, xs)
    return y0 + (len(nets) - 1) * PITCH


def island(drawing, x, name, pmos, dummy_net=None):
    """One diffusion island of one or two fingers, source on the outside."""
    drain, gate, source, width, length, fingers = MOS[name]
    if dummy_net:
        drain = gate = source = dummy_net
    wf, length = nm(width / fingers), nm(length)
    nf = 2 if fingers % 4 == 0 else 1
    nets = [source, drain, source][:nf + 1]
    total = 2 * EXT + nf * length + (nf - 1) * EXT
    drawing.rect("diff", x, 0, x + total, wf)
    drawing.rect("psdm" if pmos else "nsdm", x - TAP_SPACE // 2, -125, x + total + TAP_SPACE // 2, wf + 125)
    if name in LVT:
        drawing.rect("lvtn", x - 180, -180, x + total + 180, wf + 180)
    lines = []

    # Contact columns
    for k, net in enumerate(nets):
        sx = x + EXT // 2 + k * (EXT + length)
        low, high = drawing.column("licon", sx, 120, wf - 120, 170, 340)
        drawing.rect("li", sx - 165, low - 80, sx + 165, high + 80)
        low, _ = drawing.column("mcon", sx, low - 80, high + 80, 170, 360)
        lines.append((net, sx, low - 60))

    # Gates and their strap
    for k in range(nf):
        gx = x + EXT + k * (EXT + length)
        drawing.rect("poly", gx, BAR[0], gx + length, wf + 200)
        if not dummy_net:
            drawing.devices.append((name, gx + length // 2, wf // 2))
    drawing.rect("poly", x + EXT, BAR[0], x + total - EXT, BAR[1])
    gx, gy = x + EXT + length // 2, (BAR[0] + BAR[1]) // 2
    drawing.square("licon", gx, gy, 170)
    drawing.square("npc", gx, gy, 370)
    drawing.square("li", gx, gy, 330)
    drawing.square("mcon", gx, gy, 170)
    lines.append((gate, gx, gy - 145))
    return x + total, lines


def common_centroid(counts):
    """Units of several devices in one line, mirror-symmetric about its middle, so that every device
    has its centroid at the middle. Each device puts half its units in each half, spread evenly over
    the half; one device with an odd count puts its odd unit at the middle."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"more than one device with an odd unit count: {', '.join(odd)}")
    slots = []
    for order, (name, count) in enumerate(counts.items()):
        half = count // 2
        slots += [((k + 0.5) / half, order, name) for k in range(half)]
    first = [name for _, _, name in sorted(slots)]
    return first + odd + first[::-1]


def islands_of(name):
    """Diffusion islands of a device: two-finger islands where the finger count allows it."""
    fingers = MOS[name][5]
    return fingers // 2 if fingers % 4 == 0 else fingers


def mos_row(name):
    drawing = Drawing(name)
    groups = ROWS[name]
    pmos = groups[0][0] in PMOS
    bulk, tap_type = ("VDD", "nsdm") if pmos else ("VSS", "psdm")
    order, height = [], 0
    for group in groups:
        islands = {name: islands_of(name) for name in group}
        if len(group) > 1:
            order += [(group[0], bulk)] + [(n, None) for n in common_centroid(islands)] + [(group[0], bulk)]
        else:
            order += [(group[0], None)] * islands[group[0]]
        height = max(height, max(nm(MOS[name][3] / MOS[name][5]) for name in group))
    x0, y0, x1 = -CLEAR, BAR[0] - CLEAR, 0
    y1 = height + CLEAR

    # Islands with a tap column between each two
    x, lines, columns = 0, [], []
    for k, (device, dummy) in enumerate(order):
        if k:
            columns.append(x + TAP_SPACE)
            x += 2 * TAP_SPACE + RING
        x, more = island(drawing, x, device, pmos, dummy)
        lines += more
    x1 = x + CLEAR
    for cx in columns:
        drawing.rect("tap", cx, y0, cx + RING, y1)
        drawing.rect(tap_type, cx - TAP_SPACE // 2, y0, cx + RING + TAP_SPACE // 2, y1)
        drawing.rect("li", cx + 85, y0 - 85, cx + RING - 85, y1 + 85)
        drawing.column("licon", cx + RING // 2, y0, y1, 170, 680)

    # Guard ring and well
    drawing.guard_ring(x0, y0, x1, y1, tap_type)
    if pmos:
        drawing.rect("nwell", x0 - RING - 180, y0 - RING - 180, x1 + RING + 180, y1 + RING + 180)

    # Ring taps at both top corners
    for cx in (x0 - RING // 2, x1 + RING // 2):
        drawing.square("mcon", cx, y1 + RING // 2, 170)
        lines.append((bulk, cx, y1 + RING // 2 - 145))
    tracks(drawing, lines, y1 + RING + 1000)
    return drawing


def res_units():
    """Units along the array: device, bottom net, top net, length, x."""
    units, x = [], 0
    for group in RES_GROUPS:
        order = common_centroid({name: RES[name][4] for name in group})
        seen = {name: 0 for name in group}
        for name in [None] + order + [None]:
            if name is None:
                bottom = top = "VSS"
            else:
                k = seen[name]
                seen[name] += 1
                end_a, end_b = RES[name][:2]
                bottom = end_a if k == 0 else f"{name}:b{(k + 1) // 2}" if k % 2 else f"{name}:b{k // 2}"
                top = f"{name}:t{k // 2}"
                count = RES[name][4]
                if k == count - 1:
                    if count % 2 == 0:
                        bottom = end_b
                    else:
                        top = end_b
            width, length = RES[name or group[0]][2:4]
            units.append((name, bottom, top, nm(length), nm(width), x))
            x += nm(width) + RES_SPACE
    return units


def res_array():
    drawing = Drawing("resistors")
    units = res_units()
    right = units[-1][5] + units[-1][4]
    tallest = max(u[3] for u in units)
    head = 2080
    bottom_lines, top_lines = [], []
    for name, bottom, top, length, width, x in units:
        drawing.rect("poly", x, -head, x + width, length + head)
        drawing.rect("polyres", x, 0, x + width, length)
        count = max(1, (width - 570 - 190) // 710 + 1)
        first = x + snap((width - (count - 1) * 710 - 190) / 2)
        for k in range(count):
            cx = first + k * 710
            drawing.rect("licon", cx, length, cx + 190, length + 2000)
            drawing.rect("licon", cx, -2000, cx + 190, 0)
        for y0, y1 in ((length - 80, length + head), (-head, 80)):
            drawing.rect("li", x, y0, x + width, y1)
        for y0, y1 in ((length, length + 2020), (-2020, 0)):
            drawing.rect("met1", x + 20, y0, x + width - 20, y1)
            for cx in range(x + 200, x + width - 370, 360) if width > 570 else [x + width // 2 - 85]:
                drawing.column("mcon", cx + 85, y0 + 100, y1 - 100, 170, 360)
        middle = x + width // 2
        if name:
            drawing.devices.append((name, middle, length // 2))
        bottom_lines.append((bottom, middle, -1000))
        top_lines.append((top, middle, length + 1000))

    # Implants and marker over the whole array
    for layer, grow in (("urpm", 200), ("psdm", 110), ("npc", 95)):
        drawing.rect(layer, -grow, -head - grow, right + grow, tallest + head + grow)
    x0, y0, x1, y1 = -200 - CLEAR, -head - 200 - CLEAR, right + 200 + CLEAR, tallest + head + 200 + CLEAR
    drawing.guard_ring(x0, y0, x1, y1, "psdm")
    drawing.square("mcon", x0 - RING // 2, y0 - RING // 2, 170)
    bottom_lines.append(("VSS", x0 - RING // 2, y0 - RING // 2 + 145))

    # Series links on one track per device and side, terminals on buses
    for lines, y_first, sign in ((top_lines, y1 + RING + 1000, 1), (bottom_lines, y0 - RING - 1000, -1)):
        internal = sorted({n.split(":")[0] for n, _, _ in lines if ":" in n})
        terminal = sorted({n for n, _, _ in lines if ":" not in n})
        track = {key: y_first + sign * k * PITCH for k, key in enumerate(internal + terminal)}
        for net in sorted({n for n, _, _ in lines}):
            y = track[net.split(":")[0]]
            xs = [x for n, x, _ in lines if n == net]
            for n, x, start in lines:
                if n == net:
                    drawing.rect("met1", x - 200, min(start, y - 200), x + 200, max(start, y + 200))
                    drawing.square("via1", x, y, 150)
            if ":" in net:
                drawing.rect("met2", min(xs) - 200, y - 200, max(xs) + 200, y + 200)
            else:
                drawing.buses.append((net, y, xs))
    return drawing


def pnp_array(kit_cell):
    drawing = Drawing("pnp")
    pitch, size, full = 7000, 6700, 20700
    (cx0, cy0), (cx1, cy1) = kit_cell.bounding_box()
    for i in range(3):
        for j in range(3):
            drawing.cell.add(gdstk.Reference(kit_cell, (i * pitch / 1000, j * pitch / 1000)))
            centre = (i * pitch + nm((cx0 + cx1) / 2), j * pitch + nm((cy0 + cy1) / 2))
            drawing.devices.append((f"pnp {PNP_EMITTER[j][i]}", *centre))
    for k in (1, 2):
        gap = k * pitch - (pitch - size)
        drawing.rect("psdm", gap, 0, k * pitch, full)
        drawing.rect("psdm", 0, gap, full, k * pitch)

    # Base and collector rings to one metal 1 mesh with the guard ring
    mesh = gdstk.rectangle((-1.5, -1.5), ((full + 1500) / 1000, (full + 1500) / 1000))
    holes = [gdstk.rectangle(((i * pitch + 1500) / 1000, (j * pitch + 1500) / 1000),
                             ((i * pitch + 5200) / 1000, (j * pitch + 5200) / 1000))
             for i in range(3) for j in range(3)]
    for polygon in gdstk.boolean(mesh, holes, "not", layer=LAYER["met1"][0], datatype=LAYER["met1"][1]):
        drawing.cell.add(polygon)
    for i in range(3):
        for j in range(3):
            x, y = i * pitch, j * pitch
            for along in range(1700, 5100, 500):
                for across in (375, 1125, size - 1125, size - 375):
                    drawing.square("mcon", x + along, y + across, 170)
                    drawing.square("mcon", x + across, y + along, 170)
    drawing.guard_ring(-1000, -1000, full + 1000, full + 1000, "psdm")
    for along in range(-750, full + 750, 500):
        for fixed in (-1250, full + 1250):
            drawing.square("mcon", along, fixed, 170)
            drawing.square("mcon", fixed, along, 170)

    # Emitters: Q1 up to VE1, Q2 down to V5
    top, bottom = full + 1500 + 1000, -1500 - 1000
    for i in range(3):
        x = i * pitch + 2200
        drawing.rect("met2", x - 200, 1800, x + 200, top + 200)
        for j in range(3):
            if PNP_EMITTER[j][i] == "VE1":
                drawing.column("via1", x, j * pitch + 2000, j * pitch + 4700, 150, 500)
        if PNP_EMITTER[1][i] == "V5":
            x5 = i * pitch + 4500
            drawing.column("via1", x5, pitch + 2000, pitch + 4700, 150, 500)
            drawing.rect("met2", x5 - 200, bottom - 200, x5 + 200, pitch + 4800)
    drawing.buses.append(("VE1", top, [i * pitch + 2200 for i in range(3)]))
    drawing.buses.append(("V5", bottom, [pitch + 4500]))
    drawing.bus("VSS", full // 2, [-1250, -500])
    return drawing


def read_kit_cell():
    """The kit's fixed pnp cell, read quietly: gdstk warns once for each NODE record in the library."""
    saved = os.dup(2)
    os.dup2(os.open(os.devnull, os.O_WRONLY), 2)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    finally:
        os.dup2(saved, 2)
    return next(c for c in kit.cells if c.name == PNP_CELL)


def build(kit_cell):
    """The top cell, and the centre of each drawn finger, resistor unit and pnp cell in it (device, x, y in nm)."""
    top = gdstk.Cell("vr_core")

    # Blocks in bands; the buses of a block pass over the blocks to its left, so they clear them
    cursor, buses, devices = 0, [], []
    for band in FLOORPLAN:
        x, covered = 0, cursor
        for name in band:
            block = {"resistors": res_array, "pnp": lambda: pnp_array(kit_cell)}.get(name, lambda: mos_row(name))()
            (x0, y0), (x1, y1) = block.cell.bounding_box()
            dx, dy = x - nm(x0), cursor - nm(y0)
            if x:
                dy = max(dy, covered + 2200 - min(y for _, y, _ in block.buses))
            for polygon in block.cell.polygons:
                top.add(polygon.copy().translate(dx / 1000, dy / 1000))
            for reference in block.cell.references:
                top.add(gdstk.Reference(reference.cell, (reference.origin[0] + dx / 1000, reference.origin[1] + dy / 1000)))
            buses += [(net, y + dy, [x + dx for x in xs]) for net, y, xs in block.buses]
            devices += [(name, x + dx, y + dy) for name, x, y in block.devices]
            covered = max(covered, nm(y1) + dy)
            x += nm(x1) - nm(x0) + 3000
        cursor = covered + 2000

    # Trunks on metal 3 left of the blocks, one per net
    height = cursor - 2000
    drawing = Drawing("trunks")
    trunk_x, x = {}, -2000
    for net in TRUNKS:
        width = 2000 if net in ("VDD", "VSS") else 800
        x -= width // 2
        trunk_x[net] = x
        x -= width // 2 + 700
        ys = [y for n, y, _ in buses if n == net]
        drawing.rect("met3", trunk_x[net] - width // 2, min(ys) - 300, trunk_x[net] + width // 2, height + 1000)
    for net, y, xs in buses:
        drawing.rect("met2", trunk_x[net] - 300, y - 200, max(xs) + 300, y + 200)
        drawing.square("via2", trunk_x[net], y, 200)
        drawing.rect("met3", trunk_x[net] - 300, y - 300, trunk_x[net] + 300, y + 300)

    # Port and probe labels at the top of the trunks
    for net in PORTS + PROBED:
        x, y = trunk_x[net], height + 600
        layer = "pin3" if net in PORTS else "text3"
        if net in PORTS:
            drawing.rect("pin3", x - 300, y - 300, x + 300, y + 300)
        drawing.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=LAYER[layer][0], texttype=LAYER[layer][1]))
    for polygon in drawing.cell.polygons:
        top.add(polygon)
    for label in drawing.cell.labels:
        top.add(label)
    return top, devices


def netlist_devices(text, cell="vr_core"):
    """Instances of the subcircuit cell in a SPICE text: name, nets, model and parameters."""
    lines, inside, found = [], False, False
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            devices[words[0].lower()] = (nets[:-1], nets[-1], params)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return devices


def schematic_positions(text, kit_cell=None):
    """Drawn centres of each instance of the schematic vr_core in um, the core's bounding box, and
    the drawn device (a name of the tables above, or "pnp EMITTER") that each instance is.

    A drawn device of the tables above is the instance x<name> (Mp3 -> xmp3), or the instances
    x<name>_1, x<name>_2, ..., or x<name>a, x<name>b, ... (series units): one instance takes the centres of all its fingers or units, several
    take one island each, in their number's order from left to right. The pnp cells go to the
    instances of the fixed pnp by their emitter net, in name order, row by row from the bottom left.
    A schematic device that is not drawn, or drawn with another size, is an error.
    """
    top, drawn = build(kit_cell or read_kit_cell())
    (x0, y0), (x1, y1) = top.bounding_box()
    devices = netlist_devices(text)
    centres = {}
    for name, x, y in drawn:
        centres.setdefault(name, []).append((x / 1000, y / 1000))
    positions, names = {}, {}

    def number(instance):
        tail = instance.rsplit("_", 1)[-1]
        return int(tail) if tail.isdigit() else 0

    for name, points in centres.items():
        if name.startswith("pnp "):
            emitter = name.split(" ", 1)[1]
            points = sorted(points, key=lambda p: (p[1], p[0]))
            instances = sorted(i for i, (nets, model, _) in devices.items()
                               if model.startswith("sky130_fd_pr__pnp_") and nets[2] == emitter)
            if len(instances) != len(points):
                raise ValueError(f"{len(points)} pnp cells with emitter {emitter} drawn, {len(instances)} in the schematic")
            for instance, point in zip(instances, points):
                positions[instance] = [point]
                names[instance] = name
            continue
        base = "x" + name.lower()
        instances = [i for i in devices if i == base] or sorted(
            (i for i in devices if i.startswith(base + "_") and i[len(base) + 1:].isdigit()), key=number) or sorted(
            i for i in devices if i.startswith(base) and len(i) == len(base) + 1 and i[-1].isalpha()
            and i not in [f"x{n.lower()}" for n in list(MOS) + list(RES)])
        if not instances:
            raise ValueError(f"{name} is drawn but has no instance {base} or {base}_N in the schematic")
        drawn_size = MOS[name][3] if name in MOS else RES[name][3] * RES[name][4]
        key = "w" if name in MOS else "l"
        size = sum(float(devices[i][2].get(key, "nan")) for i in instances)
        if not abs(size - drawn_size) <= 1e-3 * drawn_size:
            raise ValueError(f"{name}: drawn {key.upper()} {drawn_size} against {size} in the schematic")
        points = sorted(points)
        names.update({instance: name for instance in instances})
        if len(instances) == 1:
            positions[instances[0]] = points
        elif len(instances) == len(points):
            for instance, point in zip(instances, points):
                positions[instance] = [point]
        else:
            raise ValueError(f"{name}: {len(points)} fingers or units drawn for {len(instances)} instances")
    missing = sorted(set(devices) - set(positions))
    if missing:
        raise ValueError(f"schematic devices of vr_core not drawn: {', '.join(missing)}")
    return positions, (x0, y0, x1, y1), names


def main(path):
    kit_cell = read_kit_cell()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top, _ = build(kit_cell)
    library.add(top, kit_cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vr_core.gds")
