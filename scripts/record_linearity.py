#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_linearity.py: the model's line at every trim code
# ---------------------------------------------------------------------------
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import model, records, trim       # noqa: E402

NAMES     = ["code", "trimmed_error_c", "transistor_code", "error_c"]
TEMPS_C   = [float(temp) for temp in range(-40, 126)]
CODES     = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
SHOWN     = 4
AGREE_C   = 1e-3
SAME_C    = 1e-5
SAME_STEP = 5e-7


def code_rows(sweeps):
    """[(code, gain_mv_per_k, nonlinearity_c, error_60_c, worst_error_c)] from {code: volts over TEMPS_C}."""
    rows = []
    for code in sorted(sweeps):
        volts = sweeps[code]
        if len(volts) != len(TEMPS_C):
            raise records.RecordError(f"code {code}: {len(volts)} points, expected {len(TEMPS_C)}")
        slope, nonlinear = records.nonlinearity_c(TEMPS_C, volts)
        at_60 = trim.error_c(volts[TEMPS_C.index(model.TRIM_TEMP_C)], model.TRIM_TEMP_C)
        worst = max(abs(trim.error_c(value, temp)) for temp, value in zip(TEMPS_C, volts))
        rows.append((code, slope * 1e3, nonlinear, at_60, worst))
    return rows


def shown_codes(own_code):
    return sorted({*CODES[::SHOWN], CODES[-1], own_code})


def section(rows, run, vdd, folder, number, stamp_text):
    if [row[0] for row in rows] != CODES:
        raise records.RecordError(f"{len(rows)} codes were swept, expected all {len(CODES)}")
    by_code = {row[0]: row for row in rows}
    own = int(run.figures["code"])
    gains = [row[1] for row in rows]
    steps = [later - earlier for earlier, later in zip(gains, gains[1:])]
    nonlinear = records.worst([(row[2], row[0]) for row in rows])
    smallest = min(rows, key=lambda row: (row[2], row[0]))
    if max(steps) - min(steps) < SAME_STEP:
        step_text = f"by {steps[0] * 1e3:.3f} µV/K a code"
    else:
        step_text = f"by {min(steps) * 1e3:.3f} to {max(steps) * 1e3:.3f} µV/K a code"
    if nonlinear[0] - smallest[2] < SAME_C:
        deviation_text = f"is {nonlinear[0]:.5f} °C at every code (within {SAME_C:.5f} °C)"
    else:
        deviation_text = (f"is largest at code {nonlinear[1]} ({nonlinear[0]:.5f} °C) and smallest at code "
                          f"{smallest[0]} ({smallest[2]:.5f} °C)")
    closest = min(rows, key=lambda row: (abs(row[3]), row[0]))
    lines = [
        f"## {number} Model Linearity at Every Code",
        "",
        f"The model's settled output was read from −40 to 125 °C in 1 °C steps ({len(TEMPS_C)} points) at each of the "
        f"{len(CODES)} codes, at {vdd:g} V, with the parameters and the compiled model (tsense.osdi) of the model bench's run "
        f"at {run.corner} in {folder}. {stamp_text}",
        "",
        f"The gain rises from {gains[0]:.4f} mV/K at code 0 to {gains[-1]:.4f} mV/K at code 63, {step_text}. "
        f"The largest deviation of the output from its code's own least-squares line {deviation_text}. "
        f"The error at 60 °C against the nominal line is smallest at code {closest[0]} ({records.signed(closest[3], 3)} °C), and the "
        f"model's own trim in the same run chose code {own}, whose largest error over the range is "
        f"{by_code[own][4]:.4f} °C. Codes 0 and 63 are {records.signed(by_code[0][3], 2)} and {records.signed(by_code[63][3], 2)} °C "
        "off the line at 60 °C.",
        "",
        f"The figures of every {SHOWN}th code, code 63 and the code that the model's trim chose are listed below "
        f"(all {len(CODES)} codes are in the record's linearity.csv).",
        "",
        "| Code | Gain (mV/K) | Nonlinearity (°C) | Error at 60 °C (°C) | Largest error, −40 to 125 °C (°C) |",
        "|------|-------------|-------------------|---------------------|-----------------------------------|",
    ]
    for code in shown_codes(own):
        _, gain, deviation, at_60, worst = by_code[code]
        lines.append(f"| {code} | {gain:.4f} | {deviation:.5f} | {records.signed(at_60, 3)} | {worst:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = records.parser("the model's linearity at every trim code", "1", sim_log=False)
    parser.add_argument("run", help="the model bench's run folder, spec/model/CORNER")
    parser.add_argument("--work", required=True, help="folder for the sweeps and linearity.csv")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.run)
        run = records.read_run(folder, folder.name, None, NAMES)
        if run.failure:
            raise records.RecordError(f"the model bench's run failed: {run.failure}")
        osdi, parameters_path = folder / "tsense.osdi", folder / "model_parameters.json"
        for path in (osdi, parameters_path):
            if not path.is_file():
                raise records.RecordError(f"{path} is missing")
        parameters = json.loads(parameters_path.read_text())
        vdd = records.header_volts(folder)
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        sweeps = {code: model.sweep(osdi.resolve(), parameters, vdd, code, TEMPS_C, work, f"code_{code:02d}")
                  for code in CODES}
        rows = code_rows(sweeps)
        own = int(run.figures["code"])
        if abs(rows[own][4] - run.figures["trimmed_error_c"]) > AGREE_C:
            raise records.RecordError(f"the sweep at code {own} gives {rows[own][4]:.4f} degC, the run printed "
                                      f"trimmed_error_c = {run.figures['trimmed_error_c']:.4f}")
        with open(work / "linearity.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["code", "gain_mv_per_k", "nonlinearity_c", "error_60_c", "worst_error_c"])
            table.writerows(rows)
        stamp_text = records.stamp_line(args.stamp, args.command, args.status)
        print(section(rows, run, vdd, folder, args.section, stamp_text))
    except (records.RecordError, model.ModelError, OSError, ValueError) as error:
        print(f"record_linearity: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
