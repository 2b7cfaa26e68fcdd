"""Tests of the gate netlist to SPICE converter"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"
VERILOG = CASES / "netlist_tiny.v"
LIBRARY = CASES / "netlist_cells.spice"

spec = importlib.util.spec_from_file_location("netlist_spice", SCRIPT)
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)


def run_converter(tmp_path, verilog=VERILOG, library=LIBRARY, ports=None):
    command = [sys.executable, str(SCRIPT), str(verilog), "--module", "tiny", "--subckt", "tiny_gates",
               "--library", str(library), "--netlist", str(tmp_path / "gates.spice"),
               "--cells", str(tmp_path / "cells.spice")]
    if ports is not None:
        command += ["--ports", ports]
    return subprocess.run(command, capture_output=True, text=True)


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_small_netlist_gives_known_subcircuit(tmp_path):
    result = run_converter(tmp_path, ports="a b1 b0 y z dvdd vss")
    assert result.returncode == 0, result.stderr
    assert lines_of(tmp_path / "gates.spice") == [
        ".subckt tiny_gates a b1 b0 y z dvdd vss",
        "x1 a b1 vss vss dvdd dvdd _0_ sky130_fd_sc_hd__nand2_1",
        "x2 _0_ vss vss dvdd dvdd y sky130_fd_sc_hd__inv_1",
        "x5 b0 vss vss dvdd dvdd z sky130_fd_sc_hd__inv_1",
        "x6 vss vss dvdd dvdd _4_ nc__6__LO sky130_fd_sc_hd__conb_1",
        ".ends tiny_gates",
    ]


def test_cells_get_junction_areas_from_their_width(tmp_path):
    assert run_converter(tmp_path).returncode == 0
    cells = lines_of(tmp_path / "cells.spice")
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in cells
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in cells


def test_every_mosfet_has_junctions_and_resistors_pass_unchanged(tmp_path):
    assert run_converter(tmp_path).returncode == 0
    devices = [line for line in lines_of(tmp_path / "cells.spice") if line.startswith("X")]
    assert len(devices) == 8
    for line in devices:
        if "res_generic_po" in line:
            assert "ad=" not in line
        else:
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))


def test_only_used_cells_are_written(tmp_path):
    assert run_converter(tmp_path).returncode == 0
    text = (tmp_path / "cells.spice").read_text()
    assert text.count(".subckt ") == 3
    assert ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y" in text


def test_port_order_mismatch_fails(tmp_path):
    result = run_converter(tmp_path, ports="a b0 b1 y z dvdd vss")
    assert result.returncode != 0
    assert "differ from the expected" in result.stderr


def test_missing_cell_fails(tmp_path):
    library = tmp_path / "no_inverter.spice"
    text = LIBRARY.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__inv_1")
    library.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    result = run_converter(tmp_path, library=library)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_1 is not in" in result.stderr


def test_missing_library_fails(tmp_path):
    result = run_converter(tmp_path, library=tmp_path / "absent.spice")
    assert result.returncode != 0


@pytest.mark.parametrize("damage", ["truncate", "garbage", "constant"])
def test_garbled_netlist_fails(tmp_path, damage):
    text = VERILOG.read_text()
    if damage == "truncate":
        text = text[: text.index("sky130_fd_sc_hd__inv_1 _2_") + 30]
    elif damage == "garbage":
        text = text.replace(".B(b[1]),", ".B(b[1]) @@,")
    else:
        text = text.replace(".B(b[1]),", ".B(1'b0),")
    verilog = tmp_path / "damaged.v"
    verilog.write_text(text)
    result = run_converter(tmp_path, verilog=verilog)
    assert result.returncode != 0
    assert result.stderr.startswith("netlist_spice:")


def test_device_that_is_not_a_mosfet_fails(tmp_path):
    library = tmp_path / "capacitor.spice"
    library.write_text(LIBRARY.read_text().replace("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                                                   "C0 A Y 1f"))
    result = run_converter(tmp_path, library=library)
    assert result.returncode != 0
    assert "not a subcircuit" in result.stderr


def test_shorted_ports_fail():
    with pytest.raises(netlist_spice.NetlistError, match="shorted"):
        nets = netlist_spice.Nets()
        nets.join("y", "z", {"y", "z"})


def test_numbers_read_with_suffixes():
    assert netlist_spice.parse_number("1e+06u") == pytest.approx(1.0)
    assert netlist_spice.parse_number("650000u") == pytest.approx(0.65)
    assert netlist_spice.parse_number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.parse_number("1.2.3x")
