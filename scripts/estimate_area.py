#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# estimate_area.py: block areas scaled from the drawn buffer
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Drawn sizes of the kit's PCells (um)
# ---------------------------------------------------------------------------
MOS_EXTENSION = 0.34     # Activ beyond the gate on each side, nmosHV and pmosHV
RPPD_HEAD     = 0.43     # GatPoly beyond the body at each end, rppd and rhigh

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
ELECTRICAL = {"as", "ad", "ps", "pd", "selft", "dtemp"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")

DEFAULT_DRAWN = (str(ROOT / "circuits/buffer.sp"), "buffer")
DEFAULT_BLOCKS = [(str(ROOT / "circuits/ptat_core.sp"), "ptat_core"), (str(ROOT / "circuits/trim_string.sp"), "trim_string"),
                  (str(ROOT / "circuits/bias.sp"), "bias")]


class AreaError(Exception):
    """The estimate can't be made."""


@dataclass
class Instance:
    name: str
    model: str
    params: dict
    where: str


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def value(text, where):
    """A SPICE number with its scale suffix."""
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise AreaError(f"{where}: cannot read the number '{text}'")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(path):
    """(line number, text) with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def read_subckts(path):
    """Every subcircuit of one file as a list of instances and ideal capacitors."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no netlist {path}")
    subckts, current = {}, None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = words[1]
            subckts[current] = []
        elif first == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            current = None
        elif first == ".end":
            break
        elif current is None or first.startswith("."):
            raise AreaError(f"{where}: unparsable line: {text}")
        elif first.startswith("x"):
            subckts[current].append(read_instance(words, where))
        elif first.startswith("c"):
            if len(words) != 4 or "=" in text:
                raise AreaError(f"{where}: unparsable capacitor line: {text}")
            value(words[3], where)
            subckts[current].append(None)
        else:
            raise AreaError(f"{where}: cannot size element {words[0]} (only x instances and wire capacitors are read)")
    if current is not None:
        raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return subckts


def read_instance(words, where):
    positional, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise AreaError(f"{where}: unparsable parameter '{word}'")
            params[key.lower()] = text
        elif params:
            raise AreaError(f"{where}: net '{word}' after the parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise AreaError(f"{where}: instance {words[0]} has no nets and model")
    return Instance(words[0], positional[-1], params, where)


def flatten(cell, subckts, path=()):
    """Leaf instances of one subcircuit, with the instance path in the name."""
    if cell in path:
        raise AreaError(f"subcircuit {cell} contains itself")
    leaves = []
    for item in subckts[cell]:
        if item is None:
            continue
        if item.model in subckts:
            if item.params:
                raise AreaError(f"{item.where}: parameters on subcircuit instance {item.name}")
            for leaf in flatten(item.model, subckts, path + (cell,)):
                leaves.append(Instance(f"{item.name}.{leaf.name}", leaf.model, leaf.params, leaf.where))
        else:
            leaves.append(item)
    return leaves


def block_devices(netlist, cell):
    subckts = read_subckts(netlist)
    if cell not in subckts:
        raise AreaError(f"no subcircuit {cell} in {netlist}")
    return flatten(cell, subckts)


# ---------------------------------------------------------------------------
# Device areas
# ---------------------------------------------------------------------------
def sizes(device, required, optional=()):
    """The device's sizes in um; any parameter not named here stops the estimate."""
    unknown = set(device.params) - set(required) - set(optional) - ELECTRICAL
    missing = [key for key in required if key not in device.params]
    if unknown or missing:
        raise AreaError(f"{device.where}: cannot size {device.name} ({device.model}): "
                        f"unknown {sorted(unknown)}, missing {missing}")
    found = {}
    for key in list(required) + [key for key in optional if key in device.params]:
        number = value(device.params[key], device.where)
        if number <= 0:
            raise AreaError(f"{device.where}: {device.name} has {key} = {device.params[key]}")
        found[key] = number * 1e6
    return found


def device_area(device, npn_footprint):
    """Drawn area of one device in um2."""
    if device.model in MOS_MODELS:
        size = sizes(device, ("w", "l"), ("ng",))
        fingers = device.params.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise AreaError(f"{device.where}: {device.name} has ng = {fingers}")
        # one PCell a finger, as the buffer is drawn, so W x (L + 2 extensions) for any ng
        return size["w"] * (size["l"] + 2 * MOS_EXTENSION)
    if device.model in ("rppd", "rhigh"):
        size = sizes(device, ("w", "l"))
        return size["w"] * (size["l"] + 2 * RPPD_HEAD)
    if device.model == "cap_cmim":
        size = sizes(device, ("w", "l"))
        return size["w"] * size["l"]
    if device.model == "npn13G2":
        sizes(device, (), ("nx",))
        count = device.params.get("nx", "1")
        if not count.isdigit() or not 1 <= int(count) <= 10:
            raise AreaError(f"{device.where}: {device.name} has Nx = {count}")
        width, height = npn_footprint(int(count))
        return width * height
    raise AreaError(f"{device.where}: cannot size {device.name}, model {device.model} is not known")


# ---------------------------------------------------------------------------
# Kit PCells, made in the Python that has the klayout module
# ---------------------------------------------------------------------------
def pcell_box(kind, params, layer=None):
    """Runs inside $PYTHON_EXE: bounding box (width, height) of one SG13_dev PCell or one of its layers."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from kit import open_pcell

    db, layout, cell = open_pcell(kind, params)
    if layer is None:
        box = cell.dbbox()
    else:
        box = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"Error: PCell {kind} {params} has an empty box")
    print(json.dumps({"width": round(box.width(), 4), "height": round(box.height(), 4)}))


def kit_box(kind, params, layer=None):
    python = os.environ.get("PYTHON_EXE", "python3")
    command = [python, __file__, "--pcell", kind, json.dumps(params)] + ([json.dumps(layer)] if layer else [])
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise AreaError(f"the kit's {kind} PCell could not be made with {python}: {problem}")
    try:
        box = json.loads(done.stdout.strip().splitlines()[-1])
        width, height = float(box["width"]), float(box["height"])
    except (IndexError, ValueError, KeyError, TypeError):
        raise AreaError(f"the kit's {kind} PCell could not be made with {python}:\n{done.stdout}{done.stderr}")
    if done.returncode or width <= 0 or height <= 0:
        raise AreaError(f"the kit's {kind} PCell could not be made with {python}:\n{done.stdout}{done.stderr}")
    return width, height


class NpnFootprint:
    """Bounding box of the kit's npn13G2 PCell for each Nx, made once."""

    def __init__(self):
        self.boxes = {}

    def __call__(self, count):
        if count not in self.boxes:
            self.boxes[count] = kit_box("npn13G2", {"Nx": count})
        return self.boxes[count]


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------
def drawn_area(gds, cell):
    """Bounding-box area of the drawn cell in um2."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"no GDS {gds} (run make layout)")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as problem:
        raise AreaError(f"{gds} is not a readable GDS file ({problem})")
    tops = [top for top in library.top_level() if top.name == cell]
    if len(tops) != 1:
        raise AreaError(f"{gds} has no single top cell {cell}")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{gds}: cell {cell} is empty")
    (x0, y0), (x1, y1) = box
    if x1 <= x0 or y1 <= y0:
        raise AreaError(f"{gds}: cell {cell} has no area")
    return (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
def block_sum(netlist, cell, npn_footprint):
    devices = block_devices(netlist, cell)
    if not devices:
        raise AreaError(f"subcircuit {cell} in {netlist} has no devices")
    return len(devices), sum(device_area(device, npn_footprint) for device in devices)


def split_block(text):
    netlist, colon, cell = text.rpartition(":")
    if not colon or not netlist or not cell:
        raise AreaError(f"a block is NETLIST:CELL, not '{text}'")
    return netlist, cell


def estimate(gds, drawn, blocks):
    npn_footprint = NpnFootprint()
    drawn_count, drawn_sum = block_sum(*drawn, npn_footprint)
    area, width, height = drawn_area(gds, drawn[1])
    packing = area / drawn_sum
    rows = [(drawn[1], "drawn", drawn_count, drawn_sum, area)]
    for netlist, cell in blocks:
        count, total = block_sum(netlist, cell, npn_footprint)
        rows.append((cell, "estimate", count, total, total * packing))
    return rows, packing, (width, height), npn_footprint.boxes


def report(gds, rows, packing, size, npn_boxes):
    drawn = rows[0]
    lines = [f"Block areas. {drawn[0]} is drawn ({gds}, {size[0]:.1f} x {size[1]:.1f} um bounding box).",
             f"The others are ESTIMATES, not layouts: device area times the packing factor of the drawn {drawn[0]}.",
             f"Device area: sg13_hv MOS W x (L + 2 x {MOS_EXTENSION} um), one PCell a finger; "
             f"rppd and rhigh W x (L + 2 x {RPPD_HEAD} um); cap_cmim W x L; npn13G2 the kit PCell's bounding box.",
             "Ideal capacitors (wire load estimates) and the wiring between blocks are not counted."]
    for count, (width, height) in sorted(npn_boxes.items()):
        lines.append(f"npn13G2 Nx={count} footprint: {width:.3f} x {height:.3f} um = {width * height:.2f} um2 "
                     f"(kit PCell npn13G2, SG13_dev library)")
    lines.append("")
    lines.append(f"{'block':<12} {'source':<9} {'devices':>7} {'device um2':>11} {'area um2':>10}")
    for name, source, count, total, area in rows:
        lines.append(f"{name:<12} {source:<9} {count:>7d} {total:>11.1f} {area:>10.0f}")
    total = sum(row[4] for row in rows)
    lines.append(f"{'total':<12} {'estimate':<9} {sum(row[2] for row in rows):>7d} "
                 f"{sum(row[3] for row in rows):>11.1f} {total:>10.0f}")
    lines.append("")
    lines.append(f"packing_factor = {packing:.3f}")
    lines.append(f"total_area_um2 = {total:.0f} (estimate)")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main():
    if sys.argv[1:2] == ["--pcell"]:
        layer = tuple(json.loads(sys.argv[4])) if len(sys.argv) > 4 else None
        pcell_box(sys.argv[2], json.loads(sys.argv[3]), layer)
        return 0
    parser = argparse.ArgumentParser(description="Estimate block areas from the drawn buffer's packing factor.")
    parser.add_argument("gds", help="GDS of the drawn block")
    parser.add_argument("--drawn", default=":".join(DEFAULT_DRAWN), help="NETLIST:CELL of the drawn block")
    parser.add_argument("--block", action="append", help="NETLIST:CELL of a block to estimate, repeatable")
    args = parser.parse_args()
    try:
        drawn = split_block(args.drawn)
        blocks = [split_block(text) for text in args.block] if args.block else DEFAULT_BLOCKS
        rows, packing, size, npn_boxes = estimate(args.gds, drawn, blocks)
    except AreaError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 2
    print(report(args.gds, rows, packing, size, npn_boxes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
