# ---------------------------------------------------------------------------
# test_run_times.py: run times of output folders and trim comparisons
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "run_times"
SPEC = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)

START = 1_800_000_000.0


def make_run(folder, logs, start=START):
    """A run folder holding, for each name, NAME.cmd written at start and NAME written seconds later with text."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, (text, seconds) in logs.items():
        command, log = folder / f"{name}.cmd", folder / name
        command.write_text(f"cd {ROOT} && bash -e -o pipefail -c 'python3 benches/{name}'\n")
        log.write_text(text)
        os.utime(command, (start, start))
        os.utime(log, (start + seconds, start + seconds))
    return folder


def trim_run(out, name, case, seconds=10.0):
    return make_run(out / "spec" / "trim" / name, {"command.log": ((CASES / case).read_text(), seconds)})


# run time of one run folder

def test_command_bench_run_time_known_answer(tmp_path):
    folder = make_run(tmp_path / "tt", {"command.log": ("code = 25\n", 120.5)})
    assert run_times.run_seconds(folder) == pytest.approx(120.5, abs=1e-3)


def test_deck_run_time_adds_its_post_script(tmp_path):
    folder = make_run(tmp_path / "tt", {"run.log": ("x = 1\n", 30.0), "post.log": ("y = 2\n", 5.0)})
    assert run_times.run_seconds(folder) == pytest.approx(35.0, abs=1e-3)


def test_run_without_any_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "header.spice").write_text("* tt\n")
    with pytest.raises(run_times.TimingError, match="no tool command"):
        run_times.run_seconds(tmp_path / "tt")


def test_command_without_its_log_fails(tmp_path):
    folder = make_run(tmp_path / "tt", {"command.log": ("code = 25\n", 10.0)})
    (folder / "command.log").unlink()
    with pytest.raises(run_times.TimingError, match="command.log is missing"):
        run_times.run_seconds(folder)


def test_a_benchs_own_log_is_not_counted_again(tmp_path):
    folder = make_run(tmp_path / "tt", {"command.log": ("code = 25\n", 10.0)})
    (folder / "model_sweep.log").write_text("x = 1\n")
    assert run_times.run_seconds(folder) == pytest.approx(10.0)


def test_garbled_command_file_fails(tmp_path):
    folder = make_run(tmp_path / "tt", {"command.log": ("code = 25\n", 10.0)})
    (folder / "command.log.cmd").write_bytes(b"\x00\x17garbage")
    os.utime(folder / "command.log.cmd", (START, START))
    with pytest.raises(run_times.TimingError, match="not a command line"):
        run_times.run_seconds(folder)


def test_log_older_than_its_command_fails(tmp_path):
    folder = make_run(tmp_path / "tt", {"command.log": ("code = 25\n", -3.0)})
    with pytest.raises(run_times.TimingError, match="before its command"):
        run_times.run_seconds(folder)


# sums over an output folder

def test_bench_sums_count_the_fault_runs(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt", {"command.log": ("", 100.0)})
    make_run(out / "spec" / "trim" / "tt_sample_1", {"command.log": ("", 50.0)})
    make_run(out / "spec" / "wakeup" / "tt", {"run.log": ("", 7.0)})
    make_run(out / "faults" / "no_startup" / "run" / "spec" / "trim" / "tt", {"command.log": ("", 20.0)})
    times = {bench: (runs, seconds) for bench, runs, seconds in run_times.bench_times(out)}
    assert times.keys() == {"trim", "wakeup"}
    assert times["trim"][0] == 3 and times["trim"][1] == pytest.approx(170.0, abs=1e-3)
    assert times["wakeup"][0] == 1 and times["wakeup"][1] == pytest.approx(7.0, abs=1e-3)


def test_printed_table_holds_the_sums(tmp_path, capsys):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt", {"command.log": ("", 100.0)})
    make_run(out / "spec" / "kick" / "tt", {"run.log": ("", 12.0)})
    run_times.main([str(out)])
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].split() == ["bench", "runs", "seconds"]
    assert "kick 1 12.0" in [" ".join(line.split()) for line in lines]
    assert "trim 1 100.0" in [" ".join(line.split()) for line in lines]
    assert "total 2 112.0" in [" ".join(line.split()) for line in lines]


def test_output_without_runs_fails(tmp_path, capsys):
    (tmp_path / "out" / "spec" / "trim").mkdir(parents=True)
    with pytest.raises(run_times.TimingError, match="no run folders"):
        run_times.bench_times(tmp_path / "out")
    with pytest.raises(SystemExit) as stop:
        run_times.main([str(tmp_path / "out")])
    assert "no run folders" in str(stop.value)
    assert "total" not in capsys.readouterr().out


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(run_times.TimingError, match="no such output folder"):
        run_times.bench_times(tmp_path / "nowhere")


def test_one_unreadable_run_fails_the_sum(tmp_path):
    out = tmp_path / "out"
    make_run(out / "spec" / "trim" / "tt", {"command.log": ("", 100.0)})
    (out / "spec" / "trim" / "tt_sample_1").mkdir()
    with pytest.raises(run_times.TimingError, match="tt_sample_1"):
        run_times.bench_times(out)


# trim figures of one run

def test_trim_figures_known_answer(tmp_path):
    found = run_times.trim_figures(trim_run(tmp_path, "tt", "trim_old.log"))
    assert found["code"] == 25
    assert found["error_c"] == pytest.approx(0.2495)
    assert found["untrimmed_error_c"] == pytest.approx(6.5845)
    assert found["supply_shift_c"] == pytest.approx(0.0344)
    assert found["point -40 degC 3.00 V"] == pytest.approx(-0.216)
    assert found["point 125 degC 3.30 V"] == pytest.approx(+0.232)
    assert len([name for name in found if name.startswith("point")]) == 4


def test_trim_figures_of_a_failed_part(tmp_path):
    found = run_times.trim_figures(trim_run(tmp_path, "tt", "trim_failed_part.log"))
    assert found == {"error_c": 1000.0, "untrimmed_error_c": 330.15}


@pytest.mark.parametrize("case, message", [("trim_garbled_point.log", "garbled point line"),
                                           ("trim_garbled_figure.log", "not finite"),
                                           ("trim_cut.log", "no error_c"),
                                           ("trim_error.log", "no error_c")])
def test_trim_figures_of_a_bad_log_fail(tmp_path, case, message):
    with pytest.raises(run_times.TimingError, match=message):
        run_times.trim_figures(trim_run(tmp_path, "tt", case))


def test_trim_figures_without_a_log_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(run_times.TimingError, match="no command.log"):
        run_times.trim_figures(tmp_path / "tt")


# largest difference between two runs

@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    bigger, smaller = ["error_c", "supply_shift_c"][::order]
    old = {"code": 25, bigger: 1.0, smaller: 1.0}
    new = {"code": 25, bigger: 1.0 - 0.003, smaller: 1.0 + 0.0006}
    difference, name = run_times.largest_difference(old, new)
    assert name == bigger
    assert difference == pytest.approx(0.003)


def test_a_figure_in_one_run_only_is_an_infinite_difference():
    difference, name = run_times.largest_difference({"error_c": 0.2, "point 60 degC 3.00 V": 0.1}, {"error_c": 0.2})
    assert difference == math.inf and "only in old" in name


# comparison of two outputs

@pytest.mark.parametrize("late_in", ["tt", "tt_sample_1"])
def test_comparison_picks_the_largest_difference_of_any_run(tmp_path, late_in):
    old, new = tmp_path / "old", tmp_path / "new"
    for name in ["tt", "tt_sample_1"]:
        trim_run(old, name, "trim_old.log", 100.0)
        trim_run(new, name, "trim_new_late.log" if name == late_in else "trim_new.log", 40.0)
    rows, sums = run_times.compare(old, new)
    by_run = {row[0]: row for row in rows}
    assert by_run[late_in][3] == pytest.approx(0.040)
    assert by_run[late_in][4] == "point 125 degC 3.00 V"
    other = "tt" if late_in == "tt_sample_1" else "tt_sample_1"
    assert by_run[other][3] == pytest.approx(0.003)
    assert by_run[other][4] == "point -40 degC 3.00 V"
    assert sums[0] == pytest.approx(200.0, abs=1e-3)
    assert sums[1] == pytest.approx(80.0, abs=1e-3)


def test_comparison_shows_another_code(tmp_path, capsys):
    old, new = tmp_path / "old", tmp_path / "new"
    trim_run(old, "tt", "trim_old.log", 100.0)
    trim_run(new, "tt", "trim_other_code.log", 30.0)
    rows, _ = run_times.compare(old, new)
    assert rows[0][1:3] == (25, 26)
    run_times.main([str(old), "--compare", str(new)])
    printed = capsys.readouterr().out
    assert "same code in 0 of 1 runs" in printed
    assert "old 100.0 s, new 30.0 s, new/old 0.300" in printed


def test_comparison_of_failed_parts_on_both_sides(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    trim_run(old, "tt", "trim_failed_part.log", 100.0)
    trim_run(new, "tt", "trim_failed_part.log", 30.0)
    rows, _ = run_times.compare(old, new)
    assert rows[0][1:4] == (None, None, 0.0)


def test_comparison_with_a_missing_point(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    trim_run(old, "tt", "trim_old.log", 100.0)
    trim_run(new, "tt", "trim_missing_point.log", 30.0)
    rows, _ = run_times.compare(old, new)
    assert rows[0][3] == math.inf and rows[0][4] == "point 125 degC 3.00 V only in old"


def test_comparison_of_different_runs_fails(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    trim_run(old, "tt", "trim_old.log", 100.0)
    trim_run(old, "tt_sample_1", "trim_old.log", 100.0)
    trim_run(new, "tt", "trim_new.log", 30.0)
    with pytest.raises(run_times.TimingError, match="tt_sample_1"):
        run_times.compare(old, new)


def test_comparison_with_an_errored_run_fails(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    trim_run(old, "tt", "trim_old.log", 100.0)
    trim_run(new, "tt", "trim_error.log", 30.0)
    with pytest.raises(SystemExit) as stop:
        run_times.main([str(old), "--compare", str(new)])
    assert "no error_c" in str(stop.value)


def test_runs_in_corner_and_seed_order():
    names = ["tt_sample_10", "slow_cold", "tt", "tt_sample_2"]
    assert sorted(names, key=run_times.run_order) == ["slow_cold", "tt", "tt_sample_2", "tt_sample_10"]
