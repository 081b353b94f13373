# ---------------------------------------------------------------------------
# model.py: parameters and runs of the Verilog-A model
# ---------------------------------------------------------------------------
"""The model's output is

    V = n(T) * (kT/q) * ln(8) / R1(T) * R_unit(T) * (N0 + code) + V_os(T)

with n, R1, R_unit and V_os each a quadratic in T - T_ref, fitted exactly
through block runs at -40, 60 and 125 degC. R1 is the effective value that
the string current sees (dVbe over the string current), so it also holds the
mirror ratio and the core's offset."""

import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

from tsense import trim

ROOT        = Path(__file__).resolve().parent.parent
SOURCE      = ROOT / "models" / "tsense.va"
MODULE      = "tsense_model"
BOLTZMANN_Q = 1.3806503e-23 / 1.602176462e-19     # the values of OpenVAF's constants.vams
KELVIN      = 273.15
FIT_TEMPS_C = (-40.0, 60.0, 125.0)
REFERENCE_C = 60.0
TRIM_TEMP_C = 60.0
AREA_RATIO  = 8.0
BITS        = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
DYNAMICS    = ("startup_delay", "core_tau", "run_delay", "buffer_delay", "wake_gm", "wake_time",
               "buffer_gm", "source_current", "sink_current", "off_current")


class ModelError(RuntimeError):
    """The model could not be built or run, so no figure of it can be trusted."""


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def quadratic(points, reference_c=REFERENCE_C):
    """(y0, tc1, tc2) with y = y0 * (1 + tc1 * d + tc2 * d^2), d = T - T_ref, through three (temp_c, y) points."""
    square, linear, constant = _parabola(points, reference_c)
    if constant == 0:
        raise ModelError("the fitted value at the reference temperature is zero")
    return constant, linear / constant, square / constant


def _parabola(points, reference_c=REFERENCE_C):
    """(a, b, c) with y = a * d^2 + b * d + c, d = T - T_ref, through three (temp_c, y) points, in Lagrange form."""
    if len(points) != 3:
        raise ModelError(f"a quadratic needs three points, not {len(points)}")
    temps = [_finite(temp, "a fit temperature") - reference_c for temp, _ in points]
    values = [_finite(value, "a fitted value") for _, value in points]
    if len({round(temp, 9) for temp in temps}) != 3:
        raise ModelError(f"the fit temperatures must differ: {[temp + reference_c for temp in temps]}")
    a = b = c = 0.0
    for index in range(3):
        others = [temps[other] for other in range(3) if other != index]
        scale = values[index] / ((temps[index] - others[0]) * (temps[index] - others[1]))
        a += scale
        b -= scale * (others[0] + others[1])
        c += scale * others[0] * others[1]
    return a, b, c


def evaluate(fit, temp_c, reference_c=REFERENCE_C):
    value, tc1, tc2 = fit
    delta = temp_c - reference_c
    return value * (1 + tc1 * delta + tc2 * delta * delta)


def emission(delta_vbe, temp_c, ratio=AREA_RATIO):
    """The emission coefficient that a dVbe of the pair implies."""
    return delta_vbe / (BOLTZMANN_Q * (temp_c + KELVIN) * math.log(ratio))


@dataclasses.dataclass
class BlockPoint:
    """What the block runs give at one temperature."""
    temp_c: float
    delta_vbe: float        # V, Q1 against Q8 in the core
    string_current: float   # A, out of the core into the string
    unit_ohm: float         # one string unit
    fixed_units: float      # units below tap 0
    offset_volts: float     # buffer output minus input
    supply_current: float   # A, core, bias, buffer and string enabled


def fit(points, dynamics):
    """The model's parameters from three BlockPoints and the dynamic figures (a dict)."""
    if sorted(point.temp_c for point in points) != sorted(FIT_TEMPS_C):
        raise ModelError(f"the block runs must be at {FIT_TEMPS_C} degC")
    n = quadratic([(point.temp_c, emission(point.delta_vbe, point.temp_c)) for point in points])
    r1 = quadratic([(point.temp_c, point.delta_vbe / point.string_current) for point in points])
    unit = quadratic([(point.temp_c, point.unit_ohm) for point in points])
    offset = _offset_fit([(point.temp_c, point.offset_volts) for point in points])
    supply = quadratic([(point.temp_c, point.supply_current) for point in points])
    fixed = [point.fixed_units for point in points if point.temp_c == REFERENCE_C][0]
    parameters = {
        "area_ratio":           AREA_RATIO,
        "emission_coefficient": n[0],
        "emission_tc1":         n[1],
        "emission_tc2":         n[2],
        "r1_ohm":               r1[0],
        "r1_tc1":               r1[1],
        "r1_tc2":               r1[2],
        "unit_ohm":             unit[0],
        "unit_tc1":             unit[1],
        "unit_tc2":             unit[2],
        "fixed_units":          fixed,
        "offset_volts":         offset[0],
        "offset_tc1":           offset[1],
        "offset_tc2":           offset[2],
        "active_current":       supply[0],
        "active_tc1":           supply[1],
        "active_tc2":           supply[2],
        "reference_kelvin":     REFERENCE_C + KELVIN,
    }
    missing = [name for name in DYNAMICS if name not in dynamics]
    if missing:
        raise ModelError(f"the dynamic figures lack {', '.join(missing)}")
    for name in DYNAMICS:
        parameters[name] = _finite(dynamics[name], name)
    return parameters


def _offset_fit(points):
    """An additive quadratic (V, V/K, V/K^2) through three points, since the offset may cross zero."""
    square, linear, constant = _parabola(points)
    return constant, linear, square


def _poly(parameters, name, temp_c):
    delta = temp_c - REFERENCE_C
    return 1 + parameters[name + "_tc1"] * delta + parameters[name + "_tc2"] * delta * delta


def delta_vbe(parameters, temp_c):
    """dVbe of the pair in the model."""
    n = parameters["emission_coefficient"] * _poly(parameters, "emission", temp_c)
    return n * BOLTZMANN_Q * (temp_c + KELVIN) * math.log(parameters["area_ratio"])


def tap_volts(parameters, temp_c, code):
    """The string's tap in the model."""
    current = delta_vbe(parameters, temp_c) / (parameters["r1_ohm"] * _poly(parameters, "r1", temp_c))
    return current * parameters["unit_ohm"] * _poly(parameters, "unit", temp_c) * (parameters["fixed_units"] + code)


def offset_volts(parameters, temp_c):
    """The buffer's offset in the model."""
    delta = temp_c - REFERENCE_C
    return parameters["offset_volts"] + parameters["offset_tc1"] * delta + parameters["offset_tc2"] * delta * delta


def supply_amps(parameters, temp_c):
    """The enabled macro's supply current in the model."""
    return parameters["off_current"] + parameters["active_current"] * _poly(parameters, "active", temp_c)


def output_volts(parameters, temp_c, code):
    """The model's settled output, the same equations as models/tsense.va."""
    return tap_volts(parameters, temp_c, code) + offset_volts(parameters, temp_c)


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------
def compile_model(folder, source=SOURCE):
    """Compiles the model with OpenVAF into folder and returns the OSDI file."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on the PATH")
    output = Path(folder) / "tsense.osdi"
    result = subprocess.run([openvaf, str(source), "-o", str(output)], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return output


def model_card(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model tsm {MODULE} {values}"


def dc_deck(osdi, parameters, vdd, code, temps_c, output):
    """A deck that writes the model's settled output at each temperature, one DC point each, to output."""
    bits = [vdd * (code >> (5 - index) & 1) for index in range(6)]
    points = []
    for index, temp_c in enumerate(temps_c):
        points += [f"dc temp {temp_c:g} {temp_c:g} 1", f"wrdata {output} v(vout)"]
        if index == 0:
            points.append("set appendwrite")
    return "\n".join([
        "* tsense model, settled output over temperature",
        model_card(parameters),
        f"vsup vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        *[f"v{name} {name} 0 {level}" for name, level in zip(BITS, bits)],
        "nmodel vdd 0 en " + " ".join(BITS) + " vout tsm",
        "cbus vout 0 12p",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        ".control",
        "set num_threads=1",
        *points,
        ".endc",
        ".end",
    ])


def run_deck(text, folder, name):
    """Runs a deck in ngspice batch mode in folder; any error line fails."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).split("\n")
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise ModelError(f"ngspice failed on {deck.name}: {bad[0] if bad else f'exit {result.returncode}'}")
    return log


def read_columns(path, count):
    """wrdata output: rows of (x, y) pairs; returns the x column and count y columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path.name}")
    columns = [[] for _ in range(count + 1)]
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise ModelError(f"{path.name}: a row with {len(fields)} fields, expected {2 * count}: {line!r}")
        numbers = [_finite(field, f"a value in {path.name}") for field in fields]
        columns[0].append(numbers[0])
        for index in range(count):
            columns[index + 1].append(numbers[2 * index + 1])
    if not columns[0]:
        raise ModelError(f"{path.name} is empty")
    return columns


def sweep(osdi, parameters, vdd, code, temps_c, folder, name):
    """The model's settled output at each temperature of a list."""
    output = Path(folder) / f"{name}.txt"
    run_deck(dc_deck(osdi, parameters, vdd, code, temps_c, output.name), folder, name)
    temps, volts = read_columns(output, 1)
    if len(temps) != len(temps_c) or any(abs(a - b) > 1e-6 for a, b in zip(temps, temps_c)):
        raise ModelError(f"{name}: the sweep ran at {temps[:3]}..., not at {temps_c[:3]}...")
    return volts


def self_trim(osdi, parameters, vdd, folder, name="model_trim"):
    """The model trimmed as production trims a part: its output at 60 degC and the nominal code gives the code."""
    measured = sweep(osdi, parameters, vdd, trim.NOMINAL_CODE, [TRIM_TEMP_C], folder, name + "_read")[0]
    return trim.code_for(measured, TRIM_TEMP_C, trim.NOMINAL_CODE), measured


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number
