"""Tests of the ngspice pool that counts the machine's processes."""

import pytest

import spice_run


class FakeRun:
    """A run that finishes after a number of polls, its log written as ngspice would."""

    def __init__(self, log_path, polls, text):
        self.polls = polls
        self.log_path = log_path
        self.text = text
        self.returncode = None

    def poll(self):
        if self.returncode is None:
            self.polls -= 1
            if self.polls <= 0:
                self.log_path.write_text(self.text)
                self.returncode = 0
        return self.returncode

    def wait(self, timeout=None):
        return self.poll()

    def kill(self):
        self.returncode = -9


class Machine:
    """ngspice processes of other users beside the bench's own runs."""

    def __init__(self, others, polls=10, failing=()):
        self.others = others
        self.polls = polls
        self.failing = failing
        self.runs = []
        self.most = 0

    def launch(self, work, deck_name, text):
        work.mkdir(parents=True, exist_ok=True)
        log_path = work / "run.log"
        log_path.write_text("")
        log_text = "Error: timestep too small\n" if work.name in self.failing else "Total analysis time (seconds) = 1\n"
        run = FakeRun(log_path, self.polls, log_text)
        self.runs.append(run)
        self.most = max(self.most, self.running())
        return run, open(log_path, "a"), log_path

    def running(self):
        return sum(run.returncode is None for run in self.runs)

    def count(self):
        return self.others + self.running()


def jobs(folder, names):
    return [(folder / name, "run.sp", "* deck\n") for name in names]


@pytest.mark.parametrize("others, cores, most", [(1, 3, 2), (0, 8, 4), (8, 8, 1), (7, 8, 1)])
def test_pool_never_passes_the_cores(tmp_path, others, cores, most):
    machine = Machine(others)
    problems = spice_run.run_all(jobs(tmp_path, "abcd"), cores=cores, count=machine.count, launch=machine.launch, poll=0)
    assert problems == []
    assert len(machine.runs) == 4
    assert machine.most == most


def test_pool_reports_a_failed_run_and_finishes_the_others(tmp_path):
    machine = Machine(0, failing=("b",))
    problems = spice_run.run_all(jobs(tmp_path, "abc"), cores=8, count=machine.count, launch=machine.launch, poll=0)
    assert len(problems) == 1 and "ngspice failed" in problems[0] and problems[0].startswith(str(tmp_path / "b"))
    assert len(machine.runs) == 3


def test_pool_kills_a_run_past_its_time_limit(tmp_path):
    machine = Machine(0, polls=10**9)
    problems = spice_run.run_all(jobs(tmp_path, "a"), cores=8, count=machine.count, launch=machine.launch,
                                 time_limit=0.0, poll=0)
    assert len(problems) == 1 and "time limit" in problems[0] and problems[0].startswith(str(tmp_path / "a"))


def test_count_reads_ngspice_from_proc(tmp_path):
    for pid, name, state in ((101, "ngspice", "R"), (102, "ngspice", "S"), (103, "ngspice", "Z"), (104, "python3", "R"),
                             (105, "ngspice (x)", "R")):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(f"{pid} ({name}) {state} 1 1 1 0\n")
    (tmp_path / "self").mkdir()
    (tmp_path / "106").mkdir()
    assert spice_run.ngspice_count(tmp_path) == 2
