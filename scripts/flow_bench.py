#!/usr/bin/env python3
"""Sequencer flow bench"""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

DESIGN = "mmdac6_sequencer"
PLATFORM = "ihp-sg13g2"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def log(message):
    print("flow_bench: %s" % message, flush=True)


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError("%s is not a number: %r" % (what, text))
    if not math.isfinite(value):
        raise FlowError("%s is not finite: %r" % (what, text))
    return value


def parse_worst_slacks(text, source):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*worst slack (max|min)\s+(\S+)\s*$", line)
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise FlowError("%s: more than one worst slack %s line" % (source, side))
        found[side] = parse_number(value, "%s: worst slack %s" % (source, side))
    for side in ("max", "min"):
        if side not in found:
            raise FlowError("%s: no worst slack %s line" % (source, side))
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}, with the corner of each."""
    missing = sorted(set(CORNER_LIBERTY) - set(slacks))
    if missing:
        raise FlowError("no slack for corner %s" % ", ".join(missing))
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup_corner][0], setup_corner), (slacks[hold_corner][1], hold_corner)


def parse_route_violations(metrics_text, drc_text, source):
    """Violations left by the detailed router: its metric, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError("%s: metrics are not JSON: %s" % (source, error))
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError("%s: no %s in the metrics" % (source, DRC_METRIC))
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError("%s: %s is not a count: %r" % (source, DRC_METRIC, count))

    # The report holds one entry a violation, and nothing when the route is clean
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise FlowError("%s: DRC report has text but no violation entries" % source)
    if listed != count:
        raise FlowError("%s: metric says %d violations, DRC report lists %d" % (source, count, listed))
    return count


def read_text(path):
    if not path.is_file():
        raise FlowError("missing %s" % path)
    return path.read_text()


def clean_environment():
    # Keep an outer make's flags and variables out of the flow's own make
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(root, work, netlist):
    flow_home = Path(os.environ["FLOW_HOME"])
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        "DESIGN_CONFIG=%s" % (root / "flow" / "config.mk"),
        "WORK_HOME=%s" % work,
        "SEQUENCER_NETLIST=%s" % netlist,
        "finish",
    ]
    log_path = work / "flow.log"
    log("running the flow in %s, log %s" % (work, log_path))
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=work, env=clean_environment(), start_new_session=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Stop the whole process group of a flow that hangs
        timer = threading.Timer(FLOW_TIMEOUT_S, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        try:
            for line in process.stdout:
                handle.write(line)
                stage = re.match(r"^Running (\S+), stage (\S+)", line)
                if stage:
                    log("stage %s" % stage.group(2))
            status = process.wait()
        finally:
            timer.cancel()
    if status == -signal.SIGKILL:
        raise FlowError("flow ran over %d s, see %s" % (FLOW_TIMEOUT_S, log_path))
    if status != 0:
        tail = log_path.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError("flow failed with exit %d, see %s" % (status, log_path))


def run_sta(root, results, corner, report):
    liberty = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib" / CORNER_LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError("missing %s" % liberty)
    environment = clean_environment()
    environment.update({
        "FLOW_RESULTS": str(results),
        "FLOW_REPORT": str(report),
        "FLOW_LIBERTY": str(liberty),
        "SEQUENCER_SDC": str(root / "flow" / "constraint.sdc"),
    })
    log_path = report.with_suffix(".log")
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(root / "flow" / "sta.tcl")]
    with open(log_path, "w") as handle:
        status = subprocess.call(command, cwd=report.parent, env=environment,
                                 stdout=handle, stderr=subprocess.STDOUT, timeout=STA_TIMEOUT_S)
    if status != 0:
        sys.stderr.write(log_path.read_text()[-3000:])
        raise FlowError("timing at %s failed with exit %d, see %s" % (corner, status, log_path))


def main():
    root = Path(__file__).resolve().parent.parent
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError("%s is not set" % name)

    # Check the synthesis that the transistor benches simulate
    netlist = root / "build/sequencer" / (DESIGN + ".v")
    spice = root / "build/sequencer" / (DESIGN + ".spice")
    for path in (netlist, spice):
        if not path.is_file():
            raise FlowError("missing %s, run make sequencer first" % path)

    # Start from an empty work folder
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "orfs") if signoff_dir else (root / "build/flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    wall_start = time.monotonic()
    usage_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    run_flow(root, work, netlist)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Check that the flow placed the given netlist and did not synthesise its own
    if read_text(results / "1_2_yosys.v") != netlist.read_text():
        raise FlowError("the flow's netlist differs from %s" % netlist)

    violations = parse_route_violations(read_text(logs / "5_2_route.json"),
                                        read_text(reports / "5_route_drc.rpt"),
                                        str(logs / "5_2_route.json"))
    log("%d detailed-route violations" % violations)

    # Time each corner in its own session
    slacks = {}
    for corner in CORNER_LIBERTY:
        report = work / ("sta_%s.rpt" % corner)
        log("timing the routed design at the %s corner" % corner)
        run_sta(root, results, corner, report)
        slacks[corner] = parse_worst_slacks(read_text(report), str(report))
        log("%s: setup %.4f ns, hold %.4f ns" % (corner, *slacks[corner]))
    (setup, setup_corner), (hold, hold_corner) = worst_over_corners(slacks)

    usage_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (usage_end.ru_utime - usage_start.ru_utime) + (usage_end.ru_stime - usage_start.ru_stime)
    wall_s = time.monotonic() - wall_start
    log("worst setup at %s, worst hold at %s" % (setup_corner, hold_corner))

    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print("setup_slack_%s_ns = %.4f" % (corner, corner_setup))
        print("hold_slack_%s_ns = %.4f" % (corner, corner_hold))
    print("cpu_s = %.1f" % cpu_s)
    print("wall_s = %.1f" % wall_s)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired) as error:
        sys.stderr.write("flow_bench: FAILED: %s\n" % error)
        sys.exit(1)
