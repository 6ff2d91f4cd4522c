"""Waveform measurements for the mmdac6 benches."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or file that cannot give a figure."""


def fail(message):
    raise MeasureError(message)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        fail(f"{path}: fewer than two data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: not a number: {line.strip()}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        fail(f"{path}: NaN or infinite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    result = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            fail(f"{path}: no column {name}")
        result[name] = columns[key]
    if np.any(np.diff(result["time"]) < 0):
        fail(f"{path}: time runs backwards")
    return result


def time_average(time, value, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        fail(f"empty window {start}..{stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        fail(f"window {start:.4g}..{stop:.4g} s outside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return area / (stop - start)


def sample_means(time, value, first_edge, period, count, skip=0.4, width=0.5):
    """Mean of each sample over its settled part, skip and width as shares of a period."""
    means = []
    for index in range(count):
        start = first_edge + (index + skip) * period
        means.append(time_average(time, value, start, start + width * period))
    return np.array(means)


def unsettled_samples(time, value, first_edge, period, count, limit, skip=0.4, width=0.5):
    """Samples whose two window halves differ by more than limit, as (index, difference)."""
    found = []
    for index in range(count):
        start = first_edge + (index + skip) * period
        middle = start + width * period / 2
        difference = (time_average(time, value, middle, start + width * period)
                      - time_average(time, value, start, middle))
        if abs(difference) > limit:
            found.append((index, difference))
    return found


def crossings(time, value, level, rising=True):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = time[index], time[index + 1]
    low, high = value[index], value[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def sample_schedule(time, ck, sync, vdd, first_sample, record_start, period, count, tolerance):
    """Release of the reset synchroniser and the first sample edge, held to the bench's schedule.

    The first ck edge after the release must be at first_sample, and the count edges of the
    record at record_start + k * period, each within tolerance.
    Returns the release, the first edge and the worst offset of the record's edges.
    """
    releases = crossings(time, sync, vdd / 2)
    if len(releases) == 0:
        fail("the reset synchroniser never released")
    release = releases[0]
    edges = crossings(time, ck, vdd / 2)
    edges = edges[edges > release]
    if len(edges) == 0:
        fail(f"no sample edge after the reset release at {release * 1e9:.3f} ns")
    first = edges[0]
    if abs(first - first_sample) > tolerance:
        fail(f"first sample edge at {first * 1e9:.3f} ns, the bench puts it at {first_sample * 1e9:.3f} ns")
    worst = 0.0
    if count:
        inside = edges[(edges >= record_start - period / 2) & (edges < record_start + (count - 0.5) * period)]
        if len(inside) != count:
            fail(f"{len(inside)} sample edges in the record, {count} expected")
        offsets = inside - (record_start + period * np.arange(count))
        worst = offsets[np.argmax(np.abs(offsets))]
        if abs(worst) > tolerance:
            fail(f"a sample edge lies {worst * 1e12:.0f} ps from the bench's schedule")
    return release, first, worst


def inl_dnl(levels):
    """Endpoint INL and DNL in LSB of a code ramp: (worst INL, worst DNL, LSB, codes of each)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        fail("a ramp needs three codes or more")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        fail(f"full scale {levels[-1] - levels[0]:.4g} is not positive")
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1.0
    worst_inl = int(np.argmax(np.abs(inl)))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    return abs(inl[worst_inl]), abs(dnl[worst_dnl]), lsb, worst_inl, worst_dnl


def tone_codes(samples=128, cycles=15, bits=6):
    """Full-scale sine codes with an exact number of cycles in the record."""
    top = 2**bits - 1
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    return np.clip(np.round(top / 2 + top / 2 * np.sin(phase)), 0, top).astype(int)


def bin_amplitude(time, value, start, period, harmonic, points=16384):
    """Amplitude of one harmonic of a waveform over exactly one period."""
    if not 0 < harmonic < points // 2:
        fail(f"harmonic {harmonic} outside 1..{points // 2 - 1}")
    return record_spectrum(time, value, start, period, harmonic, points)[harmonic]


def record_spectrum(time, value, start, period, bins, points=16384):
    """Amplitudes of harmonics 0..bins of a waveform over exactly one record period."""
    if start < time[0] - 1e-15 or start + period > time[-1] + 1e-15:
        fail(f"record {start:.4g}..{start + period:.4g} s outside the waveform")
    if not 0 < bins < points // 2:
        fail(f"{bins} bins outside 1..{points // 2 - 1}")
    grid = start + period * np.arange(points) / points
    return 2 * np.abs(np.fft.rfft(np.interp(grid, time, value)))[:bins + 1] / points


def alias_bin(harmonic, cycles, samples):
    """Bin of the first Nyquist zone where a harmonic of a coherent tone lands."""
    folded = (harmonic * cycles) % samples
    return min(folded, samples - folded)


def nrz_distortion(amplitudes, cycles, samples):
    """SFDR over the first Nyquist zone and the second and third harmonics, all in dBc.

    amplitudes holds bins 0..samples/2 of the record. Returns (sfdr, hd2, hd3, worst spur's bin)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < samples // 2 + 1:
        fail(f"{len(amplitudes)} bins, {samples // 2 + 1} needed")
    if not 0 < cycles < samples // 2:
        fail(f"tone bin {cycles} outside the first Nyquist zone")
    fundamental = amplitudes[cycles]
    if not fundamental > 0:
        fail("no fundamental")
    spurs = amplitudes[:samples // 2 + 1].copy()
    spurs[[0, cycles]] = 0.0
    worst = int(np.argmax(spurs))
    if not spurs[worst] > 0:
        fail("no spur above zero: the record is not a sampled tone")

    def dbc(level):
        return 20 * math.log10(max(level, 1e-12 * fundamental) / fundamental)

    hd2 = amplitudes[alias_bin(2, cycles, samples)]
    hd3 = amplitudes[alias_bin(3, cycles, samples)]
    return -dbc(spurs[worst]), dbc(hd2), dbc(hd3), worst


def held_codes(codes, period):
    """Time and value of codes held for one period each, as a piecewise-linear waveform with sharp steps."""
    codes = np.asarray(codes, dtype=float)
    edges = period * np.arange(len(codes) + 1)
    time = np.repeat(edges, 2)[1:-1]
    value = np.repeat(codes, 2)
    return time, value


def sinc(x):
    return 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)


def expected_image_ratio(mode, f0, fs):
    """Image against the NRZ fundamental for ideal RC and RCR pulses (Kim, IEEE Access 2022, II.A)."""
    if mode == "rc":
        image = fs - f0
        ratio = sinc(image / (2 * fs)) * math.sin(math.pi * image / (2 * fs))
    elif mode == "rcr":
        image = 2 * fs - f0
        ratio = 0.5 * sinc(image / (4 * fs)) * math.sin(math.pi * image / (4 * fs))
    else:
        fail(f"no image for mode {mode}")
    return image, abs(ratio) / sinc(f0 / fs)


def image_error_db(fundamental, image_amplitude, mode, f0, fs):
    """Measured image level against the NRZ fundamental, less the ideal level, in dB."""
    if not fundamental > 0 or not image_amplitude > 0:
        fail("amplitudes must be positive")
    _, ratio = expected_image_ratio(mode, f0, fs)
    return 20 * math.log10(image_amplitude / fundamental) - 20 * math.log10(ratio)


def moving_average(time, value, width, points_per_width=50):
    """Mean over a trailing window of the given width, on a uniform grid."""
    step = width / points_per_width
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    kernel = np.ones(points_per_width) / points_per_width
    averaged = np.convolve(uniform, kernel, mode="full")[: len(grid)]
    return grid[points_per_width:], averaged[points_per_width:]


def settle_time(time, value, release, band, final_window, smoothing):
    """Time from release until the smoothed waveform stays within band of its final value."""
    if release < time[0] or release >= time[-1] - final_window:
        fail(f"release at {release:.4g} s leaves no settled record")
    grid, smooth = moving_average(time, value, smoothing)
    final = time_average(time, value, time[-1] - final_window, time[-1])
    middle = time[-1] - final_window / 2
    drift = time_average(time, value, middle, time[-1]) - time_average(time, value, time[-1] - final_window, middle)
    if abs(drift) > band / 4:
        fail(f"still drifting by {drift:.3g} in the final window, more than a quarter of the band")
    outside = np.nonzero(np.abs(smooth - final) > band)[0]
    if len(outside) == 0:
        fail("never outside the band: the output did not start from power-down")
    last = grid[outside[-1]]
    if last > time[-1] - final_window:
        fail(f"still outside the band at {last:.4g} s, inside the final window")
    if last < release:
        fail("settled before the release")
    return last - release, final


def wake_settle(time, current, release, final_window, smoothing, lsb_count):
    """Wake time of an output current: from release until it stays within half an LSB of its final value.

    The final value is the mean of the last final_window, the LSB that value over lsb_count.
    Returns the wake time, the final value and the band."""
    final = time_average(time, current, time[-1] - final_window, time[-1])
    band = 0.5 * final / lsb_count
    settle, _ = settle_time(time, current, release, band, final_window, smoothing)
    return settle, final, band


def average_power(time, sources, start, stop):
    """Mean power delivered by supplies, each given as (volts, current into its positive node)."""
    total = 0.0
    for volts, current in sources:
        total += -volts * time_average(time, current, start, stop)
    return total


def rail_errors(values, vdd, share=0.1):
    """Names of nodes that sit further than share x vdd from both rails."""
    return [name for name, volts in values.items()
            if min(abs(volts), abs(volts - vdd)) > share * vdd]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main_guard(function):
    """Run a bench script, turning a measurement failure into a non-zero exit.

    A run under signoff (SIGNOFF_DIR set) that succeeds ends by printing its own wall time as wall_s."""
    begun = time.monotonic()
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    if os.environ.get("SIGNOFF_DIR"):
        report("wall_s", time.monotonic() - begun)
