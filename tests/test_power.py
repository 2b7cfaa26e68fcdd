"""Tests of the supply power average"""

import numpy as np
import pytest

from scola.power import average_power, main
from scola.waveforms import read_wrdata


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_constant_supply_gives_v_times_i():
    time = np.linspace(0, 400e-9, 401)
    power = average_power(time, [(np.full_like(time, 1.8), np.full_like(time, -100e-6))], 200e-9, 400e-9)
    assert power == pytest.approx(180e-6, rel=1e-6)


def test_window_picks_only_the_second_conversion():
    time = np.linspace(0, 400e-9, 4001)
    current = np.where(time < 200e-9, -50e-6, -200e-6)
    power = average_power(time, [(np.full_like(time, 1.0), current)], 200e-9, 400e-9)
    assert power == pytest.approx(200e-6, rel=1e-3)


def test_current_into_the_source_counts_negative():
    time = np.linspace(0, 1e-6, 11)
    power = average_power(time, [(np.full_like(time, 1.2), np.full_like(time, 10e-6))], 0, 1e-6)
    assert power == pytest.approx(-12e-6)


def test_supplies_add_up(tmp_path, capsys):
    time = np.linspace(0, 400e-9, 401)
    path = tmp_path / "supplies.txt"
    write_wrdata(path, time, [np.full_like(time, 1.8), np.full_like(time, -100e-6),
                              np.full_like(time, 1.2), np.full_like(time, -20e-6)])
    main([str(path), "--supplies", "avdd", "vref", "--start", "200e-9", "--stop", "400e-9"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["avdd_uw"]) == pytest.approx(180, rel=1e-4)
    assert float(lines["vref_uw"]) == pytest.approx(24, rel=1e-4)
    assert float(lines["total_uw"]) == pytest.approx(204, rel=1e-4)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        average_power(time, [(time * 0 + 1, time * 0 - 1)], 50e-9, 200e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v", "i"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled, ["v", "i"])
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 1.8 0 -1e-6\n1e-9 1.8 2e-9 -1e-6\n")
    with pytest.raises(ValueError):
        read_wrdata(skewed, ["v", "i"])
