"""Tests of the images bench set-up."""

import re

import numpy as np
import pytest

import core_records
import images_bench
import measure
from test_plots import write_mode


def test_harmonics_fall_on_the_images():
    spacing = 1 / (images_bench.RECORD_SAMPLES * images_bench.SAMPLE)
    assert images_bench.HARMONICS["nrz"] * spacing == pytest.approx(46.875e6)
    assert images_bench.HARMONICS["rc"] * spacing == pytest.approx(400e6 - 46.875e6)
    assert images_bench.HARMONICS["rcr"] * spacing == pytest.approx(800e6 - 46.875e6)


@pytest.mark.parametrize("mode, levels", [("nrz", ("0*vdd", "0*vdd")), ("rc", ("1*vdd", "0*vdd")),
                                          ("rcr", ("0*vdd", "1*vdd"))])
def test_deck_sets_the_mode_pins(mode, levels):
    text = images_bench.deck(mode, "header.spice", "cells.spice")
    assert f"vmode0 mode0_src 0 {{{levels[0]}}}" in text
    assert f"vmode1 mode1_src 0 {{{levels[1]}}}" in text
    assert ".include header.spice" in text


def test_amplitude_missing_waves_fails(tmp_path):
    (tmp_path / "nrz").mkdir()
    with pytest.raises(measure.MeasureError, match="missing"):
        images_bench.amplitude(tmp_path, "nrz", 1.2)


def test_deck_takes_the_converged_step():
    text = images_bench.deck("rcr", "header.spice", "cells.spice")
    assert re.search(r"^\.tran 10p \{[^}]*\} 0 20p$", text, re.MULTILINE)
    assert not re.search(r"^\.tran .* 50p$", text, re.MULTILINE)


@pytest.mark.parametrize("step, picoseconds", [("20p", 20.0), ("10p", 10.0), ("12.5p", 12.5)])
def test_step_in_picoseconds(step, picoseconds):
    assert images_bench.step_picoseconds(step) == picoseconds


@pytest.mark.parametrize("step", ["20", "20n", "2e-11", "", "0p", "p"])
def test_garbled_step_fails(step):
    with pytest.raises(measure.MeasureError, match="maximum step"):
        images_bench.step_picoseconds(step)


def test_core_deck_keeps_its_own_step_unless_told():
    default = core_records.core_deck("test", "nrz", "h", "n", 4, "v(outp)")
    halved = core_records.core_deck("test", "nrz", "h", "n", 4, "v(outp)", step="10p")
    assert re.search(r"^\.tran 10p \{[^}]*\} 0 50p$", default, re.MULTILINE)
    assert re.search(r"^\.tran 10p \{[^}]*\} 0 10p$", halved, re.MULTILINE)


# the record in two halves

def pwl_levels(text, name, times):
    """Levels of one data source of a tone-data text at the given times, in units of vdd."""
    block = text.split(f"v{name} {name}_src 0 pwl(")[1].split(")")[0]
    pairs = re.findall(r"\{([^}]*)\} \{([0-9]+)\*vdd\}", block)
    corner_times = [eval(time.replace("tsample", "2.5e-9").replace("50p", "50e-12")) for time, _ in pairs]
    return np.interp(times, corner_times, [float(level) for _, level in pairs])


def codes_of(text, times):
    thermometer = sum(pwl_levels(text, f"d_t{unit}", times) for unit in range(15))
    return np.round(4 * thermometer + 2 * pwl_levels(text, "d_b1", times) + pwl_levels(text, "d_b0", times))


@pytest.mark.parametrize("half, start", [("first", 0), ("second", 64)])
def test_tone_data_leads_each_half_with_the_samples_before_it(half, start):
    lead = images_bench.LEAD_SAMPLES
    codes = np.roll(measure.tone_codes(), lead - start)
    text = core_records.tone_data(images_bench.half_start(half), "test")
    samples = (np.arange(lead + 4) + 0.5) * 2.5e-9
    # the lead's samples, then the half's own
    assert list(codes_of(text, samples)) == list(codes[:lead + 4])
    assert codes_of(text, np.array([(lead + 2.5) * 2.5e-9]))[0] == measure.tone_codes()[start + 2]
    # before the launch the sources hold the sample before the lead
    assert codes_of(text, np.array([0.0]))[0] == codes[-1]


def test_deck_reads_its_own_tone_data_and_runs_one_sample_past_the_half():
    text = images_bench.deck("nrz", "header.spice", "cells.spice")
    assert ".include tone_data.spice" in text
    assert ".param tlaunch={tedge0 - 0.5*tsample}" in text
    assert f"{images_bench.HALF_SAMPLES + 1.25}*tsample" in text


def test_joined_record_gives_the_known_amplitude(tmp_path):
    write_mode(tmp_path / "nrz", 4e-3, 15)
    level, lsb, seam = images_bench.amplitude(tmp_path, "nrz", 1.2)
    assert level == pytest.approx(4e-3, rel=1e-3)
    assert abs(seam) < 1e-3


def test_joined_record_image_bin(tmp_path):
    write_mode(tmp_path / "rcr", 1.5e-3, images_bench.HARMONICS["rcr"])
    level, _, _ = images_bench.amplitude(tmp_path, "rcr", 1.2, lsb=4e-3 / 31.5)
    assert level == pytest.approx(1.5e-3, rel=2e-3)


def test_unsettled_second_half_fails(tmp_path):
    write_mode(tmp_path / "nrz", 4e-3, 15)
    path = tmp_path / "nrz" / "second" / "record.txt"
    lines = path.read_text().splitlines()
    # outn - outp raised by 0.3 LSB of 4 mA / 31.5 through 50 ohm over the whole second half
    shift = 0.3 * 4e-3 / 31.5 * 50
    rows = [lines[0]]
    for line in lines[1:]:
        fields = [float(word) for word in line.split()]
        fields[2] += shift
        rows.append("  ".join(f"{value:.12e}" for value in fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="halves differ"):
        images_bench.amplitude(tmp_path, "nrz", 1.2)


def test_missing_second_half_fails(tmp_path):
    write_mode(tmp_path / "nrz", 4e-3, 15)
    (tmp_path / "nrz" / "second" / "record.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        images_bench.amplitude(tmp_path, "nrz", 1.2)


@pytest.mark.parametrize("lsb", [50e-6, 100e-6])
def test_lsb_of_a_code_staircase(lsb):
    codes = measure.tone_codes()
    time = np.arange(0, 128 * 2.5e-9, 2.5e-9 / 40)
    value = lsb * (codes[np.minimum((time / 2.5e-9).astype(int), 127)] - 31.5)
    assert images_bench.lsb_current(time, value) == pytest.approx(lsb, rel=1e-6)


# NRZ distortion

def tone_with_harmonic(second, third=0.0, samples=128, cycles=15, points=4096):
    """A held-sample tone of amplitude 1 with given second and third harmonics, one record period long."""
    index = np.arange(samples)
    phase = 2 * np.pi * cycles * index / samples
    values = np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase)
    return measure.held_codes(values, 2.5e-9)


def test_ideal_codes_give_the_six_bit_floor():
    sfdr, hd2, _, _ = images_bench.ideal_distortion()
    assert sfdr == pytest.approx(47.69, abs=0.02)
    assert hd2 == pytest.approx(-66.72, abs=0.02)


@pytest.mark.parametrize("second, third", [(0.01, 0.003), (0.003, 0.01)])
def test_distortion_reads_the_larger_harmonic(second, third):
    time, value = tone_with_harmonic(second, third)
    sfdr, hd2, hd3, worst = images_bench.distortion(time, value)
    # each held bin carries the hold's sinc, against the fundamental's
    hold = [abs(np.sinc(k / 128)) / abs(np.sinc(15 / 128)) for k in (30, 45)]
    assert hd2 == pytest.approx(20 * np.log10(second * hold[0]), abs=0.05)
    assert hd3 == pytest.approx(20 * np.log10(third * hold[1]), abs=0.05)
    assert sfdr == pytest.approx(-max(hd2, hd3), abs=0.05)
    assert worst == (30 if second > third else 45)


def test_second_harmonic_of_a_high_tone_aliases():
    assert measure.alias_bin(2, 59, 128) == 10
    assert measure.alias_bin(3, 15, 128) == 45
    assert measure.alias_bin(3, 59, 128) == 49


def test_distortion_without_a_tone_fails():
    time = np.array([0.0, 128 * 2.5e-9])
    with pytest.raises(measure.MeasureError, match="no fundamental"):
        images_bench.distortion(time, np.zeros(2))


def test_distortion_of_a_short_record_fails():
    time, value = tone_with_harmonic(0.01)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        images_bench.distortion(time[: len(time) // 2], value[: len(value) // 2])


# RC and RCR from their first half

def test_first_half_alone_gives_the_odd_image_bin(tmp_path):
    write_mode(tmp_path / "rcr", 1.5e-3, images_bench.HARMONICS["rcr"])
    (tmp_path / "rcr" / "second" / "record.txt").unlink()
    level, _, seam = images_bench.amplitude(tmp_path, "rcr", 1.2, lsb=4e-3 / 31.5)
    assert level == pytest.approx(1.5e-3, rel=2e-3)
    assert seam is None


def test_first_half_of_an_even_bin_gives_nothing(tmp_path):
    # a record that repeats each half unchanged has no odd bins, so taking the second half as the
    # negative of the first must not find the tone
    write_mode(tmp_path / "rc", 1.5e-3, 2 * images_bench.CYCLES)
    time, value, _ = images_bench.antisymmetric_record(tmp_path, "rc", 1.2)
    level = measure.bin_amplitude(time, value, 0.0, images_bench.RECORD_SAMPLES * images_bench.SAMPLE,
                                  2 * images_bench.CYCLES)
    assert level < 1e-3 * 1.5e-3


def test_tone_codes_repeat_as_their_complement(monkeypatch):
    images_bench.check_antisymmetric_codes()
    monkeypatch.setattr(images_bench, "CYCLES", 16)
    with pytest.raises(measure.MeasureError, match="complement"):
        images_bench.check_antisymmetric_codes()


def test_only_nrz_runs_its_second_half():
    assert images_bench.RUN_HALVES["nrz"] == images_bench.HALVES
    assert images_bench.RUN_HALVES["rc"] == images_bench.RUN_HALVES["rcr"] == ("first",)
