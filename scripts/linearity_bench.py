"""Static linearity of the core, from the code ramp or from operating points."""

import os
import re
import resource
from pathlib import Path

import numpy as np

import bench_post
import measure
import spice_run
import tone_sources
from measure import fail, report

ROOT = spice_run.ROOT
RAMP_DECK = ROOT / "benches/linearity.sp"
STATIC_DECK = ROOT / "benches/linearity_static.sp"
CELLS = [f"t{unit}" for unit in range(tone_sources.THERMOMETER)] + ["b1", "b0"]
CODES = 64
# A gate is at its rail within a tenth of the supply.
RAIL_SHARE = 0.1
# The switches' currents must add up to the output current within this share.
SUM_TOLERANCE = 1e-3


def with_circuit(deck_path, header, netlist):
    """A bench deck with the sample's header and netlist after its title, its own includes made absolute."""
    title, *body = Path(deck_path).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", line)
            for line in body]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def code_bits():
    """Each cell's data bit at each code, codes down the rows."""
    streams = tone_sources.bit_streams(list(range(CODES)))
    return np.array([streams[f"d_{cell}"] for cell in CELLS]).T


def held_point(path):
    """Node voltages and switch currents of a code's operating point, the last point of its sweep."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    names = ["v(outp)", "v(outn)", "v(xdut.ck)", "v(xdut.msp)", "v(xdut.msn)"]
    for cell in CELLS:
        names += [f"v(xdut.xcell_{cell}.gate_p)", f"v(xdut.xcell_{cell}.gate_n)",
                  f"@n.xdut.xcell_{cell}.xswitch_p.nsg13_lv_nmos[ids]", f"@n.xdut.xcell_{cell}.xswitch_n.nsg13_lv_nmos[ids]"]
    data = measure.read_wrdata(path, names)
    if abs(data["time"][-1] - 1) > 1e-12:
        fail(f"{path}: the last point has release at {data['time'][-1]:g}, so the latches are still held")
    return {name: float(data[name][-1]) for name in names}


def check_levels(point, code, vdd):
    """Fail unless ck, the mode pair and every switch gate sit at the rails that the code asks for."""
    bits = code_bits()[code]
    wanted = {"v(xdut.ck)": 0.0, "v(xdut.msp)": vdd, "v(xdut.msn)": 0.0}
    for cell, bit in zip(CELLS, bits):
        wanted[f"v(xdut.xcell_{cell}.gate_p)"] = vdd * bit
        wanted[f"v(xdut.xcell_{cell}.gate_n)"] = vdd * (1 - bit)
    wrong = [f"{name} {point[name]:.3f} V" for name, level in wanted.items()
             if abs(point[name] - level) > RAIL_SHARE * vdd]
    if wrong:
        fail(f"code {code}: off the rails that the code asks for: " + ", ".join(wrong))


def cell_currents(point, side, vterm):
    """Each cell's current through its switch on one side, checked against that output's current."""
    currents = np.array([point[f"@n.xdut.xcell_{cell}.xswitch_{side}.nsg13_lv_nmos[ids]"] for cell in CELLS])
    output = (vterm - point[f"v(out{side})"]) / bench_post.LOAD
    if not output > 0 or abs(currents.sum() - output) > SUM_TOLERANCE * output:
        fail(f"the switches on out{side} carry {currents.sum() * 1e3:.5f} mA, the load {output * 1e3:.5f} mA")
    return currents


def static_levels(low, high, vdd, vterm):
    """Differential output current of every code from the cells' currents at codes 0 and 63.

    A cell that is on adds its outp current of code 63, and one that is off its outn current of code 0."""
    check_levels(low, 0, vdd)
    check_levels(high, CODES - 1, vdd)
    positive = cell_currents(high, "p", vterm)
    negative = cell_currents(low, "n", vterm)
    bits = code_bits()
    return bits @ positive - (1 - bits) @ negative


def ramp(folder, header, netlist):
    spice_run.run(folder, "run.sp", with_circuit(RAMP_DECK, header, netlist))
    bench_post.linearity(folder)


def operating_point_failed(log):
    """Whether ngspice gave up on the operating point, and on nothing else."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    return "operating point could not be simulated" in text or "Transient op failed" in text


def static(folder, header, netlist, vdd, vterm):
    # Play the ramp where the operating points do not converge, because a sample must give its figure either way.
    try:
        spice_run.run(folder, "run.sp", with_circuit(STATIC_DECK, header, netlist))
    except measure.MeasureError:
        if not operating_point_failed(folder / "run.log"):
            raise
        print("the operating points did not converge, so this sample plays the 64-code ramp", flush=True)
        (folder / "run.log").rename(folder / "static.log")
        (folder / "run.sp").rename(folder / "static.sp")
        ramp(folder, header, netlist)
        return
    levels = static_levels(held_point(folder / "code_0.txt"), held_point(folder / f"code_{CODES - 1}.txt"), vdd, vterm)
    inl, dnl, _, inl_code, dnl_code = measure.inl_dnl(levels)
    print(f"operating points of codes 0 and {CODES - 1}: worst INL at code {inl_code}, worst DNL at step {dnl_code}",
          flush=True)
    report("ifs_ma", (levels[-1] - levels[0]) / 2 * 1e3)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VTERM"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # The nominal runs keep the ramp, and a mismatch sample (a seed) takes the operating points.
    if os.environ.get("SIGNOFF_SEED", ""):
        print(f"mismatch sample {os.environ['SIGNOFF_SEED']}: operating points", flush=True)
        static(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTERM"]))
    else:
        print("nominal: 64-code ramp", flush=True)
        ramp(folder, header, netlist)
    print(f"ngspice analysis {bench_post.cpu_seconds(folder / 'run.log'):.1f} s", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    measure.main_guard(main)
