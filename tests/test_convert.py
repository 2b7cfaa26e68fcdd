"""Tests of the converter bench's readers"""

from pathlib import Path

import numpy as np
import pytest

from scola import convert
from scola.calibrate import CEILING, calibration_deck
from scola.convert import (CYCLES, PERIOD, OBSERVED, calibrating_edges, conversion_start, read_codes, short_kicks,
                           short_peaks, short_residues, worst_residue)

VDD = 1.8
STEP = 50e-12


def write_wrdata(path, time, vectors, names):
    """Write vectors as ngspice wrdata does: a time column before every value column."""
    columns = []
    for name in names:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def coded_run(codes, open_last=False):
    """Waveforms of one valid pulse per code in cycle 12, with other data on the bus outside each pulse."""
    stop = conversion_start(len(codes)) + PERIOD
    time = np.arange(0, stop, STEP)
    vectors = {name: np.zeros_like(time) for name in OBSERVED + ["vin_p", "vin_n"]}
    for index, code in enumerate(codes):
        rise = conversion_start(index) + 12 * PERIOD
        fall = stop + 1 if open_last and index == len(codes) - 1 else rise + PERIOD
        inside = (time >= rise) & (time < fall)
        before = (time >= rise - PERIOD) & (time < rise)
        vectors["valid"][inside] = VDD
        for bit in range(10):
            vectors[f"data{bit}"][inside] = VDD * ((code >> bit) & 1)
            # the complement sits on the bus just before the pulse
            vectors[f"data{bit}"][before] = VDD * (1 - ((code >> bit) & 1))
        tracking = (time >= conversion_start(index) + 0.5 * PERIOD) & (time < conversion_start(index) + 1.5 * PERIOD)
        vectors["sample"][tracking] = VDD
    return time, vectors


def test_codes_are_read_most_significant_bit_first(tmp_path):
    print("checking bit order and the count of valid pulses")
    codes = [1, 512, 0b1000000110]
    time, vectors = coded_run(codes)
    path = write_wrdata(tmp_path / "codes.txt", time, vectors, OBSERVED + ["vin_p", "vin_n"])
    read, instants, _, _ = read_codes(path, VDD)
    assert list(read) == codes
    assert len(instants) == len(codes)
    assert instants[1] == pytest.approx(conversion_start(1) + 1.5 * PERIOD, abs=2 * STEP)


def test_codes_are_read_inside_the_valid_pulse(tmp_path):
    print("checking that the bus is read between the valid edges, not before them")
    time, vectors = coded_run([0b0101010101])
    path = write_wrdata(tmp_path / "codes.txt", time, vectors, OBSERVED + ["vin_p", "vin_n"])
    assert list(read_codes(path, VDD)[0]) == [0b0101010101]


def test_open_valid_pulse_fails(tmp_path):
    print("checking a valid pulse that outlasts the run")
    time, vectors = coded_run([5, 6], open_last=True)
    path = write_wrdata(tmp_path / "codes.txt", time, vectors, OBSERVED + ["vin_p", "vin_n"])
    with pytest.raises(ValueError, match="does not end"):
        read_codes(path, VDD)


def test_missing_or_short_file_fails(tmp_path):
    print("checking a missing file and one with too few columns")
    with pytest.raises(FileNotFoundError):
        read_codes(tmp_path / "none.txt", VDD)
    time, vectors = coded_run([5])
    path = write_wrdata(tmp_path / "codes.txt", time, vectors, OBSERVED)
    with pytest.raises(ValueError, match="columns"):
        read_codes(path, VDD)


def firing_run(count, residues, other=5e-3):
    """Clocks of X at 12 T and of Y at 11 T, plates at residue when X fires and at other elsewhere."""
    stop = conversion_start(count) + PERIOD
    time = np.arange(0, stop, STEP)
    vectors = {name: np.zeros_like(time) for name in convert.RESIDUE_NODES}
    difference = np.full_like(time, other)
    for index in range(count):
        x, y = ("clk_a", "clk_b") if index % 2 == 0 else ("clk_b", "clk_a")
        fire_x = conversion_start(index) + 12 * PERIOD + 0.3e-9
        fire_y = conversion_start(index) + 11 * PERIOD + 0.3e-9
        vectors[x][(time >= fire_x) & (time < fire_x + 0.5 * PERIOD)] = VDD
        vectors[y][(time >= fire_y) & (time < fire_y + 0.5 * PERIOD)] = VDD
        difference[(time >= fire_x - 1e-9) & (time < fire_x + 1e-9)] = residues[index]
    vectors["top_p"] = 0.9 + difference / 2
    vectors["top_n"] = 0.9 - difference / 2
    return time, vectors


def test_residue_is_read_at_each_calibrating_firing():
    print("checking the plates at X's firing in cycle 12, A and B in turn")
    residues = [1e-5, -2e-5, 3e-5, -4e-5]
    time, vectors = firing_run(4, residues)
    assert short_residues(time, vectors, calibrating_edges(time, vectors, 4)) == pytest.approx(residues, abs=1e-9)


def quiet_run(count, residues):
    """A firing run whose plates hold each residue from 1 ns before X's edge to 6 ns after it."""
    time, vectors = firing_run(count, residues)
    for index, residue in enumerate(residues):
        fire = conversion_start(index) + 12 * PERIOD + 0.3e-9
        inside = (time >= fire - 1e-9) & (time < fire + 6e-9)
        vectors["top_p"][inside] = 0.9 + residue / 2
        vectors["top_n"][inside] = 0.9 - residue / 2
    return time, vectors


def add_spike(time, vectors, at, height, width=0.1e-9):
    """Differential spike of height on the plates from at for width."""
    inside = (time >= at) & (time < at + width)
    vectors["top_p"][inside] += height / 2
    vectors["top_n"][inside] -= height / 2


def test_held_difference_is_its_own_kick():
    print("checking that a difference held over the window is read as it is")
    residues = [1e-4, -2e-4, 3e-4, -4e-4]
    time, vectors = quiet_run(4, residues)
    assert short_kicks(time, vectors, calibrating_edges(time, vectors, 4)) == pytest.approx(residues, rel=1e-3)


def test_bipolar_spike_counts_for_its_mean():
    print("checking a 0.1 ns spike of +0.3 mV followed by one of -0.3 mV")
    residues = [0.0, 0.0]
    time, vectors = quiet_run(2, residues)
    edges = [conversion_start(index) + 12 * PERIOD + 0.3e-9 for index in range(2)]
    for edge in edges:
        add_spike(time, vectors, edge, 3e-4)
        add_spike(time, vectors, edge + 0.1e-9, -3e-4)
    kicks = short_kicks(time, vectors, calibrating_edges(time, vectors, 2))
    assert np.all(np.abs(kicks) < 0.5e-4)
    assert short_peaks(time, vectors, calibrating_edges(time, vectors, 2)) == pytest.approx([3e-4, 3e-4], rel=1e-6)


def test_one_sided_spike_counts_over_the_shortest_window():
    print("checking a 0.1 ns spike of -0.5 mV right after the edge")
    time, vectors = quiet_run(2, [0.0, 0.0])
    edge = conversion_start(1) + 12 * PERIOD + 0.3e-9
    add_spike(time, vectors, edge, -5e-4)
    kicks = short_kicks(time, vectors, calibrating_edges(time, vectors, 2))
    assert kicks[0] == pytest.approx(0.0, abs=1e-9)
    assert kicks[1] == pytest.approx(-5e-4 * 0.1 / 0.25, rel=0.3)


def test_kick_after_the_window_is_left_out():
    print("checking that a spike 5 ns after the edge is not counted")
    residues = [1e-5, -2e-5]
    time, vectors = quiet_run(2, residues)
    edge = conversion_start(0) + 12 * PERIOD + 0.3e-9
    add_spike(time, vectors, edge + 5e-9, 1e-3)
    assert short_kicks(time, vectors, calibrating_edges(time, vectors, 2)) == pytest.approx(residues, rel=1e-3)


def test_run_ending_inside_the_window_fails():
    print("checking a run that stops 1 ns after the last calibrating edge")
    time, vectors = quiet_run(2, [1e-5, 1e-5])
    stop = conversion_start(1) + 12 * PERIOD + 1.3e-9
    keep = time <= stop
    time = time[keep]
    vectors = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(ValueError, match="after the edge"):
        short_kicks(time, vectors, calibrating_edges(time, vectors, 2))


def test_missing_calibrating_firing_fails():
    print("checking a conversion whose X never fires")
    time, vectors = firing_run(3, [1e-5] * 3)
    third = time >= conversion_start(2) + 11.5 * PERIOD
    vectors["clk_a"][third] = 0
    with pytest.raises(ValueError, match="conversion 2"):
        calibrating_edges(time, vectors, 3)


def pump_run(count, pulses):
    """Pump waveforms with one 0.5 T pulse of pump_a or pump_b at each (conversion, name, cycle) of pulses."""
    stop = conversion_start(count) + PERIOD
    time = np.arange(0, stop, STEP)
    vectors = {"pump_a": np.zeros_like(time), "pump_b": np.zeros_like(time)}
    for index, name, cycle in pulses:
        rise = conversion_start(index) + cycle * PERIOD + 0.4e-9
        vectors[name][(time >= rise) & (time < rise + 0.5 * PERIOD)] = VDD
    return time, vectors


def test_pump_pulses_belong_to_the_conversion_that_starts_them():
    print("checking that each pump pulse is counted once, for the conversion before it")
    time, vectors = pump_run(4, [(0, "pump_a", 12.5), (2, "pump_a", 12.5), (2, "pump_b", 3), (3, "pump_b", 12.5)])
    # the stray pulse at 3 T of conversion 2 belongs to conversion 1
    assert list(convert.pump_pulses(time, vectors, 4)) == [1, 1, 1, 1]
    time, vectors = pump_run(4, [(0, "pump_a", 12.5), (2, "pump_b", 12.5), (3, "pump_a", 12.5), (3, "pump_b", 12.8)])
    assert list(convert.pump_pulses(time, vectors, 4)) == [1, 0, 1, 2]


def test_pump_that_never_switches_fails():
    time, vectors = pump_run(2, [(0, "pump_a", 12.5)])
    with pytest.raises(ValueError, match="never switches"):
        convert.pump_pulses(time, vectors, 2)


@pytest.mark.parametrize("codes, pulses, expected", [
    ([1023, 0, 5, 900], [0, 0, 1, 1], 0),
    ([1023, 0, 5, 900], [0, 2, 1, 1], 2),
    ([0, 1023, 5, 900], [1, 0, 1, 1], 1),
    ([5, 900, 0, 1023], [1, 1, 1, 3], 4),
])
def test_pumps_after_saturation_are_counted_for_either_sign(codes, pulses, expected):
    print(f"checking codes {codes} with pump pulses {pulses}")
    count, pumped = convert.saturated_pumps(codes, pulses)
    assert count == expected
    assert list(pumped) == [bool(p) for p in pulses]


@pytest.mark.parametrize("codes, pulses, message", [
    ([5, 900, 512], [1, 1, 1], "no conversion saturated"),
    ([1023, 5, 900], [0, 0, 1], "conversion 1"),
    ([1023, 5, 900], [0, 1, 2], "conversion 2"),
    ([1023, 5], [0, 1, 1], "codes against"),
    ([], [], "codes against"),
])
def test_unusable_pump_record_fails(codes, pulses, message):
    print(f"checking that codes {codes} with pump pulses {pulses} fail")
    with pytest.raises(ValueError, match=message):
        convert.saturated_pumps(codes, pulses)


@pytest.mark.parametrize("codes", [[1023, 0, 35, 988], [1023, 0]])
def test_warm_up_saturated_both_ways_passes(codes):
    convert.check_warmup(codes)


@pytest.mark.parametrize("codes", [[1022, 0, 35], [1023, 1, 35], [0, 1023, 35], [1023, 1023, 35], [1023]])
def test_warm_up_that_did_not_saturate_both_ways_fails(codes):
    print(f"checking that warm-up codes {codes[:2]} fail")
    with pytest.raises(ValueError, match="warm-up codes"):
        convert.check_warmup(codes)


def test_levels_clear_of_the_ends_give_their_margin():
    assert convert.check_levels([9, 152, 296, 439, 583, 727, 871, 1014]) == 9
    assert convert.check_levels([5, 150, 294, 439, 584, 729, 874, 1020]) == 3


@pytest.mark.parametrize("end", [0, 1023])
def test_saturated_level_fails(end):
    codes = [5, 150, 294, 439, 584, 729, 874, 1018]
    codes[0 if end == 0 else -1] = end
    print(f"checking that a level at code {end} fails")
    with pytest.raises(ValueError, match=f"read code {end}"):
        convert.check_levels(codes)


def test_wrong_number_of_levels_fails():
    with pytest.raises(ValueError, match="7 codes for 8 levels"):
        convert.check_levels([5, 150, 294, 439, 584, 729, 874])


def test_warm_up_converts_beyond_full_scale_on_each_comparator():
    levels = convert.input_levels()
    # conversion 0 calibrates A and conversion 1 calibrates B
    assert levels[0] >= 1.45 and levels[1] <= -1.45
    assert list(levels[convert.WARMUP_CONVERSIONS:]) == list(convert.LEVELS_V)


@pytest.mark.parametrize("residues", [[1e-4, -3e-4], [-3e-4, 1e-4]])
def test_worst_residue_in_either_order(residues):
    print(f"checking the worst of {residues}")
    assert worst_residue(residues) == pytest.approx(0.3)


@pytest.mark.parametrize("residues", [[], [1e-4, np.nan]])
def test_worst_residue_of_nothing_or_garbage_fails(residues):
    with pytest.raises(ValueError):
        worst_residue(residues)


def test_missing_common_mode_fails(monkeypatch, tmp_path):
    print("checking that a missing SIGNOFF_VCM stops the bench")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VCM"):
        convert.environment()


def transient_line(text):
    """The tran line of a deck."""
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0].split()


def test_converter_deck_keeps_the_fine_step_ceiling():
    # the short residue at ss_cold fell from 56 to 47 uV with a 2 ns ceiling
    text = convert.deck("header.spice", "cells.spice", Path("/root"), VDD, 0.9,
                        {"calp_a": 1.2, "caln_a": 1.2, "calp_b": 1.2, "caln_b": 1.2}, convert.input_levels())
    assert transient_line(text)[1:] == ["100p", f"{conversion_start(len(convert.input_levels())) + PERIOD:.6g}"]
    assert "interp" not in text


def test_calibration_deck_has_a_ceiling_and_no_interpolation():
    text = calibration_deck("header.spice", "cells.spice", VDD, 0.9)
    words = transient_line(text)
    assert words[3:] == ["0", CEILING]
    assert "interp" not in text


def test_model_agreement_is_the_largest_difference_either_way():
    print("comparing model codes above and below the transistor codes")
    assert convert.agreement([10, 20, 30], [10, 23, 30]) == 3
    assert convert.agreement([10, 23, 30], [10, 20, 31]) == 3
    with pytest.raises(ValueError):
        convert.agreement([10, 20], [10, 20, 30])
    with pytest.raises(ValueError):
        convert.agreement([], [])


def test_calibration_steps_are_read_in_each_reset_cycle(tmp_path):
    print("reading known steps of A and B from a synthetic calibration run")
    from scola.calibrate import NODES, RESET_CYCLES, UPDATES, update_steps
    time = np.arange(0, (RESET_CYCLES + 2 * UPDATES + 3) * PERIOD, 0.1 * PERIOD)
    vectors = {node: np.full(time.size, 1.2) for node in NODES}
    for side, first, step in (("a", RESET_CYCLES * PERIOD, 1e-3), ("b", (RESET_CYCLES + 1) * PERIOD, -2e-3)):
        for update in range(UPDATES):
            after = time >= first + 2 * update * PERIOD + 0.75 * PERIOD
            vectors[f"calp_{side}"][after] += step / 2
            vectors[f"caln_{side}"][after] -= step / 2
    path = write_wrdata(tmp_path / "calibration.txt", time, vectors, NODES)
    steps = update_steps(path)
    assert np.allclose(steps["a"], 1e-3)
    assert np.allclose(steps["b"], -2e-3)
    with pytest.raises(FileNotFoundError):
        update_steps(tmp_path / "missing.txt")
    short = write_wrdata(tmp_path / "short.txt", time[: time.size // 2],
                         {node: values[: time.size // 2] for node, values in vectors.items()}, NODES)
    with pytest.raises(ValueError):
        update_steps(short)


DELAY_TEXT = """
[groups]
comparator_clock = ["clk_a", "clk_b"]
sample = ["sample"]
short = ["short"]
pump = ["pump_a", "pump_b"]
coarse = ["coarse_a", "coarse_b"]
dac = [{dac}]

[tt]
comparator_clock = {{ rise_ns = 0.8, fall_ns = 0.7 }}
sample = {{ rise_ns = 0.9, fall_ns = 0.6 }}
short = {{ rise_ns = 0.9, fall_ns = 0.9 }}
pump = {{ rise_ns = 1.0, fall_ns = 1.0 }}
coarse = {{ rise_ns = 1.0, fall_ns = 0.8 }}
dac = {{ rise_ns = 1.2, fall_ns = 1.1 }}
""".format(dac=", ".join(f'"{side}[{bit}]"' for side in ("dp_h", "dp_l", "dn_h", "dn_l") for bit in range(9)))


def test_delays_are_read_in_seconds_for_each_edge(tmp_path):
    print("checking the controller's delays as the deck reads them")
    path = tmp_path / "delays.toml"
    path.write_text(DELAY_TEXT)
    delays = convert.controller_delays("tt", path)
    assert delays["clk_a"] == pytest.approx((0.8e-9, 0.7e-9))
    assert delays["sample"] == pytest.approx((0.9e-9, 0.6e-9))
    assert delays["dn_l0"] == pytest.approx((1.2e-9, 1.1e-9))
    assert set(convert.TO_ANALOG) <= set(delays)


def test_missing_delay_file_or_corner_fails(tmp_path):
    print("checking that a missing delay file or corner stops the deck")
    with pytest.raises(FileNotFoundError):
        convert.controller_delays("tt", tmp_path / "delays.toml")
    path = tmp_path / "delays.toml"
    path.write_text(DELAY_TEXT)
    with pytest.raises(KeyError, match="ss_cold"):
        convert.controller_delays("ss_cold", path)
    path.write_text(DELAY_TEXT.replace('coarse = ["coarse_a", "coarse_b"]', 'coarse = ["coarse_a"]'))
    with pytest.raises(KeyError, match="coarse_b"):
        convert.controller_delays("tt", path)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
def test_committed_delays_reach_every_analog_input(corner):
    print(f"checking the committed delays at {corner}")
    text = convert.deck("header.spice", "cells.spice", Path("/root"), VDD, 0.9,
                        {"calp_a": 1.2, "caln_a": 1.2, "calp_b": 1.2, "caln_b": 1.2}, convert.input_levels(),
                        corner=corner)
    delays = convert.controller_delays(corner)
    for name in convert.TO_ANALOG:
        rise, fall = delays[name]
        assert 0.3e-9 < rise < 3e-9 and 0.3e-9 < fall < 3e-9
        assert f".model delay_{name} d_buffer(rise_delay={rise:.4g} fall_delay={fall:.4g} input_load=0)" in text
        assert f"adelay_{name} {name}_d {name}_q delay_{name}" in text
    assert "delay=100p" not in text
