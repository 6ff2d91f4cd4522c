"""Start and finish the project's own ngspice runs, one thread and one folder each."""

import os
import re
import subprocess
from pathlib import Path

from measure import fail

ROOT = Path(__file__).resolve().parents[1]
# Wall-time limit of one ngspice process.
TIME_LIMIT = 30 * 60


def spiceinit():
    """OSDI models of the kit, loaded as the sign-off tool does, and one thread."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        fail("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def start(work, deck_name, text, log_name=None):
    """Write a deck and its .spiceinit into work and start ngspice on it; returns the handle for finish."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / deck_name).write_text(text)
    log_path = work / (log_name or Path(deck_name).with_suffix(".log").name)
    log = open(log_path, "w")
    print(f"starting ngspice on {deck_name} in {work}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return process, log, log_path


def finish(started, time_limit=TIME_LIMIT):
    """Wait for a run; a non-zero exit, a time-out or an error line in its log fails."""
    process, log, log_path = started
    try:
        code = process.wait(timeout=time_limit)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        code = "time-out"
    log.close()
    text = log_path.read_text()
    if code != 0 or re.search(r"^\s*Error|Simulation interrupted", text, re.MULTILINE):
        fail(f"ngspice failed ({code}), see {log_path}")
    print(f"ngspice finished on {log_path.parent}", flush=True)


def run(work, deck_name, text, log_name=None, time_limit=TIME_LIMIT):
    """Start a run and wait for it."""
    finish(start(work, deck_name, text, log_name), time_limit)
