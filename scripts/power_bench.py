"""Power of the macro in each mode with a full-scale tone: the core and the sequencer in two runs.

The macro is the core and the sequencer on one supply. The core runs as transistors with its enables
high from the start, so that no wake comes before its record, and with the sequencer on a rail of its
own whose clock pins load the core's dclk line as in the macro. The sequencer's own supply current is
taken in a run of its own, clocked, woken and ready. The macro's power is the sum of the two.
CI runs the core in RC mode only, and POWER_MODES="nrz rcr" (make power-modes) adds the other two.
"""

import os
import resource
from pathlib import Path

import bench_post
import core_records
import measure
import spice_run
from measure import fail, report

SAMPLE = core_records.SAMPLE
RECORD_SAMPLES = 24
LEAD_SAMPLES = core_records.LEAD_SAMPLES
MODES = ("rc", "nrz", "rcr")
# modes added to RC, the locked row's mode
EXTRA_MODES_VARIABLE = "POWER_MODES"
# The sequencer run: pd released at 10 ns, and its record starts a lead after ready rises.
PD_RELEASE = 10e-9
SEQUENCER_STOP = 270e-9

SEQUENCER_LOAD = """
* The macro's sequencer on a rail of its own: its clock pins load the core's dclk line as in the
* macro, and its own supply current is taken in the sequencer run.
vsequencer_rail sequencer_vdd 0 {vdd}
vsequencer_pd sequencer_pd 0 0
xsequencer sequencer_vdd 0 dclk rst_n sequencer_pd sequencer_ref_en sequencer_prebias sequencer_bias_en
+ sequencer_ready mmdac6_sequencer
"""


def core_deck(mode, header, netlist):
    return core_records.core_deck("power", mode, header, netlist, RECORD_SAMPLES + 1,
                                  "i(vsupply) i(vtermination) v(xdut.ck) v(xdut.xmodes.sync_q)", SEQUENCER_LOAD)


def sequencer_deck(header, netlist):
    return f"""mmdac6 power, the sequencer alone, woken and clocked
.include {header}
.include {netlist}

.param tsample=2.5n
vsupply vdd 0 {{vdd}}
* dclk as the core drives it, 400 MHz with 30 ps edges
vdclk dclk 0 pulse(0 {{vdd}} 0 30p 30p {{tsample/2 - 30p}} {{tsample}})
vreset rst_n 0 pwl(0 0 2.5n 0 2.55n {{vdd}})
vpd pd 0 pwl(0 {{vdd}} {PD_RELEASE * 1e9:g}n {{vdd}} {PD_RELEASE * 1e9 + 0.05:g}n 0)
xsequencer vdd 0 dclk rst_n pd ref_en prebias bias_en ready mmdac6_sequencer
* the macro's loads on the sequencer's outputs
cref_en ref_en 0 30f
cprebias prebias 0 15f
cbias_en bias_en 0 30f
cready ready 0 50f

.tran 10p {SEQUENCER_STOP * 1e9:g}n 0 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata record.txt i(vsupply) v(ready)
rusage everything
.endc
.end
"""


def core_power(work, vdd, vterm):
    """Power from the macro supply and from the termination rail over the record, with its schedule checked."""
    ck, sync = "v(xdut.ck)", "v(xdut.xmodes.sync_q)"
    data = measure.read_wrdata(work / "record.txt", ["i(vsupply)", "i(vtermination)", ck, sync])
    edge, first = core_records.timing(work)
    _, _, worst = measure.sample_schedule(data["time"], data[ck], data[sync], vdd, edge, first, SAMPLE,
                                          RECORD_SAMPLES, core_records.EDGE_TOLERANCE)
    stop = first + RECORD_SAMPLES * SAMPLE
    supply = measure.average_power(data["time"], [(vdd, data["i(vsupply)"])], first, stop)
    termination = measure.average_power(data["time"], [(vterm, data["i(vtermination)"])], first, stop)
    print(f"{work.name}: {RECORD_SAMPLES} samples from {first * 1e9:.3f} ns, edges within {abs(worst) * 1e12:.0f} ps, "
          f"supply {supply * 1e3:.4f} mW, termination {termination * 1e3:.4f} mW", flush=True)
    return supply, termination


def sequencer_power(work, vdd):
    """Supply power of the sequencer over RECORD_SAMPLES that start a lead after ready rises."""
    data = measure.read_wrdata(work / "record.txt", ["i(vsupply)", "v(ready)"])
    rising = measure.crossings(data["time"], data["v(ready)"], vdd / 2)
    if len(rising) == 0:
        fail("the sequencer's ready never rose")
    if rising[0] < PD_RELEASE:
        fail(f"ready rose at {rising[0] * 1e9:.1f} ns, before the pd release")
    start = rising[0] + LEAD_SAMPLES * SAMPLE
    stop = start + RECORD_SAMPLES * SAMPLE
    if stop > data["time"][-1]:
        fail(f"ready rose at {rising[0] * 1e9:.1f} ns, too late for a record before {data['time'][-1] * 1e9:.0f} ns")
    if min(data["v(ready)"][data["time"] >= rising[0]]) < vdd / 2:
        fail("ready fell again after it rose")
    power = measure.average_power(data["time"], [(vdd, data["i(vsupply)"])], start, stop)
    print(f"sequencer: ready at {rising[0] * 1e9:.1f} ns, {power * 1e6:.3f} uW from {start * 1e9:.1f} ns", flush=True)
    return power


def modes(environment=os.environ):
    """RC, and the modes that POWER_MODES adds."""
    extra = environment.get(EXTRA_MODES_VARIABLE, "").replace(",", " ").split()
    unknown = [mode for mode in extra if mode not in MODES]
    if unknown:
        fail(f"{EXTRA_MODES_VARIABLE} names unknown modes: {' '.join(unknown)}")
    return tuple(mode for mode in MODES if mode == "rc" or mode in extra)


def simulate(folder, header, netlist, runs):
    """The sequencer run and each mode's core run, side by side while the machine has free cores."""
    jobs = [(folder / "sequencer", "run.sp", sequencer_deck(header, netlist))]
    for mode in runs:
        work = folder / mode
        work.mkdir(parents=True, exist_ok=True)
        (work / "tone_data.spice").write_text(core_records.tone_data(-LEAD_SAMPLES, "scripts/power_bench.py"))
        jobs.append((work, "run.sp", core_deck(mode, header, netlist)))
    failed = spice_run.run_all(jobs)
    if failed:
        fail("; ".join(failed))


def figures(folder, vdd, vterm, runs=("rc",)):
    """Report each mode's power, the macro's power in RC and its supply's share."""
    sequencer = sequencer_power(folder / "sequencer", vdd)
    report("sequencer_uw", sequencer * 1e6)
    for mode in runs:
        supply, termination = core_power(folder / mode, vdd, vterm)
        if mode == "rc":
            report("power_mw", (supply + termination + sequencer) * 1e3)
            report("supply_mw", (supply + sequencer) * 1e3)
            report("termination_mw", termination * 1e3)
        else:
            report(f"{mode}_power_mw", (supply + termination + sequencer) * 1e3)
            report(f"{mode}_supply_mw", (supply + sequencer) * 1e3)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VTERM"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = modes()
    print(f"power in {', '.join(runs)} mode", flush=True)
    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], runs)
    figures(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTERM"]), runs)
    for run in ("sequencer",) + runs:
        report(f"{run}_cpu_s", bench_post.cpu_seconds(folder / run / "run.log"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    measure.main_guard(main)
