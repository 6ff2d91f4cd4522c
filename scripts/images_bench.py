"""Images of the RC and RCR modes against the NRZ fundamental, and the NRZ distortion, core as transistors.

The NRZ 128-sample tone record runs as two ngspice processes of 64 samples, each behind a lead that
plays the LEAD_SAMPLES (eight) samples before it, and the two halves are joined. The first half runs
one sample past its end, and that sample must agree with the second half's first one, so each half
runs a quarter sample further to hold that sample whole. RC and RCR run their first half alone.
"""

import math
import os
import re
import resource
from pathlib import Path

import numpy as np

import core_records
import measure
import model_compare
import spice_run
from bench_post import LOAD, cpu_seconds
from measure import fail, report

SAMPLE = core_records.SAMPLE
RECORD_SAMPLES = core_records.RECORD_SAMPLES
# A make target outside CI runs the NRZ record alone at another tone, set by these two variables.
CYCLES = int(os.environ.get("MMDAC6_TONE_CYCLES", "15"))
SAMPLE_RATE = 1 / SAMPLE
TONE = CYCLES * SAMPLE_RATE / RECORD_SAMPLES
MODES = {mode: pins for mode, pins in core_records.PINS.items()
         if mode in os.environ.get("MMDAC6_MODES", "nrz rc rcr").split()}
HARMONICS = {"nrz": CYCLES, "rc": RECORD_SAMPLES - CYCLES, "rcr": 2 * RECORD_SAMPLES - CYCLES}
# Two halves, so that no ngspice process holds more than half the record.
HALVES = ("first", "second")
HALF_SAMPLES = RECORD_SAMPLES // len(HALVES)
# The tone's second half plays the complement of its first, so RC and RCR run their first half alone and
# their image bins, which are odd, come from it with the second half taken as its negative. NRZ runs both
# halves, because its even bins show the difference between the two switching directions, and its
# fundamental checks that the first half alone gives the whole record's odd bins within ANTISYMMETRY_DB.
RUN_HALVES = {"nrz": HALVES, "rc": HALVES[:1], "rcr": HALVES[:1]}
ANTISYMMETRY_DB = 0.05
LEAD_SAMPLES = core_records.LEAD_SAMPLES
EDGE_TOLERANCE = core_records.EDGE_TOLERANCE
# The largest time step. RCR's image at ss_cold read 0.55 dB high with 50 ps, and halving 20 ps moves no
# image error by more than 0.05 dB there. make step-check halves it through this variable.
MAX_STEP = os.environ.get("MMDAC6_MAX_STEP", "20p")
# The joined halves must agree at the seam sample within a tenth of an LSB.
SEAM_TOLERANCE_LSB = 0.1


def step_picoseconds(step):
    """The maximum step in picoseconds, from a SPICE value such as 20p."""
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]+)?)p", step)
    if not match or not float(match.group(1)) > 0:
        fail(f"maximum step {step!r}: a positive number of picoseconds such as 20p is expected")
    return float(match.group(1))


def half_start(half):
    """Tone sample that the half's lead starts on."""
    return HALVES.index(half) * HALF_SAMPLES - LEAD_SAMPLES


def deck(mode, header, netlist):
    """Half of the record, and a quarter sample past the seam sample."""
    return core_records.core_deck("images, half of the record", mode, header, netlist, HALF_SAMPLES + 1.25,
                                   "v(outp) v(outn) v(xdut.ck) v(xdut.xmodes.sync_q)", step=MAX_STEP)


def simulate(folder, header, netlist):
    """Run the halves, first halves first, as many at a time as the machine has free cores."""
    jobs = []
    for half in HALVES:
        for mode in [mode for mode in MODES if half in RUN_HALVES[mode]]:
            work = folder / mode / half
            work.mkdir(parents=True, exist_ok=True)
            (work / "tone_data.spice").write_text(
                core_records.tone_data(half_start(half), "scripts/images_bench.py", RECORD_SAMPLES, CYCLES))
            jobs.append((work, "run.sp", deck(mode, header, netlist)))
    failed = spice_run.run_all(jobs)
    if failed:
        fail("; ".join(failed))


def half_record(work, vdd):
    """Differential output current of one half from its first sample edge, with its schedule checked."""
    ck, sync = "v(xdut.ck)", "v(xdut.xmodes.sync_q)"
    data = measure.read_wrdata(work / "record.txt", ["v(outp)", "v(outn)", ck, sync])
    edge, first = core_records.timing(work)
    release, first_edge, worst = measure.sample_schedule(data["time"], data[ck], data[sync], vdd, edge, first,
                                                         SAMPLE, HALF_SAMPLES + 1, EDGE_TOLERANCE)
    print(f"{work.parent.name} {work.name} half: reset released at {release * 1e9:.3f} ns, first sample edge at "
          f"{first_edge * 1e9:.3f} ns, record edges within {abs(worst) * 1e12:.0f} ps", flush=True)
    differential = (data["v(outn)"] - data["v(outp)"]) / LOAD
    keep = data["time"] > first
    time = np.concatenate(([0.0], data["time"][keep] - first))
    value = np.concatenate(([np.interp(first, data["time"], differential)], differential[keep]))
    return time, value, release, first_edge


def joined_halves(first, second):
    """The whole record from the two half records of half_record, time from the first sample edge.

    Returns the time, the differential current and the seam difference in amperes."""
    span = HALF_SAMPLES * SAMPLE
    first_time, first_value = first[:2]
    second_time, second_value = second[:2]
    # whole samples, so that a picosecond between the runs' gate edges moves the mean by little
    overlap, = measure.sample_means(first_time, first_value, span, SAMPLE, 1, skip=0.0, width=1.0)
    joined, = measure.sample_means(second_time, second_value, 0.0, SAMPLE, 1, skip=0.0, width=1.0)
    before = first_time < span
    after = second_time <= span + SAMPLE
    time = np.concatenate((first_time[before], second_time[after] + span))
    value = np.concatenate((first_value[before], second_value[after]))
    return time, value, overlap - joined


def mirrored_half(first, mode):
    """The whole record from the first half record, the second half taken as the first one's negative.

    Returns the time, the differential current and None for the seam, which this record does not have."""
    span = HALF_SAMPLES * SAMPLE
    time, value = first[:2]
    if time[-1] < span:
        fail(f"{mode}: the first half ends before sample {HALF_SAMPLES}")
    inside = time < span
    end = np.interp(span, time, value)
    time = np.concatenate((time[inside], [span]))
    value = np.concatenate((value[inside], [end]))
    return np.concatenate((time[:-1], time + span)), np.concatenate((value[:-1], -value)), None


def stitched_record(folder, mode, vdd):
    """The whole record of a mode, its halves joined."""
    return joined_halves(half_record(folder / mode / HALVES[0], vdd), half_record(folder / mode / HALVES[1], vdd))


def antisymmetric_record(folder, mode, vdd):
    """The whole record of a mode from its first half and that half's negative."""
    return mirrored_half(half_record(folder / mode / HALVES[0], vdd), mode)


def mode_record(folder, mode, vdd):
    """The whole record of a mode, from the halves that it runs."""
    if RUN_HALVES[mode] == HALVES:
        return stitched_record(folder, mode, vdd)
    return antisymmetric_record(folder, mode, vdd)


def check_antisymmetric_codes():
    """The tone's second half must be the complement of its first, or antisymmetric_record does not hold.

    One sample may differ by one LSB, where the sine passes mid-scale and rounding takes both halves up:
    sample 64 of the 15-cycle tone is code 32, where the complement of sample 0 is 31."""
    codes = measure.tone_codes(RECORD_SAMPLES, CYCLES)
    top = int(codes.max() + codes.min())
    if RECORD_SAMPLES % 2 or CYCLES % 2 == 0:
        fail(f"a tone of {CYCLES} cycles in {RECORD_SAMPLES} samples does not repeat as its complement")
    difference = codes[HALF_SAMPLES:] - (top - codes[:HALF_SAMPLES])
    if np.count_nonzero(difference) > 1 or np.max(np.abs(difference)) > 1:
        fail(f"a tone of {CYCLES} cycles in {RECORD_SAMPLES} samples does not repeat as its complement")
    print(f"the tone's second half is the complement of its first in {np.count_nonzero(difference == 0)} of "
          f"{HALF_SAMPLES} samples, and one LSB off in the others", flush=True)


def lsb_current(time, value):
    """LSB of the differential NRZ current, from the settled sample means against the tone's codes."""
    codes = measure.tone_codes(RECORD_SAMPLES, CYCLES)
    means = measure.sample_means(time, value, 0.0, SAMPLE, RECORD_SAMPLES)
    slope = np.polyfit(codes, means, 1)[0]
    if not abs(slope) > 0:
        fail("the NRZ record does not follow its codes")
    return abs(slope)


def amplitude(folder, mode, vdd, lsb=None, record=None):
    """Amplitude of the mode's harmonic over the joined record; also returns the seam in LSB.

    record is the mode's joined record where the caller has read it already."""
    time, value, seam = record if record is not None else mode_record(folder, mode, vdd)
    if lsb is None:
        lsb = lsb_current(time, value)
    seam_lsb = None
    if seam is not None:
        seam_lsb = seam / lsb
        print(f"{mode}: halves differ by {seam_lsb:+.4f} LSB at the seam", flush=True)
        if abs(seam_lsb) > SEAM_TOLERANCE_LSB:
            fail(f"{mode}: the halves differ by {seam_lsb:.3f} LSB at sample {HALF_SAMPLES}, "
                 f"more than {SEAM_TOLERANCE_LSB}: the second half's lead has not settled")
    level = measure.bin_amplitude(time, value, 0.0, RECORD_SAMPLES * SAMPLE, HARMONICS[mode])
    source = "" if seam is not None else " from the first half"
    print(f"{mode}: bin {HARMONICS[mode]} amplitude {level * 1e3:.4f} mA{source}", flush=True)
    return level, lsb, seam_lsb


def distortion(time, value):
    """NRZ SFDR over the first Nyquist zone, second and third harmonics in dBc, and the worst spur's bin."""
    amplitudes = measure.record_spectrum(time, value, 0.0, RECORD_SAMPLES * SAMPLE, RECORD_SAMPLES // 2,
                                         points=65536)
    return measure.nrz_distortion(amplitudes, CYCLES, RECORD_SAMPLES)


def ideal_distortion():
    """The same figures for the tone's 6-bit codes held for a sample each."""
    time, value = measure.held_codes(measure.tone_codes(RECORD_SAMPLES, CYCLES), SAMPLE)
    return distortion(time, value)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VTERM",
                 "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    if "nrz" not in MODES or math.gcd(CYCLES, RECORD_SAMPLES) != 1 or not 0 < CYCLES < RECORD_SAMPLES // 2:
        fail(f"modes {' '.join(MODES)} and {CYCLES} cycles: the NRZ record of a coherent tone is needed")
    step_ps = step_picoseconds(MAX_STEP)
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"tone of {CYCLES} cycles in {RECORD_SAMPLES} samples, {TONE / 1e6:.3f} MHz, modes {' '.join(MODES)}",
          flush=True)
    check_antisymmetric_codes()
    nrz_first = half_record(folder / "nrz" / HALVES[0], vdd)
    nrz_record = joined_halves(nrz_first, half_record(folder / "nrz" / HALVES[1], vdd))
    fundamental, lsb, seam = amplitude(folder, "nrz", vdd, record=nrz_record)

    # check that the first half alone gives the odd bins
    half_fundamental, _, _ = amplitude(folder, "nrz", vdd, lsb, mirrored_half(nrz_first, "nrz"))
    antisymmetry = 20 * math.log10(half_fundamental / fundamental)
    report("antisymmetry_error_db", antisymmetry)
    if abs(antisymmetry) > ANTISYMMETRY_DB:
        fail(f"the NRZ fundamental from the first half alone is {antisymmetry:+.3f} dB off the whole record's")
    _, _, first_release, first_edge = nrz_first
    report("sync_release_ns", first_release * 1e9)
    report("first_edge_ns", first_edge * 1e9)
    image_errors = {}
    for mode in ("rc", "rcr"):
        if mode not in MODES:
            print(f"{mode}: not run, so its image error is not measured", flush=True)
            continue
        image, _, _ = amplitude(folder, mode, vdd, lsb)
        image_errors[mode] = measure.image_error_db(fundamental, image, mode, TONE, SAMPLE_RATE)
        report(f"{mode}_image_error_db", image_errors[mode])
    report("fundamental_ma", fundamental * 1e3)

    # NRZ distortion against the codes' own
    sfdr, hd2, hd3, worst = distortion(*nrz_record[:2])
    ideal_sfdr, ideal_hd2, _, ideal_worst = ideal_distortion()
    print(f"nrz: worst spur in bin {worst} ({worst * SAMPLE_RATE / RECORD_SAMPLES / 1e6:.2f} MHz), "
          f"ideal codes' worst spur in bin {ideal_worst}", flush=True)
    report("nrz_sfdr_dbc", sfdr)
    report("nrz_hd2_dbc", hd2)
    report("nrz_hd3_dbc", hd3)
    report("ideal_sfdr_dbc", ideal_sfdr)
    report("ideal_hd2_dbc", ideal_hd2)

    # the model at the same corner and tone, beside the transistors
    model = model_compare.model_images(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                       float(os.environ["SIGNOFF_VTERM"]), os.environ["SIGNOFF_CORNER"],
                                       CYCLES, tuple(MODES))
    report("model_nrz_sfdr_dbc", model["nrz_sfdr_dbc"])
    report("model_nrz_hd2_dbc", model["nrz_hd2_dbc"])
    report("model_cpu_s", model["cpu_s"])
    if "rc" in MODES and "rcr" in MODES:
        transistors = {"rc_image_error_db": image_errors["rc"], "rcr_image_error_db": image_errors["rcr"],
                       "nrz_sfdr_dbc": sfdr}
        image_difference, sfdr_difference = model_compare.compare(transistors, model)
        report("model_rc_image_error_db", model["rc_image_error_db"])
        report("model_rcr_image_error_db", model["rcr_image_error_db"])
        report("model_image_difference_db", image_difference)
        report("model_sfdr_difference_db", sfdr_difference)
    report("seam_lsb", seam)
    for mode in MODES:
        for half in RUN_HALVES[mode]:
            report(f"{mode}_{half}_cpu_s", cpu_seconds(folder / mode / half / "run.log"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("max_step_ps", step_ps)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    measure.main_guard(main)
