#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_corners.py: the model's own trim at each corner and sample
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import records                    # noqa: E402

NAMES       = ["code", "trimmed_error_c", "transistor_code", "error_c"]
FAILED_PART = ("error_c", "trimmed_error_c")


def is_failed_part(run):
    return not run.failure and run.figures["error_c"] >= records.FAILED_PART


def cell(run, name, digits=None):
    if is_failed_part(run):
        return "part fails"
    value = run.figures[name]
    return f"{int(value)}" if digits is None else f"{value:.{digits}f}"


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def corner_summary(corner, runs):
    """One sentence on the runs of a corner that gave figures."""
    working = [run for run in runs if not run.failure and not is_failed_part(run)]
    if not working:
        return f"At {corner} no run gave figures."
    trimmed = records.worst([(run.figures["trimmed_error_c"], run.label) for run in working])
    agreement = records.worst([(run.figures["error_c"], run.label) for run in working])
    same = sum(1 for run in working if run.figures["code"] == run.figures["transistor_code"])
    apart = max(abs(run.figures["code"] - run.figures["transistor_code"]) for run in working)
    codes = sorted({int(run.figures["code"]) for run in working})
    return (f"At {corner} the model's trimmed error is at most {trimmed[0]:.4f} °C ({trimmed[1]}) and its agreement "
            f"with the transistors at most {agreement[0]:.4f} °C ({agreement[1]}). The model's trim chose "
            f"{', '.join(map(str, codes))}, the same code as the transistors in {same} of {len(working)} runs"
            + (f" and at most {records.count(int(apart), 'code')} apart." if apart else "."))


def section(runs, corners, samples, number, stamp_text, rows):
    failed = [run for run in runs if run.failure]
    parts = [run for run in runs if is_failed_part(run)]
    lines = [
        f"## {number} Model Trim Over Corners and Samples",
        "",
        f"The model bench ran at {listed(corners)}, each without mismatch and with {samples} mismatch samples "
        f"(seeds 1 to {samples}), {len(runs)} runs in all. {stamp_text} In each run the bench fits the model to block "
        "runs of the same corner and sample, trims the transistors once at 60 °C (the transistor code), and lets the "
        "model trim itself from its own output at 60 °C (the model code). The trimmed error is the model's largest "
        "error against the nominal line at the model code, −40 to 125 °C in 1 °C steps, and the agreement is the largest "
        "difference between model and transistors at the transistor code over the trim bench's eight temperatures.",
        "",
    ]
    lines += [corner_summary(corner, [run for run in runs if run.corner == corner]) for corner in corners]
    lines += ["", "The figures of every run are listed below.", "",
              "| Run | Transistor code | Model code | Model trimmed error (°C) | Agreement (°C) |",
              "|-----|-----------------|------------|--------------------------|----------------|"]
    for run in runs:
        if run.failure:
            lines.append(f"| {run.label} | failed to run | | | |")
            continue
        lines.append(f"| {run.label} | {cell(run, 'transistor_code')} | {cell(run, 'code')} | "
                     f"{cell(run, 'trimmed_error_c', 4)} | {cell(run, 'error_c', 4)} |")
    lines.append("")
    lines.append(records.failed_runs(failed, len(runs)))
    if parts:
        lines.append(f"In {records.count(len(parts), 'run')} the part failed its core or follower check and printed "
                     f"{records.FAILED_PART:g} °C: {', '.join(run.label for run in parts)}.")
    lines += records.judged_rows(rows, "the model rows")
    return "\n".join(lines)


def main(argv=None):
    parser = records.parser("the model's own trim at each corner and sample", "2")
    parser.add_argument("spec", help="the model bench's folder, spec/model")
    parser.add_argument("--corners", required=True, help="corners with commas between them")
    parser.add_argument("--samples", required=True, type=int, help="mismatch samples at each corner")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        runs = records.read_runs(args.spec, corners, args.samples, NAMES, failed_part=FAILED_PART)
        stamp_text = records.stamp_line(args.stamp, args.command, args.status)
        print(section(runs, corners, args.samples, args.section, stamp_text, records.sim_rows(args.sim_log)))
    except (records.RecordError, OSError) as error:
        print(f"record_corners: {error}", file=sys.stderr)
        return 2
    return records.exit_status("record_corners", [run for run in runs if run.failure], len(runs))


if __name__ == "__main__":
    raise SystemExit(main())
