"""Tests of the datasheet plots."""

import math
import sys

import numpy as np
import pytest

import images_bench
import measure
import plots
from measure import MeasureError
from test_bench_post import PERIOD, clock_columns, wake_waveform, write_linearity, write_wrdata

VTERM = {"tt": 1.2, "ss_cold": 1.14, "ff_hot": 1.26}
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def write_deck(folder, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param vdd={VDD[corner]}\n.param vterm={VTERM[corner]}\n")


def write_wake(folder, corner, tau=25e-9, ready_at=170e-9):
    write_deck(folder, corner)
    write_wrdata(folder / "wake.txt", wake_waveform(20e-9, tau, vterm=VTERM[corner], ready_at=ready_at))
    (folder / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")


# wake

def test_wake_trace_known_times_and_final(tmp_path):
    write_wake(tmp_path, "ff_hot")
    trace = plots.wake_trace(tmp_path)
    assert trace["wake"] * 1e9 == pytest.approx(25 * math.log(126) + 1.25, abs=2)
    assert trace["ready"] * 1e9 == pytest.approx(170, abs=1)
    assert trace["final"] == pytest.approx(4e-3, rel=1e-3)
    assert trace["band"] == pytest.approx(0.5 * 4e-3 / 63, rel=1e-3)
    assert trace["time"][0] == pytest.approx(-20e-9)


def test_wake_trace_orders_slow_and_fast_settling(tmp_path):
    write_wake(tmp_path / "slow", "tt", tau=30e-9)
    write_wake(tmp_path / "fast", "tt", tau=15e-9)
    slow, fast = plots.wake_trace(tmp_path / "slow"), plots.wake_trace(tmp_path / "fast")
    assert slow["wake"] - fast["wake"] == pytest.approx(15e-9 * math.log(126), abs=2e-9)


def test_wake_folder_accepts_a_transistors_subfolder(tmp_path):
    write_wake(tmp_path / "spec" / "wake" / "tt" / "transistors", "tt")
    assert plots.wake_folder(tmp_path, "tt") == tmp_path / "spec" / "wake" / "tt" / "transistors"


def test_wake_folder_missing_fails(tmp_path):
    (tmp_path / "spec" / "wake" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no wake.txt"):
        plots.wake_folder(tmp_path, "tt")


def test_wake_plot_checks_the_run_figures(tmp_path):
    for corner in plots.CORNERS:
        write_wake(tmp_path / "spec" / "wake" / corner, corner)
    log = tmp_path / "spec" / "wake" / "tt" / "post.log"
    log.write_text(f"wake_ns = {25 * math.log(126) + 1.25:.6g}\nready_ns = 170\n")
    plots.plot_wake(tmp_path, "test run", tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 1000
    log.write_text("wake_ns = 150\nready_ns = 170\n")
    with pytest.raises(MeasureError, match="in the run"):
        plots.plot_wake(tmp_path, "test run", tmp_path / "wake.png")


def test_deck_without_vterm_fails(tmp_path):
    write_wake(tmp_path, "tt")
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=1.2\n")
    with pytest.raises(MeasureError, match="vterm"):
        plots.wake_trace(tmp_path)


def test_garbled_wake_fails(tmp_path):
    write_wake(tmp_path, "tt")
    text = (tmp_path / "wake.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "wake.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        plots.wake_trace(tmp_path)


# spectra

def write_mode(folder, amplitude, harmonic, edge=4.27e-9):
    """The two halves of a tone record, each with its own lead and one sample past its end."""
    write_deck(folder)
    first = edge + images_bench.LEAD_SAMPLES * PERIOD
    record = images_bench.RECORD_SAMPLES * PERIOD
    for index, half in enumerate(images_bench.HALVES):
        work = folder / half
        work.mkdir(parents=True, exist_ok=True)
        time = np.arange(0, first + (images_bench.HALF_SAMPLES + 1.25) * PERIOD, PERIOD / 200)
        shift = index * images_bench.HALF_SAMPLES * PERIOD
        differential = amplitude * np.sin(2 * np.pi * harmonic * (time - first + shift) / record)
        columns = {"time": time, "v(outp)": 1.2 - 25 * differential, "v(outn)": 1.2 + 25 * differential}
        columns.update(clock_columns(time, edge))
        write_wrdata(work / "record.txt", columns)
        (work / "timing.txt").write_text(f"{edge} {first}\n")


def write_images(rundir, rc_error_db, rcr_error_db, fundamental=4e-3):
    folder = rundir / "spec" / "images" / "tt"
    errors = {"nrz": None, "rc": rc_error_db, "rcr": rcr_error_db}
    for mode, error in errors.items():
        amplitude = fundamental
        if error is not None:
            _, ratio = measure.expected_image_ratio(mode, images_bench.TONE, images_bench.SAMPLE_RATE)
            amplitude = fundamental * ratio * 10 ** (error / 20)
        write_mode(folder / mode, amplitude, images_bench.HARMONICS[mode])
    return folder


def test_mode_spectrum_reads_the_tone_bin(tmp_path):
    folder = write_images(tmp_path, 0.5, -1.0)
    bins = np.array([14, 15, 16])
    amplitude = plots.mode_spectrum(folder, "nrz", bins)
    assert amplitude[1] == pytest.approx(4e-3, rel=1e-3)
    assert amplitude[0] < 1e-5 and amplitude[2] < 1e-5


def test_spectra_image_errors_agree_with_the_run(tmp_path):
    folder = write_images(tmp_path, 0.5, -1.0)
    (folder / "command.log").write_text("rc_image_error_db = 0.5\nrcr_image_error_db = -1\n")
    plots.plot_spectra(tmp_path, "test run", tmp_path / "spectra.png")
    assert (tmp_path / "spectra.png").is_file()


def test_spectra_swapped_image_errors_fail(tmp_path):
    folder = write_images(tmp_path, 0.5, -1.0)
    (folder / "command.log").write_text("rc_image_error_db = -1\nrcr_image_error_db = 0.5\n")
    with pytest.raises(MeasureError, match="in the run"):
        plots.plot_spectra(tmp_path, "test run", tmp_path / "spectra.png")


def test_spectra_missing_mode_fails(tmp_path):
    folder = write_images(tmp_path, 0.5, -1.0)
    (folder / "rcr" / "first" / "record.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plots.plot_spectra(tmp_path, "test run", tmp_path / "spectra.png")


# linearity

def ramp_with_error(code, error_lsb, lsb=63.5e-6):
    levels = np.arange(64) * lsb
    levels[code] += error_lsb * lsb
    return levels


def write_sample(rundir, number, code, error_lsb):
    folder = rundir / "spec" / "linearity" / f"tt_sample_{number}"
    write_deck(folder)
    write_linearity(folder, ramp_with_error(code, error_lsb), 20e-9)
    return folder


def test_ramp_errors_known_step(tmp_path):
    folder = write_sample(tmp_path, 1, 32, 0.2)
    inl, dnl = plots.ramp_errors(folder)
    assert inl[32] == pytest.approx(0.2, abs=1e-3)
    assert dnl[31] == pytest.approx(0.2, abs=1e-3)
    assert dnl[32] == pytest.approx(-0.2, abs=1e-3)
    assert np.max(np.abs(np.delete(inl, 32))) < 1e-3


def test_linearity_plot_orders_samples_and_checks_the_run(tmp_path, capsys):
    write_sample(tmp_path, 10, 20, -0.1)
    second = write_sample(tmp_path, 2, 40, 0.15)
    (second / "post.log").write_text("inl_lsb = 0.15\ndnl_lsb = 0.15\n")
    plots.plot_linearity(tmp_path, "test run", tmp_path / "linearity.png")
    out = capsys.readouterr().out
    assert out.index("sample 2:") < out.index("sample 10:")
    (second / "post.log").write_text("inl_lsb = 0.05\ndnl_lsb = 0.15\n")
    with pytest.raises(MeasureError, match="in the run"):
        plots.plot_linearity(tmp_path, "test run", tmp_path / "linearity.png")


def test_linearity_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "linearity" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no tt_sample"):
        plots.plot_linearity(tmp_path, "test run", tmp_path / "linearity.png")


# command line

def test_unnamed_run_fails(tmp_path, monkeypatch):
    (tmp_path / "spec").mkdir()
    monkeypatch.setattr(sys, "argv", ["plots.py", str(tmp_path), " ", str(tmp_path)])
    with pytest.raises(MeasureError, match="name the run"):
        plots.main()


def test_unfinished_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(tmp_path), "test run", str(tmp_path)])
    with pytest.raises(MeasureError, match="no spec folder"):
        plots.main()
