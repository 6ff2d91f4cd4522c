"""Output noise of mmdac6 from its .noise run."""

import math
import sys

import numpy as np

import measure
from bench_post import cpu_seconds, run_dir
from measure import fail, report

LOAD = 50.0
# Full scale is a sine of 4 mA differential peak, so its power is (4 mA)^2 / 2 in a 1 ohm load.
FULL_SCALE = 4e-3
BAND = (1e6, 200e6)
SPOTS = (10e6, 100e6)
# A sweep of 20 points a decade ends at 199.5 MHz, so band edges are matched within 1%.
EDGE = 0.01


def read_spectrum(path):
    """Frequency, output noise in V/sqrt(Hz) and its gain from vref, from a wrdata file of a noise plot."""
    data = measure.read_wrdata(path, ["onoise_spectrum", "inoise_spectrum"])
    frequency = data["time"]
    output = data["onoise_spectrum"]
    source = data["inoise_spectrum"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        fail(f"{path}: frequencies must be positive and rising")
    if np.any(output <= 0) or np.any(source <= 0):
        fail(f"{path}: a noise density is zero or negative")
    if frequency[0] > BAND[0] * (1 + EDGE) or frequency[-1] < BAND[1] * (1 - EDGE):
        fail(f"{path}: spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {BAND[0]:.3g} to {BAND[1]:.3g} Hz")
    return frequency, output, output / source


def density_at(frequency, density, spot):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= spot <= frequency[-1]:
        fail(f"{spot:.3g} Hz lies outside the spectrum")
    return math.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))


def dbfs_per_hz(current):
    """Current noise density in A/sqrt(Hz) against a full-scale sine, in dBFS/Hz."""
    if not current > 0:
        fail(f"noise density {current} is not positive")
    return 10 * math.log10(current**2 / (FULL_SCALE**2 / 2))


def band_mean(frequency, density):
    """Root of the mean noise power density over the band."""
    inside = (frequency >= BAND[0] * (1 - EDGE)) & (frequency <= BAND[1] * (1 + EDGE))
    if np.count_nonzero(inside) < 10:
        fail(f"only {np.count_nonzero(inside)} points in the band")
    power = density[inside] ** 2
    band = frequency[inside]
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))
    return math.sqrt(area / (band[-1] - band[0]))


def figures(path):
    frequency, voltage, gain = read_spectrum(path)
    current = voltage / LOAD
    print(f"{len(frequency)} points from {frequency[0] / 1e6:.3g} to {frequency[-1] / 1e6:.3g} MHz", flush=True)
    for spot in SPOTS:
        report(f"noise_{spot / 1e6:.0f}mhz_pa", density_at(frequency, current, spot) * 1e12)
    worst = int(np.argmax(current))
    print(f"highest density at {frequency[worst] / 1e6:.3g} MHz", flush=True)
    report("nsd_worst_dbfs", dbfs_per_hz(current[worst]))
    report("nsd_mean_dbfs", dbfs_per_hz(band_mean(frequency, current)))
    report("vref_gain_ma_per_v", density_at(frequency, gain, SPOTS[0]) / LOAD * 1e3)


def main():
    if len(sys.argv) != 1:
        fail("usage: noise_post.py")
    folder = run_dir()
    figures(folder / "noise.txt")
    report("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    measure.main_guard(main)
