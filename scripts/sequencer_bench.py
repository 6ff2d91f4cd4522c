"""Sequencer logic bench around the real-number model."""

import argparse
import os
import re
import resource
import subprocess
from pathlib import Path

import measure
from measure import fail, report

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/mmdac6_sequencer.sv", "tests/sequencer/sequence_checker.sv", "model/mmdac6_model.sv",
           "tests/sequencer/tb_model.sv"]
PARAMETERS = "tests/cases/sequencer"
PARAMETER_FILE = "mmdac6_model_parameters.svh"
TIME_LIMIT = 300
FAILURES_SHOWN = 20

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed, (\d+) unknown$")


def parse_summary(text):
    """Passed, failed and unknown counts of the bench's one summary line, checked against its FAIL lines."""
    lines = [line.strip() for line in text.splitlines()]
    candidates = [line for line in lines if not line.startswith("FAIL") and
                  any(word in line for word in ("passed", "failed", "unknown"))]
    summaries = [SUMMARY.match(line) for line in candidates]
    if not candidates:
        fail("the bench printed no summary line")
    if len(candidates) > 1:
        fail(f"the bench printed {len(candidates)} summary lines")
    if summaries[0] is None:
        fail(f"garbled summary line: {candidates[0]!r}")
    passed, failed, unknown = (int(value) for value in summaries[0].groups())

    # Each unknown output is a failed check, and each failed check prints a FAIL line
    shown = sum(1 for line in lines if line.startswith("FAIL"))
    if passed == 0:
        fail("the bench passed no check")
    if unknown > failed:
        fail(f"{unknown} unknown outputs but only {failed} failed checks")
    if (failed == 0) != (shown == 0):
        fail(f"{failed} failed checks but {shown} FAIL lines")
    return passed, failed, unknown


def compile_bench(folder, parameters):
    """Compile the model, the RTL and the testbench with every warning on."""
    executable = folder / "tb_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(parameters), "-o", str(executable)]
    command += [str(ROOT / source) for source in SOURCES]
    print("sequencer_bench: compiling with iverilog", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        fail(f"iverilog exited with {result.returncode}:\n{output}")
    if output:
        fail(f"iverilog warned:\n{output}")
    return executable


def run_bench(folder, executable):
    """Run the testbench and keep its log."""
    print("sequencer_bench: running vvp", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=folder,
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        fail(f"vvp did not finish within {TIME_LIMIT} s")
    log = result.stdout + result.stderr
    (folder / "sequencer.log").write_text(log)
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode}:\n{log[-2000:]}")
    return log


def show(log):
    """Print the bench's progress and its first failures."""
    failures = 0
    for line in log.splitlines():
        if line.startswith("FAIL"):
            failures += 1
            if failures > FAILURES_SHOWN:
                continue
        print(line, flush=True)
    if failures > FAILURES_SHOWN:
        print(f"sequencer_bench: {failures - FAILURES_SHOWN} more FAIL lines in sequencer.log", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(ROOT / PARAMETERS),
                        help=f"folder that holds the model's {PARAMETER_FILE}")
    arguments = parser.parse_args()

    parameters = Path(arguments.parameters).resolve()
    if not (parameters / PARAMETER_FILE).is_file():
        fail(f"{parameters / PARAMETER_FILE}: missing")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    executable = compile_bench(folder, parameters)
    log = run_bench(folder, executable)
    show(log)
    passed, failed, unknown = parse_summary(log)

    report("checks", passed + failed)
    report("failures", failed)
    report("unknown_outputs", unknown)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    measure.main_guard(main)
