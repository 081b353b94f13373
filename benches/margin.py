#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin.py: saturation margin of the devices that must saturate
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsense.checks import expected_r1_volts, off_follow, off_ptat  # noqa: E402
from tsense.harness import macro_deck  # noqa: E402
from tsense.session import Session, SimulationError  # noqa: E402

TON_US     = 2.0
TSTOP_US   = 12.0
FAILED_MV  = -1000.0
MODELS     = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
CHECKS     = ["v(vout)", "v(xdut.xopen.vtap)", "v(xdut.xopen.xcore.ra)", "v(xdut.xopen.xcore.q8)", "v(tdie)", "i(vsup)"]
SUPPLY     = "vsup#branch"
CORE_ROLE  = ("ptat_core", "PMOS mirror")
OUT_ROLES  = [("buffer", "output PMOS"), ("buffer", "output NMOS")]

# ---------------------------------------------------------------------------
# Roles
# ---------------------------------------------------------------------------
# A role is matched by its device type and its nets, never by instance name,
# because an extracted buffer renames its devices and keeps its nets. Drain
# and source match in either order, since an extractor may swap them.
CELL_PATHS = {"buffer": "xdut.xopen.xbuf", "ptat_core": "xdut.xopen.xcore", "bias": "xdut.xopen.xbias"}

ROLES = [
    # cell        role                      type    drains                      gates          sources
    ("buffer",    "input pair",             "pmos", {"fold_l", "fold_r"},       {"inn", "inp"}, {"tail"}),
    ("buffer",    "input tail",             "pmos", {"tail"},                   {"ibn"},       {"vdd"}),
    ("buffer",    "NMOS sink",              "nmos", {"fold_l", "fold_r"},       {"ibp"},       {"vss"}),
    ("buffer",    "NMOS cascode",           "nmos", {"float_l", "gate_n"},      {"vnc"},       {"fold_l", "fold_r"}),
    ("buffer",    "PMOS mirror",            "pmos", {"casp_l", "casp_r"},       {"mirror"},    {"vdd"}),
    ("buffer",    "PMOS cascode",           "pmos", {"mirror", "gate_p"},       {"vpc"},       {"casp_l", "casp_r"}),
    ("buffer",    "floating PMOS",          "pmos", {"gate_n", "float_l"},      {"vab_p"},     {"gate_p", "mirror"}),
    ("buffer",    "floating NMOS",          "nmos", {"gate_p", "mirror"},       {"vab_n"},     {"gate_n", "float_l"}),
    ("buffer",    "class-AB source",        "nmos", {"vab_p"},                  {"ibp"},       {"vss"}),
    ("buffer",    "class-AB source",        "pmos", {"vab_n"},                  {"ibn"},       {"vdd"}),
    ("buffer",    "cascode bias source",    "pmos", {"vnc"},                    {"ibn"},       {"vdd"}),
    ("buffer",    "cascode bias source",    "nmos", {"vpc"},                    {"ibp"},       {"vss"}),
    ("buffer",    "output PMOS",            "pmos", {"out"},                    {"gate_p"},    {"vdd"}),
    ("buffer",    "output NMOS",            "nmos", {"out"},                    {"gate_n"},    {"vss"}),
    ("ptat_core", "NMOS pair",              "nmos", {"da", "db"},               {"x"},         {"q1", "ra"}),
    ("ptat_core", "NMOS cascode",           "nmos", {"x", "vbpc"},              {"vbnc"},      {"da", "db"}),
    ("ptat_core", "PMOS mirror",            "pmos", {"pa", "pb", "po"},         {"vbp"},       {"vdd"}),
    ("ptat_core", "PMOS cascode",           "pmos", {"x", "vbp", "iout"},       {"vbpc"},      {"pa", "pb", "po"}),
    ("bias",      "PMOS copy",              "pmos", {"sourcep", "sourcen"},     {"vbp"},       {"vdd"}),
    ("bias",      "PMOS copy cascode",      "pmos", {"cascp", "cascn"},         {"vbpc"},      {"sourcep", "sourcen"}),
]

# devices read for records only
STARTUP_ROLES = [
    ("ptat_core", "start-up source",        "nmos", {"vdd"},                    {"gx"},        {"x"}),
]


class NetlistError(ValueError):
    """The netlist cannot be read, or a role finds no device in it."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(text):
    """The MOS devices of each subcircuit: {cell: [(instance, type, drain, gate, source)]}."""
    cells, cell = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"unexpected subcircuit line: {line!r}")
            cell = words[1].lower()
            cells[cell] = []
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f".ends outside a subcircuit: {line!r}")
            cell = None
        elif head.startswith("x") and cell is not None:
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise NetlistError(f"an instance without nets: {line!r}")
            model = nets[-1].lower()
            if model not in MODELS:
                continue
            if len(nets) != 5:
                raise NetlistError(f"a MOS device without four nets: {line!r}")
            drain, gate, source = (net.lower() for net in nets[:3])
            cells[cell].append((head, MODELS[model], drain, gate, source))
    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return cells


def match(cells, roles=ROLES):
    """Each role's devices: [(cell, role, instance, type)], failing when a role finds none."""
    found = []
    for cell, role, kind, drains, gates, sources in roles:
        if cell not in cells:
            raise NetlistError(f"the netlist holds no subcircuit {cell}")
        hits = [(cell, role, instance, kind) for instance, device_kind, drain, gate, source in cells[cell]
                if device_kind == kind and gate in gates
                and ((drain in drains and source in sources) or (drain in sources and source in drains))]
        if not hits:
            raise NetlistError(f"no {kind} device of {cell} fills the role {role}")
        found += hits
    return found


def probe(cell, instance, kind):
    """The ngspice name of a device inside the kit's MOS subcircuit."""
    return f"@n.{CELL_PATHS[cell]}.{instance}.nsg13_hv_{kind}"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def margins(devices_found, readings):
    """Each device's Vds - Vdsat in mV, from readings {probe: (vds, vdss)}; PSP reports both as magnitudes."""
    rows = []
    for cell, role, instance, kind in devices_found:
        name = probe(cell, instance, kind)
        if name not in readings:
            raise SimulationError(f"no reading of {name}")
        vds, vdss = readings[name]
        for value in (vds, vdss):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimulationError(f"{name} has no finite operating point: {value!r}")
        rows.append((cell, role, instance, (vds - vdss) * 1e3))
    if not rows:
        raise SimulationError("no device was read")
    return rows


def smallest(rows):
    """The row with the smallest margin; the first one on a tie."""
    if not rows:
        raise SimulationError("no margin to compare")
    return min(rows, key=lambda row: row[3])


def wake_records(times, supply, tap, out, core, ton):
    """Datasheet records of the wake-up: the final and peak supply current in uA (supply as ngspice
    gives it, negative when drawn) and the time of the peak from ton, the core current's peak over
    its final value, and the tap and output peaks in V, all after ton."""
    lengths = {len(times), len(supply), len(tap), len(out), len(core)}
    if len(lengths) != 1 or len(times) < 2:
        raise SimulationError("the wake-up waveforms differ in length or are empty")
    after = [index for index, time in enumerate(times) if time >= ton]
    if not after or after[-1] != len(times) - 1 or len(after) < 2:
        raise SimulationError(f"the run holds no wake-up after {ton * 1e6:g} us")
    for name, wave in (("supply", supply), ("tap", tap), ("output", out), ("core", core)):
        if not all(isinstance(value, float) and math.isfinite(value) for value in wave):
            raise SimulationError(f"the {name} waveform is not finite")
    if core[-1] <= 0:
        raise SimulationError(f"the core current ends at {core[-1]:g} A")
    peak = max(after, key=lambda index: -supply[index])
    return {
        "supply_ua":       -supply[-1] * 1e6,
        "supply_peak_ua":  -supply[peak] * 1e6,
        "supply_peak_us":  (times[peak] - ton) * 1e6,
        "core_peak_ratio": max(core[index] for index in after) / core[-1],
        "vtap_peak_v":     max(tap[index] for index in after),
        "vout_peak_v":     max(out[index] for index in after),
    }


def failure(across, temp_c, out, tap):
    """Why the part does not work, or None."""
    return off_ptat(across, temp_c) or off_follow(out, tap)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def deck(header, netlist, vdd, probes):
    saves = [".save " + " ".join(CHECKS)] + [f".save {name}[vds] {name}[vdss] {name}[ids]" for name in probes]
    return macro_deck("tsense margin bench", header, netlist, vdd, TON_US, saves, extra=[".ic v(vout) = 0"])


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = devices(Path(netlist).read_text())
    found = match(cells)

    # A netlist without the start-up branch still gets its margins judged.
    try:
        starters = match(cells, STARTUP_ROLES)
    except NetlistError as error:
        print(f"margin: no start-up record, {error}")
        starters = []
    probes = sorted({probe(cell, instance, kind) for cell, _, instance, kind in found + starters})

    session = Session(log=lambda line: print(line, flush=True))
    session.load(deck(header, netlist, vdd, probes))
    session.command(f"tran 5n {TSTOP_US}u 0 10n")

    temp_c = session.last("v(tdie)")
    across = session.last("v(xdut.xopen.xcore.ra)") - session.last("v(xdut.xopen.xcore.q8)")
    out, tap = session.last("v(vout)"), session.last("v(xdut.xopen.vtap)")
    print(f"margin: {across * 1e3:.3f} mV across R1 (expected {expected_r1_volts(temp_c) * 1e3:.3f}), "
          f"vout {out:.5f} V, vtap {tap:.5f} V")
    reason = failure(across, temp_c, out, tap)
    if reason is not None:
        print(f"margin: the part fails, {reason}")
        print(f"min_mv = {FAILED_MV:.1f}")
        return

    readings = {name: (session.last(f"{name}[vds]"), session.last(f"{name}[vdss]")) for name in probes}
    rows = margins(found, readings)
    names = {(cell, instance): probe(cell, instance, kind) for cell, _, instance, kind in found + starters}
    for cell, role, instance, value in sorted(rows, key=lambda row: row[3]):
        vds, vdss = readings[names[cell, instance]]
        print(f"margin: {value:8.1f} mV  {cell} {role} {instance} (vds {vds:.3f} V, vdss {vdss:.3f} V)")
    cell, role, instance, value = smallest(rows)
    print(f"margin: smallest is {cell} {role} {instance} at {value:.1f} mV")
    print(f"min_mv = {value:.1f}")

    # wake-up and quiescent records
    times = session.vector("time")
    core = [sum(currents) for currents in zip(*[session.vector(f"{names[cell, instance]}[ids]")
                                                 for cell, role, instance, _ in found if (cell, role) == CORE_ROLE])]
    records = wake_records(times, session.vector(SUPPLY), session.vector("v(xdut.xopen.vtap)"),
                           session.vector("v(vout)"), core, TON_US * 1e-6)
    for cell, role in OUT_ROLES:
        currents = [session.last(f"{names[cell, instance]}[ids]") for found_cell, found_role, instance, _ in found
                    if (found_cell, found_role) == (cell, role)]
        records[role.replace(" ", "_").lower() + "_ua"] = sum(currents) * 1e6
    if starters:
        start = [sum(currents) for currents in zip(*[session.vector(f"{names[cell, instance]}[ids]")
                                                      for cell, _, instance, _ in starters])]
        records["startup_peak_ua"] = max(start) * 1e6
    for name, value in records.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NetlistError, KeyError, OSError) as error:
        print(f"Error: margin bench: {error}", flush=True)
        sys.exit(1)
