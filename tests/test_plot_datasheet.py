# ---------------------------------------------------------------------------
# test_plot_datasheet.py: readers of the datasheet plot script
# ---------------------------------------------------------------------------
"""ngspice must be on PATH for the waveform file written by ngspice. Without it that test fails, it is not skipped."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLOTS = CASES / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as plots  # noqa: E402
from plot_datasheet import DataError  # noqa: E402


# run folders

@pytest.mark.parametrize("name, wanted", [("tt", ("tt", None, None)),
                                          ("slow_cold", ("slow_cold", None, None)),
                                          ("slow_cold_sample_3", ("slow_cold", 3, None)),
                                          ("fast_hot_sample_12", ("fast_hot", 12, None)),
                                          ("fast_hot_cbus_20p", ("fast_hot", None, "20p")),
                                          ("tt_cbus_10p", ("tt", None, "10p"))])
def test_run_names(name, wanted):
    assert plots.parse_run_name(name) == wanted


@pytest.mark.parametrize("name", ["tt_vdd_3.0", "tt_sample_x", "tt_sample_", "TT", "tt__sample_1", ""])
def test_unexpected_run_names_fail(name):
    with pytest.raises(DataError):
        plots.parse_run_name(name)


def test_supply_of_the_corner():
    assert plots.corner_supply(PLOTS / "header.spice") == 3.3


@pytest.mark.parametrize("case", ["header_no_vdd.spice", "header_two_vdd.spice", "header_missing.spice"])
def test_garbled_header_fails(case):
    with pytest.raises(DataError):
        plots.corner_supply(PLOTS / case)


# trim sweep

def test_trim_known_answer():
    (temps, before), trimmed = plots.read_trim(PLOTS / "trim_sweep.csv", 3.3)
    assert temps == [-40.0, 60.0, 125.0]
    assert before == [-2.0, -1.5, 4.0]
    assert sorted(trimmed) == [3.0, 3.3, 3.6]
    assert trimmed[3.3] == ([-40.0, 60.0, 125.0], [0.5, -0.25, -1.0])
    assert trimmed[3.0][1] == pytest.approx([0.4, -0.35, -1.1])
    assert trimmed[3.6][1] == pytest.approx([0.6, -0.15, -0.9])


def test_trim_at_another_corner_supply_fails():
    # at 3.0 V the rows with an error before trim lie off the corner's supply
    with pytest.raises(DataError):
        plots.read_trim(PLOTS / "trim_sweep.csv", 3.0)


@pytest.mark.parametrize("case", ["trim_no_untrimmed.csv", "trim_untrimmed_off_supply.csv", "trim_failed_part.csv",
                                  "trim_text.csv", "trim_short_row.csv", "trim_swapped_columns.csv",
                                  "trim_missing_reading.csv", "trim_header_only.csv", "trim_missing.csv"])
def test_garbled_trim_fails(case):
    with pytest.raises(DataError):
        plots.read_trim(PLOTS / case, 3.3)


# waveforms

def test_wakeup_known_answer():
    wave = plots.read_wakeup(PLOTS / "wakeup_wave.dat")
    # en crosses 1.65 V at 2.05 us, so the first point at 1.8 us lies 0.25 us ahead
    assert wave["time_us"][0] == pytest.approx(-0.25, abs=1e-6)
    assert wave["time_us"][-1] == pytest.approx(12.0 - 2.05, abs=1e-6)
    assert wave["line"] == pytest.approx(1.2006)
    assert wave["final"] == pytest.approx(1.2 * (1 - math.exp(-10.0)), abs=1e-6)


def test_kick_known_answer():
    wave = plots.read_kick(PLOTS / "kick_wave.dat")
    # the gate crosses 1.65 V at 10.005 us and vout lies 200 mV low 5 ns later
    assert wave["time_ns"][0] == pytest.approx(-105, abs=1e-3)
    assert min(wave["error_mv"]) == pytest.approx(-200, abs=1e-3)
    assert wave["time_ns"][wave["error_mv"].index(min(wave["error_mv"]))] == pytest.approx(5, abs=1e-3)
    assert max(wave["error_mv"]) == pytest.approx(0, abs=1e-6)


def test_loop_known_answer():
    loop = plots.read_loop(PLOTS / "loop_gain.dat")
    assert loop["frequency"][0] == pytest.approx(1e3) and loop["frequency"][-1] == pytest.approx(1e8)
    assert loop["loop_db"][0] == pytest.approx(60 - 10 * math.log10(2), abs=1e-3)
    assert loop["loop_deg"][10] == pytest.approx(-math.degrees(math.atan(10) + math.atan(0.01)), abs=1e-3)


@pytest.mark.parametrize("reader, case", [(plots.read_wakeup, "wakeup_falling_en.dat"),
                                          (plots.read_wakeup, "wakeup_no_line.dat"),
                                          (plots.read_wakeup, "wakeup_backwards.dat"),
                                          (plots.read_wakeup, "wakeup_nan.dat"),
                                          (plots.read_wakeup, "wakeup_missing.dat"),
                                          (plots.read_wakeup, "kick_wave.dat"),
                                          (plots.read_kick, "kick_two_finals.dat"),
                                          (plots.read_kick, "wakeup_wave.dat"),
                                          (plots.read_loop, "loop_swapped.dat"),
                                          (plots.read_loop, "loop_truncated.dat")])
def test_garbled_waveform_fails(reader, case):
    with pytest.raises(DataError):
        reader(PLOTS / case)


def test_wakeup_file_as_ngspice_writes_it(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wave_write.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "wave_write.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    wave = plots.read_wakeup(tmp_path / "wakeup_wave.dat")
    assert len(wave["time_us"]) == 511
    assert wave["time_us"][0] == pytest.approx(-0.21, abs=1e-3)
    assert wave["line"] == pytest.approx(1.2006)
    assert wave["final"] == pytest.approx(1.2 * (1 - math.exp(-10.0)), abs=1e-5)


# whole run

def make_run(folder, cells=("buffer.spice", "ptat_core.schematic.spice", "trim_string.schematic.spice", "bias.schematic.spice")):
    (folder / "netlists").mkdir(parents=True)
    for cell in cells:
        (folder / "netlists" / cell).write_text("* netlist\n")
    for name in ["tt", "tt_sample_1"]:
        run = folder / "spec" / "trim" / name
        run.mkdir(parents=True)
        shutil.copy(PLOTS / "header.spice", run / "header.spice")
        shutil.copy(PLOTS / "trim_sweep.csv", run / "trim_sweep.csv")
    for bench, name, case in [("wakeup", "tt", "wakeup_wave.dat"), ("kick", "tt", "kick_wave.dat"),
                              ("loop", "tt_cbus_10p", "loop_gain.dat"), ("loop", "tt_cbus_20p", "loop_gain.dat")]:
        run = folder / "spec" / bench / name
        run.mkdir(parents=True)
        shutil.copy(PLOTS / case, run / case)
    return folder


def test_source_names_the_extracted_and_schematic_cells(tmp_path):
    run = make_run(tmp_path / "run")
    assert plots.source(run).endswith("buffer as extracted, core, string and bias as schematics")


def test_source_without_a_netlist_fails(tmp_path):
    run = make_run(tmp_path / "run", cells=("buffer.spice", "ptat_core.schematic.spice", "bias.schematic.spice"))
    with pytest.raises(DataError):
        plots.source(run)


def test_whole_run_draws_four_plots(tmp_path):
    run = make_run(tmp_path / "run")
    plots.main([str(run), "--corners", "tt", "--out", str(tmp_path / "plots")])
    for name in ["error", "wakeup", "kick", "loop"]:
        assert (tmp_path / "plots" / f"{name}.png").stat().st_size > 1000


@pytest.mark.parametrize("missing", ["spec/trim/tt_sample_1/trim_sweep.csv", "spec/wakeup/tt/wakeup_wave.dat",
                                     "spec/kick", "spec/loop/tt_cbus_20p/loop_gain.dat"])
def test_whole_run_with_an_input_missing_fails_and_draws_nothing(tmp_path, missing):
    run = make_run(tmp_path / "run")
    path = run / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), "--corners", "tt", "--out", str(tmp_path / "plots")])
    assert stop.value.code != 0 and "plot_datasheet:" in str(stop.value.code)
    assert not list((tmp_path).glob("plots/*.png"))


def test_bench_folders_override_the_run(tmp_path):
    run = make_run(tmp_path / "run")
    other = make_run(tmp_path / "other")
    shutil.rmtree(run / "spec" / "loop")
    with pytest.raises(SystemExit):
        plots.main([str(run), "--corners", "tt", "--out", str(tmp_path / "plots")])
    plots.main([str(run), "--loop", str(other), "--corners", "tt", "--out", str(tmp_path / "plots")])
    assert (tmp_path / "plots" / "loop.png").is_file()


def test_corners_and_loads_of_the_specification():
    assert plots.signoff_conditions() == (["tt", "slow_cold", "fast_hot"], ["10p", "20p"])


def test_garbled_specification_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(DataError):
        plots.signoff_conditions(tmp_path / "limits.toml")
    with pytest.raises(DataError):
        plots.signoff_conditions(tmp_path / "missing.toml")


@pytest.mark.parametrize("corners, removed", [(None, None), ("tt,slow_cold", None), ("", None),
                                              ("tt", "spec/loop/tt_cbus_10p"), ("tt", "spec/trim/tt")])
def test_a_corner_or_load_not_run_fails(tmp_path, corners, removed):
    # the sample run stays when the nominal trim run goes, and must not stand in for it
    run = make_run(tmp_path / "run")
    if removed:
        shutil.rmtree(run / removed)
    extra = [] if corners is None else ["--corners", corners]
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), *extra, "--out", str(tmp_path / "plots")])
    assert stop.value.code != 0
    assert not list(tmp_path.glob("plots/*.png"))
