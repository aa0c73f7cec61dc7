"""vetref Monte Carlo record: the trim bench over mismatch samples at tt, written to doc/mc.md

Runs `signoff sim signoff/vetref.toml trim --corner tt --samples N -j J` (outside CI) and writes
doc/mc.md from each sample's figures (spec/trim/tt_sample_N/command.log) and signoff's row values
(spec/values.csv):
the untrimmed spread, the worst untrimmed sample, every sample's trimmed error and code, and every
miss (a refusal, a trimmed error over the limit, a sample that printed no figures)."""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vetref.toml"
LIMITS = ROOT / "signoff" / "vetref.limits.toml"
OUT = ROOT / "build" / "signoff" / "vetref.sim.trim"  # signoff sim's own folder for this bench
DOC = ROOT / "doc" / "mc.md"
BENCH = "trim"
CORNER = "tt"
# What each sample must print (benches/trim.py's report)
NEEDED = ("err_untrimmed_mv", "err_trimmed_mv", "code_error_lsb", "code", "best_code", "refused")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>.*?)\s*$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?P<what>.*?); runs in ")


class McError(Exception):
    """A run's output cannot be read."""


@dataclass
class Sample:
    number: int
    figures: dict = field(default_factory=dict)
    failure: str = ""  # why the sample has no figures
    remarks: list = field(default_factory=list)  # the bench's own comment lines (a refusal's reason)

    @property
    def refused(self):
        return bool(self.figures.get("refused"))


def trimmed_limit(path=LIMITS):
    """The row vout_trimmed's max (mV) from the locked limits."""
    data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    for row in data.get("spec", []):
        if row.get("name") == "vout_trimmed":
            return float(row["max"])
    raise McError(f"{path} has no row vout_trimmed")


def parse_log(text, where):
    """(figures, remarks, other lines) of one run's command.log. A 'name = value' line whose value is
    not a finite number, or a name printed twice, raises."""
    figures, remarks, other = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            remarks.append(line.lstrip("# "))
            continue
        match = FIGURE.match(line)
        if not match:
            other.append(line)
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise McError(f"{where}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise McError(f"{where}: not a finite number: {line!r}")
        if match["name"] in figures:
            raise McError(f"{where}: {match['name']} printed twice")
        figures[match["name"]] = value
    return figures, remarks, other


def read_run(folder, where):
    """One run folder's Sample fields: figures with every NEEDED name, or a failure when it printed
    none; some but not all of them is garbled and raises."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return {}, [], f"no {log.name} in {folder}"
    figures, remarks, other = parse_log(log.read_text(encoding="utf-8", errors="replace"), where)
    missing = [name for name in NEEDED if name not in figures]
    if len(missing) == len(NEEDED):
        return {}, remarks, "no figures printed" + (f": {other[-1]}" if other else "")
    if missing:
        raise McError(f"{where}: no {', '.join(missing)}")
    return figures, remarks, ""


def read_samples(spec, count, bench=BENCH, corner=CORNER):
    """{sample: Sample} for samples 1 to count from SPEC/BENCH/CORNER_sample_N/command.log, SPEC being
    the run's spec folder; a folder beyond count is another run's and raises."""
    runs = Path(spec) / bench
    if not runs.is_dir():
        raise McError(f"{runs} is missing")
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in runs.glob(f"{corner}_sample_*")
                     if path.name.rsplit("_", 1)[1].isdigit())
    stray = [number for number in numbers if not 1 <= number <= count]
    if stray:
        raise McError(f"{runs} holds samples {stray} beyond 1 to {count}")
    samples = {}
    for number in range(1, count + 1):
        figures, remarks, failure = read_run(runs / f"{corner}_sample_{number}", f"sample {number}")
        samples[number] = Sample(number, figures, failure, remarks)
    return samples


def read_nominal(spec, bench=BENCH, corner=CORNER):
    """The nominal die's figures at the corner (no mismatch), or None when that run is absent."""
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        return None
    figures, remarks, failure = read_run(folder, f"{corner}, nominal")
    return Sample(0, figures, failure, remarks)


def check_against_values(samples, values, corner=CORNER):
    """signoff's per-sample vout_trimmed values must be the samples' err_trimmed_mv."""
    for row, where, value, _, _ in values:
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
        if row != "vout_trimmed" or not match or value is None:
            continue
        sample = samples.get(int(match[1]))
        if sample is None or sample.failure:
            raise McError(f"values.csv has vout_trimmed for {where}, which has no figures here")
        if not math.isclose(sample.figures["err_trimmed_mv"], value, rel_tol=1e-5, abs_tol=1e-6):
            raise McError(f"values.csv gives {value} for {where}; its log gives {sample.figures['err_trimmed_mv']}")


def netlist_state(stdout):
    """signoff's note of which cells ran as schematics; a run without it is unreadable."""
    for line in stdout.splitlines():
        if match := NETLIST_LINE.match(line.strip()):
            return match["what"]
    raise McError("signoff printed no 'Not a sign-off. ...; runs in' line")


def read_values(path):
    """[(row, where, value, unit, netlist)] from signoff's values.csv; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise McError(f"{path} is missing")
    with path.open(encoding="utf-8", newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise McError(f"{path}: unexpected header {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != 5:
                raise McError(f"{path} line {number}: {len(row)} fields")
            if row[2] == "":
                rows.append((row[0], row[1], None, row[3], row[4]))
                continue
            try:
                value = float(row[2])
            except ValueError:
                raise McError(f"{path} line {number}: not a number: {row[2]!r}") from None
            rows.append((row[0], row[1], value, row[3], row[4]))
    return rows


def statistics_of(samples, limit):
    """Untrimmed spread and worst, trimmed worst, and the misses, over the samples that printed figures."""
    measured = [sample for sample in samples.values() if not sample.failure]
    if len(measured) < 2:
        raise McError(f"{len(measured)} samples with figures; the spread needs two")
    untrimmed = [sample.figures["err_untrimmed_mv"] for sample in measured]
    worst_untrimmed = max(measured, key=lambda sample: (abs(sample.figures["err_untrimmed_mv"]), -sample.number))
    trimmed = [sample for sample in measured if not sample.refused]
    worst_trimmed = max(trimmed, key=lambda sample: (sample.figures["err_trimmed_mv"], -sample.number)) if trimmed else None
    misses = []
    for sample in samples.values():
        if sample.failure:
            misses.append((sample.number, f"no figures: {sample.failure}"))
        elif sample.refused:
            reason = f" ({sample.remarks[0]})" if sample.remarks else ""
            misses.append((sample.number, f"refused by the tester procedure, untrimmed "
                                          f"{sample.figures['err_untrimmed_mv']:+.2f} mV stays{reason}"))
        elif sample.figures["err_trimmed_mv"] > limit:
            misses.append((sample.number, f"trimmed error {sample.figures['err_trimmed_mv']:.2f} mV over {limit:g} mV"))
    return {
        "count": len(samples),
        "measured": len(measured),
        "mean_mv": statistics.fmean(untrimmed),
        "sigma_mv": statistics.stdev(untrimmed),
        "worst_untrimmed": worst_untrimmed,
        "worst_trimmed": worst_trimmed,
        "misses": misses,
    }


def document(samples, values, stats, command, state, commit, limit, nominal=None):
    """doc/mc.md's text."""
    worst = stats["worst_untrimmed"]
    lines = ["# Monte Carlo record", "",
             f"The trim bench over {stats['count']} mismatch samples at tt (1.8 V, 27 C), made by scripts/mc.py "
             "(`make mc` runs 100 samples), outside CI, from each sample's printed figures and signoff's row values. Every "
             f"figure is from a transistor netlist; signoff's note on the netlists: {state} (a cell that it does "
             "not name ran from its extracted layout). Each sample draws the kit's mismatch with signoff's fixed seeds; the "
             "tester procedure reads TP at every code and chooses one; the errors are VOUT's.", "",
             f"Command: `{command}`", "",
             f"Netlist state: commit {commit}.", "",
             "## Summary", "",
             "| figure | value | from |", "|---|---|---|",
             f"| samples with figures | {stats['measured']} of {stats['count']} | samples' logs |",
             f"| untrimmed error, mean | {stats['mean_mv']:+.2f} mV | samples' logs |",
             f"| untrimmed spread, one sigma (n - 1) | {stats['sigma_mv']:.2f} mV | samples' logs |",
             f"| worst untrimmed error | {worst.figures['err_untrimmed_mv']:+.2f} mV | sample {worst.number} |"]
    if stats["worst_trimmed"]:
        best = stats["worst_trimmed"]
        lines.append(f"| worst trimmed error, samples not refused | {best.figures['err_trimmed_mv']:.2f} mV "
                     f"(limit {limit:g} mV) | sample {best.number} |")
    lines.append(f"| misses | {len(stats['misses'])} | below |")
    if nominal and not nominal.failure:
        lines.append(f"| nominal die (no mismatch): untrimmed, trimmed, code | "
                     f"{nominal.figures['err_untrimmed_mv']:+.2f} mV, {nominal.figures['err_trimmed_mv']:.2f} mV, "
                     f"{nominal.figures['code']:.0f} | nominal run |")
    elif nominal:
        lines.append(f"| nominal die (no mismatch) | no figures: {nominal.failure} | nominal run |")
    lines += ["", "## Rows as signoff judged them", "", "signoff's spec/values.csv of the run, as it stands.", "", "| row | where | value | unit | netlist |", "|---|---|---|---|---|"]
    for row, where, value, unit, netlist in values:
        lines.append(f"| {row} | {where} | {'' if value is None else f'{value:.6g}'} | {unit} | {netlist} |")
    lines += ["", "## Misses", ""]
    lines += [f"- sample {number}: {text}" for number, text in stats["misses"]] or ["None."]
    lines += ["", "## Every sample", "",
              "| sample | untrimmed (mV) | trimmed (mV) | code | best code | code error (LSB) | refused |",
              "|---|---|---|---|---|---|---|"]
    for sample in samples.values():
        if sample.failure:
            lines.append(f"| {sample.number} | | | | | | no figures: {sample.failure} |")
            continue
        f = sample.figures
        lines.append(f"| {sample.number} | {f['err_untrimmed_mv']:+.3f} | {f['err_trimmed_mv']:.3f} | {f['code']:.0f} | "
                     f"{f['best_code']:.0f} | {f['code_error_lsb']:.0f} | {'yes' if sample.refused else 'no'} |")
    return "\n".join(lines) + "\n"


def commit_state():
    """The commit and whether the netlists' sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise McError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "rtl", "layout", "benches", "signoff", "model"],
                           cwd=ROOT, capture_output=True, text=True)
    if dirty.returncode:
        raise McError("git status failed")
    changed = [line[3:] for line in dirty.stdout.splitlines()]
    return head.stdout.strip() + (f", with uncommitted changes in {', '.join(changed)}" if changed else ", sources as committed")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", "-j", type=int, default=2, help="cores for signoff")
    parser.add_argument("--doc", default=str(DOC), help="where to write the record")
    parser.add_argument("--no-run", action="store_true",
                        help="record the run already in the folder (its mc_stdout.log) without simulating")
    args = parser.parse_args()
    out = OUT
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(args.samples),
               "-j", str(args.jobs)]
    print("mc: " + " ".join(command), flush=True)
    state_before = commit_state()
    if args.no_run:
        log = out / "mc_stdout.log"
        if not log.is_file():
            print(f"mc: {log} is missing; run without --no-run first", file=sys.stderr)
            return 1
        stdout = log.read_text(encoding="utf-8")
        state_before += " (when recorded; the run itself may be older)"
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "mc_stdout.log").write_text(done.stdout + done.stderr, encoding="utf-8")
        if done.returncode not in (0, 1):
            print(f"mc: signoff exited with {done.returncode}; see {out / 'mc_stdout.log'}", file=sys.stderr)
            return 1
        stdout = done.stdout
    try:
        samples = read_samples(out / "spec", args.samples)
        nominal = read_nominal(out / "spec")
        values = read_values(out / "spec" / "values.csv")
        check_against_values(samples, values)
        state = netlist_state(stdout)
        limit = trimmed_limit()
        stats = statistics_of(samples, limit)
        text = document(samples, values, stats, " ".join(command), state, state_before, limit, nominal)
    except McError as error:
        print(f"mc: {error}; see {out / 'mc_stdout.log'}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text, encoding="utf-8")
    print(f"mc: {stats['measured']} of {stats['count']} samples, sigma {stats['sigma_mv']:.2f} mV, "
          f"{len(stats['misses'])} misses; written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
