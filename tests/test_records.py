# ---------------------------------------------------------------------------
# test_records.py: run folder readers and summaries of the long records
# ---------------------------------------------------------------------------
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from tsense import records, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "records"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


linearity = script("record_linearity")
corners = script("record_corners")
mismatch = script("record_mismatch")


def run_folders(tmp_path, bench, logs, log_name=records.LOG):
    """spec/BENCH with one folder a run, each holding a log of tests/cases/records as command.log or log_name."""
    spec = tmp_path / "spec" / bench
    for name, log in logs.items():
        (spec / name).mkdir(parents=True)
        shutil.copy(CASES / log, spec / name / log_name)
    return spec


def mismatch_args(spec, samples, tmp_path):
    return [str(spec), "--corner", "tt", "--samples", str(samples), "--stamp", str(CASES / "stamp.json"),
            "--sim-log", str(CASES / "sim.log"), "--command", "make record-mismatch", "--status", "0"]


# ---------------------------------------------------------------------------
# Figures and runs
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    text = (CASES / "trim_low.log").read_text()
    found = records.figures(text, mismatch.NAMES, "case")
    assert found == {"code": 30, "clamped": 0, "measured_v": 1.3352, "untrimmed_error_c": 5.0,
                     "supply_shift_c": 0.1, "error_c": 0.5}


@pytest.mark.parametrize("log", ["trim_garbled.log", "trim_twice.log"])
def test_figures_garbled_or_repeated_fail(log):
    with pytest.raises(records.RecordError):
        records.figures((CASES / log).read_text(), mismatch.NAMES, log)


def test_run_missing_figure_fails(tmp_path):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_missing_figure.log"})
    with pytest.raises(records.RecordError, match="supply_shift_c"):
        records.read_run(spec / "tt_sample_1", "tt", 1, mismatch.NAMES, mismatch.FAILED_PART)


def test_run_without_log_or_folder_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(records.RecordError, match="command.log"):
        records.read_run(tmp_path / "tt_sample_1", "tt", 1, mismatch.NAMES)
    with pytest.raises(records.RecordError, match="missing"):
        records.read_run(tmp_path / "tt_sample_2", "tt", 2, mismatch.NAMES)


def test_failed_run_and_failed_part_are_told_apart(tmp_path):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_failed_run.log", "tt_sample_2": "trim_failed_part.log"})
    failed = records.read_run(spec / "tt_sample_1", "tt", 1, mismatch.NAMES, mismatch.FAILED_PART)
    part = records.read_run(spec / "tt_sample_2", "tt", 2, mismatch.NAMES, mismatch.FAILED_PART)
    assert failed.failure.startswith("Error: trim bench: code 30 at -40 degC")
    assert not part.failure and part.figures["error_c"] == 1000


def test_fewer_samples_than_asked_fail(tmp_path):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_low.log", "tt_sample_2": "trim_high.log"})
    with pytest.raises(records.RecordError, match="tt_sample_3"):
        records.read_runs(spec, ["tt"], 3, mismatch.NAMES, nominal=False)


def test_more_samples_than_asked_fail(tmp_path):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_low.log", "tt_sample_2": "trim_high.log"})
    with pytest.raises(records.RecordError, match="not asked for"):
        records.read_runs(spec, ["tt"], 1, mismatch.NAMES, nominal=False)


def test_header_volts(tmp_path):
    shutil.copy(CASES / "header.spice", tmp_path / "header.spice")
    assert records.header_volts(tmp_path) == 3.3
    shutil.copy(CASES / "header_no_vdd.spice", tmp_path / "header.spice")
    with pytest.raises(records.RecordError):
        records.header_volts(tmp_path)


def test_stamp_names_this_commit(tmp_path):
    records.stamp(tmp_path / "stamp.json", ROOT)
    commit, changed, started = records.read_stamp(tmp_path / "stamp.json")
    assert len(commit) == 40 and int(commit, 16) >= 0 and isinstance(changed, bool) and started.endswith("UTC")


def test_stamp_garbled_fails():
    assert "0123456789ab" in records.stamp_line(CASES / "stamp.json", "make x", 0)
    with pytest.raises(records.RecordError):
        records.read_stamp(CASES / "stamp_garbled.json")
    with pytest.raises(records.RecordError):
        records.read_stamp(CASES / "no_such_stamp.json")


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def test_mean_sigma_known_answer():
    assert records.mean_sigma([0.5, 1.8]) == pytest.approx((1.15, 1.3 / math.sqrt(2)))
    with pytest.raises(records.RecordError):
        records.mean_sigma([1.0])


def test_worst_in_both_orders():
    assert records.worst([(0.5, 1), (1.8, 2)]) == (1.8, 2)
    assert records.worst([(1.8, 2), (0.5, 1)]) == (1.8, 2)
    with pytest.raises(records.RecordError):
        records.worst([])


def test_histogram_bins():
    bins = records.histogram([0, 7, 8, 63])
    assert bins[0] == (0, 7, 2) and bins[1] == (8, 15, 1) and bins[-1] == (56, 63, 1)
    assert sum(count for _, _, count in bins) == 4
    with pytest.raises(records.RecordError):
        records.histogram([64])


def test_nonlinearity_known_answer():
    # y = x + x^2 at -1, 0, 1: the line is y = x + 2/3, and the point at 0 lies 2/3 below it
    slope, deviation = records.nonlinearity_c([-1.0, 0.0, 1.0], [0.0, 0.0, 2.0])
    assert slope == pytest.approx(1.0) and deviation == pytest.approx(2 / 3)
    slope, deviation = records.nonlinearity_c([-1.0, 0.0, 1.0], [0.0, 0.0, 4.0])
    assert slope == pytest.approx(2.0) and deviation == pytest.approx(2 / 3)
    with pytest.raises(records.RecordError):
        records.nonlinearity_c([0.0, 1.0], [1.0, 0.5])


def test_signed_uses_a_minus_sign():
    assert records.signed(-0.25, 2) == "\u22120.25" and records.signed(0.25, 2) == "+0.25"


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def ideal(code, gain_error=0.0):
    """A PTAT output with a gain error, straight in temperature."""
    scale = (trim.FIXED_UNITS + code) / (trim.FIXED_UNITS + trim.NOMINAL_CODE) * (1 + gain_error)
    return [trim.line_volts(temp) * scale for temp in linearity.TEMPS_C]


def test_code_rows_known_answer():
    rows = linearity.code_rows({code: ideal(code) for code in (0, 32, 63)})
    by_code = {row[0]: row for row in rows}
    assert by_code[32][1] == pytest.approx(4.0) and by_code[32][3] == pytest.approx(0, abs=1e-9)
    assert by_code[0][1] == pytest.approx(4.0 * 414 / 446)
    assert by_code[63][3] == pytest.approx((60 + trim.KELVIN) * 31 / 446)
    assert all(row[2] == pytest.approx(0, abs=1e-9) for row in rows)
    # low codes read low: the error at 60 degC has the sign of the gain error
    assert by_code[0][3] < 0 < by_code[63][3]


def test_code_rows_short_sweep_fails():
    with pytest.raises(records.RecordError):
        linearity.code_rows({32: ideal(32)[:-1]})


def test_linearity_section_needs_every_code():
    run = records.Run("tt", "tt", None, {"code": 32, "trimmed_error_c": 0.0, "transistor_code": 32, "error_c": 0.0})
    rows = linearity.code_rows({code: ideal(code) for code in linearity.CODES})
    text = linearity.section(rows, run, 3.3, "folder", "1", "stamp.")
    assert "| 32 | 4.0000 |" in text and "| 63 |" in text and "| 1 |" not in text
    assert "0.00000 °C at every code" in text and "by 8.969 µV/K a code" in text
    with pytest.raises(records.RecordError, match="63 codes"):
        linearity.section(rows[:-1], run, 3.3, "folder", "1", "stamp.")


# ---------------------------------------------------------------------------
# Model corners
# ---------------------------------------------------------------------------
def corner_args(spec, samples):
    return [str(spec), "--corners", "tt", "--samples", str(samples), "--stamp", str(CASES / "stamp.json"),
            "--sim-log", str(CASES / "sim.log"), "--command", "make record-model-corners", "--status", "0"]


@pytest.mark.parametrize("order", [("model_same_code.log", "model_other_code.log"),
                                   ("model_other_code.log", "model_same_code.log")])
def test_corners_worst_in_both_orders(tmp_path, capsys, order):
    spec = run_folders(tmp_path, "model", {"tt": order[0], "tt_sample_1": order[1], "tt_sample_2": "model_failed_part.log"})
    assert corners.main(corner_args(spec, 2)) == 0
    text = capsys.readouterr().out
    worst_seed = "no mismatch" if order[0] == "model_other_code.log" else "seed 1"
    assert f"trimmed error is at most 0.9100 °C (tt, {worst_seed})" in text
    assert "at most 0.0343 °C" in text and "in 1 of 2 runs and at most 2 codes apart" in text
    assert "In 1 run the part failed" in text and "tt, seed 2" in text


def test_corners_failed_run_is_reported_and_fails(tmp_path, capsys):
    spec = run_folders(tmp_path, "model", {"tt": "model_same_code.log", "tt_sample_1": "trim_failed_run.log",
                                           "tt_sample_2": "model_other_code.log"})
    assert corners.main(corner_args(spec, 2)) == 1
    captured = capsys.readouterr()
    assert "1 of 3 runs failed to run, with these first error lines: tt, seed 1 (Error: trim bench" in captured.out
    assert "failed to run" in captured.err
    assert "| tt, seed 1 | failed to run | | | |" in captured.out


def test_corners_missing_run_fails(tmp_path, capsys):
    spec = run_folders(tmp_path, "model", {"tt": "model_same_code.log", "tt_sample_1": "model_other_code.log"})
    assert corners.main(corner_args(spec, 2)) == 2
    assert "tt_sample_2" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("trim_low.log", "trim_high.log"), ("trim_high.log", "trim_low.log")])
def test_mismatch_known_answer_in_both_orders(tmp_path, capsys, order):
    spec = run_folders(tmp_path, "trim", {"tt": "trim_low.log", "tt_sample_1": order[0], "tt_sample_2": order[1]})
    assert mismatch.main(mismatch_args(spec, 2, tmp_path)) == 0
    text = capsys.readouterr().out
    seed = 1 if order[0] == "trim_high.log" else 2
    sigma = 1.3 / math.sqrt(2)
    assert f"mean of 1.150 °C and a sigma of {sigma:.3f} °C" in text
    assert f"its worst is 1.800 °C (seed {seed})" in text
    assert f"| Error before trim (°C) | 8.500 | {7 / math.sqrt(2):.3f} | 12.000 | {seed} |" in text
    assert f"three sigma is {1.15 + 3 * sigma:.3f} °C" in text
    assert "exceeds 3 °C in 0 samples and 1.5 °C in 1 sample." in text
    assert "| 24 to 31 | 1 |" in text and "| 40 to 47 | 1 |" in text and "none was clamped" in text
    assert "without mismatch in the same command gave 0.500 °C at code 30" in text


def test_mismatch_failed_run_and_part_are_listed(tmp_path, capsys):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_low.log", "tt_sample_2": "trim_failed_run.log",
                                          "tt_sample_3": "trim_high.log", "tt_sample_4": "trim_failed_part.log",
                                          "tt_sample_5": "trim_clamped.log"})
    assert mismatch.main(mismatch_args(spec, 5, tmp_path)) == 1
    captured = capsys.readouterr()
    assert "3 gave figures, 1 failed their core or follower check, and 1 failed to run" in captured.out
    assert "seed 2 (Error: trim bench" in captured.out and "are seed 4." in captured.out
    assert "exceeds 3 °C in 2 samples and 1.5 °C in 3 samples." in captured.out
    assert "1 was clamped (seed 5)" in captured.out
    assert "1 of 5 samples failed to run" in captured.err


@pytest.mark.parametrize("log", ["trim_missing_figure.log", "trim_garbled.log", "trim_twice.log"])
def test_mismatch_bad_log_fails(tmp_path, capsys, log):
    spec = run_folders(tmp_path, "trim", {"tt_sample_1": "trim_low.log", "tt_sample_2": log, "tt_sample_3": "trim_high.log"})
    assert mismatch.main(mismatch_args(spec, 3, tmp_path)) == 2
    assert "tt_sample_2" in capsys.readouterr().err


def test_mismatch_missing_folder_fails(tmp_path, capsys):
    assert mismatch.main(mismatch_args(tmp_path / "spec" / "trim", 2, tmp_path)) == 2
    assert "missing" in capsys.readouterr().err


def test_linearity_section_names_the_worst_code():
    run = records.Run("tt", "tt", None, {"code": 32, "trimmed_error_c": 0.0, "transistor_code": 32, "error_c": 0.0})
    sweeps = {code: ideal(code) for code in linearity.CODES}
    # a bow of 1 mV at the middle of the range at code 40 only
    sweeps[40] = [value + 1e-3 * (1 - ((temp - 42.5) / 82.5) ** 2) for temp, value in zip(linearity.TEMPS_C, sweeps[40])]
    text = linearity.section(linearity.code_rows(sweeps), run, 3.3, "folder", "1", "stamp.")
    assert "is largest at code 40 (" in text and "0.00000 °C)" in text


def test_shared_record_options_and_judged_rows():
    options = records.parser("a record", "4").parse_args(
        ["--stamp", "s.json", "--sim-log", "sim.log", "--command", "make x", "--status", "1"])
    assert (options.stamp, options.sim_log, options.command, options.status, options.section) == \
        ("s.json", "sim.log", "make x", 1, "4")
    with pytest.raises(SystemExit):
        records.parser("a record", "4").parse_args(["--stamp", "s.json", "--command", "make x", "--status", "0"])
    assert not hasattr(records.parser("a record", "1", sim_log=False).parse_args(
        ["--stamp", "s", "--command", "c", "--status", "0"]), "sim_log")
    assert records.judged_rows([], "the rows") == []
    assert records.judged_rows(["row a, met: 1"], "the rows") == \
        ["", "`signoff sim` judged the rows as follows.", "", "- row a, met: 1"]


def test_failed_runs_sentence():
    failed = [records.Run("tt_sample_3", "tt", 3, {}, "Error: x")]
    assert records.failed_runs([], 5, "sample") == "Every one of the 5 samples finished."
    assert records.failed_runs(failed, 5, "sample", lambda run: f"seed {run.seed}") == \
        "1 of 5 samples failed to run, with these first error lines: seed 3 (Error: x)."


# ---------------------------------------------------------------------------
# Start-up hold of the macro
# ---------------------------------------------------------------------------
hold = script("record_startup_hold")


def deck_folders(tmp_path, logs):
    return run_folders(tmp_path, "hold_macro", logs, records.DECK_LOG)


def hold_args(spec, samples):
    return [str(spec), "--corner", "tt_temp_-40.0", "--samples", str(samples), "--stamp", str(CASES / "stamp.json"),
            "--sim-log", str(CASES / "sim.log"), "--command", "make record-startup-hold", "--status", "0"]


@pytest.mark.parametrize("order", [("hold_quiet.log", "hold_low.log"), ("hold_low.log", "hold_quiet.log")])
def test_hold_known_answer_in_both_orders(tmp_path, capsys, order):
    spec = deck_folders(tmp_path, {"tt_temp_-40.0_sample_1": order[0], "tt_temp_-40.0_sample_2": order[1]})
    assert hold.main(hold_args(spec, 2)) == 0
    text = capsys.readouterr().out
    low_seed = 2 if order[0] == "hold_quiet.log" else 1
    assert "at tt and −40 °C with 2 mismatch samples" in text
    assert "2 finished and 0 failed to run" in text
    assert "fired again in 0 samples, and the detector's ratio lay below 4 in 0 samples." in text
    assert f"| Smallest ratio of copy to pull-up current | 5.500 | {low_seed} |" in text
    assert f"| Largest move of the voltage across R1 (%) | 1.250 | {low_seed} |" in text
    assert f"| Highest start-up node after the first reading (V) | 0.020 | {low_seed} |" in text


def test_hold_fired_part_and_failed_run_are_listed(tmp_path, capsys):
    spec = deck_folders(tmp_path, {"tt_temp_-40.0_sample_1": "hold_quiet.log",
                                                "tt_temp_-40.0_sample_2": "hold_fired.log",
                                                "tt_temp_-40.0_sample_3": "hold_failed_run.log"})
    assert hold.main(hold_args(spec, 3)) == 1
    captured = capsys.readouterr()
    assert "2 finished and 1 failed to run" in captured.out
    assert "fired again in 1 sample (seed 2), and the detector's ratio lay below 4 in 1 sample (seed 2)." in captured.out
    assert "| Smallest ratio of copy to pull-up current | 0.000 | 2 |" in captured.out
    assert "seed 3 (" in captured.out and "1 of 3 samples failed to run" in captured.err


@pytest.mark.parametrize("log", ["hold_garbled.log", "trim_low.log"])
def test_hold_garbled_or_foreign_log_fails(tmp_path, capsys, log):
    spec = deck_folders(tmp_path, {"tt_temp_-40.0_sample_1": "hold_quiet.log", "tt_temp_-40.0_sample_2": log})
    assert hold.main(hold_args(spec, 2)) == 2
    assert "tt_temp_-40.0_sample_2" in capsys.readouterr().err


def test_hold_missing_sample_fails(tmp_path, capsys):
    spec = deck_folders(tmp_path, {"tt_temp_-40.0_sample_1": "hold_quiet.log"})
    assert hold.main(hold_args(spec, 2)) == 2
    assert "tt_temp_-40.0_sample_2" in capsys.readouterr().err


def test_hold_reads_the_deck_log_not_a_command_log(tmp_path, capsys):
    spec = run_folders(tmp_path, "hold_macro", {"tt_temp_-40.0_sample_1": "hold_quiet.log",
                                                "tt_temp_-40.0_sample_2": "hold_low.log"})
    assert hold.main(hold_args(spec, 2)) == 2
    assert "run.log" in capsys.readouterr().err
