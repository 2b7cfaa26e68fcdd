"""Tests of the converter model and its block-run readers"""

from dataclasses import replace

import numpy as np
import pytest

from scola import model
from scola.model import (COARSE_UPDATES, CONVERSION, PERIOD, RECORD, SIGNAL_BIN, Parameters, Run,
                         attenuation_from_load, convert, harmonic_coefficients, integration_times, linearity,
                         pump_parameters, read_results, sine_levels, spectrum_figures, steady_offsets,
                         windowed_noise, worst)

LSB = 2.4 / 1024


def write_wrdata(path, time, columns):
    """Write columns as ngspice wrdata does: a time column before every value column."""
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))
    return path


def quiet(**changes):
    """An ideal converter whose loop does not move, so that only quantization is left."""
    return replace(Parameters.ideal(coarse_step=0.0, fine_step=0.0), **changes)


def test_ideal_converter_reaches_the_quantization_limit():
    print("converting a near full-scale coherent sine on an ideal converter")
    parameters = quiet()
    codes = convert(parameters, sine_levels(parameters, RECORD, amplitude_dbfs=-0.01)).codes
    figures = spectrum_figures(codes, SIGNAL_BIN)
    assert figures["sndr_db"] == pytest.approx(61.9, abs=0.3)
    assert figures["enob"] == pytest.approx(10.0, abs=0.06)


def test_ideal_converter_codes_follow_offset_binary():
    print("checking codes at zero, a few LSB and the ends of the range")
    parameters = quiet()
    levels = np.array([0.5, -0.5, 3.5, -3.5, 1020, -1030]) * LSB
    codes = convert(parameters, levels).codes
    assert list(codes) == [512, 511, 515, 508, 1023, 0]


def test_attenuation_grows_the_codes_by_its_inverse():
    print("checking that an attenuation of 0.978 makes the codes 2.2 % larger, not smaller or doubled")
    levels = np.linspace(-1.0, 1.0, 41)
    plain = convert(quiet(), levels).codes
    attenuated = convert(quiet(attenuation=0.978), levels).codes
    slope_plain = np.polyfit(levels, plain, 1)[0]
    slope_attenuated = np.polyfit(levels, attenuated, 1)[0]
    assert slope_attenuated / slope_plain == pytest.approx(1 / 0.978, rel=0.002)


def test_attenuation_from_the_top_plate_runs():
    print("recovering Carray/(Carray + Cp) from a held and a following load")
    unit, parasitic = 4.2e-15, 96e-15
    held = 1024 * unit + parasitic
    following = 2 * unit + parasitic
    attenuation, load = attenuation_from_load(held, following)
    assert attenuation == pytest.approx(1024 * unit / (1024 * unit + parasitic), rel=1e-9)
    assert load == pytest.approx(held)
    # a factor-2 error in the parasitic must show
    doubled, _ = attenuation_from_load(1024 * unit + 2 * parasitic, 2 * unit + 2 * parasitic)
    assert abs(doubled - attenuation) > 0.02
    with pytest.raises(ValueError):
        attenuation_from_load(following, held)


def test_a_known_offset_is_cancelled_against_its_sign():
    print("starting A at +3 mV and B at -2 mV and converting a DC level")
    parameters = Parameters.ideal(offset_a=3e-3, offset_b=-2e-3, coarse_step=0.5e-3, fine_step=0.1e-3)
    run = convert(parameters, np.full(400, 0.1013))
    a_updates = np.flatnonzero(run.updated & run.x_is_a)
    # six coarse updates on high decisions take A from 3 mV to 0
    assert np.allclose(np.diff(run.offset_a[a_updates[:7]]), -0.5e-3)
    assert np.all(run.decision[a_updates[:6]])
    b_updates = np.flatnonzero(run.updated & ~run.x_is_a)
    assert np.allclose(np.diff(run.offset_b[b_updates[:5]]), 0.5e-3)
    assert abs(run.offset_a[-1]) <= 0.5e-3 + 1e-12
    assert abs(run.offset_b[-1]) <= 0.5e-3 + 1e-12
    # after 80 updates each comparator dithers by the fine step
    late = a_updates[COARSE_UPDATES + 8:]
    assert np.max(np.abs(run.offset_a[late])) <= 0.1e-3 + 1e-12


def test_a_negative_step_is_refused():
    print("checking that a negative step, which would walk away from the balance, is refused")
    parameters = Parameters.ideal(offset_a=1e-3, coarse_step=-0.5e-3, fine_step=0.1e-3)
    with pytest.raises(ValueError):
        convert(parameters, np.zeros(4))


def test_coarse_window_counts_updates_as_the_controller_does():
    print("checking 80 coarse updates for each comparator, then fine, alternating X")
    run = convert(Parameters.ideal(), np.full(400, 0.2))
    assert list(run.x_is_a[:4]) == [True, False, True, False]
    for is_a in (True, False):
        mine = np.flatnonzero(run.updated & (run.x_is_a == is_a))
        assert np.all(run.coarse[mine[:COARSE_UPDATES]])
        assert not np.any(run.coarse[mine[COARSE_UPDATES:]])


def test_saturated_conversions_move_no_pump_and_do_not_count():
    print("converting 20 over-range levels, then in range")
    levels = np.concatenate([np.full(10, 1.5), np.full(10, -1.5), np.full(300, 0.2)])
    run = convert(Parameters.ideal(offset_a=2e-3), levels)
    assert set(run.codes[:20]) == {0, 1023}
    assert not np.any(run.updated[:20])
    assert np.all(run.offset_a[:21] == 2e-3)
    mine = np.flatnonzero(run.updated & run.x_is_a)
    assert mine[0] == 20
    assert np.all(run.coarse[mine[:COARSE_UPDATES]]) and not run.coarse[mine[COARSE_UPDATES]]


def test_runs_repeat_for_one_seed():
    print("converting twice with noise, and once with another noise seed")
    parameters = replace(Parameters.ideal(), noise_a=0.3e-3, noise_b=0.3e-3, unit_sigma=0.004)
    levels = sine_levels(parameters, 512)
    first = convert(parameters, levels)
    second = convert(parameters, levels)
    other = convert(replace(parameters, noise_seed=7), levels)
    assert np.array_equal(first.codes, second.codes)
    assert np.array_equal(first.offset_b, second.offset_b)
    assert not np.array_equal(first.decision, other.decision)


def test_spectrum_figures_of_a_known_spur():
    print("measuring a tone with one spur 70 dB below it")
    n = np.arange(RECORD)
    codes = 400 * np.sin(2 * np.pi * SIGNAL_BIN * n / RECORD) + 400 * 10 ** (-70 / 20) * np.cos(2 * np.pi * 77 * n / RECORD)
    figures = spectrum_figures(codes, SIGNAL_BIN)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(70, abs=0.01)
    with pytest.raises(ValueError):
        spectrum_figures(codes, 100)
    with pytest.raises(ValueError):
        spectrum_figures(codes[:8], 3)


def test_steady_offset_picks_the_worse_comparator_either_way():
    print("picking the worse steady offset with A larger and with B larger")
    count = 400
    x_is_a = np.arange(count) % 2 == 0
    updated = np.ones(count, dtype=bool)
    big = np.where(np.arange(count) % 4 < 2, 0.4e-3, -0.4e-3)
    small = 0.5 * big
    flat = np.zeros(count)
    for offset_a, offset_b, expected in ((big, small, (0.4e-3, 0.2e-3)), (small, big, (0.2e-3, 0.4e-3))):
        run = Run(codes=np.full(count, 512), x_is_a=x_is_a, updated=updated, coarse=flat.astype(bool),
                  decision=flat.astype(bool), offset_a=offset_a, offset_b=offset_b, cm_a=flat, cm_b=flat)
        offsets = steady_offsets(run)
        assert offsets == pytest.approx(expected)
        assert worst(offsets) == pytest.approx(0.4e-3)
    assert worst([0.1, 0.3]) == worst([0.3, 0.1]) == 0.3
    with pytest.raises(ValueError):
        worst([0.1, float("nan")])


def test_windowed_noise_of_a_white_density():
    print("integrating 10 nV/rtHz through a 1 ns integration window")
    frequency = np.logspace(3, 12, 4000)
    density = np.full(frequency.size, 10e-9)
    # white noise through sinc^2(pi f t) has a bandwidth of 1/(2 t)
    assert windowed_noise(frequency, density, 1e-9) == pytest.approx(10e-9 * np.sqrt(0.5e9), rel=0.01)
    with pytest.raises(ValueError):
        windowed_noise(frequency[::-1], density, 1e-9)
    with pytest.raises(ValueError):
        windowed_noise(frequency, density * np.nan, 1e-9)


def test_integration_times_from_a_waveform(tmp_path):
    print("reading a 1.1 ns integration on A and 0.9 ns on B")
    time = np.arange(0, 10e-9, 10e-12)
    clock = np.where(time > 2e-9, 1.8, 0.0)
    columns = [np.full(time.size, 0.9), clock, clock]
    for duration in (1.1e-9, 0.9e-9):
        fall = np.clip(1.8 - 0.9 * (time - 2e-9) / duration, 0, 1.8)
        fall[time < 2e-9] = 1.8
        columns += [fall, fall]
    path = write_wrdata(tmp_path / "integration.txt", time, columns)
    times = integration_times(path)
    assert times["a"] == pytest.approx(1.1e-9, abs=20e-12)
    assert times["b"] == pytest.approx(0.9e-9, abs=20e-12)
    with pytest.raises(FileNotFoundError):
        integration_times(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("0 1 0\nnot numbers\n")
    with pytest.raises(ValueError):
        integration_times(tmp_path / "garbled.txt")


def test_harmonics_of_seven_samples_give_the_polynomial():
    print("recovering c2 and c3 of a static polynomial from seven samples of a tone in bin 3")
    amplitude = 1.07
    x = amplitude * np.sin(2 * np.pi * 3 * np.arange(7) / 7 + 0.4)
    c2, c3, tone = harmonic_coefficients(x + 2e-4 * x ** 2 - 1e-3 * x ** 3)
    assert c2 == pytest.approx(2e-4, rel=0.01)
    assert c3 == pytest.approx(-1e-3, rel=0.01)
    assert tone == pytest.approx(amplitude, rel=0.01)
    with pytest.raises(ValueError):
        harmonic_coefficients(x[:6])
    with pytest.raises(ValueError):
        harmonic_coefficients(np.zeros(7))


def test_pump_steps_shares_and_droop(tmp_path):
    print("reading a synthetic pump run with known share fractions")
    vdd, coarse, fine, hold = 1.8, 4, 4, 26
    time = np.arange(0, (2 * (coarse + fine) + hold + 6) * PERIOD, 0.05 * PERIOD)
    columns = []
    for first in (2 * PERIOD, 3 * PERIOD):
        positive = np.full(time.size, 1.2)
        negative = np.full(time.size, 1.2)
        for update in range(coarse + fine):
            at = first + 2 * update * PERIOD + 0.75 * PERIOD
            down, up = (0.004, 0.008) if update < coarse else (0.001, 0.002)
            after = time >= at
            positive[after] -= down * positive[after][0]
            negative[after] += up * (vdd - negative[after][0])
        # a droop of 10 uV on the difference over the hold
        last = first + 2 * (coarse + fine) * PERIOD - 0.5 * PERIOD
        ramp = np.clip((time - last) / (hold * PERIOD), 0, None)
        positive = positive + 5e-6 * ramp
        negative = negative - 5e-6 * ramp
        columns += [positive, negative]
    path = write_wrdata(tmp_path / "pump.txt", time, columns)
    result = pump_parameters(path, vdd, coarse, fine, hold, {"a": 0.1, "b": 0.2})
    a, b = result["a"], result["b"]
    assert a["share_down_coarse"] == pytest.approx(0.004, rel=1e-6)
    assert a["share_up_fine"] == pytest.approx(0.002, rel=1e-6)
    assert b["fine_step"] == pytest.approx(2 * a["fine_step"], rel=0.02)
    assert a["coarse_step"] == pytest.approx(0.1 * (0.004 * 1.2 + 0.008 * 0.6), rel=0.03)
    assert a["droop"] == pytest.approx(0.1 * 10e-6 * 2 * CONVERSION / (hold * PERIOD), rel=0.01)

    # a hold that ends in a firing cycle must fail
    with pytest.raises(ValueError):
        pump_parameters(tmp_path / "pump.txt", vdd, coarse, fine, hold - 1, {"a": 0.1, "b": 0.2})

    # a step cut short, as a coarse edge inside a pulse would, must fail
    cut = [column.copy() for column in columns]
    late = time >= 3 * PERIOD + 2 * (coarse - 1) * PERIOD + 0.75 * PERIOD
    cut[3][late] -= 0.3 * 0.008 * 0.6
    path = write_wrdata(tmp_path / "cut.txt", time, cut)
    with pytest.raises(ValueError, match="B"):
        pump_parameters(path, vdd, coarse, fine, hold, {"a": 0.1, "b": 0.2})

    # a pump that steps with the decision must fail
    swapped = [2 * 1.2 - c for c in columns]
    path = write_wrdata(tmp_path / "swapped.txt", time, swapped)
    with pytest.raises(ValueError):
        pump_parameters(path, vdd, coarse, fine, hold, {"a": 0.1, "b": 0.1})


def test_results_must_be_there_once_and_numbers():
    print("reading result lines, with one missing, one garbled and one twice")
    text = "result held 4.4e-12\nnoise\nresult following 1.1e-13\n"
    assert read_results(text, ["held", "following"]) == {"held": 4.4e-12, "following": 1.1e-13}
    with pytest.raises(ValueError):
        read_results(text, ["held", "following", "gain"])
    with pytest.raises(ValueError):
        read_results("result held 4.4e-12x\n", ["held"])
    with pytest.raises(ValueError):
        read_results("result held 1\nresult held 2\n", ["held"])
    with pytest.raises(ValueError):
        read_results("result held nan\n", ["held"])


def test_linearity_of_an_ideal_and_a_mismatched_array():
    print("reading DNL from a slow ramp on an ideal array and on one with 2 % unit spread")
    dnl, inl = linearity(quiet(), per_code=8)
    assert np.max(np.abs(dnl)) < 0.2
    assert np.max(np.abs(inl)) < 0.3
    dnl, _ = linearity(quiet(unit_sigma=0.02), per_code=8)
    assert np.max(np.abs(dnl)) > 0.2


def test_environment_must_come_from_signoff(monkeypatch):
    print("running the bench without signoff's variables")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        model.environment()


def test_steady_run_must_update_every_conversion():
    print("refusing a steady-state run with a skipped update or too few updates")
    parameters = Parameters.ideal()
    run = convert(parameters, np.full(40, 0.05))
    model.check_steady_run(run, updates=20)
    with pytest.raises(ValueError):
        model.check_steady_run(run, updates=21)
    run = convert(parameters, np.concatenate([np.full(2, 1.5), np.full(40, 0.05)]))
    with pytest.raises(ValueError):
        model.check_steady_run(run, updates=10)


def test_common_mode_must_stay_where_the_gain_was_measured():
    print("checking the calibration common mode against the gain table")
    parameters = replace(Parameters.ideal(), gain_cm=(0.9, 1.2, 1.5), gain_ratio=(0.4, 1.0, 1.2))
    flat = np.zeros(4)
    run = Run(codes=np.full(4, 512), x_is_a=flat.astype(bool), updated=flat.astype(bool),
              coarse=flat.astype(bool), decision=flat.astype(bool), offset_a=flat, offset_b=flat,
              cm_a=np.array([1.2, 1.25, 1.3, 1.3]), cm_b=np.array([1.2, 1.15, 1.1, 1.1]))
    assert model.working_range(parameters, run) == (1.1, 1.3)
    outside = replace(run, cm_b=np.array([1.2, 1.0, 0.8, 0.8]))
    with pytest.raises(ValueError):
        model.working_range(parameters, outside)
    weak = replace(run, cm_b=np.array([1.2, 1.0, 0.92, 0.92]))
    with pytest.raises(ValueError):
        model.working_range(parameters, weak)


def test_common_mode_settles_at_the_share_balance():
    print("running 4000 updates with up shares twice the down shares, from 1.2 V at 1.71 V")
    parameters = replace(Parameters.ideal(), supply=1.71, share_up_fine=0.002, share_down_fine=0.001,
                         share_up_coarse=0.002, share_down_coarse=0.001)
    run = convert(parameters, np.full(8000, 0.05))
    # each update moves the common mode by (up (supply - cm) - down cm) / 2, which rests at 2/3 supply
    assert run.cm_a[-1] == pytest.approx(1.14, abs=1e-3)
    assert run.cm_b[-1] == pytest.approx(1.14, abs=1e-3)


def test_steady_peaks_take_the_largest_magnitude_either_way():
    print("picking the steady-state peaks of A, B and A - B from a known run")
    from scola.model import steady_peaks
    count = 8
    x_is_a = np.arange(count) % 2 == 0
    for sign in (1, -1):
        offset_a = sign * np.array([9, 9, 1e-4, 2e-4, -3e-4, 1e-4, 1e-4, -1e-4])
        offset_b = sign * np.array([9, 9, 0, -2e-4, 1e-4, 4e-4, 0, 1e-4])
        run = Run(codes=np.full(count, 512), x_is_a=x_is_a, updated=np.ones(count, dtype=bool),
                  coarse=np.zeros(count, dtype=bool), decision=np.zeros(count, dtype=bool), offset_a=offset_a,
                  offset_b=offset_b, cm_a=np.zeros(count), cm_b=np.zeros(count))
        peak_a, peak_b, difference = steady_peaks(run)
        assert peak_a == pytest.approx(3e-4)
        assert peak_b == pytest.approx(4e-4)
        assert difference == pytest.approx(4e-4)


def test_each_coarse_flag_falls_between_its_own_pulses():
    print("placing each comparator's coarse edge after its last coarse pulse and before its first fine one")
    import re
    from scola.calibrate import core_sources
    first_a, coarse = 2 * PERIOD, 6
    lines = core_sources(1.8, first_a, 12, coarse)
    for side, first in (("a", first_a), ("b", first_a + PERIOD)):
        text = next(line for line in lines if line.startswith(f"vcoarse_{side} "))
        edge = float(re.search(r"pwl\(0 1.8 (\S+) ", text).group(1))
        last_coarse_end = first + 2 * (coarse - 1) * PERIOD + PERIOD
        first_fine_start = first + 2 * coarse * PERIOD + PERIOD / 2
        assert last_coarse_end < edge < first_fine_start
        assert any(line.startswith(f"rcoarse_{side} coarse_{side}_source coarse_{side} ") for line in lines)
