# ---------------------------------------------------------------------------
# test_trim_bench.py: the trim bench's measurements, known answers and bad input
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from tsense import trim
from tsense.session import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches/trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CODE = trim.NOMINAL_CODE
LINE = trim.line_volts


def reading(temp_c, error_c=0.0, shifts=()):
    """One temperature's readings: error_c off the line at the corner's supply, and (supply, shift_c) at others."""
    volts = LINE(temp_c) + error_c * trim.SLOPE_V_PER_K
    across = bench.expected_r1_volts(temp_c)
    shifted = [(supply, volts + shift_c * trim.SLOPE_V_PER_K, across, volts + shift_c * trim.SLOPE_V_PER_K)
               for supply, shift_c in shifts]
    return (temp_c, (volts, across, volts), shifted)


class FakeSession:
    """Stands in for ngspice: fixed waveforms by name."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


# interpolation and the supply waveform

def test_at_interpolates():
    assert bench.at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert bench.at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 0.25) == pytest.approx(2.5)


def test_at_past_the_end_raises():
    with pytest.raises(SimulationError):
        bench.at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_pwl_ramps_then_steps():
    text = bench.pwl([3.3, 3.0, 3.6])
    start, step, edge = bench.START_US, bench.STEP_US, bench.EDGE_US
    assert text.startswith("[ 0u 0 0.1u 0.33 ")
    assert text.endswith(f" 0.9u 2.97 1u 3.3 {start}u 3.3 {start + edge}u 3.0 "
                         f"{start + step}u 3.0 {start + step + edge}u 3.6 ]")
    assert len(text.split()) == 2 + 2 * (bench.RAMP_STEPS + 1) + 8


def test_pwl_ramp_is_straight():
    fields = bench.pwl([3.0]).strip("[] ").split()
    times = [float(value.rstrip("u")) for value in fields[0::2]]
    volts = [float(value) for value in fields[1::2]]
    for time, volt in zip(times, volts):
        assert volt == pytest.approx(3.0 * time / bench.TRAMP_US, abs=1e-6)
    assert times == sorted(times) and volts[-1] == 3.0


# the settling, follower and core checks

def waveforms(middle_mv, late_mv, across_v, tap_mv=0.0, drop=()):
    """A 1.3326 V output over the last 0.5 us window, 6.5 to 7.0 us, with one sample inside it."""
    times = [0.0, 6.0e-6, 6.5e-6, 6.75e-6, 7.0e-6]
    vout = [0.0, 1.3326, 1.3326, 1.3326 + middle_mv * 1e-3, 1.3326 + late_mv * 1e-3]
    vectors = {"time": times, "v(vout)": vout, "v(xdut.xopen.xcore.ra)": [across_v] * 5,
               "v(xdut.xopen.xcore.q8)": [0.0] * 5, "v(xdut.xopen.vtap)": [1.3326 + tap_mv * 1e-3] * 5}
    return FakeSession({name: vector for name, vector in vectors.items() if name not in drop})


def test_settled_returns_the_late_value():
    wanted = bench.expected_r1_volts(60.0)
    volts, across, tap = bench.settled(waveforms(0.05, 0.1, wanted, tap_mv=2.0), 7.0, "test")
    assert volts == pytest.approx(1.3327)
    assert across == pytest.approx(wanted)
    assert tap == pytest.approx(1.3346)


def test_settled_rejects_a_moving_output():
    with pytest.raises(SimulationError, match="moved"):
        bench.settled(waveforms(0.1, 0.3, bench.expected_r1_volts(60.0)), 7.0, "test")
    with pytest.raises(SimulationError, match="moved"):
        bench.settled(waveforms(-0.1, -0.3, bench.expected_r1_volts(60.0)), 7.0, "test")


@pytest.mark.parametrize("middle_mv, late_mv", [(5.0, 10.5), (-5.0, -10.5), (10.5, 0.0), (-10.5, 0.0)])
def test_settled_fails_a_part_whose_output_swings_beyond_the_follower_bound(middle_mv, late_mv):
    with pytest.raises(bench.PartFails, match="oscillates"):
        bench.settled(waveforms(middle_mv, late_mv, bench.expected_r1_volts(60.0)), 7.0, "test")


@pytest.mark.parametrize("middle_mv, late_mv", [(5.0, 9.9), (-9.9, 0.0)])
def test_settled_stops_the_run_for_a_swing_under_the_follower_bound(middle_mv, late_mv):
    with pytest.raises(SimulationError, match="moved 9.900 mV"):
        bench.settled(waveforms(middle_mv, late_mv, bench.expected_r1_volts(60.0)), 7.0, "test")


@pytest.mark.parametrize("middle_mv", [0.3, -0.3])
def test_settled_rejects_an_excursion_inside_the_window(middle_mv):
    # equal ends 0.5 us apart, as an oscillation whose period divides the window gives
    with pytest.raises(SimulationError, match="0.300 mV"):
        bench.settled(waveforms(middle_mv, 0.0, bench.expected_r1_volts(60.0)), 7.0, "test")


@pytest.mark.parametrize("middle_mv, late_mv", [(0.12, -0.07), (-0.07, 0.12)])
def test_settled_accepts_a_spread_under_the_bound_in_both_orders(middle_mv, late_mv):
    volts, _, _ = bench.settled(waveforms(middle_mv, late_mv, bench.expected_r1_volts(60.0)), 7.0, "test")
    assert volts == pytest.approx(1.3326 + late_mv * 1e-3)


@pytest.mark.parametrize("middle_mv, late_mv", [(0.12, -0.09), (-0.09, 0.12)])
def test_settled_takes_max_minus_min_in_both_orders(middle_mv, late_mv):
    with pytest.raises(SimulationError, match="0.210 mV"):
        bench.settled(waveforms(middle_mv, late_mv, bench.expected_r1_volts(60.0)), 7.0, "test")


@pytest.mark.parametrize("missing", ["v(xdut.xopen.vtap)", "v(vout)", "time"])
def test_settled_without_a_waveform_fails(missing):
    with pytest.raises(KeyError):
        bench.settled(waveforms(0.0, 0.0, bench.expected_r1_volts(60.0), drop=[missing]), 7.0, "test")


@pytest.mark.parametrize("share", [0.85, 1.0, 1.15])
def test_core_inside_its_window(share):
    assert bench.off_ptat(share * bench.expected_r1_volts(60.0), 60.0) is None


@pytest.mark.parametrize("share", [0.0, 0.5, 0.75, 1.25, 2.0])
def test_core_off_its_operating_point(share):
    assert "PTAT operating point" in bench.off_ptat(share * bench.expected_r1_volts(60.0), 60.0)


# the start-up reading

def test_failure_at_startup_accepts_a_working_part():
    assert bench.failure(1.3326, bench.expected_r1_volts(60.0), 1.3326, 60.0) is None


@pytest.mark.parametrize("measured, share", [(1.3326, 0.0), (0.0015, 0.0), (0.0, 1.0), (-0.01, 1.0)])
def test_failure_at_startup_names_a_failing_part(measured, share):
    assert bench.failure(measured, share * bench.expected_r1_volts(60.0), measured, 60.0)


@pytest.mark.parametrize("tap_mv", [9.0, -9.0])
def test_follower_check_accepts_a_tap_within_10_mv(tap_mv):
    assert bench.failure(1.3326, bench.expected_r1_volts(60.0), 1.3326 + tap_mv * 1e-3, 60.0) is None


@pytest.mark.parametrize("tap_mv", [11.0, -11.0])
def test_follower_check_fails_a_tap_more_than_10_mv_away(tap_mv):
    assert "does not follow its tap" in bench.failure(1.3326, bench.expected_r1_volts(60.0), 1.3326 + tap_mv * 1e-3, 60.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.3"])
def test_failure_at_startup_garbled_reading_raises(bad):
    wanted = bench.expected_r1_volts(60.0)
    with pytest.raises(SimulationError):
        bench.failure(bad, wanted, 1.3326, 60.0)
    with pytest.raises(SimulationError):
        bench.failure(1.3326, wanted, bad, 60.0)
    with pytest.raises(SimulationError):
        bench.failure(1.3326, bad, 1.3326, 60.0)


def test_expected_r1_volts_known_answer():
    # 1.018 * kT/q * ln 8 at 27 degC, about 54.75 mV
    assert bench.expected_r1_volts(27.0) == pytest.approx(1.018 * 8.617333e-5 * 300.15 * math.log(8), rel=1e-9)
    assert bench.expected_r1_volts(27.0) == pytest.approx(0.05475, abs=2e-5)


# the figures

def test_figures_on_the_line_are_zero():
    readings = [reading(t, shifts=[(3.0, 0.0), (3.6, 0.0)]) for t in bench.TEMPS_C]
    rows, worst, untrimmed, shift = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert untrimmed == pytest.approx(0.0, abs=1e-9)
    assert shift == pytest.approx(0.0, abs=1e-9)
    assert len(rows) == 3 * len(bench.TEMPS_C)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_error_in_both_orders(order):
    readings = [reading(-40.0, +1.0), reading(60.0, 0.2), reading(125.0, -2.0)][::order]
    _, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_error_at_another_supply(order):
    readings = [reading(-40.0, 0.5, [(3.0, +1.0)]), reading(125.0, -0.3, [(3.0, -0.2)])][::order]
    _, worst, _, shift = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == pytest.approx(1.5)
    assert shift == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_supply_shift_in_both_orders(order):
    readings = [reading(-40.0, 0.0, [(3.0, 0.1), (3.6, -0.4)]), reading(125.0, 0.0, [(3.0, 0.25)])][::order]
    _, _, _, shift = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert shift == pytest.approx(0.4)


def test_figures_untrimmed_from_the_unit_ratio():
    # trimmed onto the line at code 36: back at code 32 the output is 4 units lower
    readings = [reading(-40.0), reading(125.0)]
    _, _, untrimmed, _ = bench.figures(readings, LINE(60.0), 3.3, 36)
    ratio = (trim.FIXED_UNITS + 32) / (trim.FIXED_UNITS + 36)
    assert untrimmed == pytest.approx(abs(trim.error_c(LINE(125.0) * ratio, 125.0)))
    assert untrimmed == pytest.approx(3.53, abs=0.01)


def test_figures_untrimmed_takes_the_60_degc_reading():
    _, _, untrimmed, _ = bench.figures([reading(-40.0)], LINE(60.0) + 0.02, 3.3, CODE)
    assert untrimmed == pytest.approx(5.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.2", True])
def test_figures_garbled_reading_raises(bad):
    with pytest.raises(SimulationError):
        bench.figures([(60.0, (bad, 0.05, LINE(60.0)), [])], LINE(60.0), 3.3, CODE)
    with pytest.raises(SimulationError):
        bench.figures([reading(60.0)], bad, 3.3, CODE)
    with pytest.raises(SimulationError):
        bench.figures([(60.0, (LINE(60.0), 0.05, LINE(60.0)), [(3.0, bad, 0.05, LINE(60.0))])], LINE(60.0), 3.3, CODE)
    with pytest.raises(SimulationError):
        bench.figures([(60.0, (LINE(60.0), bad, LINE(60.0)), [])], LINE(60.0), 3.3, CODE)
    with pytest.raises(SimulationError):
        bench.figures([(60.0, (LINE(60.0), 0.05, bad), [])], LINE(60.0), 3.3, CODE)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_core_off_its_operating_point_fails(order):
    dead = (-40.0, (LINE(-40.0), 0.0, LINE(-40.0)), [])
    readings = [dead, reading(125.0, -2.0)][::order]
    rows, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == bench.FAILED_C
    assert [row[4] for row in rows if row[0] == -40.0] == [bench.FAILED_C]


@pytest.mark.parametrize("volts", [0.0, -0.02])
def test_figures_output_not_positive_fails(volts):
    readings = [reading(-40.0), (125.0, (volts, bench.expected_r1_volts(125.0), volts), []), reading(60.0, 0.0, [(3.0, 0.0)])]
    _, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == bench.FAILED_C


def test_figures_failing_only_at_another_supply():
    readings = [(60.0, (LINE(60.0), bench.expected_r1_volts(60.0), LINE(60.0)), [(3.0, LINE(60.0), 0.0, LINE(60.0))])]
    rows, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == bench.FAILED_C
    assert rows[1][4] == bench.FAILED_C


@pytest.mark.parametrize("order", [1, -1])
def test_figures_output_not_following_its_tap_fails(order):
    apart = (-40.0, (LINE(-40.0), bench.expected_r1_volts(-40.0), LINE(-40.0) + 0.011), [])
    readings = [apart, reading(125.0, -2.0)][::order]
    rows, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == bench.FAILED_C
    assert [row[4] for row in rows if row[0] == -40.0] == [bench.FAILED_C]
    assert [row[4] for row in rows if row[0] == 125.0] == [pytest.approx(-2.0)]


def test_figures_failing_to_follow_only_at_another_supply():
    wanted = bench.expected_r1_volts(60.0)
    readings = [(60.0, (LINE(60.0), wanted, LINE(60.0)), [(3.6, LINE(60.0), wanted, LINE(60.0) - 0.011)])]
    rows, worst, _, _ = bench.figures(readings, LINE(60.0), 3.3, CODE)
    assert worst == bench.FAILED_C
    assert rows[0][4] == pytest.approx(0.0, abs=1e-9) and rows[1][4] == bench.FAILED_C


def test_figures_without_readings_raises():
    with pytest.raises(SimulationError):
        bench.figures([], LINE(60.0), 3.3, CODE)


# the window check shared with the model bench

@pytest.mark.parametrize("values", [[9.0, 3.0, 1.0, 0.5, 2.0], [9.0, 0.5, 1.0, 3.0, 2.0]])
def test_spread_is_max_minus_min_in_both_orders(values):
    # the 9.0 before the window must not count
    moved, last = bench.spread([0.0, 1.0, 2.0, 3.0, 4.0], values, 4.0, 3.0)
    assert moved == pytest.approx(2.5)
    assert last == pytest.approx(2.0)


def test_spread_interpolates_the_window_start():
    moved, last = bench.spread([0.0, 2.0, 4.0], [0.0, 2.0, 2.0], 4.0, 3.0)
    assert moved == pytest.approx(1.0) and last == pytest.approx(2.0)


# carried operating points

CASES = Path(__file__).resolve().parent / "cases" / "trim_state"


def test_chain_goes_outwards_from_the_trim_temperature():
    order = bench.chain(bench.TEMPS_C, 60.0)
    assert [temp for temp, _ in order] == [60.0, 35.0, 10.0, -15.0, -40.0, 85.0, 110.0, 125.0]
    sources = dict(order)
    assert sources[60.0] == () and sources[35.0] == (60.0,)
    assert sources[-40.0] == (-15.0, 10.0)
    assert sources[85.0] == (60.0, 35.0)
    assert sources[125.0] == (110.0, 85.0)


def test_read_state_keeps_the_macro_nodes():
    state = bench.read_state(CASES / "state_60.ic")
    assert state == {"xdut.xopen.xcore.ra": 0.0711, "xdut.xopen.xcore.xq1_1.t": 0.0,
                     "xdut.xopen.xstring.xr1.dt": 2.3e-07, "xdut.xopen.vtap": 1.33166, "vout": 1.33165}


@pytest.mark.parametrize("case, message", [("state_garbled.ic", "not a number"), ("state_no_macro.ic", "no state"),
                                           ("state_missing.ic", "no state to")])
def test_read_state_of_a_bad_file_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        bench.read_state(CASES / case)


def test_nodesets_from_one_state_leave_out_nodes_near_ground():
    lines = bench.nodesets(35.0, [(60.0, bench.read_state(CASES / "state_60.ic"))])
    assert lines == [".nodeset v(xdut.xopen.xcore.ra)=0.0711", ".nodeset v(xdut.xopen.vtap)=1.33166",
                     ".nodeset v(vout)=1.33165"]


def test_nodesets_leave_out_the_string_chain_and_keep_its_taps():
    lines = bench.nodesets(60.0, [(60.0, bench.read_state(CASES / "state_string.ic"))])
    assert lines == [".nodeset v(xdut.xopen.xstring.t7)=1.17576", ".nodeset v(xdut.xopen.xstring.l1_3)=1.17576",
                     ".nodeset v(xdut.xopen.xstring.bit0_n)=3.29981", ".nodeset v(xdut.xopen.iout)=1.41415",
                     ".nodeset v(vout)=1.33165"]


@pytest.mark.parametrize("temp_c, vout", [(10.0, 1.13165), (85.0, 1.43165), (110.0, 1.53165)])
def test_nodesets_move_along_the_line_through_two_states(temp_c, vout):
    near, far = (35.0, bench.read_state(CASES / "state_35.ic")), (60.0, bench.read_state(CASES / "state_60.ic"))
    if temp_c > 60.0:
        near, far = far, near
    lines = dict(line.split("=", 1) for line in bench.nodesets(temp_c, [near, far]))
    assert float(lines[".nodeset v(vout)"]) == pytest.approx(vout, abs=1e-6)
    assert float(lines[".nodeset v(xdut.xopen.xcore.ra)"]) == pytest.approx(0.0711 + (temp_c - 60.0) / 25.0 * 0.005, abs=1e-7)


def test_held_supply_starts_at_its_level_and_steps():
    text = bench.held_pwl([3.3, 3.0, 3.6])
    held, step, edge = bench.HELD_US, bench.STEP_US, bench.EDGE_US
    assert text == f"[ 0 3.3 {held}u 3.3 {held + edge}u 3.0 {held + step}u 3.0 {held + step + edge}u 3.6 ]"
    assert bench.held_pwl([3.0]) == "[ 0 3.0 ]"


@pytest.mark.parametrize("text", ["ngspice failed at tran: doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "tran simulation(s) aborted", "Error: The operating point could not be simulated successfully."])
def test_quiet_rewords_a_handled_complaint(text):
    said = bench.quiet(text)
    assert "Timestep too small" not in said and "simulation(s) aborted" not in said
    assert not said.lstrip().startswith(("Error", "ERROR"))
    assert said.replace("simulations aborted", "simulation(s) aborted") == text.lower()
