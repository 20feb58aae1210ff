"""ngspice job engine: pool, progress bar, error lines and Ctrl-C."""

import functools
import os
import re
import select
import shutil
import signal
import subprocess
import sys
import time

import pytest

from wotau import ROOT, characterise, cli, ngspice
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


@pytest.fixture
def terminal(monkeypatch):
    """Draw the bar as on a terminal, a frame at each move."""
    monkeypatch.setattr(ngspice, "Progress", functools.partial(ngspice.Progress, terminal=True))


class Clock:
    """A clock that the test moves by hand."""

    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


# Progress bar


def test_the_bar_counts_transients_and_ends_full(tmp_path, capsys, terminal):
    print("plans 10 runs 4, plans 3 runs 3, plans 2 runs 3; one worker, on a terminal")
    jobs = [StandIn("short", 10, 4), StandIn("full", 3, 3), StandIn("over", 2, 3)]
    results = run_jobs(jobs, tmp_path, 1, label="stand-in")
    err = capsys.readouterr().err
    counts = _counts(err, "stand-in")
    print(f"  bar counts {counts}")
    assert results == ["short", "full", "over"]
    assert counts == [0, 1, 2, 3, 4, 10, 11, 12, 13, 14, 15]
    assert re.search(r"\] 15/15 \(100%\), \d+:\d\d elapsed *\n$", err)
    assert "\n" not in err[:-1]


def test_the_bar_ends_full_on_two_workers(tmp_path, capsys, terminal):
    print("three jobs on two workers, each short of its plan")
    jobs = [StandIn(f"job{n}", 6, n) for n in range(3)]
    assert run_jobs(jobs, tmp_path, 2, label="two") == ["job0", "job1", "job2"]
    counts = _counts(capsys.readouterr().err, "two")
    print(f"  bar counts {counts}")
    assert counts == sorted(counts) and counts[-1] == 18


def test_off_a_terminal_the_bar_prints_a_line_a_tenth(tmp_path, capsys):
    print("40 transients, one at a time, into a pipe: ten lines, the last one full")
    jobs = [StandIn("forty", 40, 40)]
    assert run_jobs(jobs, tmp_path, 1, label="tenths") == ["forty"]
    err = capsys.readouterr().err
    lines = err.splitlines()
    for line in lines:
        print(f"  {line}")
    assert "\r" not in err and err.endswith("\n")
    assert _counts(err, "tenths") == list(range(4, 41, 4))
    assert [re.search(r"\((\d+)%\)", line)[1] for line in lines] == [str(n) for n in
                                                                    range(10, 101, 10)]
    assert all(" left" in line for line in lines[:-1]) and " left" not in lines[-1]


def test_off_a_terminal_a_jump_prints_one_line(capsys):
    print("plans 10 and 30: the first job ends at once, then 3 and 1 of the second run")
    bar = ngspice.Progress([10, 30], "jump", terminal=False)
    bar.finish(0)
    bar.advance(1, 3)
    bar.advance(1, 1)
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert _counts(err, "jump") == [10, 13]


def test_off_a_terminal_nothing_is_printed_before_the_first_tenth(capsys):
    bar = ngspice.Progress([100], "first", terminal=False)
    bar.advance(0, 9)
    assert capsys.readouterr().err == ""
    bar.advance(0, 1)
    assert _counts(capsys.readouterr().err, "first") == [10]


def test_the_estimate_of_the_time_left():
    print("25 of 100 transients in 150 s leave 75 at 6 s each: 7:30")
    clock = Clock()
    bar = ngspice.Progress([100], "estimate", terminal=False, clock=clock)
    assert bar.line().endswith("0/100 (0%), 0:00 elapsed")
    clock.now += 150
    bar.advance(0, 25)
    print(f"  {bar.line()}")
    assert bar.line().endswith("25/100 (25%), 2:30 elapsed, about 7:30 left")
    assert ngspice.time_left(150.0, 25, 100) == 450.0
    assert ngspice.time_left(150.0, 0, 100) is None
    assert ngspice.time_left(150.0, 100, 100) == 0.0


def test_times_past_an_hour():
    assert ngspice.clock_text(59.4) == "0:59"
    assert ngspice.clock_text(3599.6) == "1:00:00"
    assert ngspice.clock_text(3725) == "1:02:05"


def test_fewer_than_one_worker_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        run_jobs([StandIn("a", 1, 1)], tmp_path, 0)


def test_a_worker_that_dies_is_a_miss(tmp_path, capsys):
    print("the first worker exits without a result; the second job still runs")
    results = run_jobs([Dies("dies", 4, 0), StandIn("after", 2, 2)], tmp_path, 1, label="dies")
    assert isinstance(results[0], SimulationError) and "exit code 3" in str(results[0])
    assert results[1] == "after"
    assert _counts(capsys.readouterr().err, "dies")[-1] == 6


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


# An interrupt that reaches ngspice alone

#: What ngspice-45 printed in pipe mode when a SIGINT reached it during a transient
PAUSE_LOG = """ Reference value :  5.62268e-07
Interrupted once . . .
 Reference value :  6.43708e-07
doAnalyses: pause requested

tran simulation interrupted
"""

#: A stand-in for ngspice, for the modes of FAKE_NGSPICE: a pause or a death by SIGINT in
#: batch mode, and a pause at each tran in pipe mode.
FAKE_NGSPICE = """#!{python}
import os, signal, sys
mode = os.environ["FAKE_NGSPICE"]
print("Circuit: * stand-in for ngspice", flush=True)
if "-b" in sys.argv:
    if mode == "sigint":
        os.kill(os.getpid(), signal.SIGINT)
    sys.stdout.write({pause!r})
    sys.exit(0)
for line in sys.stdin:
    if line.startswith("echo @@"):
        print("@@end", flush=True)
    elif line.startswith("tran") and mode in ("crash", "fatal"):
        if mode == "crash":
            print("Interrupted once . . .")
        print("ERROR: fatal error in ngspice, exit(1)", flush=True)
        sys.stdin.readline()
    elif line.startswith("tran"):
        sys.stdout.write({pause!r})
        sys.stdout.flush()
    elif line.startswith("quit"):
        break
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put the stand-in first on PATH and return a setter for its mode."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, pause=PAUSE_LOG))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")
    return lambda mode: monkeypatch.setenv("FAKE_NGSPICE", mode)


def test_a_pause_in_a_log_is_an_interrupt():
    print("the pipe-mode log of a SIGINT, and logs that are misses or clean")
    assert ngspice.paused(PAUSE_LOG)
    assert ngspice.paused("doAnalyses: pause requested\n")
    assert ngspice.paused("\nInterrupted again (ouch)\n")
    assert not ngspice.paused("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    assert not ngspice.paused("Circuit: * x\nDoing analysis at TEMP = 27\n")
    assert not ngspice.paused("")

    # Note that the pause is an error line too, so run_job and Session read it first
    assert ngspice.error_lines(PAUSE_LOG) == ["doAnalyses: pause requested"]


def test_a_batch_pause_is_an_interrupt_not_a_miss(tmp_path, fake_ngspice):
    print("ngspice -b that prints 'pause requested' and exits 0")
    fake_ngspice("pause")
    with pytest.raises(ngspice.Interrupted) as caught:
        run_job(Job("paused", MISSING_INCLUDE), tmp_path)
    print(f"  {caught.value}")
    assert not isinstance(caught.value, SimulationError)
    assert isinstance(caught.value, KeyboardInterrupt)
    assert str(tmp_path / "paused.out") in str(caught.value)


def test_a_batch_ngspice_killed_by_sigint_is_an_interrupt(tmp_path, fake_ngspice):
    print("ngspice -b that a SIGINT kills")
    fake_ngspice("sigint")
    with pytest.raises(ngspice.Interrupted):
        run_job(Job("killed", MISSING_INCLUDE), tmp_path)


def test_a_session_pause_is_an_interrupt_not_a_miss(tmp_path, fake_ngspice):
    print("ngspice -p that pauses at its transient")
    fake_ngspice("pause")
    session = Session("paused", MISSING_INCLUDE, tmp_path)
    with pytest.raises(ngspice.Interrupted) as caught:
        session.send("tran 1p 10n")
    print(f"  {caught.value}")
    assert not isinstance(caught.value, SimulationError)
    assert session.proc.poll() is not None, "ngspice still runs"


@pytest.mark.parametrize("mode, raised", [("crash", ngspice.Interrupted),
                                          ("fatal", SimulationError)])
def test_a_fatal_error_after_an_interrupt_is_an_interrupt(tmp_path, fake_ngspice, mode, raised):
    print(f"ngspice -p that prints a fatal error at its transient ({mode})")
    fake_ngspice(mode)
    session = Session("fatal", MISSING_INCLUDE, tmp_path)
    with pytest.raises(BaseException) as caught:
        session.send("tran 1p 10n")
    print(f"  {type(caught.value).__name__}: {caught.value}")
    assert type(caught.value) is raised
    assert session.proc.poll() is not None, "ngspice still runs"


class Sleeps(StandIn):
    def run(self, folder):
        time.sleep(60)
        return self.name


def test_the_pool_stops_every_worker_on_a_pause(tmp_path, fake_ngspice, capsys):
    print("a batch job that pauses beside a job that sleeps for a minute, two workers")
    fake_ngspice("pause")
    start = time.monotonic()
    with pytest.raises(ngspice.Interrupted):
        run_jobs([Sleeps("sleeps", 1, 0), Job("paused", MISSING_INCLUDE)], tmp_path, 2,
                 label="pause")
    seconds = time.monotonic() - start
    print(f"  raised after {seconds:.1f} s")
    assert seconds < 30
    assert _descendants(os.getpid()) == [], "a worker or its ngspice is still running"


def test_characterise_on_a_pause_exits_130_and_writes_nothing(tmp_path, fake_ngspice, capsys):
    print("wotau characterise dfxtp_1 with an ngspice that pauses at every transient")
    fake_ngspice("pause")
    out = tmp_path / "lib"
    code = cli.main(["characterise", "--corner", CORNER, "--cells", "dfxtp_1", "--jobs", "2",
                     "--out", str(out)])
    captured = capsys.readouterr()
    lines = [line for line in captured.err.splitlines()
             if not line.startswith(f"characterise {CORNER}")]
    with capsys.disabled():
        print(f"  exit {code}, stderr besides the bar {lines}")
    assert code == 130
    assert lines == ["wotau characterise: interrupted"]
    assert "missed" not in captured.out and "wrote" not in captured.out
    assert list(out.iterdir()) == []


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


def _interrupt_characterise(tmp_path, sigint, send):
    """Run characterise on dfxtp_1 with one worker, signal it with send once the bar
    moves, and check that it ends every ngspice, prints one line, exits 130 and writes
    nothing."""
    command = [sys.executable, "-m", "wotau", "characterise", "--corner", CORNER,
               "--cells", "dfxtp_1", "--jobs", "1", "--out", str(tmp_path)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, sigint),
                               start_new_session=True)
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

        send(process)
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
    assert "missed" not in out.decode()
    assert list(tmp_path.iterdir()) == [], "a Liberty or .partial file was left"
    left = [pid for pid in spice if _command_name(pid) == "ngspice"]
    assert not left, f"ngspice {left} still running"

    # Remove this run's decks and logs
    (folder,) = re.findall(r"^run folder (.+)$", out.decode(), re.M)
    assert folder.startswith(str(ROOT / "build" / "runs" / CORNER))
    shutil.rmtree(folder)


def test_ctrl_c_ends_every_ngspice_and_writes_nothing(tmp_path):
    print("characterise dfxtp_1 with one worker, SIGINT to wotau once the bar moves")
    # Restore SIGINT in the child: a shell that starts CI in the background ignores it, and
    # Python then keeps it ignored.
    _interrupt_characterise(tmp_path, signal.SIG_DFL,
                            lambda process: process.send_signal(signal.SIGINT))


def test_a_sigint_that_reaches_only_ngspice_is_an_interrupt(tmp_path):
    print("characterise dfxtp_1 started with SIGINT ignored, SIGINT to its process group")
    # wotau and its workers ignore the signal, and only ngspice -p pauses on it
    _interrupt_characterise(tmp_path, signal.SIG_IGN,
                            lambda process: os.killpg(process.pid, signal.SIGINT))
