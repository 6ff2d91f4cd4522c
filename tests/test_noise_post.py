"""Tests of the output noise figures."""

import math

import numpy as np
import pytest

import noise_post
from measure import MeasureError


def write_spectrum(path, frequency, output, gain):
    rows = ["frequency  onoise_spectrum  inoise_spectrum"]
    for f, v, g in zip(frequency, output, gain):
        rows.append(f"{f:.10e}  {v:.10e}  {v / g:.10e}")
    path.write_text("\n".join(rows) + "\n")


def sweep(start=1e6, stop=200e6, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def figures(tmp_path, capsys, frequency, output, gain):
    write_spectrum(tmp_path / "noise.txt", frequency, output, gain)
    noise_post.figures(tmp_path / "noise.txt")
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


def test_flat_spectrum(tmp_path, capsys):
    # 100 pA/sqrt(Hz) into 50 ohm is 5 nV/sqrt(Hz); against a 4 mA peak sine that is -149.03 dBFS/Hz
    frequency = sweep()
    printed = figures(tmp_path, capsys, frequency, np.full(len(frequency), 5e-9), np.full(len(frequency), 0.6))
    assert printed["noise_10mhz_pa"] == pytest.approx(100, rel=1e-6)
    assert printed["noise_100mhz_pa"] == pytest.approx(100, rel=1e-6)
    expected = 20 * math.log10(100e-12 / (4e-3 / math.sqrt(2)))
    assert expected == pytest.approx(-149.03, abs=0.01)
    assert printed["nsd_worst_dbfs"] == pytest.approx(expected, abs=1e-3)
    assert printed["nsd_mean_dbfs"] == pytest.approx(expected, abs=1e-3)
    assert printed["vref_gain_ma_per_v"] == pytest.approx(12, rel=1e-6)


def test_falling_spectrum_reads_each_spot(tmp_path, capsys):
    # density falls as 1/f, so 10 MHz reads ten times 100 MHz and the worst sits at the low end
    frequency = sweep()
    output = 50 * 1e-9 * (10e6 / frequency)
    printed = figures(tmp_path, capsys, frequency, output, np.full(len(frequency), 1.0))
    assert printed["noise_10mhz_pa"] == pytest.approx(1000, rel=1e-6)
    assert printed["noise_100mhz_pa"] == pytest.approx(100, rel=1e-6)
    assert printed["nsd_worst_dbfs"] == pytest.approx(noise_post.dbfs_per_hz(10e-9), abs=1e-3)


def test_rising_spectrum_puts_the_worst_at_the_top(tmp_path, capsys):
    frequency = sweep()
    output = 50 * 1e-9 * (frequency / 10e6)
    printed = figures(tmp_path, capsys, frequency, output, np.full(len(frequency), 1.0))
    assert printed["noise_10mhz_pa"] == pytest.approx(1000, rel=1e-6)
    assert printed["noise_100mhz_pa"] == pytest.approx(10000, rel=1e-6)
    assert printed["nsd_worst_dbfs"] == pytest.approx(noise_post.dbfs_per_hz(frequency[-1] / 10e6 * 1e-9), abs=1e-3)


def test_band_mean_weights_power_by_frequency():
    # half the band at 1 and half at 3 in power gives a mean power of 2
    frequency = np.linspace(1e6, 201e6, 2001)
    density = np.where(frequency < 101e6, 1.0, math.sqrt(3))
    assert noise_post.band_mean(frequency, density) == pytest.approx(math.sqrt(2), rel=2e-3)


def test_short_sweep_fails(tmp_path, capsys):
    frequency = sweep(stop=50e6)
    with pytest.raises(MeasureError, match="spans"):
        figures(tmp_path, capsys, frequency, np.full(len(frequency), 5e-9), np.full(len(frequency), 1.0))


def test_zero_density_fails(tmp_path, capsys):
    frequency = sweep()
    output = np.full(len(frequency), 5e-9)
    output[3] = 0.0
    with pytest.raises(MeasureError, match="zero or negative"):
        figures(tmp_path, capsys, frequency, output, np.full(len(frequency), 1.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise_post.figures(tmp_path / "noise.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1e6 nan 1e-9\n2e6 x 1e-9\n")
    with pytest.raises(MeasureError):
        noise_post.figures(tmp_path / "noise.txt")


def test_missing_column_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e6 1e-9\n2e6 1e-9\n")
    with pytest.raises(MeasureError, match="no column"):
        noise_post.figures(tmp_path / "noise.txt")
