#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_times.py: run time of each bench in a signoff output
# ---------------------------------------------------------------------------
"""signoff writes LOG.cmd just before it starts a tool and LOG while the
tool runs, so a tool's run time is taken as the log's last write less the
command file's write. A run folder's time is the sum over its tool logs
(command.log for a command bench, run.log and any post.log for a deck)."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import records                    # noqa: E402

COMMAND_LINE = re.compile(r"^cd \S.* && \S")
POINT_LINE   = re.compile(r"^point\s+(\S+) degC (\S+) V code\s*\d+: vout \S+ V, error (\S+) degC\s*$")
ERRORS       = ["error_c", "untrimmed_error_c", "supply_shift_c"]
TRIM         = "trim"


class TimingError(RuntimeError):
    """An output folder whose run times or figures can't be read."""


# ---------------------------------------------------------------------------
# Run folders and their times
# ---------------------------------------------------------------------------
def run_seconds(folder):
    """The run time of one run folder, summed over its tool logs.

    A tool log is one that signoff started with a command file beside it. A
    command bench's own logs inside its run (the model bench writes several)
    lie within that time and are not counted again."""
    folder = Path(folder)
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise TimingError(f"{folder}: no tool command (*.log.cmd), so the run has no time")
    total = 0.0
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise TimingError(f"{folder}: {log.name} is missing, so the run never started or its folder was cut")
        try:
            text = command.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TimingError(f"{command}: unreadable: {error}") from None
        if not COMMAND_LINE.match(text):
            raise TimingError(f"{command}: not a command line: {text[:60]!r}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if not (math.isfinite(seconds) and seconds >= 0):
            raise TimingError(f"{folder}: {log.name} was last written {-seconds:.1f} s before its command")
        total += seconds
    return total


def run_folders(out):
    """{bench: [run folders]}, from spec/BENCH/RUN and from faults/NAME/run/spec/BENCH/RUN."""
    out = Path(out)
    if not out.is_dir():
        raise TimingError(f"{out}: no such output folder")
    found = {}
    for spec in [out / "spec", *sorted(out.glob("faults/*/run/spec"))]:
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            found.setdefault(bench.name, []).extend(sorted(path for path in bench.iterdir() if path.is_dir()))
    found = {bench: runs for bench, runs in found.items() if runs}
    if not found:
        raise TimingError(f"{out}: no run folders under spec/BENCH/ or faults/*/run/spec/BENCH/")
    return found


def bench_times(out):
    """[(bench, runs, seconds)] in bench order."""
    return [(bench, len(runs), sum(run_seconds(run) for run in runs)) for bench, runs in run_folders(out).items()]


def print_times(out):
    rows = bench_times(out)
    print(f"{'bench':<16} {'runs':>5} {'seconds':>10}")
    for bench, runs, seconds in rows:
        print(f"{bench:<16} {runs:5d} {seconds:10.1f}")
    print(f"{'total':<16} {sum(row[1] for row in rows):5d} {sum(row[2] for row in rows):10.1f}")


# ---------------------------------------------------------------------------
# Trim runs of two outputs
# ---------------------------------------------------------------------------
def run_order(name):
    """Corner, then the run without mismatch, then samples by seed."""
    corner, _, seed = name.partition("_sample_")
    return (corner, int(seed) if seed.isdigit() else 0, name)


def trim_figures(folder):
    """{name: value} of a trim run: its code, its printed errors, and each point line's error."""
    log = Path(folder) / records.LOG
    if not log.is_file():
        raise TimingError(f"{folder}: the run left no {records.LOG}")
    text = log.read_text(errors="replace")
    try:
        found = records.figures(text, ["code", *ERRORS], str(folder))
    except records.RecordError as error:
        raise TimingError(str(error)) from None
    if "error_c" not in found:
        raise TimingError(f"{folder}: no error_c in {records.LOG}, so the run did not finish")
    for line in text.split("\n"):
        if line.startswith("point"):
            match = POINT_LINE.match(line)
            try:
                temp_c, supply, error = map(float, match.groups())
            except (AttributeError, ValueError):
                raise TimingError(f"{folder}: garbled point line: {line[:80]!r}") from None
            name = f"point {temp_c:g} degC {supply:.2f} V"
            if name in found or not math.isfinite(error):
                raise TimingError(f"{folder}: {name} is printed more than once or is not finite")
            found[name] = error
    return found


def largest_difference(old, new):
    """(difference, name) of the largest difference between two runs' errors; inf for a figure that only one printed."""
    largest = (0.0, "")
    for name in sorted(set(old) | set(new)):
        if name == "code":
            continue
        if name not in old or name not in new:
            return (math.inf, f"{name} only in {'old' if name in old else 'new'}")
        difference = abs(new[name] - old[name])
        if difference > largest[0]:
            largest = (difference, name)
    return largest


def compare(old_out, new_out):
    """[(run, old code, new code, difference, name)] of every trim run, and both outputs' summed trim time."""
    old_runs = {run.name: run for run in run_folders(old_out).get(TRIM, [])}
    new_runs = {run.name: run for run in run_folders(new_out).get(TRIM, [])}
    if not old_runs or not new_runs:
        raise TimingError(f"no trim runs in {old_out if not old_runs else new_out}")
    if old_runs.keys() != new_runs.keys():
        only = sorted(old_runs.keys() ^ new_runs.keys(), key=run_order)
        raise TimingError(f"the two outputs hold different trim runs: {', '.join(only[:5])}")
    rows = []
    for name in sorted(old_runs, key=run_order):
        old, new = trim_figures(old_runs[name]), trim_figures(new_runs[name])
        rows.append((name, old.get("code"), new.get("code"), *largest_difference(old, new)))
    sums = (sum(map(run_seconds, old_runs.values())), sum(map(run_seconds, new_runs.values())))
    return rows, sums


def code_text(code):
    return "-" if code is None else f"{int(code)}"


def print_comparison(old_out, new_out):
    rows, (old_seconds, new_seconds) = compare(old_out, new_out)
    print(f"{'run':<24} {'old code':>8} {'new code':>8} {'largest difference (degC)':>26}  at")
    for name, old_code, new_code, difference, where in rows:
        print(f"{name:<24} {code_text(old_code):>8} {code_text(new_code):>8} {difference:26.4f}  {where}")
    same = sum(1 for row in rows if row[1] == row[2])
    worst = max(rows, key=lambda row: row[3])
    print(f"same code in {same} of {len(rows)} runs")
    print(f"largest difference {worst[3]:.4f} degC, {worst[0]}, {worst[4] or 'none'}")
    print(f"trim run time: old {old_seconds:.1f} s, new {new_seconds:.1f} s, new/old {new_seconds / old_seconds:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summed run time of each bench in a signoff output folder.")
    parser.add_argument("out", help="signoff output folder (the --out of signoff sim)")
    parser.add_argument("--compare", metavar="NEW", help="compare the trim runs of out (old) with those of NEW")
    arguments = parser.parse_args(argv)
    try:
        if arguments.compare:
            print_comparison(arguments.out, arguments.compare)
        else:
            print_times(arguments.out)
    except TimingError as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
