#!/usr/bin/env python3
"""The datasheet's curves of vetref (make plots).

Each curve comes from one of the project's benches, run by `signoff sim` at a corner into its own
folder under build/plots/. The deck that signoff wrote there (run.sp, with the kit's models and the
extracted core) is then run once more by ngspice with a few lines added that write the curve's
points to a file; the figures of the bench itself are not changed. VOUT against trim code is read
from the trim bench's own record of the test pin (trim_tp.csv). The PNGs go to doc/, each with the
run that made it in its title line and a line in doc/plots.md.
"""

import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/vetref.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Lines added to a copy of a bench's deck: (regular expression of the line after which they go,
# lines). "before_endc" puts them ahead of the deck's .endc.
ADDED = {
    "tc": [("before_endc", [
        "let k = 0",
        "while k < 11",
        "  let vv = vout_t[k]",
        "  echo curve_point $&k $&vv",
        "  let k = k + 1",
        "end",
    ])],
    "psrr": [(r"^ac dec 20 10 100meg", ["wrdata curve.dat vdb(vout)"])],
    "startup": [(r"^tran 20n 150u uic", ["wrdata curve.dat v(vout) v(vdd) v(rdy)"])],
    # after the output noise's integral is read: the spectrum is the plot before the integral's
    "noise": [(r"^set total = \$&onoise_total", ["setplot previous", "wrdata curve.dat onoise_spectrum"])],
}


class PlotError(Exception):
    """A run failed or its curve could not be read."""


def signoff_sim(bench, corner, out, at=None, jobs=1):
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(shown), "-j", str(jobs), "--samples", "0"]
    if at:
        command += ["--at", at]
    done = subprocess.run(command[:7] + [str(out)] + command[8:], cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PlotError(f"{' '.join(command)} failed (exit {done.returncode}); see {out}.log")
    return " ".join(command)


def run_folders(out, bench):
    """The run folders of a bench under an output folder, one per corner and load."""
    folders = sorted(p for p in (out / "spec" / bench).glob("*") if (p / "run.sp").exists() or (p / "trim_tp.csv").exists())
    if not folders:
        raise PlotError(f"no run folder of {bench} under {out}")
    return folders


def add_lines(deck, bench):
    """The deck with the curve's lines added; every anchor must be found exactly once."""
    lines = deck.split("\n")
    for anchor, extra in ADDED[bench]:
        if anchor == "before_endc":
            hits = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
            if len(hits) != 1:
                raise PlotError(f"{bench}: {len(hits)} .endc lines in the deck")
            lines[hits[0]:hits[0]] = extra
        else:
            hits = [i for i, line in enumerate(lines) if re.match(anchor, line.strip())]
            if not hits:
                raise PlotError(f"{bench}: anchor {anchor!r} not found")
            # the curve follows the anchor's first occurrence
            lines[hits[0] + 1:hits[0] + 1] = extra
    return "\n".join(lines)


# Supply current by branch: each block's supply pin through its own ammeter, in a copy of the idd
# deck. (instance line's start, the supply pin's position, the ammeter's name)
BRANCHES = [
    ("xcore ", 1, "core"), ("xstart ", 1, "start"), ("xbuf ", 1, "buf"), ("xtmux ", 1, "tmux"), ("xctrl ", 1, "logic"),
]


def branch_deck(deck, power_down=False):
    """The idd deck with an ammeter in each block's supply; with power_down, PD is tied high."""
    lines = deck.split("\n")
    for start, position, name in BRANCHES:
        hits = [i for i, line in enumerate(lines) if line.startswith(start)]
        if len(hits) != 1:
            raise PlotError(f"idd: instance {start.strip()!r} found {len(hits)} times")
        fields = lines[hits[0]].split()
        supply = fields[position]
        fields[position] = f"{supply}_{name}"
        lines[hits[0]] = " ".join(fields)
        lines.insert(hits[0], f"vbr_{name} {supply} {supply}_{name} 0")
    anchor = [i for i, line in enumerate(lines) if line.startswith("meas tran ve1_end")]
    if len(anchor) != 1:
        raise PlotError("idd: no single 'meas tran ve1_end' line")
    prefix = {"core": "xdut.xana.", "start": "xdut.xana.", "buf": "xdut.xana.", "tmux": "xdut.xana.", "logic": "xdut."}
    extra = []
    for _, _, name in BRANCHES:
        extra.append(f"meas tran ibr_{name} avg i(v.{prefix[name]}vbr_{name}) from=80u to=100u")
        extra.append(f"let br = ibr_{name} * 1e6")
        extra.append(f"echo branch_ua {name} $&br")
    lines[anchor[0] + 1:anchor[0] + 1] = extra
    if power_down:
        pd = [i for i, line in enumerate(lines) if line.startswith("rpd pd 0 ")]
        if len(pd) != 1:
            raise PlotError("idd: no single 'rpd pd 0' line")
        lines[pd[0]] = "rpd pd vdd 1k"
    return "\n".join(lines)


def read_branches(text):
    """Branch currents echoed as 'branch_ua NAME VALUE'; every branch must be there once."""
    found = {}
    for line in text.split("\n"):
        if line.startswith("branch_ua"):
            fields = line.split()
            try:
                name, value = fields[1], float(fields[2])
            except (IndexError, ValueError):
                raise PlotError(f"unparsed line {line!r}") from None
            if name in found:
                raise PlotError(f"branch {name} read twice")
            found[name] = value
    missing = [name for _, _, name in BRANCHES if name not in found]
    if missing:
        raise PlotError(f"branches not read: {missing}")
    return found


def rerun(folder, bench, deck=None, name="curve"):
    """Run the bench's deck again with the curve's lines; return ngspice's output."""
    if deck is None:
        deck = add_lines((folder / "run.sp").read_text(), bench)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise PlotError(f"{bench}: the run {name}.sp in {folder} failed; see {name}.log")
    return done.stdout


def read_columns(path, count):
    """Rows of a wrdata file: pairs of (scale, value) for each vector; returns the scale and values."""
    if not path.exists():
        raise PlotError(f"no curve written: {path}")
    rows = []
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise PlotError(f"{path}: expected {2 * count} columns, read {line!r}")
        try:
            numbers = [float(f) for f in fields]
        except ValueError:
            raise PlotError(f"{path}: unparsed line {line!r}") from None
        rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def read_echo_points(text):
    """Points echoed as 'curve_point INDEX VALUE' by the tc deck's copy."""
    points = {}
    for line in text.split("\n"):
        if line.startswith("curve_point"):
            fields = line.split()
            if len(fields) != 3:
                raise PlotError(f"unparsed line {line!r}")
            points[int(float(fields[1]))] = float(fields[2])
    if sorted(points) != list(range(11)):
        raise PlotError(f"tc: expected 11 points, read {sorted(points)}")
    return [10.0 * i for i in range(11)], [points[i] for i in range(11)]


def read_trim_csv(path):
    """Test-pin readings at every code, from the trim bench's record."""
    if not path.exists():
        raise PlotError(f"no trim record {path}")
    codes, volts = [], []
    for line in path.read_text().split("\n"):
        if not line or line.startswith("#") or line == "code,volts":
            continue
        try:
            code, value = line.split(",")
            codes.append(int(code))
            volts.append(float(value))
        except ValueError:
            raise PlotError(f"{path}: unparsed line {line!r}") from None
    if codes != list(range(32)):
        raise PlotError(f"{path}: codes {codes[:3]}... are not 0 to 31")
    return codes, volts


def label(folder):
    """Corner and load of a run folder, as signoff names it (tt, tt_cload_10p, ...)."""
    return folder.name


def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel, fontsize=9)
    ax.set_ylabel(ylabel, fontsize=9)
    ax.tick_params(labelsize=8)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, ax, name, lines):
    ax.legend(fontsize=7)
    fig.tight_layout()
    path = ROOT / "doc" / name
    fig.savefig(path)
    lines.append(path.name)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "plots"))
    # every curve at once, so that doc/plots.md names the runs of every PNG
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", default=["tc", "psrr", "startup", "noise", "trim", "branches"],
                        help="a subset, while working: doc/plots.md is then written to build/plots/ instead")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    record = [f"Made by `make plots` (scripts/plots.py) on {datetime.date.today().isoformat()}; "
              "extracted core, signoff sim runs named below.", ""]
    made = []
    try:
        if "tc" in args.only:
            fig, ax = figure("VOUT against temperature, mid code, untrimmed (extracted core)", "temperature (C)", "VOUT (V)")
            for corner in CORNERS:
                where = out / f"tc_{corner}"
                command = signoff_sim("tc", corner, where, jobs=args.jobs)
                for folder in run_folders(where, "tc"):
                    temps, volts = read_echo_points(rerun(folder, "tc"))
                    ax.plot(temps, volts, marker="o", markersize=3, label=label(folder))
                record.append(f"- vout_temp.png: `{command}`")
            save(fig, ax, "vout_temp.png", made)
        if "psrr" in args.only:
            import math
            fig, ax = figure("Supply rejection at VOUT, mid code, ladder and CL (extracted core)", "frequency (Hz)", "rejection (dB)")
            for corner in CORNERS:
                where = out / f"psrr_{corner}"
                command = signoff_sim("psrr", corner, where, at="cload=10p,100p", jobs=args.jobs)
                for folder in run_folders(where, "psrr"):
                    rerun(folder, "psrr")
                    freq, gain = read_columns(folder / "curve.dat", 1)
                    ax.semilogx(freq, [-g for g in gain], label=label(folder))
                record.append(f"- psrr.png: `{command}`")
            save(fig, ax, "psrr.png", made)
        if "startup" in args.only:
            fig, ax = figure("Start-up on a 10 us supply ramp, tt (extracted core)", "time (us)", "volts (V)")
            where = out / "startup_tt"
            command = signoff_sim("startup", "tt", where, at="cload=10p,100p", jobs=args.jobs)
            for folder in run_folders(where, "startup"):
                rerun(folder, "startup")
                time, vout, vdd, rdy = read_columns(folder / "curve.dat", 3)
                ax.plot([t * 1e6 for t in time], vout, label=f"VOUT {label(folder)}")
            ax.plot([t * 1e6 for t in time], vdd, "k:", label="VDD")
            ax.plot([t * 1e6 for t in time], rdy, "g--", label="RDY")
            record.append(f"- startup.png: `{command}` (supply ramp, the first of the bench's three starts)")
            save(fig, ax, "startup.png", made)
        if "noise" in args.only:
            fig, ax = figure("Output noise density, tt, mid code, 10 pF (extracted core; .noise estimate)", "frequency (Hz)", "noise (V/rtHz)")
            where = out / "noise_tt"
            command = signoff_sim("noise", "tt", where, jobs=args.jobs)
            for folder in run_folders(where, "noise"):
                rerun(folder, "noise")
                freq, density = read_columns(folder / "curve.dat", 1)
                ax.loglog(freq, density, label=label(folder))
            record.append(f"- noise.png: `{command}` (the bench's .noise with the resistor bodies' proxies; an estimate)")
            save(fig, ax, "noise.png", made)
        if "trim" in args.only:
            fig, ax = figure("Test-pin reading against trim code, TSEL = 01, tt (extracted core)", "trim code", "TP (V)")
            where = out / "trim_tt"
            command = signoff_sim("trim", "tt", where, jobs=args.jobs)
            codes, volts = read_trim_csv(where / "spec" / "trim" / "tt" / "trim_tp.csv")
            ax.plot(codes, volts, marker="o", markersize=3, label="tt, nominal die")
            ax.axhline(0.600, color="k", linestyle=":", label="0.600 V")
            record.append(f"- trim.png: `{command}` (the trim bench's test-pin readings of all 32 codes)")
            save(fig, ax, "trim.png", made)
        if "branches" in args.only:
            table = ["| corner | PD | core | start-up | buffer and output (ladder included) | test mux | logic | sum | IDD (bench, ladder excluded) |",
                     "|---|---|---|---|---|---|---|---|---|"]
            for corner in ("tt", "ff_hot"):
                where = out / f"idd_{corner}"
                command = signoff_sim("idd", corner, where, jobs=args.jobs)
                for folder in run_folders(where, "idd"):
                    for power_down in (False, True):
                        text = rerun(folder, "idd", branch_deck((folder / "run.sp").read_text(), power_down),
                                     "branches_pd" if power_down else "branches")
                        found = read_branches(text)
                        total = sum(found.values())
                        if power_down:
                            # the bench prints idd_ua only from the working state, which PD leaves
                            idd_text = "-"
                        else:
                            idd = re.search(r"^idd_ua\s*=\s*(\S+)", text, re.M)
                            if not idd:
                                raise PlotError(f"idd: no idd_ua in the branch run at {corner}")
                            idd_text = f"{float(idd.group(1)):.4g}"
                        table.append(f"| {corner} | {int(power_down)} | " + " | ".join(
                            f"{found[n]:.4g}" for _, _, n in BRANCHES) + f" | {total:.4g} | {idd_text} |")
                record.append(f"- supply current by branch (uA; a negative sign is current into VDD): `{command}`, "
                              "the deck copied with an ammeter in each block's supply, PD low and PD high")
            record += ["", *table, ""]
            (out / "branches.md").write_text(
                f"From `make plots` on {datetime.date.today().isoformat()}: the deck of `signoff sim signoff/vetref.toml "
                "idd --corner tt` (and ff_hot, `--samples 0`, extracted core) run again with one ammeter in each "
                "block's supply, PD low and PD high; uA.\n\n" + "\n".join(table) + "\n")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    everything = {"tc", "psrr", "startup", "noise", "trim", "branches"} <= set(args.only)
    (ROOT / "doc" / "plots.md" if everything else out / "plots.md").write_text("# Runs behind the datasheet's curves\n\n" + "\n".join(record) + "\n")
    print("plots written: " + ", ".join(made))
    return 0


if __name__ == "__main__":
    sys.exit(main())
