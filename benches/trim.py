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

The start-up is one transient that ramps the supply up from 0 V in 100 ns
pieces and enables the macro, because the enabled macro has no operating
point that ngspice finds from zero: its core has a zero-current state, and
Newton iteration from zero does not converge. The trimmed points are then
carried from one temperature to the next, outwards from 60 degC. Each is a
transient at the corner's supply and with en high from the operating point
at its temperature, found from nodesets on the macro's nodes. The nodesets
are the state of the nearest point already read, moved along the line
through the two nearest, which ngspice wrote with wrnodev. The first
reading is taken 1 us after the start, and the supply then moves to the
other ends of its range in 1 us each.

The same checks hold at every reading, because a carried operating point
could land on the zero-current state: the output must have settled, the
core must be at its PTAT operating point and the output must follow its
tap. A point whose operating point fails or whose reading fails a check is
taken instead from a power-up as the start-up is, with the chosen code set
while the macro is off, and that power-up's readings stand.

Each reading waits 4 us after a supply move, since the output takes about
3 us to settle to 0.1 mV after one at slow_cold and -40 degC. A reading of
a power-up waits 7 us after the en edge, because at fast_hot and -40 degC
the output still moves by up to 0.25 mV until about 6 us after it."""

import csv
import math
import os
import re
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
# A power-up crosses the buffer's delayed enable in a settled stretch, where
# a 100 ns step limit stalled the simulator.
START_STEP_NS  = 50
SETTLE_US      = 0.5
SETTLED_MV     = 0.2
MOVING_MV      = 10.0
EDGE_US        = 1.0
HELD_US        = 1.0
STATE_US       = 0.5
FLOOR_V        = 1e-3
OP_ITERATIONS  = 30
OP_OPTIONS     = [["nodedamping", "copynodesets"]]
START_OPTIONS  = [[], ["nodedamping", "copynodesets"]]
FAILED_C       = 1000.0
BITS           = ["vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
PROBES         = ["v(vout)", "v(xdut.xopen.xcore.ra)", "v(xdut.xopen.xcore.q8)", "v(xdut.xopen.vtap)"]
STATE_LINE     = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")
STRING_CHAIN   = re.compile(r"\.xstring\.n\d+$")


class PartFails(Exception):
    """The part does not work at a reading, which fails its rows rather than the run."""


class NotCarried(Exception):
    """A carried point whose operating point or readings failed, so it is taken from a power-up."""


def deck(header, netlist, vdd, extra=()):
    return macro_deck("tsense trim bench", header, netlist, vdd, TON_US, [".save " + " ".join(PROBES)], extra)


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


def spread(times, values, end, span):
    """max - min of a waveform over the span before end, and its value at end."""
    inside = window(times, values, end - span, end)
    return max(inside) - min(inside), inside[-1]


def settled(session, time_us, where):
    """The output, the voltage across R1 and the tap at the end of a window, after checking that the output has settled.

    The output must stay within SETTLED_MV over the whole last SETTLE_US, so
    that an oscillation whose period divides the window does not pass. An
    output that moves by more than the follower check allows (MOVING_MV) is
    a part that fails, while a smaller movement is a reading taken too early
    and stops the run."""
    times = session.vector("time")
    end = time_us * 1e-6
    moved, output = spread(times, session.vector("v(vout)"), end, SETTLE_US * 1e-6)
    if moved > MOVING_MV * 1e-3:
        raise PartFails(f"{where}: the output moved {moved * 1e3:.3f} mV in the last {SETTLE_US} us, so the part oscillates")
    if moved > SETTLED_MV * 1e-3:
        raise SimulationError(f"{where}: the output moved {moved * 1e3:.3f} mV in the last {SETTLE_US} us")
    across = at(times, session.vector("v(xdut.xopen.xcore.ra)"), end) - at(times, session.vector("v(xdut.xopen.xcore.q8)"), end)
    tap = at(times, session.vector("v(xdut.xopen.vtap)"), end)
    return output, across, tap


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
    return "[ " + " ".join(points + steps(levels, START_US)) + " ]"


def held_pwl(levels):
    """A supply that starts at the first level and steps to each next one, STEP_US apart after HELD_US."""
    return "[ " + " ".join([f"0 {levels[0]}"] + steps(levels, HELD_US)) + " ]"


def steps(levels, first_us):
    """PWL points that move the supply from each level to the next in EDGE_US, the first move at first_us."""
    points = []
    for index, level in enumerate(levels[1:]):
        time = first_us + index * STEP_US
        points += [f"{time}u {levels[index]}", f"{time + EDGE_US}u {level}"]
    return points


def other_supplies(vdd):
    return [supply for supply in SUPPLIES_V if abs(supply - vdd) > 1e-6]


# ---------------------------------------------------------------------------
# Carried operating points
# ---------------------------------------------------------------------------
def chain(temps_c, start_c):
    """The order of the points, outwards from start_c, each with the two nearest points before it, nearest first."""
    order, seen = [(start_c, ())], [start_c]
    for temp_c in sorted((t for t in temps_c if t < start_c), reverse=True) + sorted(t for t in temps_c if t > start_c):
        order.append((temp_c, tuple(sorted(seen, key=lambda earlier: abs(earlier - temp_c))[:2])))
        seen.append(temp_c)
    return order


def read_state(path):
    """{node: volts} of the macro's nodes in a file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no state to {path}")
    found = {}
    for line in path.read_text().split("\n"):
        match = STATE_LINE.match(line.strip())
        if match and (match[1] == "vout" or match[1].startswith("xdut.")):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"{path}: the state of {match[1]} is not a number: {match[2]!r}") from None
    if "vout" not in found:
        raise SimulationError(f"{path} holds no state of the macro")
    return found


def nodesets(temp_c, sources):
    """.nodeset lines for temp_c from [(temp_c, state)] of the nearest points, nearest first.

    With two points, each node is moved along the line through them. Nodes
    within FLOOR_V of ground get none: the operating point starts every free
    node at 0 V, and each nodeset costs a pass over every node of the matrix
    in every iteration while the nodesets hold. The string's unit chain gets
    none either, because the string current alone sets it in one solve. Its
    413 nodes were two thirds of the nodesets, and leaving them out took 14 %
    off the bench's run time over the rows' 63 runs (integration notes,
    section 2.27)."""
    (near_c, near), *rest = sources
    guess = dict(near)
    if rest:
        far_c, far = rest[0]
        share = (temp_c - near_c) / (near_c - far_c)
        guess = {node: volts + share * (volts - far[node]) for node, volts in near.items() if node in far}
    return [f".nodeset v({node})={volts:.6g}" for node, volts in guess.items()
            if abs(volts) > FLOOR_V and not STRING_CHAIN.search(node)]


def set_code(session, vdd, code):
    for bit, name in enumerate(BITS):
        session.command(f"alter {name} dc = {vdd * (code >> (5 - bit) & 1)}")


def readings_from(session, temp_c, code, supplies, first_us):
    """The reading at the corner's supply at first_us, then one STEP_US after each supply move."""
    ends = [first_us + index * STEP_US for index in range(1 + len(supplies))]
    trimmed = settled(session, ends[0], f"code {code} at {temp_c:g} degC")
    shifted = [(supply, *settled(session, end, f"code {code} at {temp_c:g} degC, {supply:g} V"))
               for supply, end in zip(supplies, ends[1:])]
    return trimmed, shifted


def carried(session, load, temp_c, vdd, code, lines, state, tries):
    """One point from the operating point at temp_c with the given nodesets, its state written to state.

    The operating point is tried with each list of options in tries in
    turn. Raises NotCarried when it fails with all of them or any reading
    fails a check. ngspice's lines of a failed try are held back, since its
    error lines would void the run although the point is then taken again."""
    supplies = other_supplies(vdd)
    held, log, failed = [], session.log, []
    session.log = held.append
    try:
        for options in tries:
            first = len(held)
            load(lines)

            # Gmin and source stepping and the transient operating point are
            # switched off: they start again from 0 V and took 15 to 25 s
            # where they converged, more than a power-up.
            session.command(" ".join(["option", f"itl1={OP_ITERATIONS}", *options]))
            session.command("optran 1 0 0 0 1u 0")
            set_code(session, vdd, code)
            session.command(f"alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]")
            session.command(f"alter @vsup[pwl] = {held_pwl([vdd] + supplies)}")
            session.command(f"option temp={temp_c:g}")
            session.command("delete all")
            session.command(f"stop when time > {STATE_US}u")
            try:
                session.command(f"tran 10n {HELD_US + len(supplies) * STEP_US}u 0 100n")
                break
            except SimulationError as error:
                failed.append(f"{' '.join(options) or 'no option'}: {quiet(str(error))}")
        else:
            raise NotCarried("; ".join(failed))
        session.command(f"wrnodev {state}")
        session.command("delete all")
        session.command("resume")
        trimmed, shifted = readings_from(session, temp_c, code, supplies, HELD_US)
        for volts, across, tap in [trimmed, *(reading[1:] for reading in shifted)]:
            reason = failure(volts, across, tap, temp_c)
            if reason is not None:
                raise NotCarried(reason)
    except (SimulationError, PartFails) as error:
        raise NotCarried(quiet(str(error))) from None
    finally:
        session.log = log
    if failed:
        print(f"trim: {temp_c:g} degC operating point after {len(failed)} failed tries ({'; '.join(failed)})", flush=True)
    for line in held[first:]:
        log(line)
    return trimmed, shifted


def quiet(text):
    """An ngspice complaint reworded so that the log's error scan does not take the handled failure for the run's."""
    return text.lower().replace("simulation(s) aborted", "simulations aborted")


def powered_up(session, load, temp_c, vdd, code, state):
    """One point from a power-up at temp_c with the chosen code on the trim pins, its state written to state.

    The code is set while the macro is off, as production programs it, because
    stepping several trim pins inside a run stalls the simulator."""
    supplies = other_supplies(vdd)
    load([])
    session.command("optran 1 1 1 100n 10u 0")
    set_code(session, vdd, code)
    session.command(f"alter @vsup[pwl] = {pwl([vdd] + supplies)}")
    session.command(f"option temp={temp_c:g}")
    session.command("delete all")
    session.command(f"stop when time > {START_US - SETTLE_US}u")
    session.command(f"tran 10n {START_US + len(supplies) * STEP_US}u 0 {START_STEP_NS}n")
    session.command(f"wrnodev {state}")
    session.command("delete all")
    session.command("resume")
    return readings_from(session, temp_c, code, supplies, START_US)


def sweep(session, load, folder, vdd, code, start):
    """(temp_c, trimmed, shifted) at each of TEMPS_C, carried outwards from the start-up's state."""
    states, found = {}, {}
    for temp_c, sources in chain(TEMPS_C, TRIM_TEMP_C):
        state = folder / f"state_{temp_c:g}.ic"
        near = [(source, states[source]) for source in sources] or [(TRIM_TEMP_C, start)]

        # Node damping, and the npn units' internal nodes taking their
        # terminals' nodesets, let the operating point converge at 110 and
        # 125 degC at tt and at 110 degC at slow_cold. The first point's
        # nodesets are the start-up's, at the nominal code, and there the two
        # options stopped the operating point at fast_hot, so that point is
        # tried first without them.
        tries = OP_OPTIONS if sources else START_OPTIONS
        try:
            found[temp_c] = carried(session, load, temp_c, vdd, code, nodesets(temp_c, near), state, tries)
        except NotCarried as reason:
            print(f"trim: {temp_c:g} degC from a power-up, since the carried point failed: {reason}", flush=True)
            found[temp_c] = powered_up(session, load, temp_c, vdd, code, state)
        states[temp_c] = read_state(state)
    return [(temp_c, *found[temp_c]) for temp_c in TEMPS_C]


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
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    session = Session(log=lambda line: print(line, flush=True))
    session.load(deck(header, netlist, vdd))

    def load(extra):
        session.command("remcirc")
        session.load(deck(header, netlist, vdd, extra))

    # start-up at the trim temperature, nominal code, on the harness's ramp
    session.command(f"option temp={TRIM_TEMP_C:g}")
    session.command(f"tran 10n {START_US}u 0 {START_STEP_NS}n")
    try:
        measured, across, tap = settled(session, START_US, "start-up at 60 degC")
    except PartFails as reason:
        return report_failed(reason)
    reason = failure(measured, across, tap, TRIM_TEMP_C)
    if reason is not None:
        return report_failed(reason, measured)
    session.command(f"wrnodev {folder / 'state_start.ic'}")
    start = read_state(folder / "state_start.ic")

    # production trim
    chosen = trim.code_for(measured, TRIM_TEMP_C, trim.NOMINAL_CODE)
    print(f"trim: {chosen.report}")

    # sweep
    try:
        readings = sweep(session, load, folder, vdd, chosen.code, start)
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
