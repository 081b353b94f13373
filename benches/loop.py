#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py: buffer loop gain broken at the feedback wire
# ---------------------------------------------------------------------------
"""Command bench. The loop is broken at the feedback wire of tsense_open by a
voltage injection from vout to inn, so the loop gain is -v(vout)/v(inn).

Newton iteration from zero does not find the enabled operating point, since
the core has a zero-current state, and the pseudo-transient that served
before stalled once the start-up detector became a logic stage. The
operating point is therefore taken from a transient that powers the macro
up and enables it as every other bench does: its final node voltages, which
ngspice writes with wrnodev, are the nodesets of an operating point at full
supply with en high, and the ac analysis runs from that point. The core and
follower checks apply to that point, and a part that fails prints 0 deg."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense import harness                            # noqa: E402
from tsense.session import Session, SimulationError  # noqa: E402

trim_bench = harness.trim_bench()

TON_US     = 2.0
TSTOP_US   = 10.0

CIRCUIT = """
* supply and en: ramped and stepped for the start-up, held for the operating point
vsup   vsrc  0    dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc  vdd  1
ven    enh   0    dc {vdd} pwl(0 0 {ton}u 0 {ton_edge}u {vdd})
ren    enh   en   1k

* static trim pins at code 32
vtrim  trh   0    {vdd}
vtrl   trl   0    0
rt5    trh   trim5 1k
rt4    trl   trim4 1k
rt3    trl   trim3 1k
rt2    trl   trim2 1k
rt1    trl   trim1 1k
rt0    trl   trim0 1k

* the macro with its loop open at the feedback wire
xdut   vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 vout inn tsense_open

* voltage injection in the feedback wire: inn is a gate, vout is low impedance
vinj   inn   vout dc 0 ac 1

* bus
cbus   vout  0    {cbus}

* die temperature as a node, for the core check
btemp  tdie  0    v = temper
"""

CHECKS = """
let tdie        = v(tdie)
let across      = v(xdut.xcore.ra) - v(xdut.xcore.q8)
let wanted      = dvbe_volts(tdie)
let tap         = v(xdut.vtap)
let out         = v(vout)
let part_failed = part_fails(across, tdie, out, tap)
print across wanted out tap part_failed
"""


def deck(header, netlist, vdd, cbus, nodesets=()):
    return "\n".join([
        "* tsense loop bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/tsense.sp",
        f".include {ROOT}/benches/measures.inc",
        CIRCUIT.format(vdd=vdd, ton=TON_US, ton_edge=TON_US + 0.02, cbus=cbus),
        *nodesets,
        ".end",
    ])


def control_lines(path):
    """The commands of an include file's .control block, without comments."""
    text = Path(path).read_text()
    found = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.S | re.M)
    if not found:
        raise SimulationError(f"{path} holds no .control block")
    return [line.strip() for line in found[1].split("\n") if line.strip() and not line.lstrip().startswith("*")]


def run(session, lines):
    for line in lines:
        session.command(line)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd, cbus = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CBUS"]
    session = Session(log=lambda line: print(line, flush=True))

    # start-up transient, its final state kept
    session.load(deck(header, netlist, vdd, cbus))
    session.command(f"tran 10n {TSTOP_US}u 0 20n")
    state = folder / "loop_state.ic"
    session.command(f"wrnodev {state}")

    # operating point from that state, then the broken loop
    nodesets = trim_bench.nodesets(0.0, [(0.0, trim_bench.read_state(state))])
    session.load(deck(header, netlist, vdd, cbus, nodesets))
    session.command("option copynodesets")
    session.command("op")
    run(session, [line for line in CHECKS.split("\n") if line.strip()])
    failed = session.last("part_failed")
    if failed not in (0.0, 1.0):
        raise SimulationError(f"the part check gave {failed!r}, not 0 or 1")
    session.command(f"set part_failed = {int(failed)}")
    session.command("ac dec 40 1k 1g")
    run(session, control_lines(ROOT / "benches/loop_margin.inc"))

    # loop gain and phase for the datasheet
    run(session, ["set wr_singlescale", "set wr_vecnames", "set numdgt = 7",
                  f"wrdata {folder / 'loop_gain.dat'} loop_db loop_deg"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        print(f"Error: loop bench: {error}", flush=True)
        sys.exit(1)
