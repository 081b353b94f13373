# ---------------------------------------------------------------------------
# test_measures.py: the benches' ngspice measurements, known answers and bad input
# ---------------------------------------------------------------------------
"""ngspice must be on PATH. Without it these tests fail, they are not skipped."""

import math

import pytest

from spice_cases import run

TAU_US = 1.0


# settling

def test_settle_exponential_known_answer():
    figures, log = run("settle_exponential.sp")
    assert figures["rising_us"] == pytest.approx(TAU_US * math.log(1.2 / 2e-3), abs=0.01), log
    assert figures["falling_us"] == pytest.approx(TAU_US * math.log(1.2 / 2e-3), abs=0.01), log
    assert figures["narrow_us"] == pytest.approx(TAU_US * math.log(1.2 / 1e-3), abs=0.01), log


def test_settle_takes_the_last_excursion_in_both_orders():
    figures, log = run("settle_excursions.sp")
    assert figures["big_first_2mv"] == pytest.approx(8.5, abs=0.01), log
    assert figures["big_first_5mv"] == pytest.approx(3.5, abs=0.01), log
    assert figures["small_first_2mv"] == pytest.approx(8.5, abs=0.01), log
    assert figures["small_first_5mv"] == pytest.approx(8.5, abs=0.01), log


def test_settle_before_the_start_is_negative():
    figures, log = run("settle_excursions.sp")
    assert figures["before_start"] == pytest.approx(3.5 - 4.0, abs=0.01), log


def test_line_check_catches_a_stuck_or_far_output():
    figures, log = run("line_check.sp")
    assert figures["on_line"] == 0 and figures["low_9pct"] == 0 and figures["high_9pct"] == 0, log
    assert figures["low_11pct"] == 1 and figures["high_11pct"] == 1 and figures["stuck"] == 1, log
    assert figures["kept_us"] == 0, log
    assert figures["low_us"] == 1000 and figures["stuck_us"] == 1000, log


def test_line_settle_known_answer_and_off_line():
    figures, log = run("line_settle.sp")
    assert figures["good_us"] == pytest.approx(TAU_US * math.log(1.2006 / 2e-3), abs=0.01), log
    assert figures["stuck_us"] == 1000, log


# settling with the core and follower checks

def test_dead_core_floating_into_the_line_window_fails_at_both_ends():
    # 0.916 V at -40 degC and 1.708 V at 125 degC lie inside the 10 % window
    figures, log = run("checked_settle.sp")
    assert figures["cold_dead_us"] == 1000 and figures["hot_dead_us"] == 1000, log


def test_working_core_keeps_its_time_and_a_negative_one_becomes_zero():
    figures, log = run("checked_settle.sp")
    assert figures["cold_raw_us"] == pytest.approx(-2.0, abs=0.01), log
    assert figures["cold_good_us"] == 0, log
    assert figures["hot_good_us"] == pytest.approx(0.2 * math.log(1.708 / 2e-3), abs=0.01), log


def test_follower_check_alone_fails_an_output_away_from_its_tap():
    figures, log = run("checked_follow.sp")
    wanted = TAU_US * math.log(1.2006 / 2e-3)
    assert figures["tap_high_9mv_us"] == pytest.approx(wanted, abs=0.01), log
    assert figures["tap_low_9mv_us"] == pytest.approx(wanted, abs=0.01), log
    assert figures["tap_high_11mv_us"] == 1000 and figures["tap_low_11mv_us"] == 1000, log


def test_core_check_alone_fails_a_core_off_its_ptat_point():
    figures, log = run("checked_follow.sp")
    wanted = TAU_US * math.log(1.2006 / 2e-3)
    assert figures["core_low_15pct_us"] == pytest.approx(wanted, abs=0.01), log
    assert figures["core_high_15pct_us"] == pytest.approx(wanted, abs=0.01), log
    assert figures["core_low_25pct_us"] == 1000 and figures["core_high_25pct_us"] == 1000, log


# core offset

def kt_q(temp_c):
    return 8.617333e-5 * (temp_c + 273.15)


def test_core_offset_known_answer_both_signs():
    figures, log = run("core_offset.sp")
    assert figures["q1_high"] == pytest.approx(0.1 + kt_q(27) * math.log(1.01) * 1e3, abs=1e-4), log
    assert figures["r1_high"] == pytest.approx(0.1 - kt_q(27) * math.log(1.01) * 1e3, abs=1e-4), log
    assert figures["equal"] == pytest.approx(-0.2, abs=1e-6), log


def test_core_offset_scales_with_temperature():
    figures, log = run("core_offset_hot.sp")
    assert figures["q1_high"] == pytest.approx(0.1 + kt_q(125) * math.log(1.01) * 1e3, abs=1e-4), log


# supply current

def test_drawn_current_sign_and_unit():
    figures, log = run("supply_current.sp")
    assert figures["big_ua"] == pytest.approx(100.0, rel=1e-6), log
    assert figures["small_na"] == pytest.approx(100.0, rel=1e-6), log


def test_checked_current_known_answer_and_failing_part():
    figures, log = run("supply_checked.sp")
    assert figures["good_ua"] == pytest.approx(100.0, rel=1e-6), log
    assert figures["good_na"] == pytest.approx(100.0, rel=1e-6), log
    assert figures["dead_ua"] == 1000 and figures["dead_na"] == 1000 and figures["apart_ua"] == 1000, log


def test_checked_current_without_its_measure_fails():
    figures, log = run("supply_checked.sp")
    assert figures["late_ua"] == 1000 and figures["late_na"] == 1000 and figures["unread_tap_ua"] == 1000, log


# loop margin

def two_pole_margin(gain=1000.0, pole1=1e3, pole2=1e6):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/pole1)(1 + jf/pole2)), by bisection."""
    def magnitude(freq):
        return gain / math.sqrt((1 + (freq / pole1) ** 2) * (1 + (freq / pole2) ** 2))
    low, high = pole1, 100 * pole2
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return ugf, 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))


def test_loop_margin_two_pole_known_answer():
    figures, log = run("loop_two_pole.sp")
    ugf, margin = two_pole_margin()
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01), log
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5), log


@pytest.mark.parametrize("case", ["loop_failed_part.sp", "loop_no_crossing.sp"])
def test_loop_margin_is_zero_for_a_failing_part_or_no_crossing(case):
    figures, log = run(case)
    assert figures["phase_margin_deg"] == 0 and figures["ugf_mhz"] == 0, log


# buffer offset

def test_buffer_offset_sign_and_unit():
    figures, log = run("buffer_offset.sp")
    assert figures["above_mv"] == pytest.approx(1.5, abs=1e-6), log
    assert figures["below_mv"] == pytest.approx(-0.7, abs=1e-6), log


# checked offsets

def checked_offsets(seed):
    figures, log = run(f"checked_offset_seed{seed}.sp")
    return figures, log


@pytest.mark.parametrize("seed", [1, 2])
def test_checked_offsets_of_a_working_part(seed):
    figures, log = checked_offsets(seed)
    assert figures["core_good_mv"] == pytest.approx(0.1 + kt_q(27) * math.log(1.01) * 1e3, abs=1e-4), log
    assert figures["buffer_good_mv"] == pytest.approx(1.5, abs=1e-6), log


FAILING = ["core_dead_mv", "buffer_dead_mv", "core_apart_mv", "buffer_high_mv", "buffer_low_mv"]


@pytest.mark.parametrize("seed", [1, 2])
def test_checked_offsets_of_a_failing_part_fail_a_sigma_row(seed):
    figures, log = checked_offsets(seed)
    for name in FAILING:
        assert 500 <= figures[name] <= 1500, (name, log)


def test_checked_offsets_of_a_failing_part_differ_from_seed_to_seed():
    first, log = checked_offsets(1)
    second, other = checked_offsets(2)
    for name in FAILING:
        assert abs(first[name] - second[name]) > 1, (name, log, other)


# core operating-point window

def test_core_window_known_answer():
    figures, log = run("core_window.sp")
    for temp_c, name in ((27, "dvbe_27_mv"), (125, "dvbe_125_mv")):
        wanted = 1.018 * (1 + 1.5e-4 * (temp_c - 27)) * kt_q(temp_c) * math.log(8) * 1e3
        assert figures[name] == pytest.approx(wanted, rel=1e-6), log
    assert figures["inside_low"] == 0 and figures["inside_high"] == 0, log
    assert figures["outside_low"] == 1 and figures["outside_high"] == 1 and figures["dead"] == 1, log


# worse of two runs

def test_worse_of_in_both_orders():
    figures, log = run("worse_of.sp")
    assert figures["first_larger"] == 2.5 and figures["second_larger"] == 2.5, log
    assert figures["equal"] == 1.5 and figures["one_negative"] == 0.25, log


# garbled input

@pytest.mark.parametrize("case, figure", [("settle_missing_vector.sp", "missing_us"),
                                          ("checked_settle_missing.sp", "missing_us"),
                                          ("loop_unchecked.sp", "phase_margin_deg"),
                                          ("core_offset_no_current.sp", "dead"),
                                          ("peaks_missing_vector.sp", "missing_v"),
                                          ("peaks_missing_vector.sp", "missing_mv"),
                                          ("hold_no_pull.sp", "dead"),
                                          ("hold_missing_vector.sp", "missing_pct"),
                                          ("charged_missing_vector.sp", "missing_above_v"),
                                          ("charged_missing_vector.sp", "missing_below_v"),
                                          ("charged_missing_vector.sp", "missing_low_v"),
                                          ("sample_missing_vector.sp", "missing_spread_mv"),
                                          ("sample_missing_vector.sp", "missing_worst_mv")])
def test_garbled_input_fails(case, figure):
    figures, log = run(case)
    assert figure not in figures, log
    assert "Error" in log


# peaks for the datasheet

def test_peak_after_the_edge_ignores_what_came_before_in_both_orders():
    figures, log = run("peaks.sp")
    assert figures["big_after_2us"] == pytest.approx(1.3, abs=1e-6), log
    assert figures["big_from_0us"] == pytest.approx(2.0, abs=1e-6), log
    assert figures["small_after_2us"] == pytest.approx(2.0, abs=1e-6), log


def test_dip_is_the_depth_below_the_final_value_after_the_edge():
    figures, log = run("peaks.sp")
    assert figures["deep_dip_2us_mv"] == pytest.approx(30, abs=1e-3), log
    assert figures["deep_dip_0us_mv"] == pytest.approx(500, abs=1e-3), log
    assert figures["shallow_dip_2us_mv"] == pytest.approx(500, abs=1e-3), log
    assert figures["over_dip_2us_mv"] == pytest.approx(0, abs=1e-6), log


# start-up hold

def test_hold_ratio_known_answer_and_smallest_in_every_position():
    figures, log = run("hold_ratio.sp")
    assert figures["first_less"] == 1.5 and figures["second_less"] == 1.5, log
    assert figures["single"] == pytest.approx(8.0, rel=1e-9), log
    for name in ("low_least", "high_least", "back_least"):
        assert figures[name] == pytest.approx(4.0, rel=1e-9), (name, log)


def test_hold_ratio_of_a_working_part_and_of_one_whose_r1_moves():
    figures, log = run("hold_ratio.sp")
    assert figures["good"] == pytest.approx(6.0, rel=1e-9), log
    assert figures["moved_inside"] == pytest.approx(6.0, rel=1e-9), log
    assert figures["moved_outside"] == 0, log


def test_hold_ratio_of_a_dead_core_or_a_missed_reading_is_zero():
    figures, log = run("hold_ratio.sp")
    for name in ("dead", "low_core", "unread_copy", "unread_pull", "unread_r1"):
        assert figures[name] == 0, (name, log)


def test_r1_excursion_known_answer_after_the_start():
    figures, log = run("hold_excursion.sp")
    assert figures["dip_pct"] == pytest.approx(5.0, abs=1e-3), log
    assert figures["rise_pct"] == pytest.approx(3.0, abs=1e-3), log
    assert figures["from_0_pct"] == pytest.approx(20.0, abs=1e-3), log


def test_branch_fired_by_a_moved_r1_or_a_rising_start_up_node():
    figures, log = run("hold_ratio.sp")
    assert figures["quiet"] == 0 and figures["s_just_below"] == 0, log
    assert figures["s_high"] == 1 and figures["r1_moved"] == 1 and figures["both"] == 1, log


# charged wake-up

def test_rail_excursions_after_the_edge_in_both_orders():
    figures, log = run("charged_excursions.sp")
    assert figures["first_above_v"] == pytest.approx(0.2, abs=1e-6), log
    assert figures["later_above_v"] == pytest.approx(0.5, abs=1e-6), log
    assert figures["first_all_v"] == pytest.approx(0.5, abs=1e-6), log
    assert figures["deep_below_v"] == pytest.approx(0.2, abs=1e-6), log
    assert figures["shal_below_v"] == pytest.approx(0.5, abs=1e-6), log
    assert figures["deep_low_v"] == pytest.approx(-0.2, abs=1e-6), log
    assert figures["shal_low_v"] == pytest.approx(-0.5, abs=1e-6), log


def test_rail_excursions_are_negative_inside_the_rails():
    figures, log = run("charged_excursions.sp")
    assert figures["mid_above_v"] == pytest.approx(1.2 - 3.3, abs=1e-6), log
    assert figures["mid_below_v"] == pytest.approx(-1.2, abs=1e-6), log


def test_worst_excursion_over_nodes_in_both_orders():
    figures, log = run("charged_excursions.sp")
    assert figures["worst_fl_v"] == pytest.approx(0.5, abs=1e-6), log
    assert figures["worst_lf_v"] == pytest.approx(0.5, abs=1e-6), log


def test_charged_settle_keeps_the_time_only_inside_every_bound():
    figures, log = run("charged_settle.sp")
    assert figures["inside_us"] == pytest.approx(1.5, abs=1e-9), log
    assert figures["rails_in_us"] == pytest.approx(1.5, abs=1e-9), log
    for name in ("above_us", "below_us", "low_us", "high_us", "failed_us"):
        assert figures[name] == pytest.approx(1000, abs=1e-9), (name, log)


# sampling by the ADC

def test_worst_sample_is_picked_in_both_orders_above_and_below():
    figures, log = run("sample_error.sp")
    for name in ("low_first_mv", "low_last_mv", "high_first_mv", "high_last_mv"):
        assert figures[name] == pytest.approx(1.4, abs=1e-6), (name, log)


def test_spread_known_answer_leaves_out_the_points_outside_the_window():
    figures, log = run("sample_error.sp")
    assert figures["flat_mv"] == pytest.approx(0, abs=1e-6), log
    assert figures["rising_mv"] == pytest.approx(0.5, abs=1e-6), log
    assert figures["whole_mv"] == pytest.approx(1.0, abs=1e-6), log


def test_checked_sample_keeps_the_figure_of_a_working_part_on_a_settled_bus():
    figures, log = run("sample_error.sp")
    assert figures["good_mv"] == pytest.approx(0.35, abs=1e-9), log


def test_checked_sample_of_a_failing_part_or_a_moving_bus_is_1000_mv():
    figures, log = run("sample_error.sp")
    for name in ("dead_core_mv", "apart_mv", "off_line_mv", "moving_mv"):
        assert figures[name] == 1000, (name, log)


def test_checked_sample_with_a_missing_sample_or_reading_is_1000_mv():
    figures, log = run("sample_error.sp")
    for name in ("unsampled_mv", "unsettled_mv", "unread_r1_mv", "unread_tap_mv"):
        assert figures[name] == 1000, (name, log)
