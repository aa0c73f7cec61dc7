"""The two readings of res_xhigh_po's body temperature coefficient that the kit gives, read from it.

ngspice turns the kit resistor's body into a behavioural source and drops the coefficient of its
model card, so a bench restores it. The kit states it twice:
- the continuous library's res_xhigh_po card (the library that the benches simulate):
  .model resbody r tc1 = {-1.47e-3 - 5e-7 * rsheet} tc2 = 2.7e-6 tnom = 25, with rsheet the
  corner's sheet resistance (2000, 2300 or 1700 ohm/sq);
- the reference library's res_xhigh_po instance: tc1 = -1.47e-3, tc2 = 2.7e-6 on the body itself,
  whose tnom line is commented out, so the simulator's nominal temperature applies (27 C in ngspice).
Both are read from the kit files at run time; a file or a line of another form is an error.
The heads (rend1, rend2: a plain model, reshead, whose TC ngspice keeps) are read too, since a bench
that heats a device by its body's length folds their change in (head_card, device_factor).
The body is rsheet * leff / weff with leff = l - 0.0592, so a body that is k times its value takes
leff times k: scaled_length gives the l that does so, and keeps the kit device with its mismatch
(whose size goes as 1 / sqrt(w l): a change of 1e-3 in l moves it by 5e-4 of itself).
"""

import os
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NGSPICE_TNOM = 27.0  # C, ngspice's nominal temperature when neither model nor options set one


class KitError(Exception):
    """A kit file is missing or not of the form read here."""


def header_includes(header):
    """Files that a header includes, in order."""
    return [pathlib.Path(m.group(1).strip("\"'")) for m in re.finditer(r"(?im)^\s*\.include\s+(\S+)", header)]


def header_param(header, name):
    """A plain numeric .param of the header (the last one that sets it)."""
    values = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*({NUMBER})\s*$", header)
    if not values:
        raise KitError(f"the header sets no {name}")
    return float(values[-1])


def statements(text):
    """SPICE statements with their continuation lines joined; comment lines dropped."""
    out = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def subckt_text(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
    if not match:
        raise KitError(f"no subcircuit {name}")
    return match.group(0)


def xhigh_card(header):
    """The continuous library's res_xhigh_po subcircuit, from the models_resistors.spice that the header includes."""
    card = None
    for path in header_includes(header):
        if path.name == "models_resistors.spice":
            if not path.exists():
                raise KitError(f"{path} is missing")
            card = subckt_text(path.read_text(), "sky130_fd_pr__res_xhigh_po")
    if card is None:
        raise KitError("the header includes no models_resistors.spice")
    return card


def continuous_card(header):
    """The continuous library's reading at the header's corner: tc1, tc2, tnom, rsheet and the length offset."""
    card = xhigh_card(header)
    leff = re.search(rf"leff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", card)
    model = re.search(rf"(?im)^\s*\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*(\w+)\s*\}}"
                      rf"\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})\s*$", card)
    if not leff or not model:
        raise KitError("the continuous res_xhigh_po card is not of the form tc1 = {a - b * rsheet} tc2 = c tnom = d")
    sheet_name = model.group(3)
    if header_param(header, "MC_PR_SWITCH") != 0:
        raise KitError("process variation is on (MC_PR_SWITCH): the sheet resistance is drawn, not read")
    corner_factor = header_param(header, "corner_factor")
    sheet = None
    for path in header_includes(header):
        if path.name.startswith("parameters_res_") and path.exists():
            found = re.search(rf"(?im)^\s*\.param\s+{sheet_name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                              path.read_text())
            if found:
                sheet = float(found.group(1)) + corner_factor * float(found.group(2))
    if sheet is None:
        raise KitError(f"no {sheet_name} of the form {{a + corner_factor * b}} in the header's parameter files")
    return {"tc1": float(model.group(1)) - float(model.group(2)) * sheet, "tc2": float(model.group(4)),
            "tnom": float(model.group(5)), "rsheet": sheet, "leff_offset": float(leff.group(1))}


def corner_param(header, name):
    """A parameter of the form {a + corner_factor * b} from the header's included files, at its corner_factor."""
    corner_factor = header_param(header, "corner_factor")
    value = None
    for path in header_includes(header):
        if path.exists():
            found = re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                              path.read_text())
            if found:
                value = float(found.group(1)) + corner_factor * float(found.group(2))
    if value is None:
        raise KitError(f"no {name} of the form {{a + corner_factor * b}} in the header's files")
    return value


def head_card(header):
    """The heads of the continuous library's res_xhigh_po, whose TC ngspice keeps: their model's tc1,
    tc2 and tnom, and what their resistance and the body's take from W (read at the header's corner).

    rhead0 = k / (weff - c max(w0 - w, 0) + d), weff = w - e + 2 sw_polycd, rhead = rhead0 sw_poly_head_res,
    rbody0 = rsheet leff / (weff - c max(w0 - w, 0))."""
    card = xhigh_card(header)
    model = re.search(rf"(?im)^\s*\.model\s+reshead\s+r\s+tc1\s*=\s*({NUMBER})\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})\s*$", card)
    head = re.search(rf"rhead0\s*=\s*\{{\s*({NUMBER})\s*/\s*\(\s*weff\s*-\s*({NUMBER})\s*\*\s*max\(\s*({NUMBER})\s*-\s*w\s*,\s*0\s*\)"
                     rf"\s*\+\s*({NUMBER})\s*\)\s*\}}", card)
    weff = re.search(rf"weff\s*=\s*\{{\s*w\s*-\s*({NUMBER})\s*\+\s*2\s*\*\s*sw_polycd\s*\}}", card)
    scaled = re.search(r"rhead\s*=\s*\{\s*rhead0\s*\*\s*sw_poly_head_res\s*\*", card)
    if not (model and head and weff and scaled):
        raise KitError("the continuous res_xhigh_po card's heads are not of the form read here")
    return {"tc1": float(model.group(1)), "tc2": float(model.group(2)), "tnom": float(model.group(3)),
            "k": float(head.group(1)), "c": float(head.group(2)), "w0": float(head.group(3)), "d": float(head.group(4)),
            "e": float(weff.group(1)), "polycd": corner_param(header, "sw_polycd"),
            "head_res": corner_param(header, "sw_poly_head_res")}


def head_share(card, heads, w, l):
    """Both heads' resistance over the body's, for a device of width w and length l (um)."""
    crowd = heads["c"] * max(heads["w0"] - w, 0.0)
    weff = w - heads["e"] + 2 * heads["polycd"]
    head = heads["k"] / (weff - crowd + heads["d"]) * heads["head_res"]
    body = card["rsheet"] * (l - card["leff_offset"]) / (weff - crowd)
    if not head > 0 or not body > 0:
        raise KitError(f"no positive head and body at w {w}, l {l}")
    return 2 * head / body


def reference_instance(pdk_root=None, header=""):
    """The reference library's reading: tc1 and tc2 on the body instance, and the tnom that applies."""
    root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
    if not path.exists():
        raise KitError(f"{path} is missing")
    body = [s for s in statements(subckt_text(path.read_text(), "sky130_fd_pr__res_xhigh_po")) if s.lower().startswith("rbody ")]
    if len(body) != 1:
        raise KitError(f"{path.name}: {len(body)} body instances, not one")
    values = {key.lower(): float(value) for key, value in re.findall(rf"\b(tc1|tc2|tnom)\s*=\s*({NUMBER})", body[0], re.I)}
    if "tc1" not in values or "tc2" not in values:
        raise KitError(f"{path.name}: the body instance states no tc1 and tc2")
    tnom = values.get("tnom")
    if tnom is None:
        options = re.findall(rf"(?im)^\s*\.options?\b.*\btnom\s*=\s*({NUMBER})", header)
        tnom = float(options[-1]) if options else NGSPICE_TNOM
    return {"tc1": values["tc1"], "tc2": values["tc2"], "tnom": tnom}


def readings(header, pdk_root=None):
    """Both readings, the continuous card's first; the length offset is the simulated card's."""
    card = continuous_card(header)
    ref = reference_instance(pdk_root, header)
    ref["leff_offset"] = card["leff_offset"]
    return {"card": card, "ref": ref}


def body_factor(reading, temp, dtemp=0.0):
    """R(temp + dtemp) / R(temp) of the body under one reading."""
    def poly(t):
        d = t - reading["tnom"]
        return 1 + reading["tc1"] * d + reading["tc2"] * d * d
    return poly(temp + dtemp) / poly(temp)


def device_factor(body, heads, share, temp, dtemp):
    """The body's length factor that gives a device dtemp kelvin of heating: its body's own change
    (body a reading, or None for none, as ngspice runs it) and its heads' (share of the body) folded in."""
    body_change = body_factor(body, temp, dtemp) - 1 if body else 0.0
    return 1 + body_change + share * (body_factor(heads, temp, dtemp) - 1)


def scaled_length(length, factor, offset):
    """The drawn length whose body is factor times that of length: leff = l - offset scales."""
    return offset + (length - offset) * factor
