"""vetref trim sweep"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import tester  # noqa: E402
import trim  # noqa: E402
from crossings import crossing_corners  # noqa: E402
from mc import McError, netlist_state, parse_log  # noqa: E402

CONFIG = "signoff/vetref.toml"
CROSSINGS = "sweeps/runs.toml"
LIMITS = ROOT / "signoff" / "vetref.limits.toml"
OUT = ROOT / "build" / "trim_sweep"
DOC = ROOT / "doc" / "trim-sweep.md"
BENCH = "trim"
MC_CORNER = "tt"
READINGS = "trim_readings.csv"
HEADER = "code,vout,tp"
ROW_MISSED = re.compile(r"^row [\w.+-]+, missed\b")


class SweepError(Exception):
    """A saved output that cannot be read."""


@dataclass
class Plan:
    """One `signoff sim` run: a corner or crossing alone, or the mismatch samples at tt."""
    name: str  # folder under build/trim_sweep
    group: str  # corner, crossing or mismatch
    config: str
    corner: str
    samples: int = 0
    jobs: int = 1

    def command(self, out=None):
        out = out or OUT
        return ["signoff", "sim", self.config, BENCH, "--corner", self.corner, "--samples", str(self.samples),
                "-j", str(self.jobs), "--out", str(out / self.name)]


@dataclass
class Run:
    """One die's readings and the procedure's result on them."""
    plan: str
    group: str
    corner: str
    sample: int | None = None
    figures: dict = field(default_factory=dict)
    refusal: str = ""
    failure: str = ""
    printed: dict = field(default_factory=dict)  # the bench's own figures, from its command.log

    @property
    def label(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"


# Limits

def limits(path=LIMITS):
    """(vout_trimmed max in mV, trim_code max in LSB) from the locked limits."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text(encoding="utf-8")).get("spec", [])}
    try:
        return float(rows["vout_trimmed"]["max"]), float(rows["trim_code"]["max"])
    except KeyError as name:
        raise SweepError(f"{path} has no {name} for vout_trimmed or trim_code") from None


def spec_corners(path=LIMITS):
    corners = [corner["name"] for corner in tomllib.loads(Path(path).read_text(encoding="utf-8")).get("corner", [])]
    if not corners:
        raise SweepError(f"{path} defines no corner")
    return corners


def plans(samples, jobs):
    """Every corner of the specification and every crossing alone, then the mismatch samples."""
    found = [Plan(corner, "corner", CONFIG, corner) for corner in spec_corners()]
    found += [Plan(corner, "crossing", CROSSINGS, corner) for corner in crossing_corners(ROOT / CROSSINGS)]
    if samples:
        found.append(Plan(f"mc_{MC_CORNER}", "mismatch", CONFIG, MC_CORNER, samples, jobs))
    return found


# Saved output

def read_readings(path):
    """{code: (vout, tp)} from a trim_readings.csv; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(encoding="ascii", errors="replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0] != HEADER:
        raise SweepError(f"{path}: no header {HEADER}")
    readings = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 3:
            raise SweepError(f"{path}: expected {HEADER}: {line!r}")
        try:
            code, vout, tp = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise SweepError(f"{path}: not a code and two voltages: {line!r}") from None
        if not 0 <= code < tester.CODES:
            raise SweepError(f"{path}: code {code} outside 0 to {tester.CODES - 1}")
        if code in readings:
            raise SweepError(f"{path}: second reading at code {code}")
        for volts in (vout, tp):
            if not (math.isfinite(volts) and 0.0 < volts < tester.VDD_MAX):
                raise SweepError(f"{path}: code {code}: {volts!r} V is not a reading")
        readings[code] = (vout, tp)
    missing = [code for code in range(tester.CODES) if code not in readings]
    if missing:
        raise SweepError(f"{path}: no reading at codes {missing}")
    return readings


def apply(readings, target=tester.TARGET):
    """The procedure on the TP readings: (figures in mV and codes, refusal text or '')."""
    vout = {code: pair[0] for code, pair in readings.items()}
    tp = {code: pair[1] for code, pair in readings.items()}
    best = trim.best_code(vout, target)
    figures = {"err_untrimmed_mv": (vout[tester.MID_CODE] - target) * 1e3, "best_code": best,
               "err_best_mv": (vout[best] - target) * 1e3,
               "step_mv": (tp[tester.CODES - 1] - tp[0]) / (tester.CODES - 1) * 1e3}
    try:
        result = tester.choose_code(tester.table_reader(tp), target)
    except tester.TrimError as error:
        return figures, f"{type(error).__name__}: {error}"
    figures.update(code=result.code, step_mv=result.step * 1e3, estimate=result.estimate,
                   err_vout_mv=(vout[result.code] - target) * 1e3, err_tp_mv=result.error * 1e3,
                   code_error_lsb=abs(result.code - best), beyond=result.beyond)
    return figures, ""


def read_run(folder, run):
    """Fill run from one run folder: its readings, the procedure's result and the bench's printed
    figures. A missing or garbled file leaves run.failure set, never figures."""
    folder = Path(folder)
    if not folder.is_dir():
        run.failure = f"no run folder {folder.name}"
        return run
    log = folder / "command.log"
    try:
        printed, remarks, other = parse_log(log.read_text(encoding="utf-8", errors="replace"), run.label) \
            if log.is_file() else ({}, [], [])
    except McError as error:
        run.failure = f"garbled command.log: {error}"
        return run
    run.printed = printed
    try:
        readings = read_readings(folder / READINGS)
    except SweepError as error:
        said = other[-1] if other else (remarks[-1] if remarks else "no command.log" if not log.is_file() else "")
        run.failure = f"{error}" + (f"; the bench said: {said}" if said else "")
        return run
    run.figures, run.refusal = apply(readings)
    return run


def folders(plan, out=None):
    """[(sample or None, folder)] that the plan's run must have left; a stray sample folder raises."""
    out = out or OUT
    spec = out / plan.name / "spec" / BENCH
    if not plan.samples:
        return [(None, spec / plan.corner)]
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in spec.glob(f"{plan.corner}_sample_*")
                     if path.name.rsplit("_", 1)[1].isdigit())
    stray = [number for number in numbers if not 1 <= number <= plan.samples]
    if stray:
        raise SweepError(f"{spec} holds samples {stray} beyond 1 to {plan.samples}")
    return [(number, spec / f"{plan.corner}_sample_{number}") for number in range(1, plan.samples + 1)]


@dataclass
class Record:
    """One plan's run as saved: command, date, exit code, netlist note and its dies."""
    plan: Plan
    command: str
    started: str = ""
    code: int | None = None
    state: str = ""
    failure: str = ""
    runs: list = field(default_factory=list)
    rows_missed: list = field(default_factory=list)  # signoff's own verdicts, as printed


def read_plan(plan, out=None):
    """A plan's Record from its folder; a plan that never ran has failure 'not run'."""
    out = out or OUT
    folder = out / plan.name
    record = Record(plan, " ".join(plan.command(out)).replace(str(ROOT) + "/", ""))
    stdout = folder / "stdout.log"
    if not stdout.is_file():
        record.failure = "not run"
        return record
    text = stdout.read_text(encoding="utf-8", errors="replace")
    started = folder / "started"
    record.started = started.read_text(encoding="utf-8").strip() if started.is_file() else "date not recorded"
    exit_code = folder / "exit_code"
    if exit_code.is_file():
        try:
            record.code = int(exit_code.read_text(encoding="utf-8"))
        except ValueError:
            raise SweepError(f"{exit_code}: not an exit code") from None
    record.rows_missed = [line.strip()[4:] for line in text.splitlines() if ROW_MISSED.match(line.strip())]
    try:
        record.state = netlist_state(text)
    except McError as error:
        record.failure = str(error)
    if record.code not in (0, 1, None):
        record.failure = f"signoff exited with {record.code}"
    for sample, path in folders(plan, out):
        record.runs.append(read_run(path, Run(plan.name, plan.group, plan.corner, sample)))
    return record


# Misses

def misses(run, trimmed_max, code_max):
    """A die's misses, in words: a failed run, a refusal, a trimmed error or code error over its
    limit, and a code that the bench printed other than the procedure's here."""
    if run.failure:
        return [f"run failed: {run.failure}"]
    found = []
    f = run.figures
    if run.refusal:
        found.append(f"refused ({run.refusal}); untrimmed {f['err_untrimmed_mv']:+.2f} mV stays, "
                     f"best code {f['best_code']} would leave {f['err_best_mv']:+.2f} mV")
    else:
        if abs(f["err_vout_mv"]) > trimmed_max:
            found.append(f"trimmed error {f['err_vout_mv']:+.2f} mV at VOUT (code {f['code']}), over {trimmed_max:g} mV")
        if f["code_error_lsb"] > code_max:
            found.append(f"code {f['code']} against best code {f['best_code']}, {f['code_error_lsb']} LSB, "
                         f"over {code_max:g}")
    printed = run.printed.get("code")
    chosen = f.get("code", tester.MID_CODE)
    if printed is None:
        found.append("the bench printed no code")
    elif int(printed) != chosen or bool(run.printed.get("refused")) != bool(run.refusal):
        found.append(f"the bench printed code {printed:.0f}, refused {run.printed.get('refused', 0):.0f}, "
                     f"as the procedure stood at the run")
    return found


def worst(runs, name):
    """The run with the largest |figure| among those that have it; ties go to the first label in
    sorted order, so the order of runs does not matter."""
    having = [run for run in runs if name in run.figures]
    if not having:
        return None
    return min(having, key=lambda run: (-abs(run.figures[name]), run.group, run.label))


# Record

def number(value, digits=3, sign=True):
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def document(records, trimmed_max, code_max, command):
    runs = [run for record in records for run in record.runs]
    state = next((record.state for record in records if record.state), "not recorded")
    lines = ["# Trim sweep", "",
             "The tester procedure (model/tester.py) applied to transistor runs of the whole IP: every corner of the "
             "specification, every crossing of sweeps/runs.toml and make mc's mismatch samples at tt (1.8 V, 27 C). "
             "Each run is the trim bench (benches/trim.py): the operating point at each of the 32 codes with the ladder and "
             "10 pF on VOUT and the tester's 100 MOhm and 30 pF on TP, TSEL = 01. It keeps VOUT and TP at every code in "
             "trim_readings.csv under build/trim_sweep, and scripts/trim_sweep.py applies the procedure to the TP readings "
             "again, so `make trim-sweep ARGS=--no-run` records the saved runs without simulating. "
             f"signoff's note on the netlists: {state} (a cell that it does not name ran from its extracted layout).", "",
             "The trimmed error is VOUT at the chosen code minus 0.600 V, and the error at TP is the tester's reading there. "
             "The best code is the one whose VOUT lies closest to 0.600 V. The step is the procedure's, from the TP readings "
             "at codes 0 and 31. A miss is a failed run, a refusal, a trimmed error over the specification's "
             f"{trimmed_max:g} mV (vout_trimmed), a code more than {code_max:g} LSB from the best (trim_code), or a code "
             "that the bench printed other than the one found here.", "",
             f"Command: `{command}`", "",
             "| run | command | started | exit |", "|---|---|---|---|"]
    for record in records:
        exit_text = "not run" if record.failure == "not run" else ("" if record.code is None else str(record.code))
        lines.append(f"| {record.plan.name} | `{record.command}` | {record.started} | {exit_text} |")
    verdicts = [(record.plan.name, row) for record in records for row in record.rows_missed]
    if verdicts:
        lines += ["", "signoff exits with 1 when a row of the run misses. Rows that signoff judged missed in these "
                  "runs (each is its own open item, not a miss of the procedure):", ""]
        lines += [f"- {name}: {row}" for name, row in verdicts]

    measured = [run for run in runs if not run.failure and not run.refusal]
    if measured:
        codes = [run.figures["code"] for run in measured]
        beyond = sum(bool(run.figures["beyond"]) for run in measured)
        lines += ["", f"The procedure chose codes {min(codes)} to {max(codes)} over the {len(measured)} dies it trimmed; "
                  f"{beyond} of them lay beyond an end code's reading."]

    lines += ["", "## Summary", "",
              "| group | dies | with readings | refused | worst trimmed at VOUT (mV) | worst untrimmed (mV) | "
              "worst code error (LSB) | misses |", "|---|---|---|---|---|---|---|---|"]
    for group in ("corner", "crossing", "mismatch"):
        members = [run for run in runs if run.group == group]
        if not members and not any(record.plan.group == group for record in records):
            continue
        measured = [run for run in members if not run.failure]
        refused = [run for run in measured if run.refusal]
        trimmed = worst(measured, "err_vout_mv")
        untrimmed = worst(measured, "err_untrimmed_mv")
        code_error = max((run.figures["code_error_lsb"] for run in measured if "code_error_lsb" in run.figures), default=None)
        count = sum(bool(misses(run, trimmed_max, code_max)) for run in members)
        lines.append(
            f"| {group} | {len(members)} | {len(measured)} | {len(refused)} | "
            + (f"{number(trimmed.figures['err_vout_mv'], 2)} ({trimmed.label})" if trimmed else "none") + " | "
            + (f"{number(untrimmed.figures['err_untrimmed_mv'], 2)} ({untrimmed.label})" if untrimmed else "none") + " | "
            + ("none" if code_error is None else f"{code_error}") + f" | {count} |")

    lines += ["", "## Misses", ""]
    found = [f"- {record.plan.name}: {record.failure}" for record in records if record.failure]
    found += [f"- {run.label}: {miss}" for run in runs for miss in misses(run, trimmed_max, code_max)]
    lines += found or ["None."]

    lines += ["", "## Every run", "",
              "| group | die | code | best code | code error (LSB) | step (mV) | trimmed at VOUT (mV) | at TP (mV) | "
              "best code at VOUT (mV) | untrimmed (mV) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        f = run.figures
        if run.failure:
            lines.append(f"| {run.group} | {run.label} | run failed | | | | | | | |")
        elif run.refusal:
            lines.append(f"| {run.group} | {run.label} | refused | {f['best_code']} | | {number(f['step_mv'], 3, False)} | | | "
                         f"{number(f['err_best_mv'])} | {number(f['err_untrimmed_mv'])} |")
        else:
            code = f"{f['code']}" + (" (beyond)" if f["beyond"] else "")
            lines.append(f"| {run.group} | {run.label} | {code} | {f['best_code']} | {f['code_error_lsb']} | "
                         f"{number(f['step_mv'], 3, False)} | {number(f['err_vout_mv'])} | {number(f['err_tp_mv'])} | "
                         f"{number(f['err_best_mv'])} | {number(f['err_untrimmed_mv'])} |")
    lines += ["", "(beyond): the target lay beyond the end code's reading, which held it within the limit."]
    return "\n".join(lines) + "\n"


# Run

def simulate(plan, out=None):
    out = out or OUT
    folder = out / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stdout.log", "exit_code", "started"):
        (folder / name).unlink(missing_ok=True)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"trim sweep: {plan.name}: {' '.join(plan.command(out))}", flush=True)
    done = subprocess.run(plan.command(out), cwd=ROOT, capture_output=True, text=True)
    (folder / "stdout.log").write_text(done.stdout + done.stderr, encoding="utf-8")
    (folder / "exit_code").write_text(f"{done.returncode}\n", encoding="utf-8")
    (folder / "started").write_text(started + "\n", encoding="utf-8")
    print(f"trim sweep: {plan.name}: exit {done.returncode}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The tester procedure on transistor sweeps (doc/trim-sweep.md).")
    parser.add_argument("--samples", type=int, default=100, help="mismatch samples at tt (0: none)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="cores at once")
    parser.add_argument("--only", nargs="*", help="plans to run (default: every one); the record still lists all")
    parser.add_argument("--no-run", action="store_true", help="record the runs saved in build/trim_sweep")
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)
    command = f"make trim-sweep (python3 scripts/trim_sweep.py --samples {args.samples} --jobs {args.jobs})"
    if args.no_run:
        command += ", recorded again from the saved runs with --no-run"
    try:
        trimmed_max, code_max = limits()
        chosen = plans(args.samples, args.jobs)
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"trim sweep: {error}", file=sys.stderr)
        return 1
    if not args.no_run:
        wanted = [plan for plan in chosen if not args.only or plan.name in args.only]
        single = [plan for plan in wanted if not plan.samples]
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(simulate, single))
        for plan in wanted:
            if plan.samples:
                simulate(plan)
    try:
        records = [read_plan(plan) for plan in chosen]
    except SweepError as error:
        print(f"trim sweep: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(document(records, trimmed_max, code_max, command), encoding="utf-8")
    runs = [run for record in records for run in record.runs]
    failed = [run for run in runs if run.failure] + [record for record in records if record.failure]
    count = sum(len(misses(run, trimmed_max, code_max)) for run in runs)
    print(f"trim sweep: {len(runs)} dies in {len(records)} runs, {count} misses, {len(failed)} failed or not run; "
          f"written to {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
