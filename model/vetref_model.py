"""vetref reference model"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

# Physical constants
BOLTZMANN_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
LN8 = math.log(8.0)

# Design values
T_REF = 27.0  # C, reference of every temperature fit
CODES = 32
MID_CODE = 16
SEGMENTS = 5
UNIT_LENGTH = 3.403  # um, one trim unit of res_xhigh_po W 5.73 (the bench reads the netlist's own)
WIDTH = 5.73  # um, every resistor of the core, buffer and string
R1_DESIGN = 52.45e3  # Ohm, sets the bipolar replicas' current VT ln8 / R1
TEMPERATURES = tuple(range(0, 101, 10))  # C

# Card mode: the res_xhigh_po body's temperature coefficients, tnom 25 C
CARD_TC1_BASE = -1.47e-3
CARD_TC1_PER_SHEET = -5e-7
CARD_TC2 = 2.7e-6
CARD_TNOM = 25.0
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}  # Ohm/sq by passive corner


class ModelError(Exception):
    """A parameter or a reading that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN


# Card-mode resistor body

def card_factor(temp_c, sheet=SHEET["nom"]):
    """R_body(T) / R_body(25 C) with the card's tc1 and tc2."""
    tc1 = CARD_TC1_BASE + CARD_TC1_PER_SHEET * sheet
    delta = np.asarray(temp_c, dtype=float) - CARD_TNOM
    return 1.0 + tc1 * delta + CARD_TC2 * delta ** 2


def card_veb_shift(temp_c, sheet=SHEET["nom"]):
    """VEB2's gain when IQ = VT ln8 / R1 follows the card's R1: VT ln(R1(25) / R1(T)) (DR-2)."""
    return -thermal_voltage(temp_c) * np.log(card_factor(temp_c, sheet))


# Temperature fits

def polynomial(coefficients, temp_c):
    """c0 + c1 (T - 27) + c2 (T - 27)^2 ..."""
    if not isinstance(coefficients, (tuple, list)) or not coefficients:
        raise ModelError(f"no coefficients: {coefficients!r}")
    if not all(isinstance(c, (int, float, np.floating)) and math.isfinite(c) for c in coefficients):
        raise ModelError(f"garbled coefficients: {coefficients!r}")
    delta = np.asarray(temp_c, dtype=float) - T_REF
    return sum(c * delta ** power for power, c in enumerate(coefficients))


FIT_DEGREE = 3  # cubic in T over 11 points


def fit_polynomial(temp_c, values, degree=FIT_DEGREE):
    temp_c, values = checked_series(temp_c, values)
    if len(temp_c) <= degree:
        raise ModelError(f"{len(temp_c)} points cannot fit degree {degree}")
    return tuple(np.polynomial.polynomial.polyfit(temp_c - T_REF, values, degree))


def checked_series(temp_c, values):
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temp_c.shape != values.shape or temp_c.ndim != 1 or len(temp_c) == 0:
        raise ModelError("temperatures and values differ in length or are empty")
    if not (np.all(np.isfinite(temp_c)) and np.all(np.isfinite(values))):
        raise ModelError("a temperature or value is not a finite number")
    return temp_c, values


# Bipolar: VEB(T) = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0) at a PTAT current

@dataclass
class Bipolar:
    vg0: float  # V, extrapolated bandgap
    eta: float  # saturation current's temperature exponent
    veb0: float  # V, VEB2 at T_REF and the replica's current
    ideality: tuple  # n in n VT ln(I), polynomial in T
    delta_gain: tuple  # (VEB2 - VEB1) / (VT ln8) at equal currents, polynomial in T
    reference_sheet: float = SHEET["nom"]  # Ohm/sq that set the replicas' current

    def veb2(self, temp_c, current, reference_current):
        """Q2's VEB at current, where the replica ran at reference_current (PTAT)."""
        t_ratio = kelvin(temp_c) / kelvin(T_REF)
        vt = thermal_voltage(temp_c)
        curve = self.vg0 - (self.vg0 - self.veb0) * t_ratio - (self.eta - 1.0) * vt * np.log(t_ratio)
        return curve + polynomial(self.ideality, temp_c) * vt * np.log(current / reference_current)

    def veb1(self, temp_c, current, reference_current):
        """Q1's VEB (eight emitters) at current."""
        return (self.veb2(temp_c, current, reference_current)
                - polynomial(self.delta_gain, temp_c) * thermal_voltage(temp_c) * LN8)


def replica_current(temp_c, sheet=SHEET["nom"]):
    """Current of the bipolar replicas: VT ln8 / R1, R1's design value at the passive corner's sheet."""
    return thermal_voltage(temp_c) * LN8 / (R1_DESIGN * sheet / SHEET["nom"])


def fit_bipolar(temp_c, veb2, veb2_double, veb1, sheet=SHEET["nom"]):
    """Q2 at the replica current and twice it, and Q1's eight emitters at the replica current.
    Returns the fit and its largest residual on VEB2 and on VEB2 - VEB1 (V)."""
    temp_c, veb2 = checked_series(temp_c, veb2)
    _, veb2_double = checked_series(temp_c, veb2_double)
    _, veb1 = checked_series(temp_c, veb1)
    vt = thermal_voltage(temp_c)
    ideality = fit_polynomial(temp_c, (veb2_double - veb2) / (vt * math.log(2.0)))
    delta_gain = fit_polynomial(temp_c, (veb2 - veb1) / (vt * LN8))
    t_ratio = kelvin(temp_c) / kelvin(T_REF)

    # VEB = VG0 (1 - t) + VEB0 t - (eta - 1) VT ln t is linear in VG0, VEB0 and eta - 1
    design = np.column_stack([1.0 - t_ratio, t_ratio, -vt * np.log(t_ratio)])
    solution, *_ = np.linalg.lstsq(design, veb2, rcond=None)
    vg0, veb0, eta_less_one = solution
    bipolar = Bipolar(vg0=float(vg0), eta=float(eta_less_one + 1.0), veb0=float(veb0),
                      ideality=ideality, delta_gain=delta_gain, reference_sheet=sheet)
    reference = replica_current(temp_c, sheet)
    residual = veb2 - bipolar.veb2(temp_c, reference, reference)
    delta_residual = (veb2 - veb1) - (bipolar.veb2(temp_c, reference, reference) - bipolar.veb1(temp_c, reference, reference))
    return bipolar, float(np.max(np.abs(residual))), float(np.max(np.abs(delta_residual)))


# Resistors
# ngspice keeps no TC in the res_xhigh_po body, only in its heads. In card mode each body follows the
# card's tc1 and tc2 from its 25 C value; a head keeps its own TC.
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5


def head_resistance(temp_c, width=WIDTH):
    """One head of a res_xhigh_po of the given width, with the head's own TC (Ohm)."""
    delta = np.asarray(temp_c, dtype=float) - CARD_TNOM
    return 188.2 / (width - 0.056 + 1.41) * (1.0 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)


def resistance(coefficients, temp_c, mode="ngspice", sheet=SHEET["nom"], heads=0):
    """A resistor measured in ngspice (polynomial in T), or its card-mode value: the body part
    (all but its heads) scaled from 25 C by the card's TC."""
    if mode == "ngspice":
        return polynomial(coefficients, temp_c)
    if mode != "card":
        raise ModelError(f"unknown mode {mode!r}")
    body = polynomial(coefficients, CARD_TNOM) - heads * head_resistance(CARD_TNOM)
    return body * card_factor(temp_c, sheet) + heads * head_resistance(temp_c)


# Trim string: segment k is 2^k units, shorted by its switch when TRIM[k] = 0

def string_resistance(code, unit, switch_on):
    """R of the string VFB to VT at code; unit and switch_on in Ohm."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ModelError(f"code {code} outside 0 to {CODES - 1}")
    total = 0.0
    for segment in range(SEGMENTS):
        weight = 2 ** segment * unit
        if code >> segment & 1:
            total += weight
        else:
            total += weight * switch_on / (weight + switch_on)
    return total


# Core and buffer

@dataclass
class Core:
    """The core's resistors (Ohm, measured at their operating voltages) and the mirror's offsets,
    each a polynomial in T."""
    r1: tuple
    r5a: tuple  # also R6A
    r5b: tuple  # also R6B
    alpha: tuple  # IX / I5, cell current over IREF
    alpha_y: tuple  # IY / I6
    mismatch: tuple  # I6 / I5 - 1
    offset: tuple  # V, VY - VX


@dataclass
class Buffer:
    """With the string shorted, VT = I5 r_zero and IZC = I5 gain; the string adds IZC R_string."""
    r_zero: tuple  # Ohm
    gain: tuple  # IZC / I5
    unit: tuple  # Ohm, one trim unit
    switch_on: tuple  # Ohm, one closed segment switch


@dataclass
class Parameters:
    bipolar: Bipolar
    core: Core
    buffer: Buffer
    sheet: float = SHEET["nom"]
    fit: dict = field(default_factory=dict)  # largest residuals of the fits


def solve_core(params, temp_c, mode="ngspice"):
    """IREF = I5 from the core's equations at one temperature; nodes and currents in a dict.

    The halves meet through the mirror: VY = VX + offset, I6 = I5 (1 + mismatch), IX = alpha I5,
    IY = alpha_y I6. Q2 carries I5 - I5A, Q1 (8 emitters) I6 - I6A, and V6 - VE1 = IQ1 R1."""
    bipolar, core = params.bipolar, params.core
    r1 = resistance(core.r1, temp_c, mode, params.sheet)
    r5a = resistance(core.r5a, temp_c, mode, params.sheet)
    r5b = resistance(core.r5b, temp_c, mode, params.sheet)
    alpha = polynomial(core.alpha, temp_c)
    alpha_y = polynomial(core.alpha_y, temp_c)
    mismatch = polynomial(core.mismatch, temp_c)
    offset = polynomial(core.offset, temp_c)
    reference = float(replica_current(temp_c, bipolar.reference_sheet))
    if min(r1, r5a, r5b) <= 0:
        raise ModelError(f"a core resistor is not positive at {temp_c} C")

    def nodes(i5, log_iq2, log_iq1):
        iq2, iq1 = reference * math.exp(log_iq2), reference * math.exp(log_iq1)
        i6 = i5 * (1.0 + mismatch)
        ve1 = float(bipolar.veb1(temp_c, iq1, reference))
        return {"i5": i5, "i6": i6, "iq2": iq2, "iq1": iq1,
                "v5": float(bipolar.veb2(temp_c, iq2, reference)),
                "vx": (i5 - iq2 + alpha * i5) * r5b, "ve1": ve1, "v6": ve1 + iq1 * r1,
                "vy": (i6 - iq1 + alpha_y * i6) * r5b, "r1": r1, "r5a": r5a, "r5b": r5b}

    def equations(unknowns):
        n = nodes(*unknowns)
        return [((n["v5"] - n["vx"]) - (n["i5"] - n["iq2"]) * r5a) * 1e3,
                ((n["v6"] - n["vy"]) - (n["i6"] - n["iq1"]) * r5a) * 1e3,
                (n["vy"] - n["vx"] - offset) * 1e3]

    # I5 in uA for the solver's scaling
    solution, info, status, message = optimize.fsolve(
        lambda x: equations([x[0] * 1e-6, x[1], x[2]]), [2.0, 0.0, 0.0], full_output=True, xtol=1e-13)
    # The residual decides, in mV: fsolve can stop with "not making good progress" (status 5) when
    # the residual is already at the floating-point floor (6e-14 mV seen at tt, 20 C).
    residual = max(abs(value) for value in info["fvec"])
    if not residual <= 1e-7:
        raise ModelError(f"core equations unsolved at {temp_c} C (residual {residual:.3g} mV, status {status}): {message}")
    return nodes(solution[0] * 1e-6, solution[1], solution[2])


def unit_resistance(params, temp_c, mode="ngspice"):
    return resistance(params.buffer.unit, temp_c, mode, params.sheet, heads=2)


def buffer_transfer(params, temp_c, code, mode="ngspice"):
    """VOUT / I5 at code (Ohm). In card mode the buffer's resistors scale with the body's TC."""
    buffer = params.buffer
    scale = card_factor(temp_c, params.sheet) if mode == "card" else 1.0
    string = string_resistance(code, unit_resistance(params, temp_c, mode), polynomial(buffer.switch_on, temp_c))
    return polynomial(buffer.r_zero, temp_c) * scale + polynomial(buffer.gain, temp_c) * string


def vout(params, temp_c, code=MID_CODE, mode="ngspice"):
    """Predicted VOUT (V) at one temperature and code."""
    return solve_core(params, temp_c, mode)["i5"] * buffer_transfer(params, temp_c, code, mode)


def vout_curve(params, temps=TEMPERATURES, code=MID_CODE, mode="ngspice"):
    return np.array([vout(params, temp, code, mode) for temp in temps])


# Figures

def box_tc_ppm(values):
    """Box method over 0 to 100 C: (max - min) / mean / 100 C, in ppm/C."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("box method needs finite values")
    return float((values.max() - values.min()) / values.mean() / 100.0 * 1e6)


def max_deviation_mv(predicted, measured):
    """Largest |model - transistors| over matching points, mV, and the index where it occurs."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise ModelError("model and transistor curves differ in length or are empty")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise ModelError("a model or transistor value is not finite")
    deviation = np.abs(predicted - measured) * 1e3
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


def worst_corner(figures):
    """(corner, value) of the largest figure in {corner: value}."""
    if not figures:
        raise ModelError("no corners")
    corner = max(figures, key=lambda name: (figures[name], name))
    return corner, figures[corner]


def trim_linearity(params, temp_c, mode="ngspice"):
    """VOUT at every code, the end-point step, and DNL and INL in LSB of that step."""
    levels = np.array([vout(params, temp_c, code, mode) for code in range(CODES)])
    step = (levels[-1] - levels[0]) / (CODES - 1)
    dnl = np.diff(levels) / step - 1.0
    inl = (levels - (levels[0] + step * np.arange(CODES))) / step
    return levels, step, dnl, inl


def spread(sigmas):
    """Root-sum-square of independent per-pair sigmas."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError("sigmas must be finite and non-negative")
    return float(np.sqrt(np.sum(values ** 2)))


def integrated_noise(frequency, density):
    """sqrt of the integral of density^2 over frequency (trapezoids in log-log), V rms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise spectrum needs rising frequencies and one density each")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density must be finite and non-negative")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))
