# ---------------------------------------------------------------------------
# checks.py: operating-state checks shared by the benches
# ---------------------------------------------------------------------------
"""A bench that enables the macro reads its figures only from a part that
works: the core at its PTAT point and the buffer following its tap; a
settling time is read only from an output near the nominal line. The same
checks stand in benches/measures.inc for the plain decks."""

import math

from tsense.trim import line_volts

CORE_WINDOW  = 0.20
FOLLOW_V     = 10e-3
LINE_WINDOW  = 0.1
BOLTZMANN_Q  = 8.617333e-5
NPN_NF       = 1.018
NPN_TNF      = 1.5e-4
AREA_RATIO   = 8
KELVIN       = 273.15


def expected_r1_volts(temp_c):
    """dVbe of the 1:8 pair, with the emission coefficient's rise over temperature."""
    emission = NPN_NF * (1 + NPN_TNF * (temp_c - 27.0))
    return emission * BOLTZMANN_Q * (temp_c + KELVIN) * math.log(AREA_RATIO)


def off_ptat(across, temp_c):
    """Why the core is not at its PTAT operating point, or None when the voltage across R1 is within the window."""
    wanted = expected_r1_volts(temp_c)
    if abs(across / wanted - 1) <= CORE_WINDOW:
        return None
    return (f"{across * 1e3:.2f} mV across R1 at {temp_c:g} degC, expected {wanted * 1e3:.2f} mV "
            f"within {CORE_WINDOW:.0%}, so the core is not at its PTAT operating point")


def off_follow(out, tap):
    """Why the buffer does not follow its tap, or None when the output lies within FOLLOW_V of it."""
    if abs(out - tap) <= FOLLOW_V:
        return None
    return (f"the output is {out * 1e3:.2f} mV and the tap {tap * 1e3:.2f} mV, more than "
            f"{FOLLOW_V * 1e3:.0f} mV apart, so the buffer does not follow its tap")


def off_line(out, temp_c):
    """Why the output is off the nominal line, or None when it lies within LINE_WINDOW of it."""
    line = line_volts(temp_c)
    if abs(out - line) <= LINE_WINDOW * line:
        return None
    return f"the final output {out:.4f} V lies more than {LINE_WINDOW:.0%} from the line's {line:.4f} V"
