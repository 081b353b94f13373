#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_mismatch.py: the trim bench over many mismatch seeds
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import records                    # noqa: E402

NAMES       = ["code", "clamped", "measured_v", "untrimmed_error_c", "supply_shift_c", "error_c"]
FAILED_PART = ("error_c", "measured_v", "untrimmed_error_c")
LIMIT_C     = 3.0
STRETCH_C   = 1.5
STATISTICS  = [("error_c", "Trimmed error, −40 to 125 °C, 3.0 to 3.6 V (°C)"),
               ("untrimmed_error_c", "Error before trim (°C)"),
               ("supply_shift_c", "Supply shift after trim (°C)")]


def is_failed_part(run):
    return not run.failure and run.figures["error_c"] >= records.FAILED_PART


def seeds(numbers):
    return ("seed " if len(numbers) == 1 else "seeds ") + ", ".join(map(str, numbers))


def summary(runs):
    """The record's figures from the sample runs, as a dict."""
    failed = [run for run in runs if run.failure]
    parts = [run for run in runs if is_failed_part(run)]
    working = [run for run in runs if not run.failure and not is_failed_part(run)]
    if len(working) < 2:
        raise records.RecordError(f"only {len(working)} samples gave figures, too few for a sigma")
    result = {"failed": failed, "parts": parts, "working": working, "read": len(runs)}
    for name, _ in STATISTICS:
        values = [run.figures[name] for run in working]
        mean, sigma = records.mean_sigma(values)
        result[name] = (mean, sigma, records.worst([(run.figures[name], run.seed) for run in working]))
    errors = [run.figures["error_c"] for run in runs if not run.failure]
    result["above_limit"] = sum(1 for value in errors if value > LIMIT_C)
    result["above_stretch"] = sum(1 for value in errors if value > STRETCH_C)
    codes = [int(run.figures["code"]) for run in working]
    result["codes"] = codes
    result["clamped"] = [run.seed for run in working if run.figures["clamped"]]
    result["histogram"] = records.histogram(codes)
    mean, sigma, _ = result["error_c"]
    result["three_sigma"] = mean + 3 * sigma
    return result


def section(result, nominal, corner, samples, number, stamp_text, rows):
    working, failed, parts = result["working"], result["failed"], result["parts"]
    mean, sigma, (worst, seed) = result["error_c"]
    lines = [
        f"## {number} Trim Bench Over {samples} Mismatch Seeds",
        "",
        f"The trim bench ran on transistors at {corner} with {samples} mismatch samples (seeds 1 to {samples}), with the "
        f"buffer extracted from its layout. {stamp_text} Each sample is trimmed once at 60 °C and read from −40 to 125 °C "
        "at its corner's supply and at 3.0 and 3.6 V.",
        "",
        f"Of the {result['read']} samples, {len(working)} gave figures, {len(parts)} failed their core or follower check, "
        f"and {len(failed)} failed to run. The trimmed error has a mean of {mean:.3f} °C and a sigma of {sigma:.3f} °C, "
        f"and its worst is {worst:.3f} °C (seed {seed}). The mean plus three sigma is {result['three_sigma']:.3f} °C. "
        f"The trimmed error exceeds 3 °C in {records.count(result['above_limit'], 'sample')} and 1.5 °C in "
        f"{records.count(result['above_stretch'], 'sample')}.",
    ]
    if nominal is not None and not nominal.failure:
        lines[-1] += (f" The run without mismatch in the same command gave {nominal.figures['error_c']:.3f} °C at code "
                      f"{int(nominal.figures['code'])}.")
    lines += ["", "The statistics of the samples that gave figures are listed below.", "",
              "| Figure | Mean | Sigma | Worst | Seed of the worst |",
              "|--------|------|-------|-------|-------------------|"]
    for name, title in STATISTICS:
        mean, sigma, (worst, seed) = result[name]
        lines.append(f"| {title} | {mean:.3f} | {sigma:.3f} | {worst:.3f} | {seed} |")
    codes = result["codes"]
    lines += ["", f"The chosen codes range from {min(codes)} to {max(codes)}, and "
              + (f"{records.count(len(result['clamped']), 'was', 'were')} clamped ({seeds(result['clamped'])})."
                 if result["clamped"] else "none was clamped.")
              + " Their distribution is listed below.", "",
              "| Codes | Samples |", "|-------|---------|"]
    lines += [f"| {first} to {last} | {count} |" for first, last, count in result["histogram"]]
    lines.append("")
    lines.append(records.failed_runs(failed, result["read"], "sample", lambda run: f"seed {run.seed}"))
    if parts:
        lines.append(f"The samples whose part failed, which count above 3 °C, are {seeds([run.seed for run in parts])}.")
    lines += records.judged_rows(rows, "the rows of the trim bench")
    return "\n".join(lines)


def main(argv=None):
    parser = records.parser("the trim bench over many mismatch seeds", "3")
    parser.add_argument("spec", help="the trim bench's folder, spec/trim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", required=True, type=int, help="mismatch samples asked for")
    args = parser.parse_args(argv)
    try:
        runs = records.read_runs(args.spec, [args.corner], args.samples, NAMES, nominal=False, failed_part=FAILED_PART)
        nominal = None
        if (Path(args.spec) / args.corner).is_dir():
            nominal = records.read_run(Path(args.spec) / args.corner, args.corner, None, NAMES, FAILED_PART)
        result = summary(runs)
        stamp_text = records.stamp_line(args.stamp, args.command, args.status)
        print(section(result, nominal, args.corner, args.samples, args.section, stamp_text, records.sim_rows(args.sim_log)))
    except (records.RecordError, OSError) as error:
        print(f"record_mismatch: {error}", file=sys.stderr)
        return 2
    return records.exit_status("record_mismatch", result["failed"], result["read"], "sample")


if __name__ == "__main__":
    raise SystemExit(main())
