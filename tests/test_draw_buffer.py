# ---------------------------------------------------------------------------
# test_draw_buffer.py: track order of the buffer's routing channels
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from draw_buffer import channel_order          # noqa: E402


def test_plain_channel_is_sorted():
    assert channel_order({"vss", "gate_n", "ibp"}) == ["gate_n", "ibp", "vss"]


def test_stack_gate_channel():
    order = channel_order({"vab_n", "stack_n", "enb", "bias_enb"})
    assert order == ["enb", "bias_enb", "vab_n", "stack_n"]


def test_stack_drain_channel_keeps_vss_beside_stack_n():
    nets = {"float_l", "gate_n", "hold_p", "plate_p", "stack_n", "vab_n", "vnc", "vss"}
    order = channel_order(nets)
    assert order[-2:] == ["vss", "stack_n"]
    assert order[-3] == "vab_n"
    assert sorted(order) == sorted(nets)


def test_edge_net_without_a_listed_neighbour_goes_outermost():
    assert channel_order({"vab_n", "vab_p", "vdd"}) == ["vab_p", "vdd", "vab_n"]


def test_order_does_not_depend_on_input_order():
    assert channel_order(["stack_n", "plate_p", "vss", "enb"]) == channel_order(["enb", "vss", "plate_p", "stack_n"])
