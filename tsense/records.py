# ---------------------------------------------------------------------------
# records.py: run folders and statistics of the long records
# ---------------------------------------------------------------------------
"""Readers of the run folders that `signoff sim` leaves, and the arithmetic
of the records made outside CI. A run folder is spec/BENCH/CORNER, or
spec/BENCH/CORNER_sample_SEED for a mismatch sample, and holds the bench's
log with its figures printed as "name = number": command.log for a command
bench, run.log for a deck."""

import argparse
import dataclasses
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

LOG          = "command.log"
DECK_LOG     = "run.log"
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR_LINE   = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                          r"interrupted due to error|Timestep too small")
FAILED_PART  = 1000.0


class RecordError(RuntimeError):
    """A record that can't be made from what the runs left."""


@dataclasses.dataclass
class Run:
    """One run folder: its figures, or why the run failed."""
    name: str
    corner: str
    seed: int
    figures: dict
    failure: str = ""

    @property
    def label(self):
        return f"{self.corner}, seed {self.seed}" if self.seed else f"{self.corner}, no mismatch"


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def folder_name(corner, seed=None):
    return f"{corner}_sample_{seed}" if seed else corner


def expected_runs(corners, samples, nominal=True):
    """(corner, seed) of every run asked for, seed None for the run without mismatch."""
    runs = []
    for corner in corners:
        if nominal:
            runs.append((corner, None))
        runs += [(corner, seed) for seed in range(1, samples + 1)]
    return runs


def figures(text, names, where):
    """{name: float} of the lines "name = number" in a log, each name exactly once.

    Returns only the names found; a name printed twice or with a value that
    is not a finite number raises."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise RecordError(f"{where}: {match[1]} is printed more than once")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{where}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {match[1]} is not finite: {match[2]!r}")
        found[match[1]] = value
    return found


def read_run(folder, corner, seed, names, failed_part=(), log_name=LOG):
    """The run in folder with its figures, a failed run with the first error line of its log, or RecordError.

    A run whose log holds an error line failed to run. A part that fails
    prints FAILED_PART under its main figure and only the figures in
    failed_part. Any other run must print every name."""
    folder = Path(folder)
    where = str(folder)
    log = folder / log_name
    if not folder.is_dir():
        raise RecordError(f"{where}: the run folder is missing")
    if not log.is_file():
        raise RecordError(f"{where}: the run left no {log_name}")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERROR_LINE.search(line)]
    if errors:
        return Run(folder.name, corner, seed, {}, errors[0][:200])
    found = figures(text, names, where)
    if failed_part and set(failed_part) <= set(found) and found[failed_part[0]] >= FAILED_PART:
        return Run(folder.name, corner, seed, found)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{where}: {', '.join(missing)} missing from {log_name}, and the log holds no error line")
    return Run(folder.name, corner, seed, found)


def read_runs(spec_folder, corners, samples, names, nominal=True, failed_part=(), log_name=LOG):
    """Every run asked for under spec_folder (spec/BENCH), in order; a sample folder not asked for is an error too."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RecordError(f"{spec_folder}: the bench's run folder is missing")
    wanted = expected_runs(corners, samples, nominal)
    names_wanted = {folder_name(corner, seed) for corner, seed in wanted}
    extra = sorted(path.name for path in spec_folder.iterdir()
                   if path.is_dir() and path.name not in names_wanted and "_sample_" in path.name)
    if extra:
        raise RecordError(f"{spec_folder}: runs that were not asked for: {', '.join(extra[:5])}")
    return [read_run(spec_folder / folder_name(corner, seed), corner, seed, names, failed_part, log_name)
            for corner, seed in wanted]


def header_volts(folder):
    """The supply of a run, from the .param vdd line of its header.spice."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise RecordError(f"{folder}: the run left no header.spice")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} .param vdd lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{path}: vdd is not a number: {found[0]!r}") from None


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise RecordError(f"a sigma needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(pairs):
    """(value, key) with the largest value; on a tie the first in the list."""
    if not pairs:
        raise RecordError("no value to pick the worst from")
    best = pairs[0]
    for pair in pairs[1:]:
        if pair[0] > best[0]:
            best = pair
    return best


def histogram(codes, width=8, low=0, high=63):
    """[(first, last, count)] of codes in bins of width from low to high."""
    bins = []
    for first in range(low, high + 1, width):
        last = min(first + width - 1, high)
        bins.append((first, last, sum(1 for code in codes if first <= code <= last)))
    outside = [code for code in codes if not low <= code <= high]
    if outside:
        raise RecordError(f"codes outside {low} to {high}: {outside}")
    return bins


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise RecordError(f"a line needs two points or more, and as many x as y: {len(xs)} and {len(ys)}")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise RecordError("a line needs two different x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_c(temps_c, volts):
    """Gain (V/K) of the least-squares line and the largest deviation from it, in degC of that gain."""
    slope, intercept = line_fit(temps_c, volts)
    if not slope > 0:
        raise RecordError(f"the output does not rise with temperature: {slope:g} V/K")
    deviation = max(abs(value - (intercept + slope * temp)) for temp, value in zip(temps_c, volts))
    return slope, deviation / slope


def count(number, noun, plural=None):
    """A count with its noun, singular for one."""
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def signed(value, digits):
    """A number with its sign, a true minus sign for negatives, as the documents print them."""
    return f"{value:+.{digits}f}".replace("-", "\u2212")


def plain(value, digits):
    """A number with a true minus sign where it is negative."""
    return f"{value:.{digits}f}".replace("-", "\u2212")


# ---------------------------------------------------------------------------
# Stamps
# ---------------------------------------------------------------------------
def stamp(path, root="."):
    """Writes the commit, whether the tree differs from it, and the UTC time, before a record's run."""
    git = lambda *words: subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout  # noqa: E731
    record = {
        "commit":  git("rev-parse", "HEAD").strip(),
        "changed": bool(git("status", "--porcelain", "--untracked-files=no").strip()),
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    Path(path).write_text(json.dumps(record) + "\n")


def read_stamp(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: the record's stamp is missing")
    try:
        record = json.loads(path.read_text())
        return record["commit"], bool(record["changed"]), record["started"]
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: the stamp is garbled ({error})") from None


def stamp_line(path, command, status):
    """The sentence that names a record's command, commit, date and exit status."""
    commit, changed, started = read_stamp(path)
    tree = " with uncommitted changes" if changed else ""
    return (f"The command `{command}` was started on {started} at commit {commit[:12]}{tree}, "
            f"and `signoff sim` ended with exit status {status}.")


def sim_rows(log_path):
    """The lines "row NAME, STATUS: ..." that `signoff sim` printed."""
    path = Path(log_path)
    if not path.is_file():
        raise RecordError(f"{path}: the log of signoff sim is missing")
    return [line.strip() for line in path.read_text(errors="replace").split("\n") if line.startswith("row ")]


# ---------------------------------------------------------------------------
# Record scripts
# ---------------------------------------------------------------------------
def parser(description, section, sim_log=True):
    """The options every record script shares: stamp, command, exit status, section number and, where rows are judged, the sim log."""
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--stamp", required=True, help="the stamp written before the run")
    if sim_log:
        options.add_argument("--sim-log", required=True, help="what signoff sim printed")
    options.add_argument("--command", required=True, help="the command that made the record")
    options.add_argument("--status", required=True, type=int, help="exit status of signoff sim")
    options.add_argument("--section", default=section, help="section number")
    return options


def judged_rows(rows, what):
    """The lines that list the rows `signoff sim` judged, none when it judged none."""
    if not rows:
        return []
    return ["", f"`signoff sim` judged {what} as follows.", "", *[f"- {row}" for row in rows]]


def exit_status(script, failed, total, noun="run"):
    """1, with a line on standard error, where runs failed to run, else 0."""
    if not failed:
        return 0
    print(f"{script}: {len(failed)} of {count(total, noun)} failed to run", file=sys.stderr)
    return 1


def failed_runs(failed, total, noun="run", label=lambda run: run.label):
    """The sentence that lists the runs that failed to run with their first error lines, or says that all finished."""
    if not failed:
        return f"Every one of the {total} {noun}s finished."
    return (f"{len(failed)} of {count(total, noun)} failed to run, with these first error lines: "
            + "; ".join(f"{label(run)} ({run.failure})" for run in failed) + ".")


def main(argv):
    if len(argv) == 3 and argv[1] == "stamp":
        stamp(argv[2])
        return 0
    print("usage: python -m tsense.records stamp FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
