# ---------------------------------------------------------------------------
# test_margin.py: margin bench roles, smallest margin and bad netlists
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from tsense.session import SimulationError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC  = importlib.util.spec_from_file_location("margin_bench", ROOT / "benches/margin.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def product(buffer=None):
    """The product's core and bias with its own buffer, or with a buffer netlist given as text."""
    cells = ["ptat_core", "bias"] + ([] if buffer is not None else ["buffer"])
    text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)
    return text + "\n" + (buffer or "")


def roles_of(found, cell):
    return {role for found_cell, role, _, _ in found if found_cell == cell}


# matching by nets

def test_every_role_finds_the_schematic_devices():
    found = bench.match(bench.devices(product()))
    assert {role for _, role, *_ in bench.ROLES} == {role for _, role, _, _ in found}
    pairs = {(cell, instance) for cell, _, instance, _ in found}
    assert ("buffer", "xcasnr") in pairs and ("buffer", "xsinkl") in pairs
    assert ("ptat_core", "xmna") in pairs and ("ptat_core", "xmpco") in pairs
    assert ("buffer", "xnrs") not in pairs and ("buffer", "xswpn") not in pairs


def test_extracted_buffer_matches_by_nets():
    found = bench.match(bench.devices(product((CASES / "margin_extracted.spice").read_text())))
    buffer = [(role, instance) for cell, role, instance, _ in found if cell == "buffer"]
    assert roles_of(found, "buffer") == {role for cell, role, *_ in bench.ROLES if cell == "buffer"}
    assert all(instance.startswith("x") and instance[1:].isdigit() for _, instance in buffer)
    assert sum(role == "PMOS mirror" for role, _ in buffer) == 3
    assert sum(role == "input pair" for role, _ in buffer) == 2
    assert sum(role == "NMOS sink" for role, _ in buffer) == 2
    assert sum(role == "output NMOS" for role, _ in buffer) == 1


def test_device_type_must_match():
    text = (CASES / "margin_extracted.spice").read_text().replace(
        "out gate_n vss vss sg13_hv_nmos", "out gate_n vss vss sg13_hv_pmos")
    with pytest.raises(bench.NetlistError, match="output NMOS"):
        bench.match(bench.devices(product(text)))


def test_missing_role_fails():
    lines = (CASES / "margin_extracted.spice").read_text().split("\n")
    text = "\n".join(line for line in lines if not (" vpc " in line and "casp_" in line))
    with pytest.raises(bench.NetlistError, match="PMOS cascode"):
        bench.match(bench.devices(product(text)))


def test_missing_cell_fails():
    with pytest.raises(bench.NetlistError, match="no subcircuit buffer"):
        bench.match(bench.devices(product("")))


def test_garbled_netlists_fail():
    with pytest.raises(bench.NetlistError):
        bench.devices(".subckt buffer a b\nx1 n1 n2 sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(bench.NetlistError):
        bench.devices(".subckt buffer a b\nx1 d g s b sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(bench.NetlistError):
        bench.devices("+ w=1u\n.subckt buffer a b\n.ends\n")


# margins and the smallest one

def readings_for(found, values):
    return {bench.probe(cell, instance, kind): values.get(instance, (1.0, 0.2)) for cell, _, instance, kind in found}


def test_margin_known_answer_and_smallest_in_both_orders():
    found = bench.match(bench.devices(product()))
    first = bench.margins(found, readings_for(found, {"xcasnl": (0.35, 0.15), "xmna": (0.30, 0.09)}))
    assert {row[2]: row[3] for row in first}["xcasnl"] == pytest.approx(200.0)
    assert bench.smallest(first)[:3] == ("buffer", "NMOS cascode", "xcasnl")
    assert bench.smallest(list(reversed(first)))[:3] == ("buffer", "NMOS cascode", "xcasnl")
    second = bench.margins(found, readings_for(found, {"xcasnl": (0.35, 0.05), "xmna": (0.30, 0.12)}))
    assert bench.smallest(second)[2:] == ("xmna", pytest.approx(180.0))
    assert bench.smallest(list(reversed(second)))[2:] == ("xmna", pytest.approx(180.0))


def test_negative_margin_is_kept():
    found = bench.match(bench.devices(product()))
    rows = bench.margins(found, readings_for(found, {"xtopr": (0.10, 0.25)}))
    assert bench.smallest(rows)[2:] == ("xtopr", pytest.approx(-150.0))


def test_missing_or_garbled_readings_fail():
    found = bench.match(bench.devices(product()))
    readings = readings_for(found, {})
    readings.pop(bench.probe("buffer", "xinn", "pmos"))
    with pytest.raises(SimulationError):
        bench.margins(found, readings)
    for bad in (math.nan, math.inf, None, "0.3", True):
        with pytest.raises(SimulationError):
            bench.margins(found, readings_for(found, {"xinn": (bad, 0.2)}))
    with pytest.raises(SimulationError):
        bench.smallest([])


# the part must work first

def test_failure_names_the_core_or_the_follower():
    across = bench.expected_r1_volts(27.0)
    assert bench.failure(across, 27.0, 1.2, 1.2) is None
    assert "PTAT" in bench.failure(1e-7, 27.0, 1.2, 1.2)
    assert "follow" in bench.failure(across, 27.0, 1.2, 1.0)


# wake-up records

def test_wake_records_known_answer():
    times  = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    supply = [-1e-3, -5e-6, -300e-6, -120e-6, -100e-6]
    tap    = [0.0, 0.0, 2.5, 1.3, 1.2]
    out    = [0.0, 0.0, 0.4, 1.6, 1.2]
    core   = [0.0, 0.0, 40e-6, 25e-6, 20e-6]
    records = bench.wake_records(times, supply, tap, out, core, 1e-6)
    assert records["supply_ua"] == pytest.approx(100.0)
    assert records["supply_peak_ua"] == pytest.approx(300.0)
    assert records["supply_peak_us"] == pytest.approx(1.0)
    assert records["core_peak_ratio"] == pytest.approx(2.0)
    assert records["vtap_peak_v"] == pytest.approx(2.5)
    assert records["vout_peak_v"] == pytest.approx(1.6)


def test_wake_records_ignore_before_ton_and_take_either_order():
    times  = [0.0, 1e-6, 2e-6, 3e-6]
    early  = bench.wake_records(times, [-9e-3, -1e-6, -50e-6, -20e-6], [0.0] * 4, [0.0] * 4, [1.0, 1e-6, 3e-6, 1e-6], 1e-6)
    late   = bench.wake_records(times, [-9e-3, -1e-6, -20e-6, -50e-6], [0.0] * 4, [0.0] * 4, [1.0, 3e-6, 1e-6, 1e-6], 1e-6)
    assert early["supply_peak_ua"] == pytest.approx(50.0) and late["supply_peak_ua"] == pytest.approx(50.0)
    assert early["supply_peak_us"] == pytest.approx(1.0) and late["supply_peak_us"] == pytest.approx(2.0)
    assert early["core_peak_ratio"] == pytest.approx(3.0) and late["core_peak_ratio"] == pytest.approx(3.0)


def test_wake_records_fail_on_bad_waveforms():
    times = [0.0, 1e-6, 2e-6]
    good = [0.0, 1e-6, 1e-6]
    with pytest.raises(SimulationError):
        bench.wake_records(times, good[:2], good, good, good, 0.5e-6)
    with pytest.raises(SimulationError):
        bench.wake_records(times, good, good, [0.0, math.nan, 1.0], good, 0.5e-6)
    with pytest.raises(SimulationError):
        bench.wake_records(times, good, good, good, [0.0, 1e-6, 0.0], 0.5e-6)
    with pytest.raises(SimulationError):
        bench.wake_records(times, good, good, good, good, 5e-6)


def test_startup_source_found_by_nets():
    found = bench.match(bench.devices(product()), bench.STARTUP_ROLES)
    assert [(cell, instance) for cell, _, instance, _ in found] == [("ptat_core", "xmsx")]
