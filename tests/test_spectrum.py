"""Tests of the SFDR measurement"""

import numpy as np
import pytest

from scola.spectrum import main, read_samples, sfdr_db

COUNT = 64
SIGNAL_BIN = 31


def tone(count=COUNT, cycles=SIGNAL_BIN, amplitude=1.0, phase=0.3):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + phase)


def write_samples(path, values):
    path.write_text("".join(f"{value:.12e}\n" for value in values))
    return path


def test_known_spur_gives_its_level():
    print("checking a -60 dBc spur in bin 29")
    samples = tone() + tone(cycles=29, amplitude=1e-3)
    sfdr, signal_bin = sfdr_db(samples, SIGNAL_BIN)
    assert signal_bin == SIGNAL_BIN
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_amplitude_ratio_is_read_as_power():
    print("checking that a spur at half the amplitude reads 6 dB")
    samples = tone() + tone(cycles=5, amplitude=0.5)
    assert sfdr_db(samples, SIGNAL_BIN)[0] == pytest.approx(20 * np.log10(2), abs=0.01)


def test_largest_spur_wins_in_either_order():
    print("checking the worst of two spurs, each placed in both bins")
    first = tone() + tone(cycles=3, amplitude=1e-3) + tone(cycles=12, amplitude=3e-3)
    second = tone() + tone(cycles=3, amplitude=3e-3) + tone(cycles=12, amplitude=1e-3)
    expected = -20 * np.log10(3e-3)
    assert sfdr_db(first, SIGNAL_BIN)[0] == pytest.approx(expected, abs=0.01)
    assert sfdr_db(second, SIGNAL_BIN)[0] == pytest.approx(expected, abs=0.01)


def test_nyquist_spur_is_not_doubled():
    print("checking a spur in the Nyquist bin")
    nyquist = 1e-3 * np.cos(np.pi * np.arange(COUNT))
    samples = tone() + nyquist
    # A sine of amplitude A has power A^2/2, a Nyquist tone of amplitude B has B^2
    expected = 10 * np.log10(0.5 / 1e-6)
    assert sfdr_db(samples, SIGNAL_BIN)[0] == pytest.approx(expected, abs=0.01)


def test_dc_is_ignored():
    print("checking that an offset does not count as a spur")
    samples = tone() + 0.9
    assert sfdr_db(samples, SIGNAL_BIN)[0] > 200


def test_larger_tone_elsewhere_fails():
    print("checking that a tone in bin 7 larger than the signal in bin 31 is refused")
    samples = tone(amplitude=0.1) + tone(cycles=7, amplitude=1.0)
    with pytest.raises(ValueError, match="largest bin is 7"):
        sfdr_db(samples, SIGNAL_BIN)


def test_coherent_signal_in_another_bin_fails(tmp_path):
    print("checking a clean coherent record at bin 29 against bin 31 asked")
    samples = tone(cycles=29) + tone(cycles=5, amplitude=1e-4)
    assert sfdr_db(samples, 29)[0] == pytest.approx(80.0, abs=0.01)
    with pytest.raises(ValueError, match="not the expected signal bin 31"):
        sfdr_db(samples, SIGNAL_BIN)
    path = write_samples(tmp_path / "samples.txt", samples)
    assert main([str(path), "--count", "64", "--bin", "31"]) == 1
    assert main([str(path), "--count", "64", "--bin", "29"]) == 0


def test_bin_outside_the_record_fails():
    print("checking bins 0 and 32 of 64")
    with pytest.raises(ValueError, match="outside"):
        sfdr_db(tone(), 0)
    with pytest.raises(ValueError, match="outside"):
        sfdr_db(tone(), 32)


def test_incoherent_signal_raises():
    print("checking that 31.5 cycles in 64 samples is refused")
    with pytest.raises(ValueError, match="not coherent"):
        sfdr_db(tone(cycles=31.5), SIGNAL_BIN)


def test_file_round_trip(tmp_path, capsys):
    print("checking the command line on a good file")
    path = write_samples(tmp_path / "samples.txt", tone() + tone(cycles=29, amplitude=1e-3))
    assert main([str(path), "--count", "64", "--bin", "31"]) == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("sfdr_db = ")
    assert float(line.split("=")[1]) == pytest.approx(60.0, abs=0.01)


def test_ngspice_print_format(tmp_path):
    print("checking lines written by ngspice print (held = value)")
    values = tone() + tone(cycles=29, amplitude=1e-3)
    path = tmp_path / "samples.txt"
    path.write_text("".join(f"held = {value:.12e}\n" for value in values))
    assert read_samples(path, COUNT) == pytest.approx(values, abs=1e-12)
    assert sfdr_db(read_samples(path, COUNT), SIGNAL_BIN)[0] == pytest.approx(60.0, abs=0.01)


def test_file_relative_to_run_folder(tmp_path, monkeypatch, capsys):
    print("checking that a relative name is looked up in SIGNOFF_DIR")
    write_samples(tmp_path / "sampler_samples.txt", tone() + tone(cycles=29, amplitude=1e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "sfdr_db = 60.00" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    with pytest.raises(FileNotFoundError):
        read_samples(tmp_path / "none.txt", COUNT)
    assert main([str(tmp_path / "none.txt")]) == 1


def test_garbled_line_fails(tmp_path):
    print("checking a garbled line")
    path = write_samples(tmp_path / "samples.txt", tone())
    path.write_text(path.read_text().replace("\n", "\nheld = oops\n", 1))
    with pytest.raises(ValueError, match="not a number"):
        read_samples(path, COUNT)
    assert main([str(path)]) == 1


def test_wrong_count_fails(tmp_path):
    print("checking 63 and 65 samples against 64 asked")
    short = write_samples(tmp_path / "short.txt", tone()[:63])
    long = write_samples(tmp_path / "long.txt", np.append(tone(), 0.0))
    with pytest.raises(ValueError, match="expected 64"):
        read_samples(short, COUNT)
    with pytest.raises(ValueError, match="expected 64"):
        read_samples(long, COUNT)
    assert main([str(short)]) == 1


def test_incoherent_file_fails(tmp_path):
    print("checking the command line on an incoherent record")
    path = write_samples(tmp_path / "samples.txt", tone(cycles=30.7))
    assert main([str(path)]) == 1
