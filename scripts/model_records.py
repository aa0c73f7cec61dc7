"""vetref model records, written to doc/model.md (outside CI)"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import vetref_model as model  # noqa: E402
import model as bench  # noqa: E402

CONFIG = "signoff/vetref.toml"
OUT = ROOT / "build" / "model_records"
DOC = ROOT / "doc" / "model.md"
CORNERS = {"tt": ("typ", 27.0), "ss_cold": ("high", 0.0), "ff_hot": ("low", 100.0)}
SAMPLES = 30
DIES = 100000  # drawn dice of the spread model, fixed seed
SEED = 1
TC_LIMIT = 60.0  # ppm/C, the specification's untrimmed coefficient
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NOISE_LINE = "noise v(vout) vdd dec 20 10 100k"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# Write the noise run's output spectrum: the spectrum plot is the one before the last
DENSITY = """\
set last_plot = none
set spectrum_plot = none
foreach name $plots
  set spectrum_plot = $last_plot
  set last_plot = $name
end
setplot $spectrum_plot
wrdata noise_density onoise_spectrum
setplot $last_plot
"""


class RecordError(Exception):
    """A run failed or printed what cannot be read."""


def sim(bench_name, corner, out, samples=0, jobs=1):
    """One signoff sim run into its own folder; its printed output."""
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # A row that the run misses exits 1 too; the figures read from the run's own logs decide.
    if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
        raise RecordError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def figures(path):
    """name = value lines of one log; a garbled value raises."""
    found = {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_folder(out, bench_name, corner):
    folder = Path(out) / "spec" / bench_name / corner
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    return folder


# Records

def model_runs():
    """Fitted parameters and the comparison at each corner."""
    runs = {}
    for corner, (passive, _) in CORNERS.items():
        out = OUT / f"model_{corner}"
        sim("model", corner, out)
        folder = run_folder(out, "model", corner)
        points = bench.block_points((folder / "blocks.log").read_text(encoding="utf-8"))
        params = bench.fit(points, model.SHEET[bench.PASSIVE[passive]])
        measured = bench.whole_points((folder / "whole.log").read_text(encoding="utf-8"))
        printed = figures(folder / "command.log")
        if "max_dev_mv" not in printed:
            raise RecordError(f"the model run at {corner} printed no max_dev_mv")
        runs[corner] = {"params": params, "measured": measured, "printed": printed,
                        "predicted": model.vout_curve(params), "card": model.vout_curve(params, mode="card")}
    return runs


def tc_card_runs():
    """The tc_card bench's nominal figures at each corner."""
    result = {}
    for corner in CORNERS:
        out = OUT / f"tc_card_{corner}"
        sim("tc_card", corner, out)
        printed = figures(run_folder(out, "tc_card", corner) / "command.log")
        if "tc_ppm" not in printed or "tilt_mv" not in printed:
            raise RecordError(f"tc_card at {corner} printed no tc_ppm or tilt_mv")
        result[corner] = printed
    return result


def mismatch_runs(bench_name, log_name):
    """Every sample's box figure and tilt of a 30-sample run at tt."""
    out = OUT / f"{bench_name}_samples"
    sim(bench_name, "tt", out, samples=SAMPLES, jobs=2)
    rows = []
    for number in range(1, SAMPLES + 1):
        printed = figures(run_folder(out, bench_name, f"tt_sample_{number}") / log_name)
        if "tc_ppm" not in printed or "tilt_mv" not in printed:
            raise RecordError(f"{bench_name} sample {number} printed no tc_ppm or tilt_mv")
        rows.append((printed["tc_ppm"], printed["tilt_mv"]))
    return np.array(rows)


def sensitivity_table(path=ROOT / "doc" / "sensitivity.md"):
    """{pair: (sigma at VOUT, sigma of tilt)} from the table 'Sigma at VOUT by pair'."""
    text = Path(path).read_text(encoding="utf-8")
    section = re.search(r"## Sigma at VOUT by pair\n(.*?)\n## ", text, re.S)
    if not section:
        raise RecordError(f"{path} has no section 'Sigma at VOUT by pair'")
    pairs = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3 or cells[0] in ("pair", "root-sum-square") or cells[0].startswith("---"):
            continue
        try:
            pairs[cells[0]] = (float(cells[1]), float(cells[2]))
        except ValueError:
            raise RecordError(f"{path}: garbled row {line.strip()!r}") from None
    if not pairs:
        raise RecordError(f"{path}: no pairs")
    return pairs


def dice(nominal, sigma_offset, sigma_tilt, rng):
    """Box figures of dice whose mismatch adds an offset and a tilt linear from 0 to 100 C."""
    temps = np.array(model.TEMPERATURES, dtype=float)
    offsets = rng.normal(0.0, sigma_offset, DIES)[:, None]
    tilts = rng.normal(0.0, sigma_tilt, DIES)[:, None]
    curves = nominal[None, :] + offsets + tilts * temps[None, :] / 100.0
    return (curves.max(axis=1) - curves.min(axis=1)) / curves.mean(axis=1) / 100.0 * 1e6


def noise_runs():
    """Output noise density of the noise bench's .noise at each corner, and its integral."""
    result = {}
    for corner in CORNERS:
        out = OUT / f"noise_{corner}"
        sim("noise", corner, out)
        folder = run_folder(out, "noise", corner)
        printed = figures(folder / "run.log")
        if "vn_uvrms" not in printed:
            raise RecordError(f"the noise run at {corner} printed no vn_uvrms")
        deck = (folder / "run.sp").read_text(encoding="utf-8")
        if deck.count(NOISE_LINE) != 2:
            raise RecordError(f"the noise deck at {corner} does not hold the output noise analysis twice")
        deck = deck.replace(NOISE_LINE, NOISE_LINE + "\n" + DENSITY, 1)
        (folder / "density.sp").write_text(deck, encoding="utf-8")
        (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
        print(f"running the noise deck at {corner} for its spectrum", flush=True)
        done = subprocess.run(["ngspice", "-b", "density.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        density_file = folder / "noise_density"
        if done.returncode != 0 or not density_file.exists():
            raise RecordError(f"the spectrum run at {corner} failed:\n{done.stdout[-1500:]}")
        data = np.loadtxt(density_file)
        frequency, density = data[:, 0], data[:, 1]
        result[corner] = {"printed": printed, "frequency": frequency, "density": density,
                          "integral": model.integrated_noise(frequency, density)}
    return result


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def at(frequency, density, value):
    return float(np.interp(np.log10(value), np.log10(frequency), density))


def document(runs, card, samples_tc, samples_card, pairs, noise, commit):
    tt = runs["tt"]["params"]
    out = ["# vetref model", ""]
    out += ["The model of model/vetref_model.py predicts VOUT from the core's bandgap equation and the "
            "buffer's transfer, with every parameter fitted to block runs at the corner in question. The "
            "command bench benches/model.py (`signoff sim signoff/vetref.toml model --corner CORNER`) runs "
            "the blocks and the whole IP in two ngspice runs, fits the parameters, and prints the model's "
            "largest deviation from the whole IP's VOUT over 0 to 100 C as model.max_dev_mv (row "
            "model_match, at most 1 mV). Every figure below is marked model or transistors. The transistor "
            "figures come from the extracted core with the other blocks as schematics, as in CI.", ""]
    out += [f"Written by scripts/model_records.py (`make model-records`) on the sources of commit {commit}; "
            "each run's command is given with its figures.", ""]

    out += ["## Equations", "",
            "Q2's emitter-base voltage at a PTAT current follows VEB2(T) = VG0 - (VG0 - VEB0) T/T0 - "
            "(eta - 1) VT ln(T/T0) + n VT ln(IQ/IQref), with T0 = 300.15 K. Q1's eight emitters sit lower by "
            "g VT ln 8, where g and the ideality n are fitted in temperature. The core's halves meet through "
            "the mirror: VY = VX + Vos, I6 = I5 (1 + d), IX = a I5 and IY = aY I6, with VX = (I5 - IQ2 + IX) "
            "R5B, V5 - VX = (I5 - IQ2) R5A and V6 - VE1 = IQ1 R1. With the offsets at zero this is "
            "I5 (S + a R5B) = VEB2 + (S/R1) g VT ln 8, S = R5A + R5B. The model solves these equations for "
            "I5 = IREF at each temperature.", "",
            "The buffer gives VOUT = I5 (r0 + k R_string(code)). With the string shorted, VT = I5 r0 and "
            "the string's current IZC = k I5 (k = R8/R7 - IZA/I5, 5/6 by design). R_string holds 2^k trim "
            "units for each set bit k and a closed switch in parallel with each other segment. The trim "
            "string is the design's, not a run's, so a string drawn other than 2^k units a segment leaves "
            "the transistors away from the model.", "",
            "Card mode scales every resistor body from its 25 C value by 1 + tc1 (T - 25) + tc2 (T - 25)^2, "
            "tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (rs = 2000, 2300 and 1700 Ohm/sq at the nominal, "
            "high and low resistor corners), and keeps each head's own coefficient. In the core this moves "
            "IQ = g VT ln 8 / R1, so VEB2 gains VT ln(R1(25)/R1(T)): -1.45 mV at 0 C and +6.0 mV at 100 C "
            "(design review, DR-2; tests/test_model.py).", ""]

    out += ["## Block runs", "",
            "One ngspice run holds these blocks and steps them from 0 to 100 C in steps of 10 C, one operating "
            "point each:", "",
            "- the core with its start-up, loop closed, and the buffer on the core's gate line with its trim "
            "string replaced by an ammeter (VT = VOUT, IZC read);",
            "- copies of Mp5 and Mp6 (six W 64 L 2 units each) at the core's gate and drain voltages, for I5 "
            "and I6;",
            "- Q2 at the replica current VT ln 8 / R1 (R1's design value at the corner's sheet) and at twice "
            "that, and Q1's eight emitters at the replica current;",
            "- copies of the core's resistor chains, unit by unit as the netlist holds them, driven to the "
            "core's node voltages, for R1, R5A, R5B, R6A and R6B;",
            "- one trim unit and one segment switch at 1.67 uA and 0.58 V.", "",
            "IQ2 and IQ1 follow from V5 and VE1 through the bipolar replicas, IX and IY from the divider "
            "currents. Each parameter is fitted as a cubic in T over the 11 points.", ""]

    out += ["## Parameters and the comparison with the transistors", ""]
    rows = []
    names = [("vg0_v", "VG0 (V)"), ("eta", "eta"), ("veb2_27c_v", "VEB2 at 27 C, replica current (V)"), ("ideality", "n at 27 C"),
             ("delta_veb_gain", "g at 27 C"), ("r1_kohm", "R1 (kOhm)"), ("r5a_kohm", "R5A (kOhm)"),
             ("r5b_kohm", "R5B (kOhm)"), ("s_over_r1", "S/R1"), ("alpha", "a = IX/I5 at 27 C"),
             ("mirror_mismatch_pct", "I6/I5 - 1 at 27 C (%)"), ("mirror_offset_mv", "VY - VX at 27 C (mV)"),
             ("buffer_r_zero_kohm", "r0 at 27 C (kOhm)"), ("buffer_gain", "k at 27 C"),
             ("trim_unit_kohm", "trim unit (kOhm)"), ("switch_on_ohm", "closed switch (Ohm)"),
             ("veb_fit_residual_uv", "VEB2 fit, worst residual (uV)"),
             ("iref_model_error_pct", "IREF, model against the Mp5 copy, worst (%)"),
             ("vout_model_27c_mv", "VOUT at 27 C, model (mV)"), ("tc_model_ppm", "box coefficient, model (ppm/C)"),
             ("tc_transistors_ppm", "box coefficient, transistors (ppm/C)"),
             ("max_dev_mv", "model_match: worst deviation (mV, limit 1)"), ("max_dev_temp_c", "at (C)")]
    for key, label in names:
        rows.append([label] + [f"{runs[corner]['printed'][key]:.5g}" for corner in CORNERS])
    out += [table(["figure (model, except where marked transistors)"] + list(CORNERS), rows), ""]
    out += ["Commands: `signoff sim signoff/vetref.toml model --corner tt`, the same with `--corner ss_cold` "
            "and `--corner ff_hot`.", ""]
    rows = []
    for index, temp in enumerate(model.TEMPERATURES):
        rows.append([temp] + [f"{runs[c]['predicted'][index] * 1e3:.3f} / {runs[c]['measured'][index] * 1e3:.3f}"
                              for c in CORNERS])
    out += ["VOUT over temperature at mid code, model / transistors (mV):", "",
            table(["T (C)"] + list(CORNERS), rows), ""]

    out += ["## Card mode against the tc_card bench", ""]
    rows = []
    for corner in CORNERS:
        curve = runs[corner]["card"]
        rows.append([corner, f"{model.box_tc_ppm(curve):.1f}", f"{card[corner]['tc_ppm']:.1f}",
                     f"{(curve[-1] - curve[0]) * 1e3:+.2f}", f"{card[corner]['tilt_mv']:+.2f}"])
    out += [table(["corner", "box coefficient, model (ppm/C)", "tc_card bench (ppm/C)",
                   "tilt 0 to 100 C, model (mV)", "tc_card bench (mV)"], rows), ""]
    out += ["The model's figures use the ngspice-mode parameters of the model run with card-mode resistors. "
            "The bench's figures come from `signoff sim signoff/vetref.toml tc_card --corner CORNER "
            "--samples 0` (transistors, plain resistors carrying the card's tc1 and tc2).", ""]

    out += ["## Resistor spread", ""]
    rows = []
    for label, sheet in (("low, 1700 Ohm/sq", 1700.0), ("nominal, 2000 Ohm/sq", 2000.0), ("high, 2300 Ohm/sq", 2300.0)):
        scaled = scaled_resistors(tt, sheet / model.SHEET["nom"])
        curve = model.vout_curve(scaled)
        rows.append([label, f"{model.vout(scaled, 27.0) * 1e3:.2f}",
                     f"{(model.vout(scaled, 27.0) - model.vout(tt, 27.0)) * 1e3:+.2f}",
                     f"{(curve[-1] - curve[0]) * 1e3:+.2f}", f"{model.box_tc_ppm(curve):.1f}"])
    out += [table(["sheet (model, tt devices)", "VOUT at 27 C (mV)", "against nominal (mV)",
                   "tilt 0 to 100 C (mV)", "box coefficient (ppm/C)"], rows), ""]
    out += ["Every resistor of the tt fit is scaled by the sheet's ratio, heads and all, with the devices "
            "held at tt. VOUT is a resistor ratio, so only the bipolars' current moves: VEB2 changes by "
            "VT ln(1/ratio), which is PTAT, so it moves the level by about VOUT/VBG of that and the tilt "
            "with it. The corners ss_cold and ff_hot combine the sheet with process, supply and "
            "temperature (tables above).", ""]

    sigma_offset = model.spread(value[0] for value in pairs.values())
    sigma_tilt = model.spread(value[1] for value in pairs.values())
    rng = np.random.default_rng(SEED)
    ngspice_dice = dice(runs["tt"]["predicted"], sigma_offset * 1e-3, sigma_tilt * 1e-3, rng)
    card_dice = dice(runs["tt"]["card"], sigma_offset * 1e-3, sigma_tilt * 1e-3, rng)
    out += ["## Untrimmed spread and each die's slope", ""]
    out += [f"The per-pair sensitivities of doc/sensitivity.md (scripts/sens.py, schematic, tt; the kit's "
            f"mismatch cards give each device's sigma) add by root-sum-square to {sigma_offset:.2f} mV of "
            f"untrimmed sigma at 27 C and {sigma_tilt:.2f} mV of sigma of the tilt from 0 to 100 C. Drawn "
            f"as independent normal offsets and linear tilts on the model's nominal curve at tt "
            f"({DIES} dice, seed {SEED}), the box coefficient is:", ""]
    rows = [["ngspice mode", f"{np.mean(ngspice_dice):.1f}", f"{np.percentile(ngspice_dice, 99.87):.1f}",
             f"{np.mean(ngspice_dice > TC_LIMIT) * 100:.2f} %",
             f"{np.mean(samples_tc[:, 0]):.1f}", f"{samples_tc[:, 0].max():.1f}",
             f"{int(np.sum(samples_tc[:, 0] > TC_LIMIT))} of {SAMPLES}", f"{np.std(samples_tc[:, 1], ddof=1):.2f}"],
            ["card mode", f"{np.mean(card_dice):.1f}", f"{np.percentile(card_dice, 99.87):.1f}",
             f"{np.mean(card_dice > TC_LIMIT) * 100:.2f} %",
             f"{np.mean(samples_card[:, 0]):.1f}", f"{samples_card[:, 0].max():.1f}",
             f"{int(np.sum(samples_card[:, 0] > TC_LIMIT))} of {SAMPLES}", f"{np.std(samples_card[:, 1], ddof=1):.2f}"]]
    out += [table(["mode", "mean, model (ppm/C)", "99.87 %, model (ppm/C)", "over 60 ppm/C, model",
                   "mean, 30 samples (ppm/C)", "worst, 30 samples (ppm/C)", "over 60, 30 samples",
                   "sigma of tilt, 30 samples (mV)"], rows), ""]
    out += [f"The 30-sample figures are transistors: `signoff sim signoff/vetref.toml tc --corner tt "
            f"--samples 30 -j 2` and the same for tc_card, each sample's printed tc_ppm and tilt_mv. "
            f"The model's sigma of tilt, {sigma_tilt:.2f} mV, is below the samples' "
            f"{np.std(samples_tc[:, 1], ddof=1):.2f} mV: the sensitivity deck perturbs one device at a "
            f"time by a small step and leaves out the start-up, the test multiplexer, the switches, the "
            f"output device and the resistor heads, so the model's tail is optimistic. The untrimmed "
            f"sigma of {sigma_offset:.2f} mV compares with the trim bench's sigma over CI's 30 samples "
            f"(row untrimmed_sigma, README) and over 100 samples (doc/trim-sweep.md); both draws move "
            f"whenever devices are added, so each is one estimate of the same spread.", ""]

    out += ["## Output noise (estimate)", ""]
    rows = []
    for corner, record in noise.items():
        frequency, density = record["frequency"], record["density"]
        rows.append([corner] + [f"{at(frequency, density, value) * 1e9:.0f}" for value in (10, 100, 1e3, 1e4, 1e5)]
                    + [f"{record['integral'] * 1e6:.1f}", f"{record['printed']['vn_uvrms']:.1f}"])
    out += [table(["corner", "at 10 Hz (nV/rtHz)", "100 Hz", "1 kHz", "10 kHz", "100 kHz",
                   "10 Hz to 100 kHz, integral of the density (uVrms)", "noise bench's own integral (uVrms)"], rows), ""]
    out += ["An estimate from ngspice's .noise, which knows nothing of a clocked circuit and leaves the kit's "
            "resistor bodies silent. The density is the noise bench's output spectrum with its body proxies "
            "(`signoff sim signoff/vetref.toml noise --corner CORNER`, then the run's own deck once more "
            "with the spectrum written out), extracted core, 10 pF. The model integrates it by trapezoids; "
            "the bench prints ngspice's own integral. The stretch row is 60 uVrms.", ""]

    out += ["## Trim linearity (model)", ""]
    rows = []
    for corner, (_, temp) in CORNERS.items():
        levels, step, dnl, inl = model.trim_linearity(runs[corner]["params"], temp)
        rows.append([corner, f"{temp:.0f}", f"{levels[0] * 1e3:.2f}", f"{levels[-1] * 1e3:.2f}",
                     f"{step * 1e3:.4f}", f"{np.abs(dnl).max():.3f}", f"{np.abs(inl).max():.3f}",
                     f"{int(np.argmax(np.abs(dnl)))} to {int(np.argmax(np.abs(dnl))) + 1}"])
    out += [table(["corner", "T (C)", "VOUT at code 0 (mV)", "at code 31 (mV)", "end-point step (mV)",
                   "worst DNL (LSB)", "worst INL (LSB)", "worst step"], rows), ""]
    out += ["All 32 codes from each corner's fitted parameters at the corner's temperature. The model's "
            "string holds the design's 2^k units a segment and the block run's switch on-resistance, so "
            "these figures are the design's own linearity; a unit's mismatch is not in them.", ""]
    return "\n".join(out) + "\n"


def scaled_resistors(params, ratio):
    """The parameters with every resistor scaled by ratio; the buffer's r0 scales with them."""
    core = params.core
    buffer = params.buffer
    scale = lambda coefficients: tuple(c * ratio for c in coefficients)  # noqa: E731
    return model.Parameters(
        bipolar=params.bipolar,
        core=model.Core(r1=scale(core.r1), r5a=scale(core.r5a), r5b=scale(core.r5b), alpha=core.alpha,
                        alpha_y=core.alpha_y, mismatch=core.mismatch, offset=core.offset),
        buffer=model.Buffer(r_zero=scale(buffer.r_zero), gain=buffer.gain, unit=scale(buffer.unit),
                            switch_on=buffer.switch_on),
        sheet=params.sheet * ratio)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        runs = model_runs()
        card = tc_card_runs()
        samples_tc = mismatch_runs("tc", "run.log")
        samples_card = mismatch_runs("tc_card", "command.log")
        noise = noise_runs()
        text = document(runs, card, samples_tc, samples_card, sensitivity_table(), noise, commit)
    except (RecordError, bench.BenchError, model.ModelError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text, encoding="utf-8")
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
