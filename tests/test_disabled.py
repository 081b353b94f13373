# ---------------------------------------------------------------------------
# test_disabled.py: disabled-output measurements on known loads
# ---------------------------------------------------------------------------
"""ngspice must be on PATH. Without it these tests fail, they are not skipped."""

import math

import pytest

from spice_cases import run

VDD    = 3.3
LOAD_F = 0.5e-12
LOAD_R = 100e6


# capacitor

def test_capacitor_known_answer():
    figures, log = run("disabled_capacitor.sp")
    assert figures["cap_pf"] == pytest.approx(LOAD_F * 1e12, rel=0.01), log
    assert figures["swing_pf"] == pytest.approx(LOAD_F * 1e12, rel=0.01), log
    assert figures["up_pc"] == pytest.approx(LOAD_F * VDD * 1e12, rel=0.01), log
    assert figures["down_pc"] == pytest.approx(-LOAD_F * VDD * 1e12, rel=0.01), log
    assert abs(figures["leak_na"]) < 1e-3, log



def test_window_peak_known_answer():
    # 0.5 V at 1 MHz drives 2 pi f C A into the capacitor; the 1.6 V ramp in 1 us drives C dV/dt.
    figures, log = run("disabled_capacitor.sp")
    assert figures["sine_peak_ua"] == pytest.approx(2 * math.pi * 1e6 * LOAD_F * 0.5 * 1e6, rel=0.01), log
    assert figures["ramp_peak_ua"] == pytest.approx(LOAD_F * 1.6 / 1e-6 * 1e6, rel=0.01), log

# resistor: leakage picked in both orders, no capacitance

def test_resistor_to_ground_largest_at_vdd():
    figures, log = run("disabled_resistor_low.sp")
    assert figures["leak_low_na"] == pytest.approx(0.0, abs=1e-3), log
    assert figures["leak_mid_na"] == pytest.approx(1.6 / LOAD_R * 1e9, rel=0.01), log
    assert figures["leak_high_na"] == pytest.approx(VDD / LOAD_R * 1e9, rel=0.01), log
    assert figures["leak_na"] == pytest.approx(VDD / LOAD_R * 1e9, rel=0.01), log
    assert abs(figures["cap_pf"]) < 1e-3, log


def test_resistor_to_rail_largest_at_0v_as_a_magnitude():
    figures, log = run("disabled_resistor_high.sp")
    assert figures["leak_low_na"] == pytest.approx(-VDD / LOAD_R * 1e9, rel=0.01), log
    assert figures["leak_na"] == pytest.approx(VDD / LOAD_R * 1e9, rel=0.01), log
    assert abs(figures["cap_pf"]) < 1e-3, log


def test_swing_takes_the_larger_edge_in_both_orders():
    # Up window: 1 us at 0 V, 1 us ramp, 2 us at the top. Down window: 1 us ramp, 2 us at 0 V.
    ramp_pc, hold_pc = 1e-6 * VDD / 2 / LOAD_R * 1e12, 2e-6 * VDD / LOAD_R * 1e12
    low, log_low = run("disabled_resistor_low.sp")
    assert low["up_pc"] == pytest.approx(ramp_pc + hold_pc, rel=0.02), log_low
    assert low["down_pc"] == pytest.approx(ramp_pc, rel=0.02), log_low
    assert low["swing_pf"] == pytest.approx((ramp_pc + hold_pc) / VDD, rel=0.02), log_low
    high, log_high = run("disabled_resistor_high.sp")
    assert high["down_pc"] == pytest.approx(-(ramp_pc + hold_pc), rel=0.02), log_high
    assert high["up_pc"] == pytest.approx(-(ramp_pc + hold_pc / 2), rel=0.02), log_high
    assert high["swing_pf"] == pytest.approx((ramp_pc + hold_pc) / VDD, rel=0.02), log_high


# garbled input

def test_run_shorter_than_the_windows_gives_no_figure():
    figures, log = run("disabled_short_run.sp")
    assert "Error" in log
    for name in ("leak_na", "cap_pf", "swing_pf"):
        assert name not in figures, log
