# ---------------------------------------------------------------------------
# harness.py: the macro's deck for command benches
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def macro_deck(title, header, netlist, vdd, ton_us, saves, extra=()):
    """The macro in benches/harness.inc, enabled at ton_us by a 20 ns edge through 1 kOhm, on the loaded bus."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/tsense.sp",
        f".include {ROOT}/benches/harness.inc",
        f".param vdd = {vdd}",
        f"ven enh 0 pwl(0 0 {ton_us}u 0 {ton_us + 0.02}u {vdd})",
        "ren enh en 1k",
        "cwire vout 0 10p",
        "csamp vout 0 2p",
        *extra,
        *saves,
        ".end",
    ])


def trim_bench():
    """benches/trim.py as a module, for the benches that share its window check and carried state."""
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
