"""Images of the RC and RCR modes against the NRZ fundamental, core as transistors."""

import os
import re
import resource
import subprocess
from pathlib import Path

import measure
from bench_post import cpu_seconds
from measure import fail, report

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = 2.5e-9
RECORD_SAMPLES = 128
CYCLES = 15
SAMPLE_RATE = 1 / SAMPLE
TONE = CYCLES * SAMPLE_RATE / RECORD_SAMPLES
MODES = {"nrz": (0, 0), "rc": (1, 0), "rcr": (0, 1)}
HARMONICS = {"nrz": CYCLES, "rc": RECORD_SAMPLES - CYCLES, "rcr": 2 * RECORD_SAMPLES - CYCLES}
LEAD_SAMPLES = 4
EDGE_TOLERANCE = 0.2 * SAMPLE
TIME_LIMIT = 30 * 60


def spiceinit():
    """OSDI models of the kit, loaded as the sign-off tool does."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        fail("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def deck(mode, header, netlist):
    mode0, mode1 = MODES[mode]
    return f"""mmdac6 images, {mode} mode
.include {header}
.include {netlist}
.include {ROOT}/cells/mmdac6_core.spice
.include {ROOT}/benches/core_fixture.spice
.include {ROOT}/benches/tone_data.spice

.param tsample=2.5n clock_pulses=0
.param tfirst={{tedge0 + {LEAD_SAMPLES}*tsample}}
.param tlaunch={{tfirst - 0.5*tsample}}
.csparam tfirst={{tfirst}}

vmode0 mode0_src 0 {{{mode0}*vdd}}
vmode1 mode1_src 0 {{{mode1}*vdd}}
vref_en ref_en_src 0 {{vdd}}
vbias_en bias_en_src 0 {{vdd}}
vprebias prebias_src 0 0

.tran 10p {{tfirst + {RECORD_SAMPLES + 1}*tsample}} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tedge0 $&tfirst" > timing.txt
wrdata waves.txt v(outp) v(outn) v(xdut.ck) v(xdut.xmodes.sync_q)
rusage everything
.endc
.end
"""


def simulate(folder, header, netlist):
    """Run the three modes as parallel ngspice processes, one thread each."""
    processes = {}
    for mode in MODES:
        work = folder / mode
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(spiceinit())
        (work / "run.sp").write_text(deck(mode, header, netlist))
        log = open(work / "run.log", "w")
        print(f"starting {mode} in {work}", flush=True)
        processes[mode] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                            stderr=subprocess.STDOUT), log)
    failed = []
    for mode, (process, log) in processes.items():
        try:
            code = process.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            process.kill()
            code = "time-out"
        log.close()
        text = (folder / mode / "run.log").read_text()
        if code != 0 or re.search(r"^\s*Error|Simulation interrupted", text, re.MULTILINE):
            failed.append(f"{mode} ({code})")
        print(f"{mode} finished with {code}", flush=True)
    if failed:
        fail("ngspice failed: " + ", ".join(failed))


def timing(folder, mode):
    path = folder / mode / "timing.txt"
    if not path.is_file():
        fail(f"{path}: missing")
    try:
        edge, first = (float(word) for word in path.read_text().split()[:2])
    except ValueError:
        fail(f"{path}: two numbers expected")
    return edge, first


def amplitude(folder, mode, vdd):
    ck, sync = "v(xdut.ck)", "v(xdut.xmodes.sync_q)"
    data = measure.read_wrdata(folder / mode / "waves.txt", ["v(outp)", "v(outn)", ck, sync])
    edge, first = timing(folder, mode)
    release, first_edge, worst = measure.sample_schedule(data["time"], data[ck], data[sync], vdd, edge, first,
                                                         SAMPLE, RECORD_SAMPLES, EDGE_TOLERANCE)
    print(f"{mode}: reset released at {release * 1e9:.3f} ns, first sample edge at {first_edge * 1e9:.3f} ns, "
          f"record edges within {abs(worst) * 1e12:.0f} ps", flush=True)
    if mode == "nrz":
        report("sync_release_ns", release * 1e9)
        report("first_edge_ns", first_edge * 1e9)
    differential = (data["v(outn)"] - data["v(outp)"]) / 50.0
    level = measure.bin_amplitude(data["time"], differential, first, RECORD_SAMPLES * SAMPLE, HARMONICS[mode])
    print(f"{mode}: bin {HARMONICS[mode]} amplitude {level * 1e3:.4f} mA", flush=True)
    return level


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fundamental = amplitude(folder, "nrz", vdd)
    for mode in ("rc", "rcr"):
        image = amplitude(folder, mode, vdd)
        report(f"{mode}_image_error_db", measure.image_error_db(fundamental, image, mode, TONE, SAMPLE_RATE))
    report("fundamental_ma", fundamental * 1e3)
    for mode in MODES:
        report(f"{mode}_cpu_s", cpu_seconds(folder / mode / "run.log"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    measure.main_guard(main)
