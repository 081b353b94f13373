#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py: one-point trim at 60 degC, error over temperature
# ---------------------------------------------------------------------------
"""Command bench. Starts the macro with en at 60 degC at the nominal code,
trims it with the production trim module, and measures the trimmed output
from -40 to 125 degC in the same ngspice session, so one mismatch draw holds
throughout. Also measures at the ends of the supply range with the chosen
code, since a part is trimmed at one supply and used at another. The error
before trim is read at 60 degC and, at the other temperatures, taken from the
trimmed output scaled by the string's unit ratio, since the taps divide one
string current.

Each temperature point is one transient that ramps the supply up from 0 V
with the chosen code on the trim pins, starts the macro with en and then
moves the supply to the other ends of its range in 1 us each, because the
enabled macro has no operating point that ngspice finds directly: its core
has a zero-current state, and Newton iteration from zero does not converge.
The disabled macro's operating point at full supply did not converge in
every mismatch sample either, so the transient starts from 0 V. The ramp
is given in 100 ns pieces, because with the 100 ns step limit of the
settled stretches a plain ramp stalled the simulator in the npn units of
some samples.
Each reading waits 4 us after a supply move, since the output takes about
3 us to settle to 0.1 mV after one at slow_cold and -40 degC. The first
reading waits 7 us after the en edge, because at fast_hot and -40 degC the
output still moves by up to 0.25 mV until about 6 us after it."""

import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import trim                      # noqa: E402
from tsense.checks import expected_r1_volts, off_follow, off_ptat  # noqa: E402
from tsense.harness import macro_deck  # noqa: E402
from tsense.session import Session, SimulationError  # noqa: E402

TRIM_TEMP_C    = 60.0
TEMPS_C        = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0]
SUPPLIES_V     = [3.0, 3.6]
TRAMP_US       = 1.0
RAMP_STEPS     = 10
TON_US         = 2.0
START_US       = 9.0
STEP_US        = 5.0
SETTLE_US      = 0.5
SETTLED_MV     = 0.2
MOVING_MV      = 10.0
EDGE_US        = 1.0
FAILED_C       = 1000.0
BITS           = ["vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
PROBES         = ["v(vout)", "v(xdut.xopen.xcore.ra)", "v(xdut.xopen.xcore.q8)", "v(xdut.xopen.vtap)"]


class PartFails(Exception):
    """The part does not work at a reading, which fails its rows rather than the run."""


def deck(header, netlist, vdd):
    return macro_deck("tsense trim bench", header, netlist, vdd, TON_US, [".save " + " ".join(PROBES)])


def at(times, values, time):
    """Linear interpolation of a waveform."""
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SimulationError(f"the run ended before {time * 1e6:.2f} us")


def window(times, values, start, end):
    """The values of a waveform from start to end, with both ends interpolated."""
    inside = [value for time, value in zip(times, values) if start < time < end]
    return [at(times, values, start), *inside, at(times, values, end)]


def settled(session, time_us, where):
    """The output, the voltage across R1 and the tap at the end of a window, after checking that the output has settled.

    The output must stay within SETTLED_MV over the whole last SETTLE_US, so
    that an oscillation whose period divides the window does not pass. An
    output that moves by more than the follower check allows (MOVING_MV) is
    a part that fails, while a smaller movement is a reading taken too early
    and stops the run."""
    times = session.vector("time")
    end, start = time_us * 1e-6, (time_us - SETTLE_US) * 1e-6
    output = window(times, session.vector("v(vout)"), start, end)
    spread = max(output) - min(output)
    if spread > MOVING_MV * 1e-3:
        raise PartFails(f"{where}: the output moved {spread * 1e3:.3f} mV in the last {SETTLE_US} us, so the part oscillates")
    if spread > SETTLED_MV * 1e-3:
        raise SimulationError(f"{where}: the output moved {spread * 1e3:.3f} mV in the last {SETTLE_US} us")
    across = at(times, session.vector("v(xdut.xopen.xcore.ra)"), end) - at(times, session.vector("v(xdut.xopen.xcore.q8)"), end)
    tap = at(times, session.vector("v(xdut.xopen.vtap)"), end)
    return output[-1], across, tap


def failure(volts, across, tap, temp_c):
    """Why a part fails at a reading, or None when it works there.

    A core that is not at its PTAT operating point, an output that does not
    follow its tap, or an output that is not positive, is a part that fails,
    not a failed simulation."""
    where = f"at {temp_c:g} degC"
    volts = _finite_volts(volts, f"the reading {where}")
    across = _finite_volts(across, f"the voltage across R1 {where}")
    tap = _finite_volts(tap, f"the tap {where}")
    reason = off_ptat(across, temp_c) or off_follow(volts, tap)
    if reason is None and volts <= 0:
        reason = f"the output is {volts * 1e3:.2f} mV {where}"
    return reason


def pwl(levels):
    """A supply that ramps up from 0 V to the first level in RAMP_STEPS straight pieces, then steps to each next one, STEP_US apart after START_US.

    Each piece's corner is a breakpoint, where the simulator cuts its step,
    so the ramp is crossed in short steps while the settled stretches may
    take long ones."""
    points = [f"{TRAMP_US * index / RAMP_STEPS:.6g}u {levels[0] * index / RAMP_STEPS:.6g}" for index in range(RAMP_STEPS + 1)]
    for index, level in enumerate(levels[1:]):
        time = START_US + index * STEP_US
        points += [f"{time}u {levels[index]}", f"{time + EDGE_US}u {level}"]
    return "[ " + " ".join(points) + " ]"


def windows(session, temp_c, vdd, code):
    """One transient at a temperature: the chosen code at the corner's supply, then the other supplies.

    The code is set while the macro is off, as production programs it, because
    stepping several trim pins inside a run stalls the simulator."""
    supplies = [supply for supply in SUPPLIES_V if abs(supply - vdd) > 1e-6]
    for bit, name in enumerate(BITS):
        session.command(f"alter {name} dc = {vdd * (code >> (5 - bit) & 1)}")
    session.command(f"alter @vsup[pwl] = {pwl([vdd] + supplies)}")
    session.command(f"option temp={temp_c:g}")
    session.command(f"tran 10n {START_US + len(supplies) * STEP_US}u 0 100n")
    ends = [START_US + index * STEP_US for index in range(1 + len(supplies))]
    trimmed = settled(session, ends[0], f"code {code} at {temp_c:g} degC")
    shifted = [(supply, *settled(session, end, f"code {code} at {temp_c:g} degC, {supply:g} V"))
               for supply, end in zip(supplies, ends[1:])]
    return trimmed, shifted


def figures(readings, measured, vdd, code):
    """The bench's figures from its readings.

    readings holds, for each temperature, (temp_c, (trimmed, across, tap),
    shifted) with shifted a list of (supply, volts, across, tap) at the other
    supplies, all with the chosen code. Returns the table rows, the worst trimmed error over
    every temperature and supply, the worst error before trim (the 60 degC
    reading at the nominal code, and each trimmed reading scaled back to the
    nominal code by the string's unit ratio) and the largest supply shift,
    all in degC. A reading with the core off its PTAT operating point, an
    output that does not follow its tap, or an output that is not positive,
    is a part that fails there and counts as FAILED_C."""
    if not readings:
        raise SimulationError("no temperature point was read")
    rows = []
    worst = 0.0
    untrimmed = abs(trim.error_c(_finite_volts(measured, "the reading at 60 degC"), TRIM_TEMP_C))
    supply_shift = 0.0
    for temp_c, (trimmed, across, tap), shifted in readings:
        error = _error_c(trimmed, across, tap, temp_c)
        plain = trimmed * (trim.FIXED_UNITS + trim.NOMINAL_CODE) / (trim.FIXED_UNITS + code)
        untrimmed = max(untrimmed, abs(trim.error_c(plain, temp_c)))
        worst = max(worst, abs(error))
        rows.append([temp_c, vdd, code, trimmed, error, trim.error_c(plain, temp_c), across, tap])
        for supply, volts, across_shifted, tap_shifted in shifted:
            error = _error_c(volts, across_shifted, tap_shifted, temp_c)
            worst = max(worst, abs(error))
            supply_shift = max(supply_shift, abs(volts - trimmed) / trim.SLOPE_V_PER_K)
            rows.append([temp_c, supply, code, volts, error, math.nan, across_shifted, tap_shifted])
    return rows, worst, untrimmed, supply_shift


def _error_c(volts, across, tap, temp_c):
    """The error of a reading against the line, or FAILED_C where the part fails."""
    return FAILED_C if failure(volts, across, tap, temp_c) is not None else trim.error_c(volts, temp_c)


def _finite_volts(value, name):
    """A reading that is a finite number, or a failed run."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{name} is not a finite voltage: {value!r}")
    return float(value)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    session = Session(log=lambda line: print(line, flush=True))
    session.load(deck(header, netlist, vdd))

    # start-up at the trim temperature, nominal code, on the harness's ramp
    session.command(f"option temp={TRIM_TEMP_C:g}")
    session.command(f"tran 10n {START_US}u 0 100n")
    try:
        measured, across, tap = settled(session, START_US, "start-up at 60 degC")
    except PartFails as reason:
        return report_failed(reason)
    reason = failure(measured, across, tap, TRIM_TEMP_C)
    if reason is not None:
        return report_failed(reason, measured)

    # production trim
    chosen = trim.code_for(measured, TRIM_TEMP_C, trim.NOMINAL_CODE)
    print(f"trim: {chosen.report}")

    # sweep
    try:
        readings = [(temp_c, *windows(session, temp_c, vdd, chosen.code)) for temp_c in TEMPS_C]
    except PartFails as reason:
        print(f"code = {chosen.code}")
        return report_failed(reason, measured)
    rows, worst, untrimmed, supply_shift = figures(readings, measured, vdd, chosen.code)

    with open(folder / "trim_sweep.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["temp_c", "vdd_v", "code", "vout_v", "error_c", "untrimmed_error_c", "r1_volts", "tap_v"])
        table.writerows(rows)
    for temp_c, supply, code, volts, error, *_ in rows:
        print(f"point {temp_c:7.1f} degC {supply:4.2f} V code {code:2d}: vout {volts:.5f} V, error {error:+.3f} degC")

    print(f"code = {chosen.code}")
    print(f"clamped = {int(chosen.clamped)}")
    print(f"measured_v = {measured:.6f}")
    print(f"untrimmed_error_c = {untrimmed:.4f}")
    print(f"supply_shift_c = {supply_shift:.4f}")
    print(f"error_c = {worst:.4f}")


def report_failed(reason, measured=None):
    """The figures of a part that does not work, each failing its row."""
    print(f"trim: the part fails, {reason}")
    if measured is not None:
        print(f"measured_v = {measured:.6f}")
        print(f"untrimmed_error_c = {abs(trim.error_c(measured, TRIM_TEMP_C)):.4f}")
    print(f"supply_shift_c = {FAILED_C:.4f}")
    print(f"error_c = {FAILED_C:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, KeyError) as error:
        print(f"Error: trim bench: {error}", flush=True)
        sys.exit(1)
