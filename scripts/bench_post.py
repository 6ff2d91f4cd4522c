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


def linearity(folder):
    vterm = float(os.environ["SIGNOFF_VTERM"])
    data = measure.read_wrdata(folder / "linearity.txt", ["v(outp)", "v(outn)"])
    first, = read_numbers(folder / "timing.txt")
    positive, negative = output_currents(data, vterm)
    print(f"reading 64 codes from {first * 1e9:.3f} ns", flush=True)
    differential = measure.sample_means(data["time"], positive - negative, first, SAMPLE, 64)
    inl, dnl, _, inl_code, dnl_code = measure.inl_dnl(differential)
    full_scale = (differential[-1] - differential[0]) / 2
    print(f"worst INL at code {inl_code}, worst DNL at step {dnl_code}", flush=True)
    report("ifs_ma", full_scale * 1e3)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)


def wake(folder):
    vterm = float(os.environ["SIGNOFF_VTERM"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "wake.txt", ["v(outp)", "v(ready)"])
    release, = read_numbers(folder / "timing.txt")
    positive = (vterm - data["v(outp)"]) / LOAD
    final = measure.time_average(data["time"], positive, data["time"][-1] - FINAL_WINDOW, data["time"][-1])
    band = 0.5 * final / LSB_COUNT
    print(f"final full scale {final * 1e3:.4f} mA, band {band * 1e6:.2f} uA", flush=True)
    settle, _ = measure.settle_time(data["time"], positive, release, band, FINAL_WINDOW, SAMPLE)
    ready = data["time"][np.nonzero(data["v(ready)"] > vdd / 2)[0]]
    if len(ready) == 0:
        fail("ready never rose")
    report("wake_ns", settle * 1e9)
    report("ready_ns", (ready[0] - release) * 1e9)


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
    current = None
    for path in [folder / "powerdown.txt"] + cell_files:
        nodes = [name for name in column_names(path) if name != "time"]
        data = measure.read_wrdata(path, nodes)
        for name in nodes:
            average = measure.time_average(data["time"], data[name], window, stop)
            if name == "i(vsupply)":
                current = -average
            else:
                levels[name] = average
    if current is None:
        fail("no supply current recorded")
    undecided = measure.rail_errors(levels, vdd)
    print(f"{len(levels)} storage nodes checked, {len(undecided)} off their rails", flush=True)
    if undecided:
        fail("storage nodes off their rails: " + ", ".join(f"{name} {levels[name]:.3f} V" for name in undecided))
    report("idd_ua", current * 1e6)


def power(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    first, record, vterm = read_numbers(folder / "timing.txt", 3)
    data = measure.read_wrdata(folder / "power.txt", ["i(vsupply)", "i(vtermination)", "v(ready)"])
    if np.interp(first, data["time"], data["v(ready)"]) < vdd / 2:
        fail(f"ready is low at {first * 1e9:.1f} ns, the macro is not awake")
    supplies = [(vdd, data["i(vsupply)"]), (vterm, data["i(vtermination)"])]
    print(f"averaging power over {record * 1e9:.1f} ns from {first * 1e9:.1f} ns", flush=True)
    report("power_mw", measure.average_power(data["time"], supplies, first, first + record) * 1e3)
    report("supply_mw", measure.average_power(data["time"], supplies[:1], first, first + record) * 1e3)


def main():
    if len(sys.argv) != 2:
        fail("usage: bench_post.py BENCH")
    bench = sys.argv[1]
    folder = run_dir()
    handlers = {"linearity": linearity, "wake": wake, "powerdown": powerdown, "power": power,
                "cpu": lambda folder: None}
    if bench not in handlers:
        fail(f"unknown bench {bench}")
    handlers[bench](folder)
    report("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    measure.main_guard(main)
