#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py: Verilog-A model parameters and agreement with the transistors
# ---------------------------------------------------------------------------
"""Command bench. Block runs of the core, bias, string and buffer give the
model's parameters at -40, 60 and 125 degC, and its dynamics and enable
sequence at the corner's temperature. The macro on transistors then wakes up
onto a bus held at 0 V, as in the wakeup bench, is trimmed once at 60 degC
and is read over the trim bench's temperatures at the chosen code. The
model, compiled in the run folder, is read at the same code and
temperatures and wakes up on the same bus.

The block deck holds the blocks in the order in which tsense_open holds
them, because ngspice draws each device's mismatch in the order of the
devices in the deck, so that under mismatch the block runs see the same
die as the macro."""

import csv
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import harness, model, trim                      # noqa: E402
from tsense.checks import off_follow, off_line, off_ptat     # noqa: E402
from tsense.harness import macro_deck                        # noqa: E402
from tsense.session import Session, SimulationError          # noqa: E402

trim_bench = harness.trim_bench()

TON_US       = 2.0
READ_US      = 9.0
# The buffer is enabled about 1 to 2 us after the core runs, in an otherwise
# settled stretch, and a 100 ns step limit stalled the simulator there.
STEP_NS      = 50
SMALL_STEP_V = 10e-3
LARGE_STEP_V = -0.3
SMALL_US     = 10.0
LARGE_US     = 14.0
RETURN_US    = 18.0
DYNAMIC_US   = 22.0
OFF_US       = 60.0
WAKE_US      = 12.0
BUS_F        = 12e-12
BAND_C       = 0.5
BAND_V       = BAND_C * trim.SLOPE_V_PER_K
# The model's buffer switches over 5 ns about its delay, so its output leaves
# the band some 10 ns before the sum of its delays.
TURN_ON_S    = 25e-9
FAILED_C     = 1000.0
FAILED_US    = 1000.0
TOP_CODE     = 63
STRING_A     = 10e-6
CORE         = "xcore"
MACRO        = "xdut.xopen"
MACRO_PROBES = ["v(vout)", "v(en)", f"v({MACRO}.xcore.ra)", f"v({MACRO}.xcore.q8)", f"v({MACRO}.xcore.q1)",
                f"v({MACRO}.vtap)", "i(vsup)"]
SEQUENCE     = ["v(en)", "i(vstring)", "v(run)", "v(buf_en)", "v(out)"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def blocks_deck(header, netlist, vdd):
    """Bias, core, string and buffer in the order of tsense_open.

    The core's output runs into a source at the string's top voltage and the
    string is fed by its own current source, so each block is read alone.
    The buffer's input is a source through 1 kOhm."""
    return "\n".join([
        "* tsense model bench, bias, core, string and buffer blocks",
        f".include {header}",
        f".include {netlist}",
        f".param vdd = {vdd}",
        f"vsup  vsrc  0     dc {vdd} pwl(0 0 1u {vdd})",
        "rsup  vsrc  vdd   1",
        f"ven   enh   0     pwl(0 0 {TON_US}u 0 {TON_US + 0.02}u {vdd})",
        "ren   enh   en    1k",
        "xbias vdd 0 en en_i enb_i vbp vbpc ibp ibn run buf_en buf_enb hold_p hold_n out bias",
        "xcore vdd 0 en_i enb_i vbp vbpc iout run ptat_core",
        "vstring iout 0 dc 1.3",
        f"istring 0 top {STRING_A}",
        *[f"v{bit} {bit} 0 0" for bit in model.BITS],
        "xstring vdd 0 top " + " ".join(model.BITS) + " tap trim_string",
        "vin   inh   0     dc 1.3 pwl(0 1.3 1 1.3)",
        "rin   inh   inp   1k",
        "xbuf  vdd 0 inp out out buf_en buf_enb ibp ibn hold_p hold_n en_i enb_i buffer",
        "cwire out   0     10p",
        "csamp out   0     2p",
        ".save v(out) v(inp) v(xcore.q1) v(xcore.q8) v(xcore.ra) i(vstring) i(vsup) v(top) v(xstring.t0) "
        "v(en) v(run) v(buf_en)",
        ".end",
    ])


def hold_lines(vdd):
    """The wakeup bench's switch that holds the bus at 0 V until the en edge."""
    return [
        "xhold vout hold 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u "
        "$ bus within 1 uV of 0 V at the edge at every corner",
        f"vhold hold 0 pwl(0 {vdd} {TON_US}u {vdd} {TON_US + 0.02}u 0)",
    ]


def top_volts(temp_c):
    """The string's top at the nominal line and code, where the core's output sits in the macro."""
    return trim.line_volts(temp_c) * (trim.FIXED_UNITS + TOP_CODE) / (trim.FIXED_UNITS + trim.NOMINAL_CODE)


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def spread_ok(times, values, end, span, bound, what):
    """The last value of a waveform at end, after checking that it moved less than bound over the span before it."""
    moved, last = trim_bench.spread(times, values, end, span)
    if moved > bound:
        raise SimulationError(f"{what} moved {moved:.3g} in the last {span * 1e6:g} us")
    return last


def crossing(times, values, level, start, rising=True):
    """The first time after start at which a waveform crosses level, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise SimulationError(f"the waveform never crosses {level:.4g} after {start * 1e6:g} us")


def settled_rise(times, values, level, start, end, what):
    """The last time between start and end at which a waveform rises through level, after which it stays above it.

    A flag that pulses or fires again before it holds is timed at its last
    rise."""
    window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(window) < 2:
        raise SimulationError(f"{what}: no points from {start * 1e6:g} to {end * 1e6:g} us")
    if window[-1][1] < level:
        raise SimulationError(f"{what} is not above {level:.3g} at {end * 1e6:g} us")
    below = [index for index, (_, value) in enumerate(window) if value < level]
    if not below:
        raise SimulationError(f"{what} does not rise after {start * 1e6:g} us, it is above {level:.3g} already")
    (time0, value0), (time1, value1) = window[below[-1]], window[below[-1] + 1]
    return time0 + (level - value0) / (value1 - value0) * (time1 - time0)


def settle_time(times, values, final, band, start):
    """Time after start to the last point outside final +- band."""
    last = start
    for time, value in zip(times, values):
        if time > start and abs(value - final) > band:
            last = time
    return last - start


def steepest(times, values, start, end, rising):
    """The largest slope of a waveform between start and end in one direction, V/s, positive."""
    sign = 1.0 if rising else -1.0
    slope = 0.0
    for index in range(1, len(times)):
        if start < times[index - 1] and times[index] < end and times[index] > times[index - 1]:
            slope = max(slope, sign * (values[index] - values[index - 1]) / (times[index] - times[index - 1]))
    if slope <= 0:
        raise SimulationError(f"the output never {'rises' if rising else 'falls'} between {start * 1e6:g} and {end * 1e6:g} us")
    return slope


def mean(times, values, start, end):
    """The time average of a waveform from start to end."""
    window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(window) < 2 or window[-1][0] - window[0][0] < 0.5 * (end - start):
        raise SimulationError(f"too few points from {start * 1e6:g} to {end * 1e6:g} us to average")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(window, window[1:]))
    return area / (window[-1][0] - window[0][0])


def block_point(session, temp_c):
    """The blocks settled at one temperature.

    One string unit and the units below tap 0 come from the string's top and
    its tap 0 with STRING_A in."""
    session.command(f"alter vstring dc = {top_volts(temp_c):.6f}")
    session.command(f"alter vin dc = {trim.line_volts(temp_c):.6f}")
    session.command(f"alter @vin[pwl] = [ 0 {trim.line_volts(temp_c):.6f} 1 {trim.line_volts(temp_c):.6f} ]")
    session.command(f"option temp={temp_c:g}")
    session.command(f"tran 10n {READ_US}u 0 {STEP_NS}n")
    times = session.vector("time")
    end = READ_US * 1e-6
    where = f"block run at {temp_c:g} degC"
    out = spread_ok(times, session.vector("v(out)"), end, 0.5e-6, 0.2e-3, f"{where}: the output")
    inp = trim_bench.at(times, session.vector("v(inp)"), end)
    q1 = trim_bench.at(times, session.vector("v(xcore.q1)"), end)
    q8 = trim_bench.at(times, session.vector("v(xcore.q8)"), end)
    ra = trim_bench.at(times, session.vector("v(xcore.ra)"), end)
    current = spread_ok(times, session.vector("i(vstring)"), end, 0.5e-6, 1e-9, f"{where}: the string current")
    supply = abs(trim_bench.at(times, session.vector("i(vsup)"), end))
    top = trim_bench.at(times, session.vector("v(top)"), end)
    tap0 = trim_bench.at(times, session.vector("v(xstring.t0)"), end)
    unit_ohm = (top - tap0) / (TOP_CODE * STRING_A)
    if not unit_ohm > 0:
        raise SimulationError(f"{where}: the string's top {top:.4f} V is not above its tap 0 {tap0:.4f} V")
    reason = off_ptat(ra - q8, temp_c) or off_follow(out, inp)
    if reason is not None:
        return None, reason
    point = model.BlockPoint(temp_c, q1 - q8, current, unit_ohm, tap0 / (STRING_A * unit_ohm), out - inp, supply)
    return point, None


def sequence(times, waves, vdd, temp_c, end):
    """The enable sequence of the blocks from one run with an en edge, as the model's timing parameters.

    waves holds the vectors named in SEQUENCE. Every event is timed on the
    simulator's points up to end, where the blocks must have settled."""
    en, current, out = waves["v(en)"], waves["i(vstring)"], waves["v(out)"]
    edge = crossing(times, en, vdd / 2, 0.0)
    early = [index for index, time in enumerate(times) if time <= end]
    early_times = [times[index] for index in early]

    # start-up: the string current at half its final value
    final = trim_bench.at(times, current, end)
    if not final > 0:
        raise SimulationError(f"the string current is {final * 1e6:.3f} uA at {end * 1e6:g} us, the core does not run")
    startup_delay = crossing(times, current, final / 2, edge) - edge

    # The core's time constant is the one that, from the start-up, reaches
    # the 0.5 degC band when the string current does, since its overshoot
    # and tail are not those of one pole.
    band = BAND_C / (temp_c + model.KELVIN)
    core_settle = settle_time(early_times, [current[index] for index in early], final, band * final, edge)
    if core_settle <= startup_delay:
        raise SimulationError(f"the string current is within its band {core_settle * 1e6:.3f} us after the en edge, "
                              f"before it reaches half its final value at {startup_delay * 1e6:.3f} us")
    core_tau = (core_settle - startup_delay) / math.log(1 / band)

    # run flag and the bias block's buffer enable
    run = settled_rise(times, waves["v(run)"], vdd / 2, edge, end, "the core's run flag")
    buffer_on = settled_rise(times, waves["v(buf_en)"], vdd / 2, edge, end, "the bias block's buf_en")
    if buffer_on <= run:
        raise SimulationError(f"buf_en rises {(run - buffer_on) * 1e9:.1f} ns before the core's run flag, "
                              "which the model's enable sequence cannot follow")

    # The buffer's first drive onto the bus is the pole that reaches the
    # 0.5 degC band when the buffer's output does, since the Miller switches
    # close onto the bus and the output moves faster than its small-signal
    # pole and overshoots.
    settled = trim_bench.at(times, out, end)
    step = abs(settled - trim_bench.at(times, out, buffer_on))
    if step <= BAND_V:
        raise SimulationError(f"the buffer's output is within {BAND_V * 1e3:g} mV of its final value when buf_en rises")
    wake_time = settle_time(early_times, [out[index] for index in early], settled, BAND_V, buffer_on)
    if wake_time <= 0:
        raise SimulationError("the buffer's output never left its band after buf_en rose")
    return {
        "startup_delay": startup_delay,
        "core_tau":      core_tau,
        "run_delay":     run - edge,
        "buffer_delay":  buffer_on - run,
        "wake_gm":       BUS_F * math.log(step / BAND_V) / wake_time,
        "wake_time":     wake_time,
    }


def dynamics(session, temp_c, vdd):
    """Enable sequence, buffer gm and slew currents, and the off supply current, at the corner's temperature."""
    line = trim.line_volts(temp_c)
    session.command(f"alter vstring dc = {top_volts(temp_c):.6f}")
    session.command(f"alter vin dc = {line:.6f}")
    session.command(f"alter @vin[pwl] = [ 0 {line:.6f} {SMALL_US}u {line:.6f} {SMALL_US + 0.02}u {line + SMALL_STEP_V:.6f} "
                    f"{LARGE_US}u {line + SMALL_STEP_V:.6f} {LARGE_US + 0.02}u {line + LARGE_STEP_V:.6f} "
                    f"{RETURN_US}u {line + LARGE_STEP_V:.6f} {RETURN_US + 0.02}u {line + SMALL_STEP_V:.6f} ]")
    session.command(f"option temp={temp_c:g}")
    session.command(f"tran 5n {DYNAMIC_US}u 0 10n")
    times = session.vector("time")
    out = session.vector("v(out)")
    timing = sequence(times, {name: session.vector(name) for name in SEQUENCE}, vdd, temp_c, SMALL_US * 1e-6)

    before = trim_bench.at(times, out, SMALL_US * 1e-6)
    after = trim_bench.at(times, out, LARGE_US * 1e-6)
    if abs(after - before - SMALL_STEP_V) > 0.2 * SMALL_STEP_V:
        raise SimulationError(f"the buffer moved {(after - before) * 1e3:.2f} mV for a {SMALL_STEP_V * 1e3:g} mV step")
    small_tau = crossing(times, out, before + (after - before) * (1 - math.exp(-1)), (SMALL_US + 0.01) * 1e-6) - (SMALL_US + 0.01) * 1e-6
    falling = steepest(times, out, LARGE_US * 1e-6, RETURN_US * 1e-6, rising=False)
    rising = steepest(times, out, RETURN_US * 1e-6, DYNAMIC_US * 1e-6, rising=True)

    # The leakage of the disabled macro takes tens of microseconds to settle
    # after the supply ramp, so it is averaged late in a long quiet run.
    session.command(f"alter @ven[pwl] = [ 0 0 {OFF_US}u 0 ]")
    session.command(f"tran 100n {OFF_US}u 0 1u")
    times = session.vector("time")
    off = mean(times, session.vector("i(vsup)"), (OFF_US - 10) * 1e-6, OFF_US * 1e-6)
    session.command(f"alter @ven[pwl] = [ 0 0 {TON_US}u 0 {TON_US + 0.02}u {vdd} ]")
    return {
        **timing,
        "buffer_gm":      BUS_F / small_tau,
        "source_current": BUS_F * rising,
        "sink_current":   BUS_F * falling,
        "off_current":    abs(off),
    }


# ---------------------------------------------------------------------------
# Macro on transistors
# ---------------------------------------------------------------------------
def macro_reading(session, temp_c):
    times = session.vector("time")
    end = READ_US * 1e-6
    volts = spread_ok(times, session.vector("v(vout)"), end, 0.5e-6, 0.2e-3, f"macro at {temp_c:g} degC: the output")
    value = lambda name: trim_bench.at(times, session.vector(name), end)  # noqa: E731
    across = value(f"v({MACRO}.xcore.ra)") - value(f"v({MACRO}.xcore.q8)")
    tap = value(f"v({MACRO}.vtap)")
    reading = {
        "temp_c":    temp_c,
        "vout":      volts,
        "tap":       tap,
        "delta_vbe": value(f"v({MACRO}.xcore.q1)") - value(f"v({MACRO}.xcore.q8)"),
        "supply":    abs(value("i(vsup)")),
    }
    return reading, trim_bench.failure(volts, across, tap, temp_c)


def macro_sweep(session, vdd, temps_c):
    """Start-up at 60 degC and the nominal code, the production trim, then the chosen code at each temperature.

    Each transient ramps the supply up on the harness's ramp, as the trim
    bench's start-up does."""
    session.command(f"option temp={model.TRIM_TEMP_C:g}")
    session.command(f"tran 10n {READ_US}u 0 {STEP_NS}n")
    first, reason = macro_reading(session, model.TRIM_TEMP_C)
    if reason is not None:
        return None, [], reason
    chosen = trim.code_for(first["vout"], model.TRIM_TEMP_C, trim.NOMINAL_CODE)
    print(f"model: transistors {chosen.report}")

    for index, name in enumerate(trim_bench.BITS):
        session.command(f"alter {name} dc = {vdd * (chosen.code >> (5 - index) & 1)}")
    readings = []
    for temp_c in temps_c:
        session.command(f"option temp={temp_c:g}")
        session.command(f"tran 10n {READ_US}u 0 {STEP_NS}n")
        reading, reason = macro_reading(session, temp_c)
        if reason is not None:
            return chosen, readings, reason
        print(f"model: transistors at {temp_c:g} degC, code {chosen.code}: vout {reading['vout']:.6f} V")
        readings.append(reading)
    return chosen, readings, None


def wakeup_reading(times, waves, vdd, temp_c):
    """The settling time from the en edge into the band about the final output, or why the part fails.

    As the wakeup bench's checked settling time, the final output must lie
    within 10 % of the nominal line, the core at its PTAT point and the
    output on the tap, because an unbiased output can float into the band."""
    volts = waves["v(vout)"]
    final = volts[-1]
    across = waves[f"v({MACRO}.xcore.ra)"][-1] - waves[f"v({MACRO}.xcore.q8)"][-1]
    reason = trim_bench.failure(final, across, waves[f"v({MACRO}.vtap)"][-1], temp_c) or off_line(final, temp_c)
    if reason is not None:
        return None, reason
    edge = crossing(times, waves["v(en)"], vdd / 2, 0.0)
    return settle_time(times, volts, final, BAND_V, edge), None


def macro_wakeup(session, vdd, temp_c):
    """The macro's wake-up at the nominal code onto a bus held at 0 V until the en edge, as in the wakeup bench."""
    session.command(f"option temp={temp_c:g}")
    session.command(f"tran 5n {WAKE_US}u 0 10n")
    times = session.vector("time")
    names = ["v(vout)", "v(en)", f"v({MACRO}.xcore.ra)", f"v({MACRO}.xcore.q8)", f"v({MACRO}.vtap)"]
    return wakeup_reading(times, {name: session.vector(name) for name in names}, vdd, temp_c)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def model_wakeup(osdi, parameters, vdd, code, temp_c, folder):
    """The model's enable-to-settle time into the loaded bus from 0 V, and the time at which its output leaves 0 V."""
    bits = [vdd * (code >> (5 - index) & 1) for index in range(6)]
    text = "\n".join([
        "* tsense model, wake-up",
        model.model_card(parameters),
        f"vsup vdd 0 {vdd}",
        f"ven enh 0 pwl(0 0 {TON_US}u 0 {TON_US + 0.02}u {vdd})",
        "ren enh en 1k",
        *[f"v{name} {name} 0 {level}" for name, level in zip(model.BITS, bits)],
        "nmodel vdd 0 en " + " ".join(model.BITS) + " vout tsm",
        "cwire vout 0 10p",
        "csamp vout 0 2p",
        ".ic v(vout)=0",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        ".control",
        "set num_threads=1",
        f"option temp={temp_c:g}",
        f"tran 5n {WAKE_US}u 0 10n uic",
        "wrdata model_wakeup.txt v(vout) v(en)",
        ".endc",
        ".end",
    ])
    model.run_deck(text, folder, "model_wakeup")
    times, volts, en = model.read_columns(Path(folder) / "model_wakeup.txt", 2)
    edge = crossing(times, en, vdd / 2, 0.0)
    turn_on = crossing(times, volts, BAND_V, edge) - edge
    return settle_time(times, volts, volts[-1], BAND_V, edge), turn_on


def compare(readings, volts):
    """The largest difference between model and transistors, in degC."""
    if len(readings) != len(volts) or not readings:
        raise SimulationError(f"{len(readings)} transistor readings against {len(volts)} model readings")
    return max(abs(model_v - reading["vout"]) / trim.SLOPE_V_PER_K for reading, model_v in zip(readings, volts))


def trimmed_error(volts, temps_c):
    """The largest error against the nominal line, in degC."""
    if len(volts) != len(temps_c) or not volts:
        raise SimulationError(f"{len(volts)} model readings for {len(temps_c)} temperatures")
    return max(abs(trim.error_c(value, temp_c)) for value, temp_c in zip(volts, temps_c))


def fail(reason):
    print(f"model: the part fails, {reason}")
    print(f"error_c = {FAILED_C:.4f}")
    print(f"trimmed_error_c = {FAILED_C:.4f}")
    print(f"wakeup_difference_us = {FAILED_US:.4f}")


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    session = Session(log=lambda line: print(line, flush=True))

    # blocks
    session.load(blocks_deck(header, netlist, vdd))
    session.command(f"alter @vsup[pwl] = {trim_bench.pwl([vdd])}")
    points = []
    for temp_c in model.FIT_TEMPS_C:
        point, reason = block_point(session, temp_c)
        if reason is not None:
            fail(f"block run at {temp_c:g} degC: {reason}")
            return
        points.append(point)
    figures = dynamics(session, corner_temp, vdd)
    parameters = model.fit(points, figures)

    # transistors: wake-up at the nominal code, then trim and sweep with the bus switch open
    session.load(macro_deck("tsense model bench, macro", header, netlist, vdd, TON_US, [".save " + " ".join(MACRO_PROBES)],
                            hold_lines(vdd)))
    transistor_wake, wake_failure = macro_wakeup(session, vdd, corner_temp)
    if wake_failure is not None:
        print(f"model: the part fails at its wake-up, {wake_failure}")

    # The sweep's bus starts where the disabled macro leaves it, as in the
    # trim bench, so the switch stays open from here on.
    session.command("alter @vhold[pwl] = [ 0 0 1 0 ]")
    temps_c = trim_bench.TEMPS_C
    chosen, readings, reason = macro_sweep(session, vdd, temps_c)
    if reason is not None:
        fail(f"macro: {reason}")
        return

    # model
    osdi = model.compile_model(folder)
    volts = model.sweep(osdi, parameters, vdd, chosen.code, temps_c, folder, "model_sweep")
    for temp_c, value in zip(temps_c, volts):
        own = model.output_volts(parameters, temp_c, chosen.code)
        if abs(own - value) > 1e-6:
            raise SimulationError(f"the compiled model gives {value:.6f} V at {temp_c:g} degC, its equations {own:.6f} V")
    own_trim, _ = model.self_trim(osdi, parameters, vdd, folder)
    fine_c = [float(temp) for temp in range(-40, 126)]
    fine = model.sweep(osdi, parameters, vdd, own_trim.code, fine_c, folder, "model_linearity")
    model_wake, turn_on = model_wakeup(osdi, parameters, vdd, trim.NOMINAL_CODE, corner_temp, folder)
    sequence_s = parameters["run_delay"] + parameters["buffer_delay"]
    if abs(turn_on - sequence_s) > TURN_ON_S:
        raise SimulationError(f"the compiled model's output leaves 0 V {turn_on * 1e6:.4f} us after the en edge, "
                              f"its run and buffer delays add up to {sequence_s * 1e6:.4f} us")

    # records of the run
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    with open(folder / "model_compare.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["temp_c", "code", "transistor_v", "model_v", "difference_c",
                        "transistor_delta_vbe_v", "model_delta_vbe_v", "transistor_tap_v", "model_tap_v",
                        "transistor_offset_v", "model_offset_v", "transistor_supply_a", "model_supply_a"])
        for reading, value in zip(readings, volts):
            temp_c = reading["temp_c"]
            table.writerow([temp_c, chosen.code, reading["vout"], value, (value - reading["vout"]) / trim.SLOPE_V_PER_K,
                            reading["delta_vbe"], model.delta_vbe(parameters, temp_c),
                            reading["tap"], model.tap_volts(parameters, temp_c, chosen.code),
                            reading["vout"] - reading["tap"], model.offset_volts(parameters, temp_c),
                            reading["supply"], model.supply_amps(parameters, temp_c)])
    for reading, value in zip(readings, volts):
        print(f"point {reading['temp_c']:7.1f} degC code {chosen.code:2d}: transistors {reading['vout']:.5f} V, "
              f"model {value:.5f} V, {(value - reading['vout']) / trim.SLOPE_V_PER_K:+.3f} degC")
    print(f"model: own trim {own_trim.report}")

    print(f"emission_coefficient = {parameters['emission_coefficient']:.5f}")
    print(f"emission_tc1_ppm = {parameters['emission_tc1'] * 1e6:.2f}")
    print(f"r1_kohm = {parameters['r1_ohm'] * 1e-3:.4f}")
    print(f"r1_tc1_ppm = {parameters['r1_tc1'] * 1e6:.2f}")
    print(f"unit_ohm = {parameters['unit_ohm']:.3f}")
    print(f"unit_tc1_ppm = {parameters['unit_tc1'] * 1e6:.2f}")
    print(f"fixed_units = {parameters['fixed_units']:.3f}")
    print(f"offset_mv = {parameters['offset_volts'] * 1e3:.3f}")
    print(f"startup_delay_us = {parameters['startup_delay'] * 1e6:.4f}")
    print(f"core_tau_us = {parameters['core_tau'] * 1e6:.4f}")
    print(f"run_delay_us = {parameters['run_delay'] * 1e6:.4f}")
    print(f"buffer_delay_us = {parameters['buffer_delay'] * 1e6:.4f}")
    print(f"wake_gm_ms = {parameters['wake_gm'] * 1e3:.4f}")
    print(f"wake_time_us = {parameters['wake_time'] * 1e6:.4f}")
    print(f"buffer_gm_ms = {parameters['buffer_gm'] * 1e3:.4f}")
    print(f"source_current_ua = {parameters['source_current'] * 1e6:.2f}")
    print(f"sink_current_ua = {parameters['sink_current'] * 1e6:.2f}")
    print(f"active_ua = {parameters['active_current'] * 1e6:.2f}")
    print(f"active_tc1_ppm = {parameters['active_tc1'] * 1e6:.1f}")
    print(f"off_na = {parameters['off_current'] * 1e9:.3f}")
    print(f"wakeup_us = {model_wake * 1e6:.4f}")
    if wake_failure is None:
        print(f"transistor_wakeup_us = {transistor_wake * 1e6:.4f}")
        print(f"wakeup_difference_us = {abs(model_wake - transistor_wake) * 1e6:.4f}")
    else:
        print(f"transistor_wakeup_us = {FAILED_US:.4f}")
        print(f"wakeup_difference_us = {FAILED_US:.4f}")
    print(f"transistor_code = {chosen.code}")
    print(f"code = {own_trim.code}")
    print(f"trimmed_error_c = {trimmed_error(fine, fine_c):.4f}")
    print(f"error_c = {compare(readings, volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError, trim.TrimError, KeyError) as error:
        print(f"Error: model bench: {error}", flush=True)
        sys.exit(1)
