# ---------------------------------------------------------------------------
# test_trim.py: production trim known answers and bad input
# ---------------------------------------------------------------------------
import math

import pytest

from tsense import trim

UNITS = trim.FIXED_UNITS + trim.NOMINAL_CODE


def steps_off(temp_c, steps, code=trim.NOMINAL_CODE):
    """An output that is a whole number of string units away from the line, read at code."""
    return trim.line_volts(temp_c) * (trim.FIXED_UNITS + code) / (trim.FIXED_UNITS + code - steps)


# known answers on the line

def test_line_values():
    assert trim.line_volts(27) == pytest.approx(1.2006, abs=1e-9)
    assert trim.line_volts(60) == pytest.approx(1.3326, abs=1e-9)
    assert trim.line_volts(-40) == pytest.approx(0.9326, abs=1e-9)
    assert trim.line_volts(125) == pytest.approx(1.5926, abs=1e-9)


@pytest.mark.parametrize("volts, temp_c", [(1.2006, 27.0), (1.3326, 60.0)])
def test_nominal_line_gives_nominal_code(volts, temp_c):
    result = trim.code_for(volts, temp_c)
    assert result.code == trim.NOMINAL_CODE
    assert not result.clamped
    assert result.exact == pytest.approx(trim.NOMINAL_CODE, abs=1e-6)


def test_error_against_line():
    assert trim.error_c(1.3326, 60) == pytest.approx(0.0, abs=1e-9)
    assert trim.error_c(1.3366, 60) == pytest.approx(1.0, abs=1e-9)
    assert trim.error_c(1.3286, 60) == pytest.approx(-1.0, abs=1e-9)


# steps high and low, both orders

@pytest.mark.parametrize("first, second", [(3, -3), (-3, 3), (1, -5), (-5, 1)])
def test_steps_high_and_low(first, second):
    for steps in (first, second):
        result = trim.code_for(steps_off(60.0, steps), 60.0)
        assert result.code == trim.NOMINAL_CODE - steps, result.report
        assert not result.clamped


def test_high_output_lowers_code():
    high = trim.code_for(1.3326 * 1.01, 60.0).code
    low = trim.code_for(1.3326 / 1.01, 60.0).code
    assert high < trim.NOMINAL_CODE < low
    assert trim.NOMINAL_CODE - high == pytest.approx(0.01 * UNITS, abs=1)
    assert low - trim.NOMINAL_CODE == pytest.approx(0.01 * UNITS, abs=1)


@pytest.mark.parametrize("code", [5, 50])
def test_reading_at_another_code(code):
    on_line = trim.line_volts(-10.0) * (trim.FIXED_UNITS + code) / UNITS
    assert trim.code_for(on_line, -10.0, measured_code=code).code == trim.NOMINAL_CODE
    result = trim.code_for(steps_off(-10.0, 2, code), -10.0, measured_code=code)
    assert result.code == code - 2


def test_half_step_rounds_to_nearest():
    volts = trim.line_volts(60) * UNITS / (UNITS + 0.4)
    assert trim.code_for(volts, 60.0).code == trim.NOMINAL_CODE
    volts = trim.line_volts(60) * UNITS / (UNITS + 0.6)
    assert trim.code_for(volts, 60.0).code == trim.NOMINAL_CODE + 1


# clamping

def test_clamped_high_and_low():
    top = trim.code_for(1.3326 * 0.85, 60.0)
    assert top.code == trim.CODE_MAX and top.clamped and "clamped to 63" in top.report
    bottom = trim.code_for(1.3326 * 1.15, 60.0)
    assert bottom.code == trim.CODE_MIN and bottom.clamped and "clamped to 0" in bottom.report


def test_ends_of_range_not_clamped():
    assert not trim.code_for(steps_off(60.0, -31), 60.0).clamped
    assert trim.code_for(steps_off(60.0, -31), 60.0).code == trim.CODE_MAX
    assert not trim.code_for(steps_off(60.0, 32), 60.0).clamped
    assert trim.code_for(steps_off(60.0, 32), 60.0).code == trim.CODE_MIN


# garbled input

@pytest.mark.parametrize("volts, temp_c, code", [
    (math.nan, 60.0, 32), (math.inf, 60.0, 32), ("abc", 60.0, 32), (None, 60.0, 32),
    (0.0, 60.0, 32), (-1.3, 60.0, 32),
    (1.33, math.nan, 32), (1.33, -40.5, 32), (1.33, 125.5, 32), (1.33, "hot", 32),
    (1.33, 60.0, 64), (1.33, 60.0, -1), (1.33, 60.0, 3.5), (1.33, 60.0, True),
])
def test_garbled_input_raises(volts, temp_c, code):
    with pytest.raises(trim.TrimError):
        trim.code_for(volts, temp_c, measured_code=code)


def test_range_ends_accepted():
    assert trim.code_for(trim.line_volts(-40.0), -40.0).code == trim.NOMINAL_CODE
    assert trim.code_for(trim.line_volts(125.0), 125.0).code == trim.NOMINAL_CODE


# command line

def test_command_line(capsys):
    assert trim.main(["1.3326", "60"]) == 0
    assert "code = 32" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        trim.main(["nan", "60"])
    assert stop.value.code == 2
