"""vetref crossings run"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/runs.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BENCHES = ("func", "startup", "step", "psrr", "pm", "pm_test", "core_loop", "idd", "tc", "trim")

ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)$")
FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.+-]+)(?P<condition>(?: \w+=[\w.+-]+| sample \d+)*): "
                         r"(?P<pairs>\w+=.*)$")


class CrossingsError(Exception):
    """A run's output cannot be read."""


@dataclass
class Run:
    bench: str
    corner: str
    code: int = 0
    rows: list = field(default_factory=list)  # (name, status, text)
    figures: dict = field(default_factory=dict)  # (condition, name): value
    error: str = ""

    @property
    def misses(self):
        found = [f"{name}: {status}, {text}" for name, status, text in self.rows
                 if status.startswith(("missed", "not measured"))]
        if self.error:
            found.insert(0, f"run failed: {self.error}")
        return found


def corner_tables(config=ROOT / CONFIG):
    """[[corner]] tables of a configuration and the files it includes, includes first, each with
    whether it comes from a locked limits file (the specification's corners)."""
    config = Path(config)
    data = tomllib.loads(config.read_text(encoding="utf-8"))
    tables = corner_tables(ROOT / data["include"]) if data.get("include") else []
    locked = config.name.endswith(".limits.toml")
    return tables + [(corner, locked) for corner in data.get("corner", [])]


def crossing_corners(config=ROOT / CONFIG):
    """The crossings: the corners of the configuration and its includes beyond the specification's
    own (those of the locked limits file), in their order. Two of them are corners of the project's
    configuration, which CI runs; the others only this configuration has."""
    corners = [corner["name"] for corner, locked in corner_tables(config) if not locked]
    if not corners:
        raise CrossingsError(f"{config} defines no crossing")
    return corners


def figure_value(text):
    """One printed figure: a number, or 'low..high' where signoff prints the range of several values."""
    low, dots, high = text.strip().partition("..")
    if not dots:
        return float(low)
    low, high = float(low), float(high)
    if low > high:
        raise ValueError(f"range {text!r} runs backwards")
    return (low, high)


def parse(bench, corner, stdout, code, rows_needed=True):
    """Rows and figures of one `signoff sim` run; a run with nothing to read is an error.

    code None: the exit code was not recorded (a saved output read again), so it is not judged.
    """
    run = Run(bench, corner, code)
    for line in stdout.splitlines():
        if match := ROW_LINE.match(line.strip()):
            status = match["status"] + (match["schematic"] or "")
            run.rows.append((match["name"], status, match["text"]))
        elif (match := FIGURE_LINE.match(line.strip())) and match["bench"] == bench and match["corner"] == corner:
            # signoff shortens a long line to its first figures and " and N more"
            pairs = re.sub(r" and \d+ more$", "", match["pairs"])
            for pair in pairs.split(", "):
                name, _, value = pair.partition("=")
                try:
                    run.figures[(match["condition"].strip(), name.strip())] = figure_value(value)
                except ValueError as error:
                    raise CrossingsError(f"{bench} at {corner}: unreadable figure {pair!r}") from error
    if not run.figures:
        run.error = f"no figures printed (exit {code})"
    elif rows_needed and not run.rows:
        run.error = f"no rows judged (exit {code})"
    elif code is not None and code not in (0, 1):
        run.error = f"signoff exited with {code}"
    return run


def simulate(bench, corner, cores, config=CONFIG):
    out = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", str(cores), "--out", str(out)]
    print(f"crossings: {bench} at {corner}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stdout.log").write_text(done.stdout + done.stderr, encoding="utf-8")
    try:
        run = parse(bench, corner, done.stdout, done.returncode)
    except CrossingsError as error:
        run = Run(bench, corner, done.returncode, error=str(error))
    print(f"crossings: {bench} at {corner}: {len(run.misses)} misses", flush=True)
    return run


def document(runs, corners, benches, config=CONFIG):
    """doc/crossings.md from the runs, misses first."""
    netlists = ("the netlists that signoff/vetref.toml simulates (the drawn core extracted where it has a layout, "
                "the rest schematic)") if config == CONFIG else (f"the netlists of {config} (see its include; the "
                                                                 "schematic core where it leaves the drawn core out)")
    lines = ["# Crossings", "",
             "Each block's shortest bench once at the crossings of the specification's ranges, on "
             f"{netlists}. "
             f"Made by `make crossings` (scripts/crossings.py: `signoff sim {config} BENCH --corner CROSSING --samples 0` "
             "for each bench and crossing). Rows are those of signoff/vetref.toml, judged by signoff at the crossing; "
             "mismatch rows are left out (--samples 0).", "",
             "| crossing | process | VDD (V) | temperature (C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner, _ in corner_tables(ROOT / config):
        if corner["name"] in corners:
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'nominal')} |")
    misses = [(run, miss) for run in runs for miss in run.misses]
    lines += ["", "## Misses", ""]
    lines += [f"- {run.bench} at {run.corner}: {miss}" for run, miss in misses] or ["None."]
    lines += ["", "## Rows", "", "| bench | crossing | row | status | figure |", "|---|---|---|---|---|"]
    for run in runs:
        for name, status, text in run.rows:
            lines.append(f"| {run.bench} | {run.corner} | {name} | {status} | {text.replace('|', '/')} |")
        if run.error:
            lines.append(f"| {run.bench} | {run.corner} | | run failed | {run.error} |")
    lines += ["", "Benches run: " + ", ".join(benches) + "."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="*", default=list(BENCHES))
    parser.add_argument("--corner", nargs="*", help="crossings to run (default: every corner of the configuration)")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, one core each")
    parser.add_argument("--config", default=CONFIG,
                        help="configuration with the crossings (default sweeps/runs.toml; a copy that includes a "
                             "schematic-core configuration runs the schematic core)")
    args = parser.parse_args()
    corners = args.corner or crossing_corners(ROOT / args.config)
    pairs = [(bench, corner) for corner in corners for bench in args.bench]
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(lambda pair: simulate(*pair, 1, args.config), pairs))
    DOC.write_text(document(runs, corners, args.bench, args.config), encoding="utf-8")
    misses = sum(len(run.misses) for run in runs)
    print(f"crossings: {len(runs)} runs, {misses} misses; written to {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
