"""Tests of the device stress reduction"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scola.stress import device_stress, main, read_netlist, read_raw, thin_devices, worst

CASES = Path(__file__).parent / "cases"
DECK = CASES / "stress_deck.sp"


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    # Pin the kit root to the one that the case deck names
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def write_raw(path, columns):
    """Write a real binary raw file as ngspice does."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{'time' if name == 'time' else 'voltage'}")
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def columns_for(a, b):
    """Waves for the deck, a and b each a dict of the gate, drain and source peaks of one device."""
    time = np.linspace(0, 10e-9, 101)
    bump = np.exp(-((time - 5e-9) / 1e-9) ** 2)
    columns = {"time": time}
    for name, peaks in (("a", a), ("b", b)):
        columns[f"in_{name}"] = peaks["source"] * bump
        columns[f"out_{name}"] = peaks["drain"] * bump
        columns[f"g_{name}"] = peaks["gate"] * bump
    # The thick device would top every thin one if it were counted
    columns["xa.xp.inner"] = 9.0 * bump
    columns["xb.inner"] = 9.0 * bump
    return columns


def stress_of(tmp_path, a, b):
    path = write_raw(tmp_path / "waves.raw", columns_for(a, b))
    devices, _counts = thin_devices(*read_netlist(DECK))
    return device_stress(devices, read_raw(path))


def run_main(tmp_path, monkeypatch, a, b):
    write_raw(tmp_path / "waves.raw", columns_for(a, b))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return main(["--deck", str(DECK), "waves.raw"])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


QUIET = {"gate": 0.0, "drain": 0.0, "source": 0.0}


def test_flattens_the_hierarchy():
    print("checking device names and nets through two levels")
    devices, counts = thin_devices(*read_netlist(DECK))
    assert devices == [("xa.xp.xthin", "out_a", "g_a", "in_a"), ("xb.xthin", "out_b", "g_b", "in_b")]
    assert counts == {"thin": 2, "thick": 2, "passive": 2}


def test_known_voltages(tmp_path):
    print("checking Vgs, Vgd and Vds of a device with known peaks")
    stress = stress_of(tmp_path, {"gate": 3.0, "drain": 1.0, "source": 0.5}, QUIET)
    assert set(stress) == {"xa.xp.xthin", "xb.xthin"}
    assert stress["xa.xp.xthin"]["vgs"] == pytest.approx(2.5, abs=1e-6)
    assert stress["xa.xp.xthin"]["vgd"] == pytest.approx(2.0, abs=1e-6)
    assert stress["xa.xp.xthin"]["vds"] == pytest.approx(0.5, abs=1e-6)


def test_negative_swing_counts(tmp_path):
    print("checking that a negative Vgs counts by its size")
    stress = stress_of(tmp_path, {"gate": -1.2, "drain": 0.0, "source": 0.6}, QUIET)
    assert stress["xa.xp.xthin"]["vgs"] == pytest.approx(1.8, abs=1e-6)


def test_worst_device_in_either_order(tmp_path):
    print("checking the worst device with the larger stress on each instance in turn")
    high = {"gate": 2.0, "drain": 0.3, "source": 0.0}
    low = {"gate": 1.5, "drain": 0.1, "source": 0.0}
    assert worst(stress_of(tmp_path, high, low), "vgs") == ("xa.xp.xthin", pytest.approx(2.0, abs=1e-6))
    assert worst(stress_of(tmp_path, low, high), "vgs") == ("xb.xthin", pytest.approx(2.0, abs=1e-6))
    assert worst(stress_of(tmp_path, high, low), "vds") == ("xa.xp.xthin", pytest.approx(0.3, abs=1e-6))
    assert worst(stress_of(tmp_path, low, high), "vds") == ("xb.xthin", pytest.approx(0.3, abs=1e-6))


def test_command_line_takes_the_largest_kind(tmp_path, monkeypatch, capsys):
    print("checking the printed figures, with Vgs and then Vds the largest")
    assert run_main(tmp_path, monkeypatch, {"gate": 2.5, "drain": 1.0, "source": 0.0},
                    {"gate": 0.4, "drain": 1.2, "source": 0.0}) == 0
    first = figures(capsys.readouterr().out)
    assert first == pytest.approx({"stress_vgs_v": 2.5, "stress_vgd_v": 1.5,
                                   "stress_vds_v": 1.2, "stress_max_v": 2.5}, abs=1e-4)

    assert run_main(tmp_path, monkeypatch, {"gate": 0.4, "drain": 1.2, "source": 0.0},
                    {"gate": 1.0, "drain": 2.2, "source": 0.0}) == 0
    second = figures(capsys.readouterr().out)
    assert second["stress_vds_v"] == pytest.approx(2.2, abs=1e-4)
    assert second["stress_max_v"] == pytest.approx(2.2, abs=1e-4)


def test_real_raw_file(tmp_path):
    print("checking the reader on a file that ngspice writes here")
    shutil.copy(CASES / "stress_real.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "stress_real.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    waves = read_raw(tmp_path / "stress_real.raw")
    assert set(waves) == {"time", "one", "two"}
    assert np.all(waves["one"] == 1.0)
    assert waves["two"][0] == 0.0
    assert waves["two"].max() == pytest.approx(2.0)
    assert np.all(np.diff(waves["time"]) > 0)


def test_unknown_device_fails(tmp_path, monkeypatch):
    print("checking that a device of no known oxide stops the check")
    with pytest.raises(ValueError, match="not known"):
        thin_devices(*read_netlist(CASES / "stress_unknown.sp"))
    write_raw(tmp_path / "waves.raw", columns_for(QUIET, QUIET))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--deck", str(CASES / "stress_unknown.sp"), "waves.raw"]) == 1


def test_missing_net_fails(tmp_path, monkeypatch):
    print("checking a waveform file without one of the nets")
    columns = columns_for(QUIET, QUIET)
    del columns["g_b"]
    write_raw(tmp_path / "waves.raw", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--deck", str(DECK), "waves.raw"]) == 1


def test_missing_file_fails(tmp_path):
    print("checking a missing waveform file and a missing netlist")
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
    assert main(["--deck", str(DECK), str(tmp_path / "none.raw")]) == 1
    write_raw(tmp_path / "waves.raw", columns_for(QUIET, QUIET))
    assert main(["--deck", str(tmp_path / "none.sp"), str(tmp_path / "waves.raw")]) == 1


def test_truncated_file_fails(tmp_path):
    print("checking a raw file cut short")
    path = write_raw(tmp_path / "waves.raw", columns_for(QUIET, QUIET))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="data bytes"):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    print("checking a raw file whose header lost its point count")
    path = write_raw(tmp_path / "waves.raw", columns_for(QUIET, QUIET))
    path.write_bytes(path.read_bytes().replace(b"No. Points", b"No. Pts", 1))
    with pytest.raises(ValueError, match="point count"):
        read_raw(path)


def test_deck_without_thin_devices_fails(tmp_path):
    print("checking a deck that holds no 1.8 V device")
    deck = tmp_path / "empty.sp"
    deck.write_text("* empty\nr1 a 0 1k\n.end\n")
    with pytest.raises(ValueError, match="no 1.8 V device"):
        thin_devices(*read_netlist(deck))


def test_missing_include_fails(tmp_path):
    print("checking a deck whose include is missing")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include nowhere.spice\n.end\n")
    with pytest.raises(FileNotFoundError, match="nowhere"):
        read_netlist(deck)
