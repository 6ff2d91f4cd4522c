"""The real-number model through the images bench's tone, beside the transistors."""

import resource
import subprocess
import time as clock
from pathlib import Path

import numpy as np

import measure
import model_runs
from measure import fail

SAMPLE = 2.5e-9
SAMPLE_RATE = 1 / SAMPLE
RECORD_SAMPLES = 128
CYCLES = 15
MODES = ("nrz", "rc", "rcr")
BLOCK_RUNS = ("array", "cells")
LEAD_SAMPLES = 8
# The model's output steps on a 1 ps grid, and a record is read on a grid of 0.3 ps or finer. On a grid of
# 1.25 ps the second harmonic of a 56 ps lead between the two directions moves by 0.1 dB.
GRID = 0.3e-12
# Wall time of one model run, some ten times what it needs on a busy machine
MODEL_TIME_LIMIT = 300
# Steps summed at once in an exact spectrum, which holds its memory near 100 MB for 2048 harmonics
CHUNK = 1024
# Steps on whole picoseconds from the record's start, the model's time step, are summed by FFTs on a grid of
# HELD_FOLD ps, one for each remainder, and the rest one by one.
HELD_RESOLUTION = 1e-12
HELD_FOLD = 5
# The record repeats its lead within this share of an LSB, or the model has not settled.
PERIODIC_TOLERANCE_LSB = 0.001

# The model's wake parameters, which no figure here depends on: the record starts long after ready, and the
# reference and the bias lines then sit at the array run's levels whatever the rates that took them there.
SETTLED_BIAS = {
    "prebias_level": 1.0,
    "prebias_tau_ns": 1.0,
    "loop_tau_ns": 3.0,
    "node_tau_ns": 1.0,
    "slew_per_ns": 1.0,
    "handover_level": 1.0,
    "vbc_capacitance": 1e-12,
    "vbn_capacitance": 1e-12,
    "unit_threshold": 0.0,
}


def parameters(work, vdd, vterm):
    """The model's parameters from the array and cells runs in work, with round wake rates."""
    found = {"vterm": (vterm, "the corner's termination rail")}
    array, _ = model_runs.array_parameters(work)
    found.update(array)
    source = "round value, the images record starts once the model has settled"
    found.update({name: (value, source) for name, value in SETTLED_BIAS.items()})
    found.update(model_runs.cells_parameters(work, vdd))
    return found


def stream(samples=RECORD_SAMPLES, cycles=CYCLES):
    """The tone behind a lead of its own last samples, and one sample past the record."""
    tone = measure.tone_codes(samples, cycles)
    return np.concatenate((tone[-LEAD_SAMPLES:], tone, tone[:1]))


def run_modes(work, codes, delay, modes=MODES):
    """The code stream through the model in each mode, side by side; returns each mode's wave file."""
    np.savetxt(work / "codes.txt", codes, fmt="%d")
    model_runs.compile_model(work, "model/stream_tb.sv", work / "images.vvp")
    runs = {}
    for mode in modes:
        command = ["vvp", "-n", str(work / "images.vvp"), f"+codes={work / 'codes.txt'}",
                   f"+record={work / f'{mode}_quarters.txt'}", f"+wave={work / f'{mode}_wave.txt'}", f"+window_delay={delay:.6f}", f"+mode={mode}"]
        print(f"running the model on {len(codes)} samples in {mode.upper()}", flush=True)
        log = open(work / f"{mode}.log", "w")
        runs[mode] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log)
    waves = {}
    for mode, (process, log) in runs.items():
        try:
            code = process.wait(timeout=MODEL_TIME_LIMIT)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = "time-out"
        log.close()
        if code != 0 or "samples recorded" not in (work / f"{mode}.log").read_text():
            fail(f"the {mode} model run failed ({code}), see {work / f'{mode}.log'}")
        waves[mode] = work / f"{mode}_wave.txt"
    return waves


def read_wave(path):
    """Output changes (time in s, differential current) and sample edges (time in s, code) of a wave file."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["kind", "time", "value"]:
        fail(f"{path}: unexpected header {lines[0]!r}")

    # read the whole file at once, and line by line only to name a garbled line
    body = [line for line in lines[1:] if line.strip()]
    words = " ".join(body).split()
    kinds = np.array(words[0::3])
    try:
        if len(words) != 3 * len(body) or not np.all(np.isin(kinds, ("out", "edge"))):
            raise ValueError
        times = np.array(words[1::3], dtype=float) * 1e-9
        values = np.array(words[2::3], dtype=float)
        if np.any(values[kinds == "edge"] != np.round(values[kinds == "edge"])):
            raise ValueError
    except ValueError:
        for number, line in enumerate(lines[1:], 2):
            words = line.split()
            if not words:
                continue
            if len(words) != 3 or words[0] not in ("out", "edge"):
                fail(f"{path}:{number}: unreadable line {line!r}")
            try:
                float(words[1])
                float(words[2]) if words[0] == "out" else int(words[2])
            except ValueError:
                fail(f"{path}:{number}: not a number in {line!r}")
        fail(f"{path}: unreadable")
    out = kinds == "out"
    changes = np.column_stack((times[out], values[out]))
    edges = np.column_stack((times[~out], values[~out]))
    if not len(changes) or not len(edges):
        fail(f"{path}: no output changes or no sample edges")
    if not np.all(np.isfinite(changes[:, 1])):
        fail(f"{path}: an output value is not finite")
    if np.any(np.diff(changes[:, 0]) < 0) or np.any(np.diff(edges[:, 0]) <= 0):
        fail(f"{path}: time runs backwards")
    return changes, edges


def held(changes, start, stop):
    """The output over start..stop as a waveform with sharp steps, time from start."""
    times, values = changes[:, 0], changes[:, 1]
    if times[0] > start:
        fail(f"the output starts at {times[0] * 1e9:.3f} ns, after the window at {start * 1e9:.3f} ns")
    first = np.searchsorted(times, start, side="right") - 1
    inside = (times > start) & (times < stop)
    steps = times[inside]
    levels = np.concatenate(([values[first]], values[inside]))
    time = np.concatenate(([start], np.repeat(steps, 2), [stop])) - start
    value = np.repeat(levels, 2)
    return time, value


def step_mean(changes, start, stop):
    """Exact mean over start..stop of the output, held between its changes."""
    times, values = changes[:, 0], changes[:, 1]
    if times[0] > start or not stop > start:
        fail(f"no output over {start * 1e9:.3f}..{stop * 1e9:.3f} ns")
    first = np.searchsorted(times, start, side="right") - 1
    inside = (times > start) & (times < stop)
    bounds = np.concatenate(([start], times[inside], [stop]))
    levels = np.concatenate(([values[first]], values[inside]))
    return float(np.sum(levels * np.diff(bounds)) / (stop - start))


def sample_edges(edges, codes):
    """Times of the sample edges that took the codes, which must come in the order sent, a sample apart."""
    taken = edges[:, 1].astype(int)
    if len(taken) < len(codes) or np.any(taken[:len(codes)] != codes):
        wrong = next((index for index in range(min(len(taken), len(codes))) if taken[index] != codes[index]),
                     min(len(taken), len(codes)))
        fail(f"sample edge {wrong} took {taken[wrong] if wrong < len(taken) else 'no code'}, "
             f"{codes[wrong] if wrong < len(codes) else 'none'} was sent")
    spacing = np.diff(edges[:len(codes), 0])
    if np.any(np.abs(spacing - SAMPLE) > 1e-12):
        fail("the sample edges are not a sample apart")
    return edges[:len(codes), 0]


def record(changes, edges, codes, first, samples):
    """The record of samples from the sample edge that took codes[first], as a waveform with sharp steps."""
    start = sample_edges(edges, codes)[first]
    return held(changes, start, start + samples * SAMPLE)


def lead_error(changes, edges, first, samples, lsb):
    """Worst difference in LSB between each lead sample's mean and the mean a record later."""
    worst = 0.0
    for index in range(1, first):
        early = edges[index, 0]
        later = early + samples * SAMPLE
        difference = (step_mean(changes, later, later + SAMPLE) - step_mean(changes, early, early + SAMPLE)) / lsb
        worst = max(worst, abs(difference))
    return worst


def points(period):
    """Points of the spectrum's grid over a record, a power of two."""
    return 2 ** int(np.ceil(np.log2(period / GRID)))


def nrz_distortion(time, value, samples, cycles):
    """SFDR, HD2, HD3 and the worst spur's bin of an NRZ record of sharp steps, over the first Nyquist zone."""
    period = samples * SAMPLE
    amplitudes = measure.record_spectrum(time, value, 0.0, period, samples // 2, points(period))
    return measure.nrz_distortion(amplitudes, cycles, samples)


def held_bins(changes, start, period, harmonics):
    """Amplitudes of the given harmonics of the output held between its changes, over start..start+period.

    They are the exact integrals of the steps, as measure.record_spectrum gives them on an endless grid, for
    records too long for a grid fine enough. Each step adds its size times its phase."""
    times, values = changes[:, 0], changes[:, 1]
    if times[0] > start:
        fail(f"the output starts at {times[0] * 1e9:.3f} ns, after the record at {start * 1e9:.3f} ns")
    harmonics = np.asarray(harmonics, dtype=int)
    if np.any(harmonics < 0):
        fail("a negative harmonic")
    first = np.searchsorted(times, start, side="right") - 1
    inside = (times > start) & (times < start + period)
    bounds = np.concatenate(([0.0], times[inside] - start, [period])) / period
    levels = np.concatenate(([values[first]], values[inside]))
    total = np.zeros(len(harmonics), dtype=complex)
    moving = harmonics > 0
    total[~moving] = np.sum(levels * np.diff(bounds))

    # the levels at both ends, then every step inside
    total[moving] = levels[0] - levels[-1]
    wanted = harmonics[moving]
    steps, where = np.diff(levels), bounds[1:-1]
    points = int(round(period / HELD_RESOLUTION))
    position = where * points
    whole = np.abs(position - np.round(position)) < 1e-6
    if points % HELD_FOLD or abs(points * HELD_RESOLUTION - period) > 1e-6 * HELD_RESOLUTION or \
            np.max(harmonics) >= points // HELD_FOLD // 2:
        whole[:] = False
    coarse, remainder = np.divmod(np.round(position[whole]).astype(int), HELD_FOLD)
    for offset in np.unique(remainder):
        mine = remainder == offset
        grid = np.bincount(coarse[mine], weights=steps[whole][mine], minlength=points // HELD_FOLD)
        total[moving] += np.fft.rfft(grid)[wanted] * np.exp(-2j * np.pi * wanted * offset / points)
    rest, sizes = where[~whole], steps[~whole]
    for chunk in range(0, len(rest), CHUNK):
        phases = np.exp(-2j * np.pi * wanted[:, None] * rest[None, chunk:chunk + CHUNK])
        total[moving] += phases @ sizes[chunk:chunk + CHUNK]
    total[moving] /= 2j * np.pi * wanted
    return 2 * np.abs(total)


def held_amplitudes(changes, start, period, bins):
    """Amplitudes of harmonics 0..bins of the output held between its changes."""
    return held_bins(changes, start, period, np.arange(bins + 1))


def figures(records, samples=RECORD_SAMPLES, cycles=CYCLES):
    """Image errors and NRZ distortion of the modes' records, as the images bench takes them.

    A mode without a record gives no image error."""
    period = samples * SAMPLE
    tone = cycles * SAMPLE_RATE / samples
    time, value = records["nrz"]
    fundamental = measure.bin_amplitude(time, value, 0.0, period, cycles, points(period))
    sfdr, hd2, hd3, worst = nrz_distortion(time, value, samples, cycles)
    result = {"nrz_sfdr_dbc": sfdr, "nrz_hd2_dbc": hd2, "nrz_hd3_dbc": hd3, "nrz_worst_bin": worst}
    for mode, image_bin in (("rc", samples - cycles), ("rcr", 2 * samples - cycles)):
        if mode not in records:
            continue
        time, value = records[mode]
        image = measure.bin_amplitude(time, value, 0.0, period, image_bin, points(period))
        result[f"{mode}_image_error_db"] = measure.image_error_db(fundamental, image, mode, tone, SAMPLE_RATE)
    return result


def model_images(folder, header, netlist, vdd, vterm, corner, cycles=CYCLES, modes=MODES):
    """The model's image errors and NRZ distortion at the images bench's tone, its parameters from the array
    and cells runs of this corner in folder/model."""
    if "nrz" not in modes:
        fail("the model's figures need the NRZ record")
    started = clock.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    work = Path(folder) / "model"
    work.mkdir(parents=True, exist_ok=True)

    # block runs and parameters
    model_runs.run_block_runs(work, header, netlist, BLOCK_RUNS)
    found = parameters(work, vdd, vterm)
    model_runs.write_parameters(work / "mmdac6_model_parameters.svh", found, corner)

    # the tone through the model
    codes = stream(cycles=cycles)
    waves = run_modes(work, codes, model_runs.window_delay(found), modes)
    lsb = 2 * found["reference_current"][0]
    records = {}
    for mode in modes:
        changes, edges = read_wave(waves[mode])
        records[mode] = record(changes, edges, codes, LEAD_SAMPLES, RECORD_SAMPLES)
        error = lead_error(changes, edges, LEAD_SAMPLES, RECORD_SAMPLES, lsb)
        print(f"model {mode}: the record repeats its lead within {error:.2g} LSB", flush=True)
        if error > PERIODIC_TOLERANCE_LSB:
            fail(f"model {mode}: the record differs from its lead by {error:.3g} LSB, the model has not settled")
    result = figures(records, cycles=cycles)
    images = "".join(f"{mode.upper()} image error {result[f'{mode}_image_error_db']:+.3f} dB, "
                     for mode in ("rc", "rcr") if mode in records)
    print(f"model: {images}NRZ SFDR {result['nrz_sfdr_dbc']:.2f} dBc, HD2 "
          f"{result['nrz_hd2_dbc']:.2f} dBc, HD3 {result['nrz_hd3_dbc']:.2f} dBc", flush=True)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_after = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
                       + own_after.ru_utime + own_after.ru_stime - own.ru_utime - own.ru_stime)
    result["wall_s"] = clock.time() - started
    print(f"model: {result['cpu_s']:.1f} CPU seconds, {result['wall_s']:.1f} s of wall time", flush=True)
    return result


def compare(transistors, model):
    """Print the model's figures beside the transistors' and return the worst image and SFDR differences.

    Both are dicts with rc_image_error_db, rcr_image_error_db and nrz_sfdr_dbc."""
    rows = [("RC image error", "rc_image_error_db", "dB"), ("RCR image error", "rcr_image_error_db", "dB"),
            ("NRZ SFDR", "nrz_sfdr_dbc", "dBc")]
    differences = {}
    for title, key, unit in rows:
        if key not in transistors or key not in model:
            fail(f"no {key} to compare")
        if not np.isfinite(transistors[key]) or not np.isfinite(model[key]):
            fail(f"{key} is not finite")
        differences[key] = model[key] - transistors[key]
        print(f"{title}: transistors {transistors[key]:+.3f} {unit}, model {model[key]:+.3f} {unit}, "
              f"difference {differences[key]:+.3f} {unit}", flush=True)
    image = max(abs(differences["rc_image_error_db"]), abs(differences["rcr_image_error_db"]))
    return image, abs(differences["nrz_sfdr_dbc"])
