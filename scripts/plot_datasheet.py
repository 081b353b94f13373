#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py: datasheet plots from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
LIMITS       = ROOT / "signoff" / "tsense.limits.toml"
RUN          = Path("build/signoff/tsense")
OUT          = Path("doc/plots")
TRIM_COLUMNS = ["temp_c", "vdd_v", "code", "vout_v", "error_c", "untrimmed_error_c", "r1_volts", "tap_v"]
WAKEUP_FILE  = "wakeup_wave.dat"
WAKEUP_NAMES = ["time", "en", "vout", "line"]
KICK_FILE    = "kick_wave.dat"
KICK_NAMES   = ["time", "gate", "vout", "final"]
LOOP_FILE    = "loop_gain.dat"
LOOP_NAMES   = ["frequency", "loop_db", "loop_deg"]
LIMIT_C      = 3.0
FAILED_C     = 1000.0
SLOPE_MV_K   = 4.0
WAKEUP_BAND  = 0.5 * SLOPE_MV_K
KICK_BAND    = 1.0
CELLS        = [("buffer", "buffer"), ("ptat_core", "core"), ("trim_string", "string"), ("bias", "bias")]
COLOURS      = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SPARE        = ["tab:purple", "tab:orange", "tab:brown", "tab:olive", "tab:cyan", "tab:pink"]
RESERVED     = {"sample", "cbus", "vdd", "temp"}
RUN_NAME     = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?:_sample_(?P<sample>\d+))?(?:_cbus_(?P<cbus>\d+p))?$")


class DataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def parse_run_name(name):
    """(corner, sample or None, cbus or None) of a run folder such as slow_cold_sample_3 or tt_cbus_10p."""
    match = RUN_NAME.match(name)
    if not match or set(match.group("corner").split("_")) & RESERVED:
        raise DataError(f"unexpected run folder {name!r}")
    sample = match.group("sample")
    return match.group("corner"), int(sample) if sample else None, match.group("cbus")


def bench_runs(run, bench):
    """The run folders of one bench, as (folder, corner, sample, cbus), nominal runs first."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DataError(f"no runs of the {bench} bench in {folder}")
    runs = [(path, *parse_run_name(path.name)) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise DataError(f"{folder} holds no run folders")
    return sorted(runs, key=lambda entry: (entry[2] is not None, entry[1], entry[2] or 0, entry[3] or ""))


def signoff_conditions(path=LIMITS):
    """The corner names and the bus loads of the phase margin row, from the locked specification."""
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
        corners = [corner["name"] for corner in limits["corner"]]
        loads = [spec["at"]["cbus"] for spec in limits["spec"] if spec["name"] == "phase_margin"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DataError(f"{path}: no corners or bus loads ({error})") from None
    if not corners or len(loads) != 1 or not loads[0]:
        raise DataError(f"{path}: expected corners and one phase_margin row with its cbus values")
    return corners, list(loads[0])


def require(found, wanted, bench):
    """Fails when a run that a plot needs is not among those found."""
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DataError(f"no nominal {bench} run at {', '.join(missing)}")


def source(run):
    """Which cells a run simulated as extracted and which as schematics, from its netlists folder."""
    folder = Path(run) / "netlists"
    extracted, schematic = [], []
    for cell, name in CELLS:
        if (folder / f"{cell}.spice").is_file():
            extracted.append(name)
        elif (folder / f"{cell}.schematic.spice").is_file():
            schematic.append(name)
        else:
            raise DataError(f"no netlist of {cell} in {folder}")
    parts = []
    if extracted:
        parts.append(f"{_listed(extracted)} as extracted")
    if schematic:
        parts.append(f"{_listed(schematic)} as schematics")
    return f"Run {run}: " + ", ".join(parts)


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    return value


def corner_supply(header):
    """The corner's supply in V, from the .param vdd line of a run's header."""
    path = Path(header)
    if not path.is_file():
        raise DataError(f"missing {path}")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise DataError(f"{path}: expected one .param vdd line, found {len(found)}")
    vdd = _number(found[0], str(path))
    if not 2.0 < vdd < 5.0:
        raise DataError(f"{path}: supply {vdd} V out of range")
    return vdd


def read_trim(path, vdd):
    """Errors in degC of one trim run: (temps, untrimmed) at the corner's supply and {supply: (temps, trimmed)}.

    The rows at the corner's supply carry the error before trim, the rows at
    the other supplies must not."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"missing {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != TRIM_COLUMNS:
        raise DataError(f"{path}: expected the columns {','.join(TRIM_COLUMNS)}")
    untrimmed, trimmed = [], {}
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}, line {number}"
        if len(row) != len(TRIM_COLUMNS):
            raise DataError(f"{where}: {len(row)} fields, expected {len(TRIM_COLUMNS)}")
        values = dict(zip(TRIM_COLUMNS, (_number(field, where) for field in row)))
        temp, supply, error, before = values["temp_c"], values["vdd_v"], values["error_c"], values["untrimmed_error_c"]
        if not all(math.isfinite(value) for value in (temp, supply, error)):
            raise DataError(f"{where}: temperature, supply and error must be finite")
        if not -55.0 <= temp <= 150.0:
            raise DataError(f"{where}: temperature {temp} degC out of range")
        if abs(error) >= FAILED_C:
            raise DataError(f"{where}: the part fails at {temp:g} degC, {supply:g} V")
        at_corner = abs(supply - vdd) < 1e-6
        if at_corner and not math.isfinite(before):
            raise DataError(f"{where}: no error before trim at the corner's supply {vdd:g} V")
        if not at_corner and not math.isnan(before):
            raise DataError(f"{where}: an error before trim at {supply:g} V, away from the corner's supply {vdd:g} V")
        if at_corner:
            untrimmed.append((temp, before))
        trimmed.setdefault(supply, []).append((temp, error))
    if len(untrimmed) < 2:
        raise DataError(f"{path}: fewer than two readings at the corner's supply {vdd:g} V")
    for supply, points in trimmed.items():
        if len(points) != len(untrimmed):
            raise DataError(f"{path}: {len(points)} readings at {supply:g} V against {len(untrimmed)} at {vdd:g} V")
    return _sorted(untrimmed), {supply: _sorted(points) for supply, points in sorted(trimmed.items())}


def _sorted(points):
    points = sorted(points)
    temps = [temp for temp, _ in points]
    if len(set(temps)) != len(temps):
        raise DataError(f"a temperature appears twice: {temps}")
    return temps, [value for _, value in points]


def read_columns(path, names):
    """The columns of an ngspice wrdata file with one scale and a header of vector names, by name.

    The scale, the first column, must rise strictly, and every value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise DataError(f"{path}: expected the columns {' '.join(names)}")
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two points")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(fields) != len(names):
            raise DataError(f"{where}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            value = _number(field, where)
            if not math.isfinite(value):
                raise DataError(f"{where}: {name} is {field}")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DataError(f"{path}: {names[0]} does not rise strictly")
    return columns


def rising_edge(times, signal, where):
    """The time at which a signal that starts low and ends high first crosses half its final value."""
    final = signal[-1]
    if final <= 0 or signal[0] > 0.1 * final:
        raise DataError(f"{where}: expected a rising edge from 0 V, found {signal[0]:.4g} V to {final:.4g} V")
    half = 0.5 * final
    for index in range(1, len(signal)):
        if signal[index - 1] < half <= signal[index]:
            share = (half - signal[index - 1]) / (signal[index] - signal[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise DataError(f"{where}: no rising edge")


def read_wakeup(path):
    """Time from the en edge in us, vout in V, the line value and the final value of vout."""
    columns = read_columns(path, WAKEUP_NAMES)
    edge = rising_edge(columns["time"], columns["en"], str(path))
    line = columns["line"]
    if max(line) - min(line) > 1e-9 or not 0.5 < line[0] < 2.0:
        raise DataError(f"{path}: the line value must be one voltage from 0.5 to 2 V")
    return {"time_us": [(time - edge) * 1e6 for time in columns["time"]], "vout": columns["vout"],
            "line": line[0], "final": columns["vout"][-1]}


def read_kick(path):
    """Time from the kick in ns and vout less its settled value in mV."""
    columns = read_columns(path, KICK_NAMES)
    edge = rising_edge(columns["time"], columns["gate"], str(path))
    final = columns["final"]
    if max(final) - min(final) > 1e-9 or not 0.5 < final[0] < 2.0:
        raise DataError(f"{path}: the settled bus must be one voltage from 0.5 to 2 V")
    return {"time_ns": [(time - edge) * 1e9 for time in columns["time"]],
            "error_mv": [(vout - final[0]) * 1e3 for vout in columns["vout"]]}


def read_loop(path):
    """Frequency in Hz, loop gain in dB and phase in degrees."""
    columns = read_columns(path, LOOP_NAMES)
    if columns["frequency"][0] <= 0:
        raise DataError(f"{path}: frequencies must be positive")
    return columns


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def trim_runs(run):
    runs = []
    for folder, corner, sample, cbus in bench_runs(run, "trim"):
        if cbus is not None:
            raise DataError(f"unexpected run folder {folder}")
        vdd = corner_supply(folder / "header.spice")
        runs.append((corner, sample, vdd, *read_trim(folder / "trim_sweep.csv", vdd)))
    return runs


def wave_runs(run, bench, reader, filename):
    runs = []
    for folder, corner, sample, cbus in bench_runs(run, bench):
        if cbus is not None:
            raise DataError(f"unexpected run folder {folder}")
        runs.append((_label(corner, sample), corner, reader(folder / filename)))
    return runs


def loop_runs(run):
    runs = []
    for folder, corner, sample, cbus in bench_runs(run, "loop"):
        if cbus is None:
            raise DataError(f"{folder}: the loop run names no cbus")
        runs.append((_label(corner, sample), corner, cbus, read_loop(folder / LOOP_FILE)))
    return runs


def _label(corner, sample):
    return corner if sample is None else f"{corner} seed {sample}"


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _colour(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    return SPARE[sorted(corners - set(COLOURS)).index(corner) % len(SPARE)]


def _figure(pyplot, rows, title, caption):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    for axis in figure.axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.85", linewidth=0.5)
    return figure, axes


def _save(figure, path):
    """Saves a figure as a PNG of 128 colours, about a third of the size of a full-colour one."""
    from PIL import Image

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_error(pyplot, runs, caption, path):
    figure, axes = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100, sharex=True)
    figure.suptitle("Temperature error before and after the trim at 60 °C", fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    corners = {corner for corner, *_ in runs}
    samples = sum(1 for _, sample, *_ in runs if sample is not None)
    for corner, sample, vdd, (temps, before), trimmed in runs:
        colour = _colour(corner, corners)
        width, alpha = (1.4, 1.0) if sample is None else (0.5, 0.4)
        label = f"{corner}, {vdd:g} V" if sample is None else None
        axes[0].plot(temps, before, color=colour, linewidth=width, alpha=alpha, label=label)
        for supply, (supply_temps, errors) in trimmed.items():
            style = "-" if abs(supply - vdd) < 1e-6 else ":"
            axes[1].plot(supply_temps, errors, style, color=colour, linewidth=width, alpha=alpha)
    names = ["before trim, corner supply", "after trim, 3.0 and 3.6 V dotted"]
    for axis, name in zip(axes, names):
        axis.axhline(LIMIT_C, color="black", linestyle="--", linewidth=0.8, label=f"limit ±{LIMIT_C:g} °C")
        axis.axhline(-LIMIT_C, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("temperature (°C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, color="0.85", linewidth=0.5)
    axes[0].set_ylabel("error (°C)", fontsize=8)
    worst = max(abs(error) for *_, trimmed in runs for _, errors in trimmed.values() for error in errors)
    axes[1].set_ylim(-max(1.25 * LIMIT_C, 1.1 * worst), max(1.25 * LIMIT_C, 1.1 * worst))
    axes[0].legend(fontsize=6, title=f"thin: {samples} mismatch samples" if samples else None, title_fontsize=6)
    _save(figure, path)
    pyplot.close(figure)


def plot_wakeup(pyplot, runs, caption, path):
    figure, (top, bottom) = _figure(pyplot, 2, "Wake-up from the en edge, bus of 12 pF from 0 V", caption)
    corners = {corner for _, corner, _ in runs}
    for label, corner, wave in runs:
        colour = _colour(corner, corners)
        top.plot(wave["time_us"], wave["vout"], color=colour, linewidth=1, label=label)
        top.axhline(wave["line"], color=colour, linestyle=":", linewidth=0.8)
        bottom.plot(wave["time_us"], [(vout - wave["final"]) * 1e3 for vout in wave["vout"]], color=colour, linewidth=1)
    bottom.axhspan(-WAKEUP_BAND, WAKEUP_BAND, color="0.8", alpha=0.6, linewidth=0, label="±0.5 °C")
    bottom.set_ylim(-4 * WAKEUP_BAND, 4 * WAKEUP_BAND)
    top.set_ylabel("vout (V), line dotted", fontsize=8)
    bottom.set_ylabel("vout − final (mV)", fontsize=8)
    bottom.set_xlabel("time from the en edge (µs)", fontsize=8)
    top.legend(fontsize=6)
    bottom.legend(fontsize=6, loc="lower right")
    _save(figure, path)
    pyplot.close(figure)


def plot_kick(pyplot, runs, caption, path):
    figure, (top, bottom) = _figure(pyplot, 2, "Kick recovery, discharged 2 pF sampler joins the 10 pF bus", caption)
    corners = {corner for _, corner, _ in runs}
    for label, corner, wave in runs:
        colour = _colour(corner, corners)
        top.plot(wave["time_ns"], wave["error_mv"], color=colour, linewidth=1, label=label)
        bottom.plot(wave["time_ns"], wave["error_mv"], color=colour, linewidth=1)
    bottom.axhspan(-KICK_BAND, KICK_BAND, color="0.8", alpha=0.6, linewidth=0, label="±1 mV")
    bottom.set_ylim(-5 * KICK_BAND, 5 * KICK_BAND)
    top.set_ylabel("vout − settled (mV)", fontsize=8)
    bottom.set_ylabel("zoom (mV)", fontsize=8)
    bottom.set_xlabel("time from the sampler switch edge (ns)", fontsize=8)
    top.legend(fontsize=6, loc="lower right")
    bottom.legend(fontsize=6, loc="lower right")
    _save(figure, path)
    pyplot.close(figure)


def plot_loop(pyplot, runs, caption, path):
    figure, (top, bottom) = _figure(pyplot, 2, "Buffer loop gain −v(vout)/v(inn) in the macro", caption)
    corners = {corner for _, corner, _, _ in runs}
    loads = sorted({cbus for _, _, cbus, _ in runs}, key=lambda cbus: float(cbus[:-1]))
    for label, corner, cbus, loop in runs:
        colour = _colour(corner, corners)
        style = ["-", "--", "-.", ":"][loads.index(cbus) % 4]
        top.semilogx(loop["frequency"], loop["loop_db"], style, color=colour, linewidth=1, label=f"{label}, {cbus[:-1]} pF")
        bottom.semilogx(loop["frequency"], loop["loop_deg"], style, color=colour, linewidth=1)
    top.axhline(0, color="black", linewidth=0.8)
    bottom.axhline(-180, color="black", linewidth=0.8)
    top.set_ylabel("gain (dB)", fontsize=8)
    bottom.set_ylabel("phase (°)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    top.legend(fontsize=6, ncol=2)
    _save(figure, path)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    for bench in ["trim", "wakeup", "kick", "loop"]:
        parser.add_argument(f"--{bench}", type=Path, help=f"run folder of the {bench} bench, such as a signoff sim folder")
    parser.add_argument("--corners", help="corners that each plot must hold, with commas between them "
                                          "(default the corners of the specification)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder for the PNG files (default {OUT})")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folders = {bench: getattr(options, bench) or options.run for bench in ["trim", "wakeup", "kick", "loop"]}

    # every input read and every corner found before anything is drawn
    try:
        corners, loads = signoff_conditions()
        if options.corners is not None:
            corners = [name for name in options.corners.split(",") if name]
            if not corners:
                raise DataError("--corners names no corner")
        trims  = trim_runs(folders["trim"])
        wakes  = wave_runs(folders["wakeup"], "wakeup", read_wakeup, WAKEUP_FILE)
        kicks  = wave_runs(folders["kick"], "kick", read_kick, KICK_FILE)
        loops  = loop_runs(folders["loop"])
        require({corner for corner, sample, *_ in trims if sample is None}, corners, "trim")
        require({label for label, *_ in wakes}, corners, "wakeup")
        require({label for label, *_ in kicks}, corners, "kick")
        require({f"{label} {cbus}" for label, _, cbus, _ in loops}, [f"{corner} {load}" for corner in corners for load in loads], "loop")
        inputs = {
            "error":  (plot_error, trims, source(folders["trim"])),
            "wakeup": (plot_wakeup, wakes, source(folders["wakeup"])),
            "kick":   (plot_kick, kicks, source(folders["kick"])),
            "loop":   (plot_loop, loops, source(folders["loop"])),
        }
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    for name, (plot, runs, caption) in inputs.items():
        path = options.out / f"{name}.png"
        plot(pyplot, runs, caption, path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
