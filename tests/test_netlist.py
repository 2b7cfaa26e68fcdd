"""Tests of the kit cell copy with junction areas"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "cell_junctions.py"
CASES = ROOT / "tests" / "cases"
GATES = CASES / "netlist_gates.spice"
LIBRARY = CASES / "netlist_cells.spice"

spec = importlib.util.spec_from_file_location("cell_junctions", SCRIPT)
cell_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_junctions)


def run_copy(tmp_path, gates=GATES, library=LIBRARY):
    command = [sys.executable, str(SCRIPT), str(gates), "--library", str(library),
               "--cells", str(tmp_path / "cells.spice")]
    return subprocess.run(command, capture_output=True, text=True)


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_cells_get_junction_areas_from_their_width(tmp_path):
    print("checking the junction areas of a 0.65 um and a 1 um device")
    assert run_copy(tmp_path).returncode == 0
    cells = lines_of(tmp_path / "cells.spice")
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in cells
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in cells


def test_every_mosfet_has_junctions_and_resistors_pass_unchanged(tmp_path):
    print("checking every device of the copied cells")
    assert run_copy(tmp_path).returncode == 0
    devices = [line for line in lines_of(tmp_path / "cells.spice") if line.startswith("X")]
    assert len(devices) == 8
    for line in devices:
        if "res_generic_po" in line:
            assert "ad=" not in line
        else:
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))


def test_only_used_cells_are_written(tmp_path):
    print("checking that only the used cells are copied, with their pin order")
    assert run_copy(tmp_path).returncode == 0
    text = (tmp_path / "cells.spice").read_text()
    assert text.count(".subckt ") == 3
    assert ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y" in text
    assert cell_junctions.used_cells(GATES) == {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__inv_1": 2,
                                                "sky130_fd_sc_hd__conb_1": 1}


def test_missing_cell_fails(tmp_path):
    print("checking that a cell missing from the library stops the copy")
    library = tmp_path / "no_inverter.spice"
    text = LIBRARY.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__inv_1")
    library.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    result = run_copy(tmp_path, library=library)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_1 is not in" in result.stderr


@pytest.mark.parametrize("missing", ["library", "gates"])
def test_missing_input_fails(tmp_path, missing):
    print(f"checking that a missing {missing} file stops the copy")
    if missing == "library":
        result = run_copy(tmp_path, library=tmp_path / "absent.spice")
    else:
        result = run_copy(tmp_path, gates=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert result.stderr.startswith("cell_junctions:")


def test_netlist_without_cells_fails(tmp_path):
    print("checking that an empty subcircuit stops the copy")
    gates = tmp_path / "empty.spice"
    gates.write_text(".SUBCKT tiny_gates a y dvdd vss\n.ENDS tiny_gates\n")
    result = run_copy(tmp_path, gates=gates)
    assert result.returncode != 0
    assert "no cells" in result.stderr


def test_device_that_is_not_a_mosfet_fails(tmp_path):
    print("checking that a device other than a MOSFET or the tie resistor stops the copy")
    library = tmp_path / "capacitor.spice"
    library.write_text(LIBRARY.read_text().replace("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                                                   "C0 A Y 1f"))
    result = run_copy(tmp_path, library=library)
    assert result.returncode != 0
    assert "not a subcircuit" in result.stderr


def test_numbers_read_with_suffixes():
    assert cell_junctions.parse_number("1e+06u") == pytest.approx(1.0)
    assert cell_junctions.parse_number("650000u") == pytest.approx(0.65)
    assert cell_junctions.parse_number("2meg") == pytest.approx(2e6)
    with pytest.raises(cell_junctions.NetlistError):
        cell_junctions.parse_number("1.2.3x")
