"""ngspice job engine: pool, progress bar, error lines and Ctrl-C."""

import os
import re
import select
import shutil
import signal
import subprocess
import sys
import time

import pytest

from wotau import ROOT, ngspice
from wotau.ngspice import Job, Session, SimulationError, run_job, run_jobs

CORNER = "tt_025C_1v80"

MISSING_INCLUDE = """* deck whose model file is missing
.include /nonexistent/wotau/models.spice
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
.endc
.end
"""


class StandIn:
    """A job that plans some transients and moves the bar for others, without ngspice."""

    def __init__(self, name, plans, runs):
        self.name, self.plans, self.runs = name, plans, runs

    def planned(self):
        return self.plans

    def run(self, folder):
        for _ in range(self.runs):
            ngspice.advance(1)
        return self.name


class Dies(StandIn):
    def run(self, folder):
        os._exit(3)


class Breaks(StandIn):
    def run(self, folder):
        raise KeyError("made to break")


def _counts(text, label):
    return [int(n) for n in re.findall(rf"{label} \[[#.]+\] (\d+)/\d+", text)]


# Progress bar


def test_the_bar_counts_transients_and_ends_full(tmp_path, capsys):
    print("plans 10 runs 4, plans 3 runs 3, plans 2 runs 3; one worker")
    jobs = [StandIn("short", 10, 4), StandIn("full", 3, 3), StandIn("over", 2, 3)]
    results = run_jobs(jobs, tmp_path, 1, label="stand-in")
    err = capsys.readouterr().err
    counts = _counts(err, "stand-in")
    print(f"  bar counts {counts}")
    assert results == ["short", "full", "over"]
    assert counts == [0, 1, 2, 3, 4, 10, 11, 12, 13, 14, 15]
    assert err.endswith("15/15\n")


def test_the_bar_ends_full_on_two_workers(tmp_path, capsys):
    print("three jobs on two workers, each short of its plan")
    jobs = [StandIn(f"job{n}", 6, n) for n in range(3)]
    assert run_jobs(jobs, tmp_path, 2, label="two") == ["job0", "job1", "job2"]
    counts = _counts(capsys.readouterr().err, "two")
    print(f"  bar counts {counts}")
    assert counts == sorted(counts) and counts[-1] == 18


def test_fewer_than_one_worker_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        run_jobs([StandIn("a", 1, 1)], tmp_path, 0)


def test_a_worker_that_dies_is_a_miss(tmp_path, capsys):
    print("the first worker exits without a result; the second job still runs")
    results = run_jobs([Dies("dies", 4, 0), StandIn("after", 2, 2)], tmp_path, 1, label="dies")
    assert isinstance(results[0], SimulationError) and "exit code 3" in str(results[0])
    assert results[1] == "after"
    assert capsys.readouterr().err.endswith("6/6\n")


def test_a_bug_in_a_job_is_raised(tmp_path):
    with pytest.raises(KeyError, match="made to break"):
        run_jobs([Breaks("breaks", 1, 0)], tmp_path, 1, label="breaks")


def test_a_batch_job_plans_its_tran_lines():
    deck = "* two\n.control\ntran 1n 10n\nmeas tran x find v(a) at=1n\n  tran 1n 20n\n.endc\n.end\n"
    assert Job("two", deck).planned() == 2


# Error lines


def test_a_batch_miss_names_the_first_error_line(tmp_path):
    print("ngspice -b on a deck whose .include is missing")
    with pytest.raises(SimulationError) as caught:
        run_job(Job("missing", MISSING_INCLUDE), tmp_path)
    print(f"  {caught.value}")
    assert "ngspice exited 1" in str(caught.value)
    assert "Could not find include file /nonexistent/wotau/models.spice" in str(caught.value)
    assert str(tmp_path / "missing.out") in str(caught.value)


def test_a_session_that_ends_early_names_the_first_error_line(tmp_path):
    print("ngspice -p on a deck whose .include is missing")
    with pytest.raises(SimulationError) as caught:
        Session("missing", MISSING_INCLUDE, tmp_path)
    print(f"  {caught.value}")
    assert "ended early" in str(caught.value)
    assert "Could not find include file /nonexistent/wotau/models.spice" in str(caught.value)
    assert str(tmp_path / "missing.out") in str(caught.value)


def test_the_pool_returns_the_error_line(tmp_path, capsys):
    (result,) = run_jobs([Job("missing", MISSING_INCLUDE)], tmp_path, 1, label="missing")
    assert isinstance(result, SimulationError)
    assert "Could not find include file" in str(result)
    assert str(tmp_path / "w1" / "missing.out") in str(result)


def test_a_log_without_an_error_line_says_so():
    assert ngspice.first_error("Circuit: * x\nDoing analysis at TEMP = 27\n") == "no error line"


# Ctrl-C


def _descendants(pid):
    parents = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                stat = open(f"/proc/{entry}/stat").read()
            except OSError:
                continue
            parents[int(entry)] = int(stat.rsplit(")", 1)[1].split()[1])
    found, queue = [], [pid]
    while queue:
        parent = queue.pop()
        children = [child for child, up in parents.items() if up == parent]
        found += children
        queue += children
    return found


def _command_name(pid):
    try:
        return open(f"/proc/{pid}/comm").read().strip()
    except OSError:
        return None


def test_ctrl_c_ends_every_ngspice_and_writes_nothing(tmp_path):
    print("characterise dfxtp_1 with one worker, SIGINT once the bar moves")
    command = [sys.executable, "-m", "wotau", "characterise", "--corner", CORNER,
               "--cells", "dfxtp_1", "--jobs", "1", "--out", str(tmp_path)]
    # Restore SIGINT in the child: a shell that starts CI in the background ignores it, and
    # Python then keeps it ignored.
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    label = f"characterise {CORNER}"
    err = b""
    deadline = time.monotonic() + 600
    try:
        # Read stderr until the bar first moves
        while not any(n > 0 for n in _counts(err.decode(), label)):
            assert time.monotonic() < deadline, "the bar did not move within 600 s"
            ready, _, _ = select.select([process.stderr], [], [], 5)
            if ready:
                chunk = os.read(process.stderr.fileno(), 4096)
                assert chunk, f"the command ended before the bar moved: {err.decode()}"
                err += chunk
        spice = [pid for pid in _descendants(process.pid) if _command_name(pid) == "ngspice"]
        print(f"  bar moved; ngspice processes {spice}")
        assert spice, "no ngspice was running when the bar moved"

        process.send_signal(signal.SIGINT)
        out, rest = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    err = (err + rest).decode()
    lines = [line for line in re.split(r"[\r\n]", err) if line and not line.startswith(label)]
    print(f"  exit {process.returncode}, stderr besides the bar {lines}")
    assert process.returncode == 130
    assert lines == ["wotau characterise: interrupted"]
    assert list(tmp_path.iterdir()) == [], "a Liberty or .partial file was left"
    left = [pid for pid in spice if _command_name(pid) == "ngspice"]
    assert not left, f"ngspice {left} still running"

    # Remove this run's decks and logs
    (folder,) = re.findall(r"^run folder (.+)$", out.decode(), re.M)
    assert folder.startswith(str(ROOT / "build" / "runs" / CORNER))
    shutil.rmtree(folder)
