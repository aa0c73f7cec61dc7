"""vetref review runs"""

import argparse
from datetime import datetime, timezone
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import CONFIG, ROOT, CrossingsError, Run, parse

OUT = ROOT / "build" / "review_runs"
CORES = 2  # cores of each run; --cores
DOC = ROOT / "doc" / "review-runs.md"

# bench, corners, further arguments, what the run shows
RUNS = (
    ("dr4_sweep", "tt,ss_cold,ff_hot", (), "DR-4: the core loop opened at V2 / V2G with the start-up unpowered"),
    ("startup", "tt", ("--samples", "30"), "DR-4: start-up over 30 mismatch samples"),
    ("leakage", "ff_hot,ff_hot_rhigh,ff_cold_hv", (), "DR-5: off devices on V1, V2G, V2 and V8, and on VOUT and VC beside them"),
    ("tp_leak", "tt,ss_cold,ff_hot", (), "Test multiplexer: leakage onto TP with the pin released"),
    ("mode", "tt,ss_cold,ff_hot", ("--at", "cload=10p,100p"), "DR-7: the tester's wait after a code step"),
    ("brownout", "tt,ss_cold,ff_hot", (), "B-10: supply dips to 0.9 V and 0.3 V and a 1 ms supply ramp, 100 pF"),
    ("func", "ss_cold", ("--samples", "30"), "B-11: TP with TSEL = 10 against V5 over 30 mismatch samples at ss_cold"),
)


def simulate(bench, corners, extra):
    out = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "-j", str(CORES), "--out", str(out), *extra]
    print(f"review runs: {bench} at {corners}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stdout.log").write_text(done.stdout + done.stderr, encoding="utf-8")
    (out / "exit_code").write_text(f"{done.returncode}\n", encoding="utf-8")
    (out / "command").write_text(" ".join(command) + "\n", encoding="utf-8")
    return " ".join(command), read(bench, corners, done.stdout, done.returncode)


def saved(bench, corners, extra):
    """The output that an earlier simulate() left in build/review_runs; a missing one raises."""
    out = OUT / bench
    if (out / "command").exists():  # the command that the run used, as simulate() wrote it
        command = (out / "command").read_text(encoding="utf-8").split()
    else:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "-j", "2", "--out", str(out), *extra]
    stdout = (out / "stdout.log").read_text(encoding="utf-8")
    code_file = out / "exit_code"
    code = int(code_file.read_text(encoding="utf-8")) if code_file.exists() else None
    return " ".join(command), read(bench, corners, stdout, code)


def read(bench, corners, stdout, code):
    runs = []
    for corner in corners.split(","):
        try:
            runs.append(parse(bench, corner, stdout, code, rows_needed=False))
        except CrossingsError as error:
            runs.append(Run(bench, corner, code, error=str(error)))
    return runs


def cell(value):
    """One figure for the tables: a number, or the range 'low..high' that signoff printed."""
    if isinstance(value, tuple):
        return f"{value[0]:.5g}..{value[1]:.5g}"
    return f"{value:.5g}"


def finished(bench):
    """When the saved output of a bench's run was written, as the document names it."""
    path = OUT / bench / "stdout.log"
    if not path.exists():
        return "The time of this run was not recorded (no saved output)."
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"Output saved {stamp}."


def document(results):
    """doc/review-runs.md from one (command, runs) per entry of RUNS, in its order; a missing one raises."""
    lines = ["# Review runs", "",
             "Runs that show the design review's findings, outside CI, on the netlists that signoff/vetref.toml "
             "simulates (the drawn core extracted where it has a layout, the rest schematic). Made by "
             "`make review-runs` (scripts/review_runs.py). Each table lists every figure that the bench printed.", ""]
    for (bench, _, _, purpose), (command, runs) in zip(RUNS, results, strict=True):
        lines += [f"## {bench}", "", purpose + ".", "", f"`{command}`", "", finished(bench), ""]
        if any(run.code is None for run in runs):
            lines += ["Read again from the run's saved output, whose exit code was not recorded.", ""]
        for run in runs:
            if run.error:
                lines += [f"- {run.corner}: run failed: {run.error}", ""]
                continue
            conditions = sorted({condition for condition, _ in run.figures})
            names = list(dict.fromkeys(name for _, name in run.figures))
            lines += [f"### {run.corner}", "", "| figure | " + " | ".join(condition or "value" for condition in conditions) + " |",
                      "|---|" + "---|" * len(conditions)]
            for name in names:
                cells = [cell(run.figures[(condition, name)]) if (condition, name) in run.figures else ""
                         for condition in conditions]
                lines.append(f"| {name} | " + " | ".join(cells) + " |")
            lines += [""] + [f"- row {name}: {status}, {text}" for name, status, text in run.rows] + [""]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--cores", type=int, default=2, help="cores of each run")
    parser.add_argument("--no-run", action="store_true", help="record the outputs already in build/review_runs")
    parser.add_argument("--only", nargs="+", metavar="BENCH",
                        help="run these benches again and record the others from their saved output, "
                             "each section naming when its output was saved")
    args = parser.parse_args()
    global CORES
    CORES = args.cores
    names = [run[0] for run in RUNS]
    unknown = sorted(set(args.only or []) - set(names))
    if unknown:
        parser.error(f"no review run named {', '.join(unknown)}")
    rerun = set(names) if args.only is None and not args.no_run else set(args.only or [])
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda run: simulate(*run[:3]) if run[0] in rerun else saved(*run[:3]), RUNS))
    DOC.write_text(document(results), encoding="utf-8")
    failed = sum(bool(run.error) for _, runs in results for run in runs)
    print(f"review runs: {len(RUNS)} benches, {failed} failed runs; written to {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
