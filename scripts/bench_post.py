"""Figures of the mmdac6 benches from their waveforms."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
from measure import fail, report

SAMPLE = 2.5e-9
LOAD = 50.0
LSB_COUNT = 63
FINAL_WINDOW = 100e-9
POWERDOWN_WINDOW = 20e-9
EDGE_TOLERANCE = 0.2 * SAMPLE
SETTLE_LIMIT_LSB = 0.1
# Each code is read from 60% to 95% of its sample. At ss_cold the step rings until about 55%.
CODE_WINDOW = {"skip": 0.6, "width": 0.35}
TAIL_AFTER_RELEASE = 1e-6
# The array carries no current until bias_en, so the wake's glitch is read up to it and 1 ns after, which takes
# in the cells' exit from both-on. At ff_hot the units begin to conduct about 2 ns after bias_en.
GLITCH_GUARD = 1e-9
ARRAY_OFF_SHARE = 0.01


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    return Path(folder)


def read_numbers(path, count=1):
    """The first numbers of a one-line file that a deck wrote."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    words = path.read_text().split()
    if len(words) < count:
        fail(f"{path}: {len(words)} numbers, {count} needed")
    try:
        return [float(word) for word in words[:count]]
    except ValueError:
        fail(f"{path}: not a number: {' '.join(words)}")


def cpu_seconds(log):
    """Analysis time that ngspice reports after each run's rusage, summed over the runs of one deck."""
    log = Path(log)
    if not log.is_file():
        fail(f"{log}: missing")
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
    if not times:
        fail(f"{log}: no analysis time")
    return sum(float(time) for time in times)


def output_currents(data, vterm):
    """Currents into outp and outn through their loads."""
    return (vterm - data["v(outp)"]) / LOAD, (vterm - data["v(outn)"]) / LOAD


def schedule(data, vdd, first_sample, record_start, count, ck="v(xdut.ck)", sync="v(xdut.xmodes.sync_q)"):
    """Print the reset release and the first sample edge, and hold the record's edges to the bench."""
    release, first, worst = measure.sample_schedule(data["time"], data[ck], data[sync], vdd, first_sample,
                                                    record_start, SAMPLE, count, EDGE_TOLERANCE)
    print(f"sample edges within {abs(worst) * 1e12:.0f} ps of the schedule", flush=True)
    report("sync_release_ns", release * 1e9)
    report("first_edge_ns", first * 1e9)


def linearity(folder):
    vterm = float(os.environ["SIGNOFF_VTERM"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "linearity.txt", ["v(outp)", "v(outn)", "v(xdut.ck)", "v(xdut.xmodes.sync_q)"])
    edge, first = read_numbers(folder / "timing.txt", 2)
    schedule(data, vdd, edge, first, 64)
    positive, negative = output_currents(data, vterm)
    print(f"reading 64 codes from {first * 1e9:.3f} ns", flush=True)
    differential = positive - negative
    levels = measure.sample_means(data["time"], differential, first, SAMPLE, 64, **CODE_WINDOW)
    inl, dnl, lsb, inl_code, dnl_code = measure.inl_dnl(levels)
    unsettled = measure.unsettled_samples(data["time"], differential, first, SAMPLE, 64, SETTLE_LIMIT_LSB * lsb,
                                          **CODE_WINDOW)
    if unsettled:
        index, difference = unsettled[0]
        fail(f"{len(unsettled)} codes not settled in their windows, first code {index} moves by {difference / lsb:.3f} LSB")
    full_scale = (levels[-1] - levels[0]) / 2
    print(f"worst INL at code {inl_code}, worst DNL at step {dnl_code}", flush=True)
    report("ifs_ma", full_scale * 1e3)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)


def wake_glitch(time, differential, total, start, bias, full_scale):
    """Net charge and signed peak of the differential output current from start to GLITCH_GUARD after bias.

    The array must carry no current before bias, so the total output current over the nanosecond before it
    must stay under ARRAY_OFF_SHARE of full scale."""
    stop = bias + GLITCH_GUARD
    if not time[0] <= start < bias - 1e-9 or stop > time[-1]:
        fail(f"glitch window {start * 1e9:.2f}..{stop * 1e9:.2f} ns outside the record or too short")
    if not full_scale > 0:
        fail(f"full scale of {full_scale:.3g} A is not positive")
    late = measure.time_average(time, total, bias - 1e-9, bias)
    if abs(late) > ARRAY_OFF_SHARE * full_scale:
        fail(f"the outputs carry {late * 1e6:.1f} uA before bias_en, so the array's current has begun")
    charge = measure.time_average(time, differential, start, stop) * (stop - start)
    inside = (time > start) & (time < stop)
    samples = np.concatenate((np.interp([start], time, differential), differential[inside],
                              np.interp([stop], time, differential)))
    peak = samples[np.argmax(np.abs(samples))]
    return charge, peak


def wake(folder):
    """Wake and ready times of the macro's wake deck, printed and returned in seconds, and the glitch before them."""
    vterm = float(os.environ["SIGNOFF_VTERM"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ck, sync, bias_en = "v(xdut.xcore.ck)", "v(xdut.xcore.xmodes.sync_q)", "v(xdut.bias_en)"
    data = measure.read_wrdata(folder / "wake.txt", ["v(outp)", "v(outn)", "v(ready)", bias_en, ck, sync])
    edge, release, clock_stop = read_numbers(folder / "timing.txt", 3)
    if data["time"][-1] - FINAL_WINDOW < release + TAIL_AFTER_RELEASE - 1e-12:
        fail(f"the final window starts {(data['time'][-1] - FINAL_WINDOW - release) * 1e9:.0f} ns after the release, "
             f"less than {TAIL_AFTER_RELEASE * 1e9:.0f} ns")
    schedule(data, vdd, edge, edge, 0, ck, sync)
    positive, negative = output_currents(data, vterm)
    settle, final, band = measure.wake_settle(data["time"], positive, release, FINAL_WINDOW, SAMPLE, LSB_COUNT)
    print(f"final full scale {final * 1e3:.4f} mA, band {band * 1e6:.2f} uA", flush=True)
    ready = measure.crossings(data["time"], data["v(ready)"], vdd / 2)
    if len(ready) == 0:
        fail("ready never rose")
    if ready[0] > clock_stop:
        fail(f"ready rose at {ready[0] * 1e9:.1f} ns, after the clock stopped at {clock_stop * 1e9:.1f} ns")
    report("wake_ns", settle * 1e9)
    report("ready_ns", (ready[0] - release) * 1e9)
    report("ready_margin_ns", (ready[0] - release - settle) * 1e9)

    # glitch before the array's current appears
    bias = measure.crossings(data["time"], data[bias_en], vdd / 2)
    bias = bias[bias > release]
    if len(bias) == 0:
        fail("bias_en never rose after the release")
    stop = bias[0] + GLITCH_GUARD
    if ready[0] < stop:
        fail(f"ready rose at {ready[0] * 1e9:.1f} ns, inside the glitch window that ends at {stop * 1e9:.1f} ns")
    charge, peak = wake_glitch(data["time"], positive - negative, positive + negative, release, bias[0], final)
    print(f"glitch window from the release to {(stop - release) * 1e9:.1f} ns after it, "
          f"bias_en {(bias[0] - release) * 1e9:.1f} ns after it", flush=True)
    report("glitch_charge_pc", charge * 1e12)
    report("glitch_peak_ma", peak * 1e3)
    return settle, ready[0] - release


def supply(folder):
    *drifts, full_scale = read_numbers(folder / "settle.txt", 4)
    lsb = full_scale / LSB_COUNT
    worst = max(abs(drift) for drift in drifts) / lsb
    print(f"full-scale current moves by {worst:.4f} LSB between the window halves", flush=True)
    if worst > SETTLE_LIMIT_LSB:
        fail(f"the full-scale current is not settled in its window ({worst:.3f} LSB between halves)")


def column_names(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    return path.read_text().split("\n", 1)[0].split()


def powerdown(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    window, = read_numbers(folder / "timing.txt")
    stop = window + POWERDOWN_WINDOW
    cell_files = sorted(folder.glob("powerdown_cell_*.txt"))
    if not cell_files:
        fail(f"{folder}: no storage node files of the switch cells")
    levels = {}
    currents = {}
    for path in [folder / "powerdown.txt"] + cell_files:
        nodes = [name for name in column_names(path) if name != "time"]
        data = measure.read_wrdata(path, nodes)
        for name in nodes:
            average = measure.time_average(data["time"], data[name], window, stop)
            if name.startswith("i("):
                currents[name] = -average
            else:
                levels[name] = average
    for name in ("i(vsupply)", "i(vtermination)"):
        if name not in currents:
            fail(f"no {name} recorded")
    undecided = measure.rail_errors(levels, vdd)
    print(f"{len(levels)} storage nodes checked, {len(undecided)} off their rails", flush=True)
    if undecided:
        fail("storage nodes off their rails: " + ", ".join(f"{name} {levels[name]:.3f} V" for name in undecided))
    report("idd_ua", currents["i(vsupply)"] * 1e6)
    report("term_ua", currents["i(vtermination)"] * 1e6)
    report("total_ua", (currents["i(vsupply)"] + currents["i(vtermination)"]) * 1e6)


def main():
    if len(sys.argv) != 2:
        fail("usage: bench_post.py BENCH")
    bench = sys.argv[1]
    folder = run_dir()
    handlers = {"linearity": linearity, "wake": wake, "powerdown": powerdown,
                "supply": supply, "cpu": lambda folder: None}
    if bench not in handlers:
        fail(f"unknown bench {bench}")
    handlers[bench](folder)
    report("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    measure.main_guard(main)
