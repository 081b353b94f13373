#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py: one-point trim at 60 degC, error over temperature
# ---------------------------------------------------------------------------
"""Command bench. Starts the macro with en at 60 degC at the nominal code,
trims it with the production trim module, and measures the trimmed output
from -40 to 125 degC in the same ngspice session, so one mismatch draw holds
throughout. Also measures at the ends of the supply range with the chosen
code, since a part is trimmed at one supply and used at another."""

import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import trim                      # noqa: E402
from tsense.session import Session, SimulationError  # noqa: E402

TRIM_TEMP_C    = 60.0
TEMPS_C        = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0]
SUPPLIES_V     = [3.0, 3.6]
START_US       = 12.0
TON_US         = 1.0
SETTLED_MV     = 0.2
CORE_WINDOW    = 0.20
BOLTZMANN_Q    = 8.617333e-5
NPN_NF         = 1.018
NPN_TNF        = 1.5e-4
AREA_RATIO     = 8
BITS           = ["vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
PROBES         = ["v(vout)", "v(xdut.xcore.ra)", "v(xdut.xcore.q8)"]


def deck(header, netlist, vdd):
    return "\n".join([
        "* tsense trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/tsense.sp",
        f".include {ROOT}/benches/harness.inc",
        f".param vdd = {vdd}",
        f"ven enh 0 dc {vdd} pwl(0 0 {TON_US}u 0 {TON_US + 0.02}u {vdd})",
        "ren enh en 1k",
        "cwire vout 0 10p",
        "csamp vout 0 2p",
        ".options method=gear",
        ".save " + " ".join(PROBES),
        ".end",
    ])


def expected_r1_volts(temp_c):
    """dVbe of the 1:8 pair, with the emission coefficient's rise over temperature."""
    kelvin = temp_c + trim.KELVIN
    emission = NPN_NF * (1 + NPN_TNF * (temp_c - 27.0))
    return emission * BOLTZMANN_Q * kelvin * math.log(AREA_RATIO)


def check_core(session, temp_c, where):
    """The core must run near its PTAT current: the voltage across R1 against dVbe."""
    across = session.last("v(xdut.xcore.ra)") - session.last("v(xdut.xcore.q8)")
    wanted = expected_r1_volts(temp_c)
    if abs(across / wanted - 1) > CORE_WINDOW:
        raise SimulationError(f"{where}: {across * 1e3:.2f} mV across R1, expected {wanted * 1e3:.2f} mV "
                              f"within {CORE_WINDOW:.0%}, so the core is not at its PTAT operating point")
    return across


def set_code(session, code, vdd):
    for bit, name in enumerate(BITS):
        level = vdd if code >> (5 - bit) & 1 else 0.0
        session.command(f"alter {name} dc = {level}")


def operating_point(session, temp_c, where):
    session.command(f"option temp={temp_c:g}")
    session.command("op")
    return session.last("v(vout)"), check_core(session, temp_c, where)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    session = Session(log=lambda line: print(line, flush=True))
    session.load(deck(header, netlist, vdd))

    # start-up at the trim temperature
    session.command(f"option temp={TRIM_TEMP_C:g}")
    session.command(f"tran 10n {START_US}u")
    times, output = session.vector("time"), session.vector("v(vout)")
    late = [volts for time, volts in zip(times, output) if time >= (START_US - 1.0) * 1e-6]
    if not late or max(late) - min(late) > SETTLED_MV * 1e-3:
        raise SimulationError(f"the output has not settled to {SETTLED_MV} mV by {START_US} us")
    measured = output[-1]
    check_core(session, TRIM_TEMP_C, "start-up at 60 degC")

    # production trim
    chosen = trim.code_for(measured, TRIM_TEMP_C, trim.NOMINAL_CODE)
    print(f"trim: {chosen.report}")

    # sweep
    rows, worst, untrimmed, supply_shift = [], 0.0, 0.0, 0.0
    for temp_c in TEMPS_C:
        set_code(session, trim.NOMINAL_CODE, vdd)
        plain, _ = operating_point(session, temp_c, f"code {trim.NOMINAL_CODE} at {temp_c:g} degC")
        set_code(session, chosen.code, vdd)
        trimmed, across = operating_point(session, temp_c, f"code {chosen.code} at {temp_c:g} degC")
        error = trim.error_c(trimmed, temp_c)
        untrimmed = max(untrimmed, abs(trim.error_c(plain, temp_c)))
        worst = max(worst, abs(error))
        rows.append([temp_c, vdd, chosen.code, trimmed, error, trim.error_c(plain, temp_c), across])
        for supply in SUPPLIES_V:
            if abs(supply - vdd) < 1e-6:
                continue
            session.command(f"alter vsup dc = {supply}")
            shifted, across = operating_point(session, temp_c, f"code {chosen.code} at {temp_c:g} degC, {supply:g} V")
            worst = max(worst, abs(trim.error_c(shifted, temp_c)))
            supply_shift = max(supply_shift, abs(shifted - trimmed) / 4.0e-3)
            rows.append([temp_c, supply, chosen.code, shifted, trim.error_c(shifted, temp_c), math.nan, across])
            session.command(f"alter vsup dc = {vdd}")

    with open(folder / "trim_sweep.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["temp_c", "vdd_v", "code", "vout_v", "error_c", "untrimmed_error_c", "r1_volts"])
        table.writerows(rows)
    for temp_c, supply, code, volts, error, plain, _ in rows:
        print(f"point {temp_c:7.1f} degC {supply:4.2f} V code {code:2d}: vout {volts:.5f} V, error {error:+.3f} degC")

    print(f"code = {chosen.code}")
    print(f"clamped = {int(chosen.clamped)}")
    print(f"measured_v = {measured:.6f}")
    print(f"untrimmed_error_c = {untrimmed:.4f}")
    print(f"supply_shift_c = {supply_shift:.4f}")
    print(f"error_c = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, KeyError) as error:
        print(f"Error: trim bench: {error}", flush=True)
        sys.exit(1)
