"""Long records of the real-number model at tt."""

import collections
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import measure
import model_compare
import model_runs
import model_sfdr
import spice_run
from measure import fail

ROOT = Path(__file__).resolve().parents[1]
SEEDS = range(1, 1001)
PARALLEL_RUNS = 3
INL_LIMIT = 0.5
DNL_LIMIT = 0.3
PERCENTILE = 99
SFDR_LIMIT = 42.0
IMAGE_LIMIT = 2.0
SAMPLE_RATE = model_sfdr.SAMPLE_RATE
RECORD = model_sfdr.RECORD
QUARTERS = model_runs.QUARTERS
MODES = ["nrz", "rc", "rcr"]
# Odd cycle counts near the middles of twelve equal slices of the first Nyquist zone, and 481, the odd count
# nearest the specification's 46.875 MHz tone
TONES = [85, 255, 427, 481, 597, 767, 939, 1109, 1279, 1451, 1621, 1791, 1963]
# An image this far from its ideal level means the run played the wrong mode.
MODE_CHECK_DB = 10.0


def read_parameters(path):
    """A model parameter file as written by model_runs.write_parameters."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    parameters = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("//"):
            continue
        found = re.fullmatch(r"(\w+(?:\[\d+\]){0,2}) = ([^;\s]+);  // (.+)", line)
        if not found:
            fail(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            fail(f"{path}:{number}: not a number in {line!r}")
        parameters[found.group(1)] = (value, found.group(3))
    if "reference_current" not in parameters:
        fail(f"{path}: no reference_current")
    return parameters


def seed_header(text, seed):
    """The mismatch header of one sample with its seed set to seed."""
    if not re.search(r"^\.lib\s+\S+\s+mos_tt_mismatch\s*$", text, re.MULTILINE):
        fail("the header has no tt mismatch library section")
    lines = text.split("\n")
    seeded = [index for index, line in enumerate(lines) if re.match(r"\.option\b.*\bseed=\d+", line)]
    if len(seeded) != 1:
        fail(f"the header has {len(seeded)} .option lines with a seed, one expected")
    lines[seeded[0]] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[seeded[0]])
    if lines[0].startswith("*"):
        lines[0] = f"* tt mismatch seed {seed}"
    return "\n".join(lines)


def seed_parameters(nominal, array):
    """The nominal set with one seed's cell currents and conductances, and the outp level they were taken at."""
    parameters = dict(nominal)
    for name, (value, source) in array.items():
        if name.startswith(("cell_current[", "cell_conductance[")) or name == "output_voltage":
            if name not in nominal:
                fail(f"the nominal set has no {name}")
            parameters[name] = (value, f"mismatch {source}")
    return parameters


def statistics(values, seeds, limit):
    """Yield against limit, worst with its seed, mean and percentile of one figure over the seeds."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or len(values) != len(seeds):
        fail(f"{len(values)} values for {len(seeds)} seeds")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        fail("a figure is negative or not finite")
    worst = int(np.argmax(values))
    return {"yield": float(np.mean(values <= limit)), "worst": float(values[worst]), "seed": seeds[worst],
            "mean": float(np.mean(values)), "percentile": float(np.percentile(values, PERCENTILE)),
            "missed": int(np.sum(values > limit))}


def joint_yield(inl, dnl, failed=0):
    """Share of all seeds, failed runs counted against it, that meet both limits."""
    inl, dnl = np.asarray(inl, dtype=float), np.asarray(dnl, dtype=float)
    total = len(inl) + failed
    if total == 0 or len(inl) != len(dnl):
        fail("no seeds, or INL and DNL counts differ")
    return float(np.sum((inl <= INL_LIMIT) & (dnl <= DNL_LIMIT))) / total


def run_seed_model(folder, parameters, delay):
    """Static INL and DNL of one parameter set from a ramp through the model."""
    model_runs.write_parameters(folder / "mmdac6_model_parameters.svh", parameters, "tt")
    codes = np.repeat(np.arange(model_sfdr.FULL_CODE + 1), model_sfdr.RAMP_HOLD)
    levels = model_sfdr.ramp_levels(model_sfdr.run_stream(folder, codes, delay))
    inl, dnl, _, inl_code, dnl_code = measure.inl_dnl(levels)
    return inl, dnl, inl_code, dnl_code, (levels[-1] - levels[0]) / 2


def mismatch_record(nominal_folder, sample_header, work):
    """Array runs of every seed, at most PARALLEL_RUNS at once, each followed by its model ramp."""
    nominal = read_parameters(nominal_folder / "mmdac6_model_parameters.svh")
    netlist = nominal_folder / "cells.spice"
    if not netlist.is_file():
        fail(f"{netlist}: missing")
    header = Path(sample_header)
    if not header.is_file():
        fail(f"{header}: missing")
    header_text = header.read_text()
    delay = model_runs.window_delay(nominal)
    results, failures = [], []
    running = collections.deque()
    pending = collections.deque(SEEDS)

    while pending or running:
        # keep the ngspice runs full
        while pending and len(running) < PARALLEL_RUNS:
            seed = pending.popleft()
            folder = work / f"seed_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            # signoff's own sample header, its seed line changed, so that every seed draws the kit's
            # mismatch sections exactly as a signoff sample does
            (folder / "header.spice").write_text(seed_header(header_text, seed))
            deck = model_runs.array_deck(folder / "header.spice", netlist)
            running.append((seed, folder, spice_run.start(folder / "array", "array.sp", deck)))

        # finish the oldest run and put its cells through the model
        seed, folder, started = running.popleft()
        try:
            spice_run.finish(started)
            array, _ = model_runs.array_parameters(folder)
            inl, dnl, inl_code, dnl_code, full_scale = run_seed_model(folder, seed_parameters(nominal, array), delay)
        except measure.MeasureError as error:
            print(f"seed {seed}: failed, {error}", flush=True)
            failures.append((seed, str(error)))
            continue
        results.append({"seed": seed, "inl": inl, "dnl": dnl, "inl_code": inl_code, "dnl_code": dnl_code,
                        "full_scale": full_scale})
        print(f"seed {seed}: INL {inl:.4f} LSB at code {inl_code}, DNL {dnl:.4f} LSB at step {dnl_code}, "
              f"full scale {full_scale * 1e3:.4f} mA", flush=True)

    with open(work / "seeds.csv", "w") as table:
        table.write("seed,inl_lsb,dnl_lsb,inl_code,dnl_step,full_scale_ma\n")
        for row in results:
            table.write(f"{row['seed']},{row['inl']:.6g},{row['dnl']:.6g},{row['inl_code']},{row['dnl_code']},"
                        f"{row['full_scale'] * 1e3:.6g}\n")
    return results, failures


def tone_stream(tones=TONES):
    """Each tone behind a lead of its own last samples, with the slices to read."""
    codes, slices = [], {}
    for cycles in tones:
        tone = model_sfdr.tone_codes(cycles)
        codes += list(tone[-model_sfdr.LEAD:])
        slices[cycles] = (len(codes), len(codes) + RECORD)
        codes += list(tone)
    return np.array(codes), slices


def tone_figures(waves, codes, slices):
    """NRZ distortion and both image errors of every tone, from the three modes' continuous output.

    waves holds each mode's output changes and sample edges, as model_compare.read_wave gives them."""
    period = RECORD / SAMPLE_RATE
    taken = {mode: model_compare.sample_edges(edges, codes) for mode, (_, edges) in waves.items()}
    held_codes = np.column_stack((np.arange(len(codes)) / SAMPLE_RATE, codes))
    rows = []
    for cycles, (start, stop) in slices.items():
        tone = cycles * SAMPLE_RATE / RECORD
        amplitudes = model_compare.held_amplitudes(waves["nrz"][0], taken["nrz"][start], period, RECORD // 2)
        sfdr, hd2, _, spur = measure.nrz_distortion(amplitudes, cycles, RECORD)
        ideal_amplitudes = model_compare.held_amplitudes(held_codes, start / SAMPLE_RATE, period, RECORD // 2)
        ideal, _, _, _ = measure.nrz_distortion(ideal_amplitudes, cycles, RECORD)
        row = {"cycles": cycles, "tone": tone, "sfdr": sfdr, "hd2": hd2, "spur": spur * SAMPLE_RATE / RECORD,
               "ideal": ideal}
        for mode, image_bin in (("rc", RECORD - cycles), ("rcr", 2 * RECORD - cycles)):
            image, = model_compare.held_bins(waves[mode][0], taken[mode][start], period, [image_bin])
            row[f"{mode}_image"] = image_bin * SAMPLE_RATE / RECORD
            row[f"{mode}_error"] = measure.image_error_db(amplitudes[cycles], image, mode, tone, SAMPLE_RATE)
            if abs(row[f"{mode}_error"]) > MODE_CHECK_DB:
                fail(f"{mode}: the image at {tone / 1e6:.2f} MHz lies {row[f'{mode}_error']:+.1f} dB from its ideal "
                     "level, so the run did not play the mode")
        print(f"tone {tone / 1e6:.2f} MHz: NRZ SFDR {sfdr:.2f} dBc (6-bit codes {ideal:.2f}), HD2 {hd2:.2f} dBc, "
              f"RC image error {row['rc_error']:+.3f} dB, RCR image error {row['rcr_error']:+.3f} dB", flush=True)
        rows.append(row)
    return rows


def tone_record(nominal_folder, work):
    """The tones through the model in every mode, three runs side by side."""
    nominal = read_parameters(nominal_folder / "mmdac6_model_parameters.svh")
    delay = model_runs.window_delay(nominal)
    work.mkdir(parents=True, exist_ok=True)
    codes, slices = tone_stream()
    np.savetxt(work / "codes.txt", codes, fmt="%d")
    model_runs.compile_model(nominal_folder, "model/stream_tb.sv", work / "records.vvp")
    runs = {}
    for mode in MODES:
        command = ["vvp", "-n", str(work / "records.vvp"), f"+codes={work / 'codes.txt'}",
                   f"+record={work / f'{mode}.txt'}", f"+wave={work / f'{mode}_wave.txt'}",
                   f"+window_delay={delay:.6f}", f"+mode={mode}"]
        print(f"running the model on {len(codes)} samples in {mode.upper()}", flush=True)
        log = open(work / f"{mode}.log", "w")
        runs[mode] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log)
    waves = {}
    for mode, (process, log) in runs.items():
        code = process.wait(timeout=model_runs.TIME_LIMIT)
        log.close()
        if code != 0 or "samples recorded" not in (work / f"{mode}.log").read_text():
            fail(f"the {mode} model run failed, see {work / f'{mode}.log'}")
        waves[mode] = model_compare.read_wave(work / f"{mode}_wave.txt")
    return tone_figures(waves, codes, slices)


def signoff_cpu(folders):
    """CPU seconds that the signoff runs' commands printed."""
    total = 0.0
    for folder in folders:
        path = Path(folder) / "command.log"
        if not path.is_file():
            fail(f"{path}: missing")
        found = re.findall(r"^cpu_s = ([0-9.eE+-]+)$", path.read_text(), re.MULTILINE)
        if len(found) != 1:
            fail(f"{path}: {len(found)} cpu_s lines")
        total += float(found[0])
    return total


def steering_lead(parameters):
    """Mean time in ns by which the cells' data changes steer toward outp ahead of those toward outn."""
    to_p = [value for name, (value, _) in parameters.items() if re.fullmatch(r"steer_to_p_ns\[\d+\]\[0\]", name)]
    to_n = [value for name, (value, _) in parameters.items() if re.fullmatch(r"steer_to_n_ns\[\d+\]\[0\]", name)]
    if not to_p or len(to_p) != len(to_n):
        fail(f"{len(to_p)} and {len(to_n)} data-change steering instants in the parameters")
    return float(np.mean(to_n) - np.mean(to_p))


def status(met):
    return "met" if met else "missed"


def document(run, mismatch, failures, tones, lead, timing):
    """The records as a Markdown page."""
    seeds = [row["seed"] for row in mismatch]
    inl = statistics([row["inl"] for row in mismatch], seeds, INL_LIMIT)
    dnl = statistics([row["dnl"] for row in mismatch], seeds, DNL_LIMIT)
    full_scale = [row["full_scale"] for row in mismatch]
    both = joint_yield([row["inl"] for row in mismatch], [row["dnl"] for row in mismatch], len(failures))
    total = len(mismatch) + len(failures)
    every_seed = seeds + [seed for seed, _ in failures]
    worst_sfdr = min(tones, key=lambda row: row["sfdr"])
    worst_rc = max(tones, key=lambda row: abs(row["rc_error"]))
    worst_rcr = max(tones, key=lambda row: abs(row["rcr_error"]))
    lines = [
        f"Generated by `make records` (scripts/model_records.py), {run}. Do not edit.",
        "",
        "# Model records",
        "",
        "These records are too long for CI, so they come from the real-number model at tt, whose parameters "
        "are taken from ngspice block runs of the same `make records` run. Each of the model's cells steers its "
        "whole current at once, at the instant that the cells run measured for that cell, that kind of change "
        "and that direction, and it splits the current evenly while both gates are on in RCR. The model has "
        "no glitch energy, no clock "
        "jitter and no noise, and its output conductance is the only nonlinearity of the array. The records "
        "show what the array's mismatch and the cells' steering instants give on their own, and are not sign-off "
        "figures.",
        "",
        "## Static linearity over mismatch",
        "",
        f"Each of {total} fixed seeds ({min(every_seed)} to {max(every_seed)}) runs the array block run, the operating point "
        "of the reference, bias and extracted array with every output held by its switch pair, behind the tt "
        "mismatch header that signoff writes for a sample, with only its seed changed. The model then plays a "
        f"64-code ramp, {model_sfdr.RAMP_HOLD} samples a code, with that seed's cell currents and output "
        "conductances and the other parameters of the nominal tt block runs. INL and DNL are endpoint figures "
        "from the middle two samples of each code. The limits are the specification's, which it sets for the "
        "transistors with the extracted array.",
        "",
        "| figure | limit | seeds met | yield | worst | seed of worst | mean | 99th percentile | status |",
        "|---|---|---|---|---|---|---|---|---|",
        f"| INL | <= {INL_LIMIT} LSB | {len(mismatch) - inl['missed']} of {total} | "
        f"{100 * inl['yield'] * len(mismatch) / total:.1f}% | {inl['worst']:.4f} LSB | {inl['seed']} | "
        f"{inl['mean']:.4f} LSB | {inl['percentile']:.4f} LSB | {status(inl['missed'] == 0 and not failures)} |",
        f"| DNL | <= {DNL_LIMIT} LSB | {len(mismatch) - dnl['missed']} of {total} | "
        f"{100 * dnl['yield'] * len(mismatch) / total:.1f}% | {dnl['worst']:.4f} LSB | {dnl['seed']} | "
        f"{dnl['mean']:.4f} LSB | {dnl['percentile']:.4f} LSB | {status(dnl['missed'] == 0 and not failures)} |",
        "",
        f"{100 * both:.1f}% of the seeds meet both limits. The 99th percentile is interpolated linearly between "
        f"the sorted seeds. The full scale of the seeds spreads from {min(full_scale) * 1e3:.4f} to "
        f"{max(full_scale) * 1e3:.4f} mA, a sigma of {100 * np.std(full_scale) / np.mean(full_scale):.2f}% of "
        "the mean.",
    ]
    if failures:
        lines += ["", f"{len(failures)} seeds did not run, and count against the yield:", "",
                  "| seed | failure |", "|---|---|"]
        lines += [f"| {seed} | {reason.replace('|', '/')} |" for seed, reason in failures]
    lines += [
        "",
        "## Images and SFDR across the first Nyquist zone",
        "",
        f"Each tone is a coherent full-scale sine of {RECORD} samples at {SAMPLE_RATE / 1e6:.0f} MS/s with an "
        "odd number of cycles, played behind a lead of its own last samples through the model with the nominal "
        "tt parameters, in NRZ, RC and RCR. Every figure is read from the model's differential output as it "
        "steps, as the images bench reads the transistors' output. The NRZ SFDR is taken over the first "
        "Nyquist zone, as the model_sfdr bench takes it, and the quantisation of ideal 6-bit codes held for a "
        "sample each limits it as shown. Each image is read at fs-f0 (RC) or 2fs-f0 (RCR) against the NRZ "
        "fundamental, and its error is that level less the ideal pulse's. The "
        f"specification holds the image error within {IMAGE_LIMIT:g} dB on transistors at 46.875 MHz, and its "
        f"stretch row asks for an NRZ SFDR of {SFDR_LIMIT:g} dBc or more across the zone.",
        "",
        "| tone (MHz) | cycles | NRZ SFDR (dBc) | worst spur (MHz) | 6-bit codes (dBc) | SFDR status | "
        "RC image (MHz) | RC error (dB) | RCR image (MHz) | RCR error (dB) | image status |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in tones:
        images_met = abs(row["rc_error"]) <= IMAGE_LIMIT and abs(row["rcr_error"]) <= IMAGE_LIMIT
        lines.append(f"| {row['tone'] / 1e6:.2f} | {row['cycles']} | {row['sfdr']:.2f} | {row['spur'] / 1e6:.2f} | "
                     f"{row['ideal']:.2f} | {status(row['sfdr'] >= SFDR_LIMIT)} | {row['rc_image'] / 1e6:.2f} | "
                     f"{row['rc_error']:+.3f} | {row['rcr_image'] / 1e6:.2f} | {row['rcr_error']:+.3f} | "
                     f"{status(images_met)} |")
    lines += [
        "",
        f"The lowest NRZ SFDR is {worst_sfdr['sfdr']:.2f} dBc at {worst_sfdr['tone'] / 1e6:.2f} MHz. The largest "
        f"image errors are {worst_rc['rc_error']:+.3f} dB in RC at {worst_rc['tone'] / 1e6:.2f} MHz and "
        f"{worst_rcr['rcr_error']:+.3f} dB in RCR at {worst_rcr['tone'] / 1e6:.2f} MHz. A data change steers "
        f"toward outp {lead * 1e3:.0f} ps ahead of one toward outn, which sets the even-order distortion of "
        "the NRZ records.",
        "",
        "## Run time",
        "",
        f"The run took {timing['wall'] / 60:.1f} minutes of wall time and {timing['cpu'] / 60:.1f} CPU-minutes: "
        f"{timing['signoff'] / 60:.1f} for the signoff run of the model bench at tt and two mismatch samples, "
        f"which made the nominal parameters and the mismatch header, and {timing['script'] / 60:.1f} for the array runs and the model runs, at most "
        f"{PARALLEL_RUNS} ngspice runs at once with one thread each.",
        "",
    ]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 6:
        fail("usage: model_records.py SIGNOFF_RUN WORK START_FILE OUTPUT RUN")
    signoff_run, work = Path(sys.argv[1]), Path(sys.argv[2])
    nominal_folder = signoff_run / "tt"
    sample_folders = sorted(signoff_run.glob("tt_sample_*"))
    if not nominal_folder.is_dir() or not sample_folders:
        fail(f"{signoff_run}: no tt folder or no sample folders")
    start_file, output, run = Path(sys.argv[3]), Path(sys.argv[4]), sys.argv[5]
    if not run.strip():
        fail("name the run")
    try:
        started = float(start_file.read_text())
    except (OSError, ValueError):
        fail(f"{start_file}: no start time")

    print(f"mismatch record: {len(SEEDS)} seeds", flush=True)
    mismatch, failures = mismatch_record(nominal_folder, sample_folders[0] / "header.spice", work / "mismatch")
    if not mismatch:
        fail("no seed ran")
    print(f"tone record: {len(TONES)} tones in {len(MODES)} modes", flush=True)
    tones = tone_record(nominal_folder, work / "tones")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    script = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    signoff = signoff_cpu([nominal_folder] + sample_folders)
    timing = {"wall": time.time() - started, "cpu": script + signoff, "script": script, "signoff": signoff}
    nominal = read_parameters(nominal_folder / "mmdac6_model_parameters.svh")
    output.write_text(document(run, mismatch, failures, tones, steering_lead(nominal), timing))
    print(f"wrote {output}: {timing['wall'] / 60:.1f} minutes, {timing['cpu'] / 60:.1f} CPU-minutes", flush=True)
    if failures:
        fail(f"{len(failures)} seeds did not run")


if __name__ == "__main__":
    measure.main_guard(main)
