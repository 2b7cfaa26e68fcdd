"""Tests of the region nets in the core drawing's diffusion chains"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "draw_cmp_core.py"

spec = importlib.util.spec_from_file_location("draw_cmp_core", SCRIPT)
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def region_nets(devices):
    """Nets of the contact columns of a chain, from the left."""
    shapes, _, _, _ = draw.draw_chain(devices)
    columns = shapes.pins[-(len(devices) + 1):]
    return [net for net, *_ in sorted(columns, key=lambda pin: pin[1])]


def test_parallel_fingers_share_their_drains_inside():
    print("checking four parallel fingers of a reset switch")
    finger = draw.Device("xrp", "calp", "rst_n", "vref", "avdd", "sky130_fd_pr__pfet_01v8", 16.5, 0.18)
    assert region_nets([finger] * 4) == ["vref", "calp", "vref", "calp", "vref"]


def test_series_chain_keeps_its_order():
    print("checking a coarse select in series with its capacitor")
    select = draw.Device("xkup", "upc_p", "coarse_n", "up_p", "avdd", "sky130_fd_pr__pfet_01v8", 0.84, 0.15)
    capacitor = draw.Device("xccup", "upc_p", "vss", "upc_p", "avdd", "sky130_fd_pr__pfet_01v8", 0.84, 12)
    assert region_nets([select, capacitor]) == ["up_p", "upc_p", "upc_p"]


def test_share_branch_runs_from_the_calibration_node():
    print("checking a share switch, fine capacitor and precharge switch")
    share = draw.Device("xtup", "calp", "enb_n", "up_p", "avdd", "sky130_fd_pr__pfet_01v8", 0.42, 0.5)
    capacitor = draw.Device("xcup", "up_p", "vss", "up_p", "avdd", "sky130_fd_pr__pfet_01v8", 0.42, 1.6)
    precharge = draw.Device("xpup", "up_p", "idle_n", "avdd", "avdd", "sky130_fd_pr__pfet_01v8", 0.42, 0.15)
    assert region_nets([share, capacitor, precharge]) == ["calp", "up_p", "up_p", "avdd"]
