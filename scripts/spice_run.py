"""Start and finish the project's own ngspice runs, one thread and one folder each."""

import os
import re
import subprocess
import time
from pathlib import Path

from measure import MeasureError, fail

ROOT = Path(__file__).resolve().parents[1]
# Wall-time limit of one ngspice process.
TIME_LIMIT = 30 * 60
POLL_SECONDS = 2.0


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


def ngspice_count(proc=Path("/proc")):
    """ngspice processes running on the machine, zombies left out."""
    count = 0
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.find("(") + 1:stat.rfind(")")]
        state = stat[stat.rfind(")") + 2:stat.rfind(")") + 3]
        if name == "ngspice" and state != "Z":
            count += 1
    return count


def run_all(jobs, cores=None, count=ngspice_count, launch=start, time_limit=TIME_LIMIT, poll=POLL_SECONDS):
    """Run decks given as (work, deck_name, text), never more ngspice processes on the machine than cores.

    The first run starts at once, because signoff counted the bench as one slot. Each further one
    starts only while fewer ngspice processes than cores run on the machine, whoever started them.
    Returns what went wrong, one line a failed run."""
    cores = cores or os.cpu_count()
    waiting = list(jobs)
    running = []
    problems = []
    while waiting or running:
        # collect finished runs
        for job in list(running):
            started, begun, work = job
            process = started[0]
            if process.poll() is None and time.monotonic() - begun > time_limit:
                process.kill()
                process.wait()
                started[1].close()
                running.remove(job)
                problems.append(f"{work}: ngspice passed its time limit of {time_limit:.0f} s and was stopped")
                continue
            if process.poll() is None:
                continue
            running.remove(job)
            try:
                finish(started, time_limit)
            except MeasureError as error:
                problems.append(f"{work}: {error}")

        # start one more while a core is free
        if waiting and (not running or count() < cores):
            work, deck_name, text = waiting.pop(0)
            running.append((launch(work, deck_name, text), time.monotonic(), work))
            print(f"{len(running)} of this bench's ngspice runs going, {len(waiting)} waiting", flush=True)
            continue
        if running:
            time.sleep(poll)
    return problems
