"""Tests of the waveform measurements."""

import math
import time

import numpy as np
import pytest

import measure
from measure import MeasureError


def write_wrdata(path, names, columns):
    rows = ["  ".join(names)]
    for values in zip(*columns):
        rows.append("  ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


# wrdata reader

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    write_wrdata(path, ["time", "v(a)", "i(vdd)"], [[0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [-1e-3, -2e-3, -3e-3]])
    data = measure.read_wrdata(path, ["v(a)", "i(vdd)"])
    assert data["v(a)"][2] == pytest.approx(0.3)
    assert data["i(vdd)"][1] == pytest.approx(-2e-3)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "w.txt"
    write_wrdata(path, ["time", "v(a)"], [[0, 1, 2], [0, 0, 0]])
    with pytest.raises(MeasureError, match="no column"):
        measure.read_wrdata(path, ["v(b)"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 abc\n2e-9 0.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_truncated_row(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9\n2e-9 0.3\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_nan(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 nan\n2e-9 0.3\n")
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_wrdata(path, ["v(a)"])


# averages

def test_time_average_ramp_nonuniform():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    value = time * 1e9
    assert measure.time_average(time, value, 0, 4e-9) == pytest.approx(2.0)
    assert measure.time_average(time, value, 1e-9, 3e-9) == pytest.approx(2.0)


def test_time_average_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.time_average(time, time, 0, 2e-9)


def test_sample_means_staircase():
    period = 2.5e-9
    time = np.linspace(0, 10 * period, 10001)
    value = np.floor(time / period) * 1e-4
    means = measure.sample_means(time, value, 0.0, period, 10)
    assert means == pytest.approx(np.arange(10) * 1e-4, abs=1e-9)


# INL and DNL

def test_inl_dnl_ideal_ramp():
    inl, dnl, lsb, _, _ = measure.inl_dnl(np.arange(64) * 63.5e-6)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(63.5e-6)


def test_inl_dnl_known_errors_both_orders():
    base = np.arange(64, dtype=float)
    first = base.copy()
    first[10] += 0.3
    first[50] -= 0.4
    inl, dnl, _, code, _ = measure.inl_dnl(first)
    assert inl == pytest.approx(0.4, abs=1e-9)
    assert code == 50
    assert dnl == pytest.approx(0.4, abs=1e-9)
    second = base.copy()
    second[10] -= 0.4
    second[50] += 0.3
    inl, dnl, _, code, _ = measure.inl_dnl(second)
    assert inl == pytest.approx(0.4, abs=1e-9)
    assert code == 10


def test_inl_dnl_missing_code_step():
    levels = np.arange(64, dtype=float)
    levels[32:] += 1.0
    inl, dnl, lsb, _, code = measure.inl_dnl(levels)
    assert lsb == pytest.approx(64 / 63)
    assert dnl == pytest.approx(2 * 63 / 64 - 1, abs=1e-9)
    assert code == 31


def test_inl_dnl_reversed_ramp_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.inl_dnl(np.arange(64)[::-1] * 1.0)


# tone and spectrum

def test_tone_codes_range_and_cycles():
    codes = measure.tone_codes()
    assert codes.min() == 0 and codes.max() == 63
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert int(np.argmax(spectrum)) == 15


def test_bin_amplitude_known_sine():
    period = 320e-9
    time = np.linspace(0, period, 20001)
    value = 2e-3 * np.sin(2 * math.pi * 15 * time / period) + 0.5e-3 * np.cos(2 * math.pi * 113 * time / period)
    assert measure.bin_amplitude(time, value, 0, period, 15) == pytest.approx(2e-3, rel=1e-3)
    assert measure.bin_amplitude(time, value, 0, period, 113) == pytest.approx(0.5e-3, rel=1e-2)
    assert measure.bin_amplitude(time, value, 0, period, 241) < 1e-6


def test_bin_amplitude_short_record_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="outside"):
        measure.bin_amplitude(time, time, 0, 320e-9, 15)


def test_expected_ratios_match_hand_values():
    _, rc = measure.expected_image_ratio("rc", 46.875e6, 400e6)
    _, rcr = measure.expected_image_ratio("rcr", 46.875e6, 400e6)
    assert 20 * math.log10(rc) == pytest.approx(-2.93, abs=0.01)
    assert 20 * math.log10(rcr) == pytest.approx(-9.29, abs=0.01)


def ideal_mode_waveform(mode, codes, period, points_per_sample=64):
    """Differential output of ideal NRZ, RC or RCR pulses, in LSB."""
    quarters = {"nrz": [1, 1, 1, 1], "rc": [1, 1, -1, -1], "rcr": [1, -1, 0, 0]}[mode]
    level = 2 * codes - 63
    step = period / points_per_sample
    time = np.arange(len(codes) * points_per_sample + 1) * step
    index = np.minimum((time / period).astype(int), len(codes) - 1)
    quarter = np.minimum(((time % period) / period * 4).astype(int), 3)
    return time, level[index] * np.array(quarters)[quarter]


@pytest.mark.parametrize("mode", ["rc", "rcr"])
def test_image_error_of_ideal_pulses_is_small(mode):
    period = 2.5e-9
    codes = measure.tone_codes()
    record = 128 * period
    time, nrz = ideal_mode_waveform("nrz", codes, period)
    _, wave = ideal_mode_waveform(mode, codes, period)
    fundamental = measure.bin_amplitude(time, nrz, 0, record, 15, points=128 * 64)
    harmonic = 113 if mode == "rc" else 241
    image = measure.bin_amplitude(time, wave, 0, record, harmonic, points=128 * 64)
    error = measure.image_error_db(fundamental, image, mode, 46.875e6, 400e6)
    assert abs(error) < 0.3


def test_image_error_catches_half_amplitude():
    error = measure.image_error_db(1.0, 0.5 * 0.71313, "rc", 46.875e6, 400e6)
    assert error == pytest.approx(-6.02, abs=0.05)


def test_image_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.image_error_db(0.0, 1.0, "rc", 46.875e6, 400e6)
    with pytest.raises(MeasureError):
        measure.image_error_db(1.0, 1.0, "nrz", 46.875e6, 400e6)


# wake

def exponential_wake(release, tau, final, stop=1e-6, step=0.1e-9):
    time = np.arange(0, stop, step)
    value = np.where(time < release, 0.0, final * (1 - np.exp(-(time - release) / tau)))
    return time, value


def test_settle_time_exponential():
    time, value = exponential_wake(100e-9, 40e-9, 4e-3)
    band = 4e-3 / 63 / 2
    settle, final = measure.settle_time(time, value, 100e-9, band, 100e-9, 2.5e-9)
    expected = 40e-9 * math.log(4e-3 / band)
    assert final == pytest.approx(4e-3, rel=1e-3)
    assert settle == pytest.approx(expected + 1.25e-9, abs=3e-9)


def test_settle_time_doubles_with_tau():
    time, value = exponential_wake(100e-9, 80e-9, 4e-3, stop=2e-6)
    band = 4e-3 / 63 / 2
    settle, _ = measure.settle_time(time, value, 100e-9, band, 100e-9, 2.5e-9)
    assert settle == pytest.approx(80e-9 * math.log(4e-3 / band) + 1.25e-9, abs=3e-9)


def test_settle_time_never_settled_fails():
    time, value = exponential_wake(100e-9, 400e-9, 4e-3)
    with pytest.raises(MeasureError, match="final window"):
        measure.settle_time(time, value, 100e-9, 4e-3 / 126, 100e-9, 2.5e-9)


def test_settle_time_already_on_fails():
    time = np.arange(0, 1e-6, 1e-10)
    value = np.full_like(time, 4e-3)
    with pytest.raises(MeasureError, match="never outside"):
        measure.settle_time(time, value, 100e-9, 4e-3 / 126, 100e-9, 2.5e-9)


# power and rails

def test_average_power_sign_and_sum():
    time = np.linspace(0, 10e-9, 101)
    supply = np.full_like(time, -5e-3)
    termination = np.full_like(time, -4e-3)
    power = measure.average_power(time, [(1.2, supply), (1.2, termination)], 0, 10e-9)
    assert power == pytest.approx(10.8e-3)


def test_average_power_swapped_sign_is_negative():
    time = np.linspace(0, 10e-9, 101)
    power = measure.average_power(time, [(1.2, np.full_like(time, 5e-3))], 0, 10e-9)
    assert power < 0


def test_rail_errors():
    nodes = {"a": 0.01, "b": 1.19, "c": 0.6, "d": 0.2}
    assert measure.rail_errors(nodes, 1.2) == ["c", "d"]


# edges and the sample schedule

def square_wave(time, first_edge, period, vdd=1.2):
    phase = np.mod(time - first_edge, period)
    return np.where((phase < period / 2) & (time >= first_edge), vdd, 0.0)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_sample_schedule_on_time():
    period = 2.5e-9
    time = np.arange(0, 40e-9, 5e-12)
    ck = square_wave(time, 6.75e-9, period)
    sync = np.where(time > 3.3e-9, 1.2, 0.0)
    release, first, worst = measure.sample_schedule(time, ck, sync, 1.2, 6.75e-9, 11.75e-9, period, 8, 0.5e-9)
    assert release == pytest.approx(3.3e-9, abs=10e-12)
    assert first == pytest.approx(6.75e-9, abs=10e-12)
    assert abs(worst) < 10e-12


@pytest.mark.parametrize("late", [1.25e-9, -1.25e-9])
def test_sample_schedule_one_clock_period_off_fails(late):
    period = 2.5e-9
    time = np.arange(0, 40e-9, 5e-12)
    ck = square_wave(time, 6.75e-9 + late, period)
    sync = np.where(time > 3.3e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="first sample edge"):
        measure.sample_schedule(time, ck, sync, 1.2, 6.75e-9, 11.75e-9, period, 8, 0.5e-9)


def test_sample_schedule_counts_missing_edges():
    period = 2.5e-9
    time = np.arange(0, 40e-9, 5e-12)
    ck = np.where(time < 20e-9, square_wave(time, 6.75e-9, period), 0.0)
    sync = np.where(time > 3.3e-9, 1.2, 0.0)
    with pytest.raises(MeasureError, match="expected"):
        measure.sample_schedule(time, ck, sync, 1.2, 6.75e-9, 11.75e-9, period, 8, 0.5e-9)


def test_sample_schedule_without_release_fails():
    period = 2.5e-9
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(MeasureError, match="never released"):
        measure.sample_schedule(time, square_wave(time, 6.75e-9, period), np.zeros_like(time), 1.2,
                                6.75e-9, 11.75e-9, period, 8, 0.5e-9)


def test_unsettled_samples_finds_the_moving_one():
    period = 2.5e-9
    time = np.arange(0, 10 * period, period / 200)
    value = np.floor(time / period) * 1e-4
    # Sample 3 ramps by 1e-5 across its window, sample 6 drops by 3e-5.
    in_sample = np.mod(time, period) / period
    value = value + np.where(np.floor(time / period) == 3, 1e-5 * in_sample, 0.0)
    value = value - np.where(np.floor(time / period) == 6, 3e-5 * in_sample, 0.0)
    found = measure.unsettled_samples(time, value, 0.0, period, 9, 1e-6)
    assert [index for index, _ in found] == [3, 6]
    assert found[0][1] == pytest.approx(1e-5 * 0.25, rel=0.02)
    assert found[1][1] == pytest.approx(-3e-5 * 0.25, rel=0.02)
    assert measure.unsettled_samples(time, value, 0.0, period, 9, 5e-6) == [(6, pytest.approx(-7.5e-6, rel=0.02))]


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_wake_settle_half_lsb_band(tau):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    final = 4e-3
    value = np.where(time < 100e-9, 0.0, final * (1 - np.exp(-(time - 100e-9) / tau)))
    settle, level, band = measure.wake_settle(time, value, 100e-9, 100e-9, 2.5e-9, 63)
    assert level == pytest.approx(final, rel=1e-6)
    assert band == pytest.approx(0.5 * final / 63, rel=1e-6)
    # within half an LSB of 63 after ln(126) time constants, less the one-sample smoothing's lag
    assert settle == pytest.approx(tau * math.log(126), abs=2.5e-9)


# bench wall time

def test_main_guard_prints_the_wall_time_of_a_run(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    measure.main_guard(lambda: time.sleep(0.3))
    printed = capsys.readouterr().out
    seconds = float(printed.split("wall_s = ")[1])
    assert 0.3 <= seconds < 0.6


def test_main_guard_failure_exits_without_a_wall_time(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(SystemExit) as exit_info:
        measure.main_guard(lambda: measure.fail("no waveform"))
    assert exit_info.value.code == 1
    assert "wall_s" not in capsys.readouterr().out


def test_main_guard_outside_signoff_prints_no_wall_time(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    measure.main_guard(lambda: None)
    assert "wall_s" not in capsys.readouterr().out
