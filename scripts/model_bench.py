"""Wake from power-down of the real-number model alone, from its block runs."""

import measure
import model_runs
from measure import report


def main():
    folder, header, netlist, vdd, vterm, corner = model_runs.environment()
    model_runs.run_block_runs(folder, header, netlist)
    settle, ready = model_runs.run_model(folder, vdd, vterm, corner)
    report("model_wake_ns", settle * 1e9)
    report("model_ready_ns", ready * 1e9)
    model_runs.cpu_report()


if __name__ == "__main__":
    measure.main_guard(main)
