"""Wake from power-down, the macro as transistors against the real-number model."""

import bench_post
import measure
import model_runs
import spice_run
from measure import report

DECK = model_runs.WAKE_DECK


def deck(header, netlist):
    """The wake deck behind the corner's header and netlist."""
    title, *body = DECK.read_text().split("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body)


def main():
    folder, header, netlist, vdd, vterm, corner = model_runs.environment()
    spice_run.run(folder / "transistors", "run.sp", deck(header, netlist))
    settle, _ = bench_post.wake(folder / "transistors")
    model_runs.run_block_runs(folder, header, netlist)
    model_settle, model_ready = model_runs.run_model(folder, vdd, vterm, corner)
    report("model_wake_ns", model_settle * 1e9)
    report("model_ready_ns", model_ready * 1e9)
    report("model_error_pct", abs(model_settle - settle) / settle * 100)
    model_runs.cpu_report()


if __name__ == "__main__":
    measure.main_guard(main)
