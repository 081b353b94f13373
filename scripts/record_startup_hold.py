#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_startup_hold.py: the macro's start-up hold over many mismatch seeds
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import records                    # noqa: E402

NAMES     = ["ratio", "moved_pct", "s_peak_v", "fired"]
LIMIT     = 4.0


def seeds(numbers):
    return ("seed " if len(numbers) == 1 else "seeds ") + ", ".join(map(str, numbers))


def smallest(pairs):
    """(value, seed) with the smallest value; on a tie the first in the list."""
    negated = records.worst([(-value, seed) for value, seed in pairs])
    return -negated[0], negated[1]


def condition(corner):
    """A run folder's corner in words: tt_temp_-40 is tt and −40 °C."""
    match = re.fullmatch(r"(\w+?)_temp_(-?[0-9.]+)", corner)
    if not match:
        return corner
    return f"{match[1]} and {records.plain(float(match[2]), 0)} °C"


def summary(runs):
    """The record's figures from the sample runs, as a dict."""
    failed = [run for run in runs if run.failure]
    finished = [run for run in runs if not run.failure]
    if not finished:
        raise records.RecordError("no sample gave figures")
    return {
        "read":     len(runs),
        "failed":   failed,
        "finished": finished,
        "fired":    [run.seed for run in finished if run.figures["fired"]],
        "below":    [run.seed for run in finished if run.figures["ratio"] < LIMIT],
        "ratio":    smallest([(run.figures["ratio"], run.seed) for run in finished]),
        "moved":    records.worst([(run.figures["moved_pct"], run.seed) for run in finished]),
        "s_peak":   records.worst([(run.figures["s_peak_v"], run.seed) for run in finished]),
    }


def section(result, corner, samples, number, stamp_text, rows):
    ratio, ratio_seed = result["ratio"]
    moved, moved_seed = result["moved"]
    s_peak, s_seed = result["s_peak"]
    fired, below, failed = result["fired"], result["below"], result["failed"]
    lines = [
        f"## {number} Start-Up Hold of the Macro Over {samples} Mismatch Seeds",
        "",
        f"The hold_macro bench ran on transistors at {condition(corner)} with {samples} mismatch samples (seeds 1 to {samples}), "
        f"with the buffer extracted from its layout. {stamp_text} Each sample is enabled at 3.0 V, and the supply "
        "moves to 3.6 V and back in 1 µs each.",
        "",
        f"Of the {result['read']} samples, {len(result['finished'])} finished and {len(failed)} failed to run. The "
        f"start-up branch fired again in {records.count(len(fired), 'sample')}"
        + (f" ({seeds(fired)})" if fired else "")
        + f", and the detector's ratio lay below {LIMIT:g} in {records.count(len(below), 'sample')}"
        + (f" ({seeds(below)})" if below else "") + ".",
        "",
        "The extremes of the samples that finished are listed below.",
        "",
        "| Figure | Extreme | Seed |",
        "|--------|---------|------|",
        f"| Smallest ratio of copy to pull-up current | {ratio:.3f} | {ratio_seed} |",
        f"| Largest move of the voltage across R1 (%) | {moved:.3f} | {moved_seed} |",
        f"| Highest start-up node after the first reading (V) | {s_peak:.3f} | {s_seed} |",
        "",
    ]
    lines.append(records.failed_runs(failed, result["read"], "sample", lambda run: f"seed {run.seed}"))
    lines += records.judged_rows(rows, "the rows of the bench")
    return "\n".join(lines)


def main(argv=None):
    parser = records.parser("the macro's start-up hold over many mismatch seeds", "4")
    parser.add_argument("spec", help="the bench's folder, spec/hold_macro")
    parser.add_argument("--corner", required=True, help="run folder name of the corner, such as tt_temp_-40")
    parser.add_argument("--samples", required=True, type=int, help="mismatch samples asked for")
    args = parser.parse_args(argv)
    try:
        runs = records.read_runs(args.spec, [args.corner], args.samples, NAMES, nominal=False, log_name=records.DECK_LOG)
        result = summary(runs)
        stamp_text = records.stamp_line(args.stamp, args.command, args.status)
        print(section(result, args.corner, args.samples, args.section, stamp_text, records.sim_rows(args.sim_log)))
    except (records.RecordError, OSError) as error:
        print(f"record_startup_hold: {error}", file=sys.stderr)
        return 2
    return records.exit_status("record_startup_hold", result["failed"], result["read"], "sample")


if __name__ == "__main__":
    raise SystemExit(main())
