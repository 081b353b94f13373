# ---------------------------------------------------------------------------
# trim.py: production one-point gain trim of tsense
# ---------------------------------------------------------------------------
"""Turns one measured output at a known die temperature into a trim code.

The output is V = I_PTAT * R_unit * (FIXED_UNITS + code), so a code changes
the gain by whole string units. One reading at code k, temperature T gives the
gain error against the nominal transfer line, and the code whose unit count
removes it is

    code = (FIXED_UNITS + k) * V_line(T) / V_measured - FIXED_UNITS

rounded to the nearest integer and clamped to the code range.
"""

import dataclasses
import math

SLOPE_V_PER_K = 4.000e-3
KELVIN        = 273.15
FIXED_UNITS   = 414
CODE_MIN      = 0
CODE_MAX      = 63
NOMINAL_CODE  = 32
TEMP_MIN_C    = -40.0
TEMP_MAX_C    = 125.0


class TrimError(ValueError):
    """A reading that can't give a code."""


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    exact: float
    clamped: bool
    report: str


def line_volts(temp_c):
    """The nominal transfer line."""
    return SLOPE_V_PER_K * (temp_c + KELVIN)


def error_c(volts, temp_c):
    """Temperature error of an output against the nominal line, in degC."""
    return volts / SLOPE_V_PER_K - KELVIN - temp_c


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{name} is not finite: {value!r}")
    return number


def code_for(volts, temp_c, measured_code=NOMINAL_CODE, fixed_units=FIXED_UNITS):
    """The trim for one reading of the output (volts) at a die temperature (degC), taken at measured_code."""
    volts = _finite("the measured output", volts)
    temp_c = _finite("the die temperature", temp_c)
    if volts <= 0:
        raise TrimError(f"the measured output must be positive, not {volts:g} V")
    if not TEMP_MIN_C <= temp_c <= TEMP_MAX_C:
        raise TrimError(f"the die temperature {temp_c:g} degC is outside {TEMP_MIN_C:g} to {TEMP_MAX_C:g} degC")
    if isinstance(measured_code, bool) or not isinstance(measured_code, int) or not CODE_MIN <= measured_code <= CODE_MAX:
        raise TrimError(f"the measured code must be an integer from {CODE_MIN} to {CODE_MAX}, not {measured_code!r}")

    exact = (fixed_units + measured_code) * line_volts(temp_c) / volts - fixed_units
    code = min(max(round(exact), CODE_MIN), CODE_MAX)
    clamped = not CODE_MIN - 0.5 <= exact <= CODE_MAX + 0.5
    report = (f"{volts:.5f} V at {temp_c:g} degC and code {measured_code} "
              f"({error_c(volts, temp_c):+.2f} degC against the line) needs code {exact:.2f}")
    if clamped:
        report += f", outside the range, so it is clamped to {code}"
    else:
        report += f", set to {code}"
    return Trim(code, exact, clamped, report)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="one-point gain trim of tsense")
    parser.add_argument("volts", help="the measured output, V")
    parser.add_argument("temp_c", help="the die temperature, degC")
    parser.add_argument("--code", type=int, default=NOMINAL_CODE, help="the code the output was measured at")
    args = parser.parse_args(argv)
    try:
        trim = code_for(args.volts, args.temp_c, args.code)
    except TrimError as error:
        parser.exit(2, f"trim: {error}\n")
    print(trim.report)
    print(f"code = {trim.code}")
    return 1 if trim.clamped else 0


if __name__ == "__main__":
    raise SystemExit(main())
