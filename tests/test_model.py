# ---------------------------------------------------------------------------
# test_model.py: model fits, model runs and the model bench's readings
# ---------------------------------------------------------------------------
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from tsense import model, trim
from tsense.session import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# a part with the kit's emission coefficient, a flat R1 and a flat string
PARAMETERS = {
    "area_ratio": 8.0, "emission_coefficient": 1.03, "emission_tc1": 1.6e-4, "emission_tc2": 0.0,
    "r1_ohm": 4700.0, "r1_tc1": 0.0, "r1_tc2": 0.0, "unit_ohm": 230.0, "unit_tc1": 0.0, "unit_tc2": 0.0,
    "fixed_units": 414.0, "offset_volts": 0.0, "offset_tc1": 0.0, "offset_tc2": 0.0, "reference_kelvin": 333.15,
    "startup_delay": 50e-9, "core_tau": 0.4e-6, "run_delay": 0.1e-6, "buffer_delay": 1.0e-6, "wake_gm": 0.24e-3,
    "wake_time": 0.5e-6, "buffer_gm": 0.2e-3, "source_current": 40e-6, "sink_current": 20e-6,
    "active_current": 150e-6, "active_tc1": 3e-3, "active_tc2": 0.0, "off_current": 2e-9,
}


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def test_quadratic_known_answer():
    value, tc1, tc2 = 2.0, 1e-3, -2e-6
    points = [(temp, value * (1 + tc1 * (temp - 60) + tc2 * (temp - 60) ** 2)) for temp in (-40, 60, 125)]
    assert model.quadratic(points) == pytest.approx((value, tc1, tc2), rel=1e-9)


def test_quadratic_does_not_depend_on_the_order_of_points():
    points = [(-40, 1.0), (60, 1.5), (125, 1.7)]
    assert model.quadratic(points) == pytest.approx(model.quadratic(points[::-1]), rel=1e-12)


def test_quadratic_passes_through_its_points():
    points = [(-40, 0.93), (60, 1.33), (125, 1.60)]
    fitted = model.quadratic(points)
    for temp, value in points:
        assert model.evaluate(fitted, temp) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("points", [[(-40, 1.0), (60, 1.0)], [(-40, 1.0), (-40, 1.1), (60, 1.2)],
                                    [(-40, 1.0), (60, float("nan")), (125, 1.2)], [(-40, "x"), (60, 1), (125, 1)]])
def test_quadratic_rejects_bad_points(points):
    with pytest.raises(model.ModelError):
        model.quadratic(points)


def test_emission_known_answer():
    temp = 27.0
    delta_vbe = 1.018 * model.BOLTZMANN_Q * (temp + model.KELVIN) * math.log(8)
    assert model.emission(delta_vbe, temp) == pytest.approx(1.018, rel=1e-12)
    assert model.emission(2 * delta_vbe, temp) == pytest.approx(2.036, rel=1e-12)


def test_fit_recovers_the_part():
    points = []
    for temp in model.FIT_TEMPS_C:
        n = 1.03 * (1 + 1.6e-4 * (temp - 60))
        delta_vbe = n * model.BOLTZMANN_Q * (temp + model.KELVIN) * math.log(8)
        points.append(model.BlockPoint(temp, delta_vbe, delta_vbe / 4700.0, 230.0, 414.0, 1e-3 + 1e-6 * (temp - 60),
                                       150e-6 * (1 + 3e-3 * (temp - 60))))
    dynamics = {name: PARAMETERS[name] for name in model.DYNAMICS}
    fitted = model.fit(points, dynamics)
    assert all(fitted[name] == PARAMETERS[name] for name in model.DYNAMICS)
    assert fitted["emission_coefficient"] == pytest.approx(1.03, rel=1e-9)
    assert fitted["emission_tc1"] == pytest.approx(1.6e-4, rel=1e-6)
    assert fitted["r1_ohm"] == pytest.approx(4700.0, rel=1e-9)
    assert fitted["r1_tc1"] == pytest.approx(0.0, abs=1e-12)
    assert fitted["offset_volts"] == pytest.approx(1e-3, rel=1e-9)
    assert fitted["offset_tc1"] == pytest.approx(1e-6, rel=1e-6)
    assert fitted["active_current"] == pytest.approx(150e-6, rel=1e-9)
    assert fitted["active_tc1"] == pytest.approx(3e-3, rel=1e-6)
    assert model.supply_amps(fitted, 125) == pytest.approx(2e-9 + 150e-6 * (1 + 3e-3 * 65), rel=1e-9)
    for temp in (-40, 0, 60, 100, 125):
        n = 1.03 * (1 + 1.6e-4 * (temp - 60))
        wanted = n * model.BOLTZMANN_Q * (temp + model.KELVIN) * math.log(8) / 4700 * 230 * (414 + 32)
        assert model.output_volts(fitted, temp, 32) == pytest.approx(wanted + 1e-3 + 1e-6 * (temp - 60), rel=1e-9)


def test_fit_needs_the_three_temperatures():
    point = model.BlockPoint(60.0, 0.06, 12e-6, 230.0, 414.0, 0.0, 150e-6)
    with pytest.raises(model.ModelError):
        model.fit([point, point, point], {})


def test_fit_needs_every_dynamic_figure():
    points = [model.BlockPoint(temp, 0.06 * (temp + 273.15) / 333.15, 12e-6, 230.0, 414.0, 0.0, 150e-6)
              for temp in model.FIT_TEMPS_C]
    dynamics = {name: PARAMETERS[name] for name in model.DYNAMICS if name != "buffer_delay"}
    with pytest.raises(model.ModelError, match="buffer_delay"):
        model.fit(points, dynamics)


def test_output_scales_with_the_string_units():
    low = model.output_volts(PARAMETERS, 60, 0)
    high = model.output_volts(PARAMETERS, 60, 63)
    assert high / low == pytest.approx((414 + 63) / 414, rel=1e-12)


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
def test_read_columns_known_answer(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -4.0e+01  9.3e-01 \n 6.0e+01  1.33e+00 \n")
    assert model.read_columns(path, 1) == [[-40.0, 60.0], [0.93, 1.33]]


@pytest.mark.parametrize("text", ["", "-40 0.93 1.0\n", "-40 nan\n", "-40 volts\n"])
def test_read_columns_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_columns(path, 1)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "none.txt", 1)


def test_compiled_model_follows_its_equations(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    osdi = model.compile_model(tmp_path)
    temps = [-40.0, 27.0, 125.0]
    volts = model.sweep(osdi, PARAMETERS, 3.3, 45, temps, tmp_path, "known")
    for temp, value in zip(temps, volts):
        assert value == pytest.approx(model.output_volts(PARAMETERS, temp, 45), abs=1e-7)


def test_compiled_model_reads_each_trim_pin(tmp_path):
    osdi = model.compile_model(tmp_path)
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        value = model.sweep(osdi, PARAMETERS, 3.0, code, [60.0], tmp_path, f"code{code}")[0]
        assert value == pytest.approx(model.output_volts(PARAMETERS, 60.0, code), abs=1e-7)


def test_compile_of_a_broken_source_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, source)


def test_compiled_model_follows_its_enable_sequence(tmp_path):
    osdi = model.compile_model(tmp_path)
    fast = dict(PARAMETERS, core_tau=0.1e-6)
    settle, turn_on = bench.model_wakeup(osdi, fast, 3.3, 32, 27.0, tmp_path)
    assert turn_on == pytest.approx(fast["run_delay"] + fast["buffer_delay"], abs=bench.TURN_ON_S)

    # from the buffer's enable one pole of wake_gm into the bus and the model's own 0.4 pF
    step = model.output_volts(fast, 27.0, 32)
    wake = 12.4e-12 / fast["wake_gm"] * math.log(step / bench.BAND_V)
    assert settle == pytest.approx(fast["run_delay"] + fast["buffer_delay"] + wake, abs=20e-9)


def test_compiled_model_core_rises_after_its_start_up(tmp_path):
    osdi = model.compile_model(tmp_path)
    slow = dict(PARAMETERS, core_tau=1e-6, buffer_delay=10e-9, wake_time=3e-6)
    settle, _ = bench.model_wakeup(osdi, slow, 3.3, 32, 27.0, tmp_path)
    step = model.output_volts(slow, 27.0, 32)
    wanted = slow["startup_delay"] + slow["core_tau"] * math.log(step / bench.BAND_V)
    assert settle == pytest.approx(wanted, abs=50e-9)


def test_self_trim_of_a_low_part_raises_the_code(tmp_path):
    osdi = model.compile_model(tmp_path)
    low = dict(PARAMETERS, r1_ohm=PARAMETERS["r1_ohm"] * 1.01)
    chosen, measured = model.self_trim(osdi, low, 3.3, tmp_path)
    assert measured == pytest.approx(model.output_volts(low, 60.0, trim.NOMINAL_CODE), abs=1e-7)
    assert chosen.code == trim.code_for(measured, 60.0).code


# ---------------------------------------------------------------------------
# Bench readings
# ---------------------------------------------------------------------------
TIMES = [index * 1e-7 for index in range(101)]


def test_crossing_known_answer_and_direction():
    ramp = [time * 1e6 for time in TIMES]                  # 1 V/us
    assert bench.crossing(TIMES, ramp, 2.5, 0.0) == pytest.approx(2.5e-6, rel=1e-9)
    falling = [10 - value for value in ramp]
    assert bench.crossing(TIMES, falling, 7.5, 0.0, rising=False) == pytest.approx(2.5e-6, rel=1e-9)
    with pytest.raises(SimulationError):
        bench.crossing(TIMES, falling, 7.5, 0.0, rising=True)


def test_settled_rise_takes_the_last_rise():
    flag = [3.3 if 1e-6 <= time <= 1.2e-6 or time >= 5.05e-6 else 0.0 for time in TIMES]
    assert bench.settled_rise(TIMES, flag, 1.65, 0.0, 1e-5, "flag") == pytest.approx(5.0e-6 + 0.5e-7, abs=1e-9)


@pytest.mark.parametrize("flag", [[0.0 for _ in TIMES], [3.3 for _ in TIMES],
                                  [3.3 if time < 5e-6 else 0.0 for time in TIMES]])
def test_settled_rise_without_its_event_fails(flag):
    with pytest.raises(SimulationError):
        bench.settled_rise(TIMES, flag, 1.65, 0.0, 1e-5, "flag")


def test_settle_time_known_answer():
    tau = 1e-6
    values = [1 - math.exp(-time / tau) for time in TIMES]
    band = 0.01
    assert bench.settle_time(TIMES, values, 1.0, band, 0.0) == pytest.approx(tau * math.log(1 / band), abs=1e-7)


@pytest.mark.parametrize("rising", [True, False])
def test_steepest_picks_its_direction(rising):
    up = [min(time, 5e-6) * 2e6 for time in TIMES]         # 2 V/us up to 5 us
    down = [10 - min(time, 5e-6) * 1e6 for time in TIMES]  # 1 V/us down
    assert bench.steepest(TIMES, up, 0.0, 1e-5, rising=True) == pytest.approx(2e6, rel=1e-6)
    assert bench.steepest(TIMES, down, 0.0, 1e-5, rising=False) == pytest.approx(1e6, rel=1e-6)
    flat = [1.0 for _ in TIMES]
    with pytest.raises(SimulationError):
        bench.steepest(TIMES, flat, 0.0, 1e-5, rising=rising)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_largest_difference_in_both_orders(order):
    readings = [{"vout": 1.0}, {"vout": 1.2}][::order]
    volts = [1.0 + 2e-3, 1.2 - 4e-3][::order]
    assert bench.compare(readings, volts) == pytest.approx(1.0, rel=1e-9)


def test_compare_of_unequal_lists_fails():
    with pytest.raises(SimulationError):
        bench.compare([{"vout": 1.0}], [1.0, 1.1])
    with pytest.raises(SimulationError):
        bench.compare([], [])


@pytest.mark.parametrize("order", [1, -1])
def test_trimmed_error_known_answer_in_both_orders(order):
    temps = [-40.0, 125.0][::order]
    volts = [trim.line_volts(-40.0) - 2 * trim.SLOPE_V_PER_K, trim.line_volts(125.0) + 0.5 * trim.SLOPE_V_PER_K][::order]
    assert bench.trimmed_error(volts, temps) == pytest.approx(2.0, rel=1e-9)


def test_top_volts_is_above_the_line():
    assert bench.top_volts(60.0) == pytest.approx(trim.line_volts(60.0) * 477 / 446, rel=1e-12)


def test_mean_known_answer():
    ramp = [time * 1e6 for time in TIMES]                  # 1 V/us from 0 to 10 us
    assert bench.mean(TIMES, ramp, 2e-6, 4e-6) == pytest.approx(3.0, rel=1e-9)


def test_mean_of_too_short_a_run_fails():
    with pytest.raises(SimulationError):
        bench.mean(TIMES, TIMES, 9.95e-6, 20e-6)


# ---------------------------------------------------------------------------
# Enable sequence and wake-up
# ---------------------------------------------------------------------------
EDGE, CORE_AT, CORE_TAU, RUN, BUFFER, WAKE_TAU = 2.01e-6, 2.06e-6, 0.2e-6, 2.1e-6, 3.93e-6, 50e-9
STEPS = [index * 1e-9 for index in range(10001)]          # 1 ns apart to 10 us


def sequence_waves(run=RUN, buffer=BUFFER):
    """The blocks' en edge, core start-up with one pole, a run flag that pulses at the edge, buf_en and the bus."""
    def rise(start, tau):
        return [0.0 if time < start else 1 - math.exp(-(time - start) / tau) for time in STEPS]
    flag = [3.3 if time >= run or EDGE <= time < EDGE + 5e-9 else 0.0 for time in STEPS]
    return {
        "v(en)":      [3.3 * min(max((time - 2e-6) / 20e-9, 0.0), 1.0) for time in STEPS],
        "i(vstring)": [12e-6 * value for value in rise(CORE_AT, CORE_TAU)],
        "v(run)":     flag,
        "v(buf_en)":  [3.3 if time >= buffer else 0.0 for time in STEPS],
        "v(out)":     [0.03 + 1.27 * value for value in rise(buffer, WAKE_TAU)],
    }


def test_sequence_known_answer():
    timing = bench.sequence(STEPS, sequence_waves(), 3.3, 27.0, 10e-6)
    band = bench.BAND_C / (27.0 + model.KELVIN)
    assert timing["startup_delay"] == pytest.approx(CORE_AT + CORE_TAU * math.log(2) - EDGE, abs=2e-9)
    assert timing["startup_delay"] + timing["core_tau"] * math.log(1 / band) == pytest.approx(
        CORE_AT + CORE_TAU * math.log(1 / band) - EDGE, abs=2e-9)
    assert timing["run_delay"] == pytest.approx(RUN - EDGE, abs=2e-9)
    assert timing["buffer_delay"] == pytest.approx(BUFFER - RUN, abs=2e-9)
    assert timing["wake_time"] == pytest.approx(WAKE_TAU * math.log(1.27 / bench.BAND_V), abs=2e-9)
    assert timing["wake_gm"] == pytest.approx(bench.BUS_F / WAKE_TAU, rel=0.01)


@pytest.mark.parametrize("waves", [dict(sequence_waves(), **{"v(run)": [0.0 for _ in STEPS]}),
                                   dict(sequence_waves(), **{"v(buf_en)": [0.0 for _ in STEPS]}),
                                   dict(sequence_waves(), **{"i(vstring)": [0.0 for _ in STEPS]}),
                                   dict(sequence_waves(), **{"v(en)": [0.0 for _ in STEPS]}),
                                   dict(sequence_waves(), **{"v(out)": [1.3 for _ in STEPS]}),
                                   sequence_waves(run=4e-6)])
def test_sequence_without_an_event_fails(waves):
    with pytest.raises(SimulationError):
        bench.sequence(STEPS, waves, 3.3, 27.0, 10e-6)


def wakeup_waves(final=1.2, across=None, tap=None):
    """The macro's wake-up: the en edge, and the output rising with 50 ns from 2 us after it."""
    across = model.BOLTZMANN_Q * 1.018 * (27.0 + model.KELVIN) * math.log(8) if across is None else across
    return {
        "v(vout)": [0.0 if time < 4e-6 else final * (1 - math.exp(-(time - 4e-6) / 50e-9)) for time in STEPS],
        "v(en)":   [3.3 * min(max((time - 2e-6) / 20e-9, 0.0), 1.0) for time in STEPS],
        f"v({bench.MACRO}.xcore.ra)": [across for _ in STEPS],
        f"v({bench.MACRO}.xcore.q8)": [0.0 for _ in STEPS],
        f"v({bench.MACRO}.vtap)":     [final if tap is None else tap for _ in STEPS],
    }


def test_wakeup_reading_known_answer():
    settle, reason = bench.wakeup_reading(STEPS, wakeup_waves(), 3.3, 27.0)
    assert reason is None
    assert settle == pytest.approx(4e-6 - 2.01e-6 + 50e-9 * math.log(1.2 / bench.BAND_V), abs=2e-9)


@pytest.mark.parametrize("waves", [wakeup_waves(across=0.0), wakeup_waves(tap=1.0), wakeup_waves(final=0.9)])
def test_wakeup_reading_of_a_failing_part(waves):
    settle, reason = bench.wakeup_reading(STEPS, waves, 3.3, 27.0)
    assert settle is None and reason
