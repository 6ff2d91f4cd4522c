"""Wake from power-down, the macro as transistors against the real-number model."""

import re
import resource
from pathlib import Path

import bench_post
import measure
import model_runs
import spice_run
from measure import fail, report

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/wake.sp"
MODEL_TAIL = 10e-6
PD_EDGE = 50e-12


def schedule():
    """pd release and clock stop of the wake deck, read from the deck itself."""
    text = DECK.read_text()
    release = re.search(r"^\.param tpd=([0-9.]+)n\s*$", text, re.MULTILINE)
    running = re.search(r"^\.param tclock_stop=\{tpd \+ ([0-9.]+)n\}\s*$", text, re.MULTILINE)
    if not release or not running:
        fail(f"{DECK}: tpd or tclock_stop not found")
    return float(release.group(1)) * 1e-9, float(running.group(1)) * 1e-9


def deck(header, netlist):
    """The wake deck behind the corner's header and netlist."""
    title, *body = DECK.read_text().split("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body)


def run_model(folder, vdd, vterm, corner):
    """Model parameters from the finished block runs, then the model's wake and ready times."""
    parameters = model_runs.block_parameters(folder, vdd, vterm)
    model_runs.write_parameters(folder / "mmdac6_model_parameters.svh", parameters, corner)
    release, clock_run = schedule()
    record = model_runs.run_model_wake(folder, release + PD_EDGE / 2, release + clock_run,
                                       release + MODEL_TAIL)
    settle, ready, final = model_runs.model_wake(record, release, bench_post.FINAL_WINDOW, bench_post.SAMPLE)
    print(f"model: final full scale {final * 1e3:.4f} mA", flush=True)
    return settle, ready


def cpu_report():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    report("cpu_s", children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)


def main():
    folder, header, netlist, vdd, vterm, corner = model_runs.environment()
    spice_run.run(folder / "transistors", "run.sp", deck(header, netlist))
    settle, _ = bench_post.wake(folder / "transistors")
    model_runs.run_block_runs(folder, header, netlist)
    model_settle, model_ready = run_model(folder, vdd, vterm, corner)
    report("model_wake_ns", model_settle * 1e9)
    report("model_ready_ns", model_ready * 1e9)
    report("model_error_pct", abs(model_settle - settle) / settle * 100)
    cpu_report()


if __name__ == "__main__":
    measure.main_guard(main)
