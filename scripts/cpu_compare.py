"""CPU of the heaviest benches at tt in two clones, run side by side."""

import os
import subprocess
import sys
import time
from pathlib import Path

import measure
from measure import fail

CONFIG = "signoff/mmdac6.toml"
# Each bench with the samples that it runs at tt: the linearity bench runs its nominal ramp and two seeds,
# because signoff sim takes no single sample.
BENCHES = {"images": 0, "linearity": 2, "power": 0}


def start(tree, bench, samples, out):
    """Start one signoff sim of one bench at tt in a clone; its log is out.log."""
    out.parent.mkdir(parents=True, exist_ok=True)
    log = open(out.with_suffix(".log"), "w")
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(samples), "-j", "1",
               "--out", str(out)]
    print(f"starting {bench} in {tree}", flush=True)
    return subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT), log


def cpu_seconds(started):
    """Wait for every run and return (CPU seconds of the run and all it started, exit code, wall seconds)."""
    begin = time.time()
    results = {}
    pending = {process.pid: key for key, (process, _) in started.items()}
    while pending:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in pending:
            continue
        key = pending.pop(pid)
        started[key][1].close()
        results[key] = (usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status), time.time() - begin)
        print(f"{key[0]} {key[1]} finished after {results[key][2] / 60:.1f} minutes", flush=True)
    return results


def figures_printed(log, bench):
    """A run counts only if its bench printed its CPU figure at tt."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    return f"{bench} tt:" in text and "cpu_s=" in text


def table(results, folder):
    """Markdown table of CPU minutes by bench, old against new, and the ratio of the sums."""
    lines = ["| bench | old CPU minutes | new CPU minutes | new / old |", "|---|---|---|---|"]
    sums = {"old": 0.0, "new": 0.0}
    for bench in BENCHES:
        row = {}
        for side in ("old", "new"):
            if (side, bench) not in results:
                fail(f"no result for {bench} in the {side} clone")
            seconds, code, _ = results[(side, bench)]
            if not figures_printed(folder / side / f"{bench}.log", bench):
                fail(f"{bench} in the {side} clone printed no figures (exit {code}), see {folder / side}")
            row[side] = seconds
            sums[side] += seconds
        lines.append(f"| {bench} | {row['old'] / 60:.1f} | {row['new'] / 60:.1f} | {row['new'] / row['old']:.2f} |")
    if not sums["old"] > 0:
        fail("the old clone used no CPU")
    lines.append(f"| sum | {sums['old'] / 60:.1f} | {sums['new'] / 60:.1f} | {sums['new'] / sums['old']:.2f} |")
    return "\n".join(lines), sums["new"] / sums["old"]


def main():
    if len(sys.argv) != 4:
        fail("usage: cpu_compare.py OLD_TREE NEW_TREE FOLDER")
    old, new, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), Path(sys.argv[3]).resolve()
    for tree in (old, new):
        if not (tree / CONFIG).is_file():
            fail(f"{tree / CONFIG}: missing")

    # start all six runs together, so that both clones share the same machine load
    started = {}
    for bench, samples in BENCHES.items():
        for side, tree in (("old", old), ("new", new)):
            started[(side, bench)] = start(tree, bench, samples, folder / side / bench)
    results = cpu_seconds(started)

    text, ratio = table(results, folder)
    print(text, flush=True)
    print(f"new / old = {ratio:.3f}", flush=True)
    (folder / "cpu_compare.md").write_text(text + "\n")


if __name__ == "__main__":
    measure.main_guard(main)
