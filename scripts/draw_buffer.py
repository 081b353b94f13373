#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw_buffer.py: gdstk layout of the tsense output buffer
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from kit import pcell_python                   # noqa: E402

GRID = 0.005

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
PIN       = 2
TEXT      = 25

VIA_BELOW = {METAL2: (VIA1, METAL1), METAL3: (VIA2, METAL2), METAL4: (VIA3, METAL3), METAL5: (VIA4, METAL4)}

# ---------------------------------------------------------------------------
# Drawing dimensions (um)
# ---------------------------------------------------------------------------
VIA       = 0.19     # Via1 to Via4
PAD       = 0.29     # via plus 0.05 enclosure
STUB      = 0.29     # vertical Metal2 and Metal4 stubs
TRACK     = 0.30     # horizontal Metal3 tracks
PITCH     = 0.60     # track and trunk pitch
CLEAR     = 0.60     # terminal via to the first track
UNIT_GAP  = 1.00     # Activ to Activ inside a group
GROUP_GAP = 4.00     # between groups, room for NWell spacing to another net
ROW_GAP   = 2.00     # between one row's top channel and the next row's bottom channel
TAP_WIDTH = 0.60     # tie Activ width
TAP_EVERY = 24.0     # largest run of devices between ties


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Placement table
# ---------------------------------------------------------------------------
# Each row holds groups side by side. A group places the units (fingers) of
# its instances in the given style, and every group of a PMOS row gets its own
# NWell and NWell tie on the group's bulk net:
#   plain        each instance's units in turn
#   interdigit   A B A B ... with one dummy at each end
#   interdigit2  the same in two lines, half of each instance a line, the
#                second line in the other order
#   centroid     two rows mirrored (A B B A / B A A B), dummies at both ends
# The rows are listed from the bottom up. Every instance of the subcircuit
# must appear exactly once.

ROWS = [
    ("output_n",  "nmos",    [("interdigit", ["xoutn"])]),
    ("sinks",     "nmos",    [("interdigit2", ["xsinkl", "xsinkr"])]),
    ("cascode_n", "nmos",    [("interdigit", ["xcasnl", "xcasnr"]),
                              ("plain", ["xswpn", "xswnn"])]),
    ("bias_n",    "nmos",    [("plain", ["xnref", "xnpc", "xsabp", "xnc", "xnrs"])]),
    ("stack_n",   "nmos",    [("plain", ["xd1n", "xd2n", "xabn", "xrabn"]),
                              ("plain", ["xoffgn", "xoffbn", "xoffcn", "xoffan", "xoffsn", "xoffpp", "xoffpn"])]),
    ("passives",  "passive", [("plain", ["xccp", "xrzp", "xrzn", "xccn"])]),
    ("floating",  "pmos",    [("plain", ["xd2p"]), ("plain", ["xabp"]), ("plain", ["xrabp"]),
                              ("plain", ["xswpp", "xswnp"])]),
    ("cascode_p", "pmos",    [("interdigit", ["xcaspl", "xcaspr"])]),
    ("mirror",    "pmos",    [("interdigit", ["xtopl", "xtopr"])]),
    ("pair",      "pmos",    [("centroid", ["xinp", "xinn"])]),
    ("tail",      "pmos",    [("interdigit", ["xtail"])]),
    ("bias_p",    "pmos",    [("plain", ["xpref", "xpnc", "xsabn", "xpc", "xprs", "xd1p"]),
                              ("plain", ["xoffgp", "xoffbp", "xoffm", "xoffcp", "xoffap"])]),
    ("output_p",  "pmos",    [("interdigit", ["xoutp"])]),
]

PORTS = ["vdd", "vss", "inp", "inn", "out", "en", "enb", "ibp", "ibn", "hold_p", "hold_n", "bias_en", "bias_enb"]

# Nets of high impedance at the enable are moved, in this order, to the outer edge
# of every channel that holds them, each with the first of its listed nets that
# the channel holds as its inner neighbour. Beside the enb and plate_p tracks,
# which swing at the enable, stack_n fell up to 0.41 V below vss.
EDGE_TRACKS = {"vab_n":   ["bias_enb"],
               "stack_n": ["vss", "vab_n"]}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def read_subckt(path, cell):
    """Devices of one subcircuit, by instance name, with sizes in um."""
    lines, inside, ports = [], False, None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends" and inside:
            break
        if not inside or not words[0].lower().startswith("x"):
            continue
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        devices[words[0]] = Device(words[0], model, nets, {key: to_um(value) for key, value in params.items()})
    if ports is None:
        raise SystemExit(f"Error: no subcircuit {cell} in {path}")
    return ports, devices


def to_um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    found = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    if not found:
        return text
    number = float(found.group(1))
    return number * scale[found.group(2)] if found.group(2) else number * 1e6 if number < 1e-3 else number


# ---------------------------------------------------------------------------
# Kit cells, made one at a time in the Python that has the klayout module
# ---------------------------------------------------------------------------
def make_pcell(kind, params, out):
    """Runs inside $PYTHON_EXE: writes one SG13_dev PCell to a GDS file."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from kit import open_pcell

    db, layout, cell = open_pcell(kind, params)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(out, options)


def kit_cell(library, kind, params):
    """The kit's PCell as a gdstk cell with a name of its own, from the cache."""
    import gdstk

    key = f"{kind}_" + "_".join(f"{name}{value}" for name, value in params.items())
    key = re.sub(r"[^A-Za-z0-9_]", "p", key)
    for cell in library.cells:
        if cell.name == key:
            return cell
    path = ROOT / "build/gds/cells" / f"{key}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        done = subprocess.run([pcell_python(), __file__, "--pcell", kind, json.dumps(params), str(path)],
                              capture_output=True, text=True)
        if done.returncode or not path.exists():
            raise SystemExit(f"Error: PCell {kind} {params} failed:\n{done.stdout}{done.stderr}")
    source = gdstk.read_gds(str(path))
    cell = [one for one in source.cells if one.name == kind][0]
    cell.name = key
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        import gdstk

        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        half = snap(size / 2)
        self.box(layer, snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)

    def via(self, upper, x, y):
        """A via from the metal below up to `upper`, with square pads on both."""
        cut, lower = VIA_BELOW[upper]
        self.square(cut, x, y, VIA)
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)

    def label(self, layer, x, y, text):
        import gdstk

        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))
        self.square((layer[0], PIN), x, y, PAD - 0.05)


# ---------------------------------------------------------------------------
# Units: one finger, tie, resistor or capacitor each
# ---------------------------------------------------------------------------
@dataclass
class Terminal:
    net: str
    x: float
    y: float          # where the stub starts, relative to the row's base line
    side: str         # "top" or "bottom" channel
    layer: tuple      # stub layer, METAL2 or METAL4


@dataclass
class Unit:
    kind: str         # nmos, pmos, ptap, ntap, rppd, cmim
    width: float      # drawn width in x
    height: float     # Activ or body height
    nets: dict        # terminal name to net
    size: dict = field(default_factory=dict)
    name: str = ""
    x: float = 0.0


def mos_unit(kind, device, dummy_net=None):
    fingers = int(device.params.get("ng", 1))
    width = snap(device.params["w"] / fingers)
    length = snap(device.params["l"])
    drain, gate, source, _ = device.nets
    if dummy_net:
        drain = gate = source = dummy_net
    return Unit(kind, snap(length + 0.68), width, {"s": source, "g": gate, "d": drain},
                {"w": width, "l": length}, "dummy" if dummy_net else device.name)


def mos_terminals(unit):
    length = unit.size["l"]
    top = unit.height + 0.745
    return [Terminal(unit.nets["s"], 0.15, top, "top", METAL2),
            Terminal(unit.nets["d"], length + 0.53, top, "top", METAL2),
            Terminal(unit.nets["g"], 0.34 + length / 2, -0.905, "bottom", METAL2)]


def draw_mos(drawing, library, unit, x, y):
    import gdstk

    length, width = unit.size["l"], unit.size["w"]
    kind = "nmosHV" if unit.kind == "nmos" else "pmosHV"
    cell = kit_cell(library, kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": 1})
    drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    # source and drain up to their vias
    for left in (0.07, length + 0.45):
        drawing.box(METAL1, x + left, y + width - 0.1, x + left + 0.16, y + width + 0.6)
        drawing.via(METAL2, x + left + 0.08, y + width + 0.745)

    # gate contact below the channel
    middle = x + 0.34 + length / 2
    drawing.box(GATPOLY, x + 0.34, y, x + 0.34 + length, y - 0.78)
    drawing.square(CONT, middle, y - 0.56, 0.16)
    drawing.box(METAL1, middle - 0.145, y - 0.43, middle + 0.145, y - 1.05)
    drawing.via(METAL2, middle, y - 0.905)


def tie_terminals(unit):
    return [Terminal(unit.nets["tie"], TAP_WIDTH / 2, unit.height + 0.745, "top", METAL2)]


def draw_tie(drawing, unit, x, y):
    """A substrate tie (ptap) or NWell tie (ntap) as tall as its row."""
    drawing.box(ACTIV, x, y, x + TAP_WIDTH, y + unit.height)
    if unit.kind == "ptap":
        drawing.box(PSD, x - 0.2, y - 0.2, x + TAP_WIDTH + 0.2, y + unit.height + 0.2)
    middle = x + TAP_WIDTH / 2
    count = max(1, int((unit.height - 0.3) / 0.5))
    start = y + (unit.height - (count - 1) * 0.5) / 2
    for index in range(count):
        drawing.square(CONT, middle, start + index * 0.5, 0.16)
    drawing.box(METAL1, middle - 0.13, y + 0.05, middle + 0.13, y + unit.height + 0.6)
    drawing.via(METAL2, middle, y + unit.height + 0.745)


def resistor_terminals(unit):
    first, second = unit.nets["a"], unit.nets["b"]
    return [Terminal(first, 1.0, unit.height - 0.33, "top", METAL2),
            Terminal(second, 1.0, 0.33, "bottom", METAL2)]


def draw_resistor(drawing, library, unit, x, y):
    import gdstk

    cell = kit_cell(library, "rppd", {"w": f"{unit.size['w']:.3f}u", "l": f"{unit.size['l']:.3f}u"})
    drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y + 0.61))))
    drawing.via(METAL2, x + 1.0, y + 0.61 - 0.28)
    drawing.via(METAL2, x + 1.0, y + 0.61 + unit.size["l"] + 0.28)


def capacitor_terminals(unit):
    middle = unit.width / 2
    return [Terminal(unit.nets["top"], middle, unit.height - 0.3, "top", METAL4),
            Terminal(unit.nets["bottom"], middle, 0.3, "bottom", METAL4)]


def draw_capacitor(drawing, library, unit, x, y):
    """cmim with a Metal5 tab below for the bottom plate and a TopMetal1 tab above for the top."""
    import gdstk

    side = unit.size["w"]
    cell = kit_cell(library, "cmim", {"w": f"{side:.3f}u", "l": f"{unit.size['l']:.3f}u"})
    origin_x, origin_y = x + 0.6, y + 2.6
    drawing.cell.add(gdstk.Reference(cell, (snap(origin_x), snap(origin_y))))
    middle = origin_x + side / 2

    # bottom plate
    drawing.box(METAL5, middle - 0.5, y, middle + 0.5, origin_y - 0.6)
    drawing.via(METAL5, middle, y + 0.3)

    # top plate
    top = origin_y + unit.size["l"]
    drawing.box(TOPMETAL1, middle - 1.0, top - 1.0, middle + 1.0, top + 3.1)
    drawing.box(METAL5, middle - 0.5, top + 1.55, middle + 0.5, top + 4.9)
    drawing.square(TOPVIA1, middle, top + 2.4, 0.42)
    drawing.via(METAL5, middle, y + unit.height - 0.3)


# ---------------------------------------------------------------------------
# Groups and rows
# ---------------------------------------------------------------------------
def units_of(name, devices):
    device = devices[name]
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(device.model)
    if kind:
        return [mos_unit(kind, device) for _ in range(int(device.params.get("ng", 1)))]
    if device.model == "rppd":
        return [Unit("rppd", 2.0, snap(device.params["l"] + 1.22), {"a": device.nets[0], "b": device.nets[1]},
                     {"w": device.params["w"], "l": device.params["l"]}, name)]
    if device.model == "cap_cmim":
        side, length = device.params["w"], device.params["l"]
        return [Unit("cmim", snap(side + 1.2), snap(length + 7.5),
                     {"top": device.nets[0], "bottom": device.nets[1]}, {"w": side, "l": length}, name)]
    raise SystemExit(f"Error: {name} has a model ({device.model}) that the script does not draw")


def bulk_of(names, devices):
    nets = {devices[name].nets[3] for name in names if devices[name].model.startswith("sg13_hv")}
    if len(nets) > 1:
        raise SystemExit(f"Error: the group {names} mixes bulk nets {sorted(nets)}")
    return nets.pop() if nets else None


def arrange(style, names, devices):
    """One or two lists of units for a group, dummies included."""
    per_device = {name: units_of(name, devices) for name in names}
    bulk = bulk_of(names, devices)
    if style == "plain":
        return [[unit for name in names for unit in per_device[name]]]

    def dummy(like):
        return mos_unit(like.kind, devices[like.name], dummy_net=bulk)

    def interleave(queues):
        order = []
        while any(queues):
            for queue in queues:
                if queue:
                    order.append(queue.pop())
        return [dummy(order[0])] + order + [dummy(order[-1])]

    if style == "interdigit":
        return [interleave([list(per_device[name]) for name in names])]
    if style == "interdigit2":
        # two lines, each device half in each, the second line in the other order
        halves = [(units[:len(units) // 2], units[len(units) // 2:]) for units in per_device.values()]
        if any(not first or not second for first, second in halves):
            raise SystemExit(f"Error: the two-line group {names} needs at least two units a device")
        return [interleave([list(first) for first, _ in halves]),
                interleave([list(second) for _, second in reversed(halves)])]
    if style == "centroid":
        pools = {"A": list(per_device[names[0]]), "B": list(per_device[names[1]])}
        count = len(pools["A"])
        if len(names) != 2 or len(pools["B"]) != count or count % 4:
            raise SystemExit(f"Error: the common-centroid group {names} needs two devices with a multiple of 4 units each")
        rows = []
        for pattern in ("ABBA" * (count // 4), "BAAB" * (count // 4)):
            picked = [pools[letter].pop() for letter in pattern]
            rows.append([dummy(picked[0])] + picked + [dummy(picked[-1])])
        return rows
    raise SystemExit(f"Error: unknown placement style {style}")


@dataclass
class Row:
    name: str
    kind: str
    groups: list      # list of (bulk net, [units])
    height: float = 0.0
    y: float = 0.0


def build_rows(devices):
    """Expand the placement table into rows of units, with ties added."""
    rows, placed = [], []
    for name, kind, groups in ROWS:
        split = [arrange(style, names, devices) for style, names in groups]
        placed += [name for _, names in groups for name in names]
        for line in range(max(len(one) for one in split)):
            row_groups = []
            for (style, names), lines in zip(groups, split):
                if line < len(lines):
                    row_groups.append((bulk_of(names, devices), lines[line]))
            suffix = f"_{line}" if line else ""
            rows.append(Row(name + suffix, kind, row_groups))
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or twice:
        raise SystemExit(f"Error: placement table misses {missing} or repeats {twice}")

    # ties
    for row in rows:
        row.height = max(unit.height for _, units in row.groups for unit in units)
        if row.kind == "passive":
            continue
        tie_height = max(row.height, 1.0)
        for bulk, units in row.groups:
            kind, net = ("ntap", bulk) if row.kind == "pmos" else ("ptap", "vss")
            spaced, run = [Unit(kind, TAP_WIDTH, tie_height, {"tie": net}, name=kind)], 0.0
            for unit in units:
                if run + unit.width > TAP_EVERY:
                    spaced.append(Unit(kind, TAP_WIDTH, tie_height, {"tie": net}, name=kind))
                    run = 0.0
                spaced.append(unit)
                run += unit.width + UNIT_GAP
            spaced.append(Unit(kind, TAP_WIDTH, tie_height, {"tie": net}, name=kind))
            units[:] = spaced
        row.height = max(unit.height for _, units in row.groups for unit in units)
    return rows


def channel_order(nets):
    """Track order of one channel, from the row outward."""
    order = sorted(nets)
    for net, neighbours in EDGE_TRACKS.items():
        if net not in order:
            continue
        order.remove(net)
        for neighbour in neighbours:
            if neighbour in order:
                order.remove(neighbour)
                order.append(neighbour)
                break
        order.append(net)
    return order


def terminals(unit):
    if unit.kind in ("nmos", "pmos"):
        return mos_terminals(unit)
    if unit.kind in ("ptap", "ntap"):
        return tie_terminals(unit)
    if unit.kind == "rppd":
        return resistor_terminals(unit)
    return capacitor_terminals(unit)


# ---------------------------------------------------------------------------
# Whole cell
# ---------------------------------------------------------------------------
def draw(netlist, cell_name, out):
    import gdstk

    ports, devices = read_subckt(netlist, cell_name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(cell_name)
    library.add(top)
    drawing = Drawing(top)
    rows = build_rows(devices)

    # x positions
    right = 0.0
    for row in rows:
        x = 0.0
        for index, (bulk, units) in enumerate(row.groups):
            if index:
                x += GROUP_GAP - UNIT_GAP
            for unit in units:
                unit.x = snap(x)
                x += unit.width + UNIT_GAP
        right = max(right, x)

    # centre each row
    for row in rows:
        used = row.groups[-1][1][-1].x + row.groups[-1][1][-1].width
        shift = snap((right - UNIT_GAP - used) / 2)
        for _, units in row.groups:
            for unit in units:
                unit.x = snap(unit.x + shift)

    # channels and y positions
    tracks = {}
    floor = 0.0
    for row in rows:
        ends = [t for _, units in row.groups for unit in units for t in terminals(unit)]
        below = channel_order({t.net for t in ends if t.side == "bottom"})
        above = channel_order({t.net for t in ends if t.side == "top"})
        low = min(t.y for t in ends if t.side == "bottom")
        high = max(t.y for t in ends if t.side == "top")
        row.y = snap(floor - low + CLEAR + len(below) * PITCH)
        for index, net in enumerate(below):
            tracks.setdefault(net, []).append((snap(row.y + low - CLEAR - PITCH / 2 - index * PITCH), row, "bottom"))
        for index, net in enumerate(above):
            tracks.setdefault(net, []).append((snap(row.y + high + CLEAR + PITCH / 2 + index * PITCH), row, "top"))
        floor = row.y + high + CLEAR + len(above) * PITCH + ROW_GAP

    # devices, ties and wells
    for row in rows:
        for bulk, units in row.groups:
            for unit in units:
                if unit.kind in ("nmos", "pmos"):
                    draw_mos(drawing, library, unit, unit.x, row.y)
                elif unit.kind in ("ptap", "ntap"):
                    draw_tie(drawing, unit, unit.x, row.y)
                elif unit.kind == "rppd":
                    draw_resistor(drawing, library, unit, unit.x, row.y)
                else:
                    draw_capacitor(drawing, library, unit, unit.x, row.y)
            if row.kind == "pmos":
                drawing.box(NWELL, units[0].x - 0.9, row.y - 0.9, units[-1].x + units[-1].width + 0.9, row.y + row.height + 0.9)
        if row.kind != "passive":
            first, last = row.groups[0][1][0], row.groups[-1][1][-1]
            drawing.box(THICKOX, first.x - 1.5, row.y - 1.3, last.x + last.width + 1.5, row.y + row.height + 1.3)

    # stubs to the tracks
    stubs = {}
    spine = snap(right + 2.0)
    nets = sorted(tracks, key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    trunk = {net: snap(spine + index * PITCH) for index, net in enumerate(nets)}
    for row in rows:
        for _, units in row.groups:
            for unit in units:
                for terminal in terminals(unit):
                    level = [ty for ty, track_row, side in tracks[terminal.net] if track_row is row and side == terminal.side][0]
                    x = unit.x + terminal.x
                    start = row.y + terminal.y
                    drawing.box(terminal.layer, x - STUB / 2, start, x + STUB / 2, level + (PAD / 2 if level > start else -PAD / 2))
                    drawing.via(METAL3 if terminal.layer == METAL2 else METAL4, x, level)
                    stubs.setdefault((terminal.net, level), []).append(x)

    # tracks to the trunks
    for (net, level), xs in stubs.items():
        drawing.box(METAL3, min(xs) - PAD / 2, level - TRACK / 2, trunk[net] + PAD / 2, level + TRACK / 2)
        drawing.via(METAL4, trunk[net], level)

    # trunks and port labels
    for net, x in trunk.items():
        levels = [level for level, _, _ in tracks[net]]
        low, high = min(levels), max(levels)
        if high - low < 1.0:
            high = low + 1.0
        drawing.box(METAL4, x - TRACK / 2, low - PAD / 2, x + TRACK / 2, high + PAD / 2)
        if net in ports:
            drawing.label(METAL4, x, (low + high) / 2, net)
    missing = [port for port in ports if port not in trunk]
    if missing:
        raise SystemExit(f"Error: ports {missing} reach no device")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return top


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main():
    if sys.argv[1:2] == ["--pcell"]:
        make_pcell(sys.argv[2], json.loads(sys.argv[3]), sys.argv[4])
        return
    parser = argparse.ArgumentParser(description="Draw the buffer as GDS.")
    parser.add_argument("--netlist", default=str(ROOT / "circuits/buffer.sp"))
    parser.add_argument("--cell", default="buffer")
    parser.add_argument("--out", default=str(ROOT / "build/gds/buffer.gds"))
    args = parser.parse_args()
    pcell_python()
    top = draw(args.netlist, args.cell, args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
