"""ngspice job engine."""

from __future__ import annotations

import itertools
import multiprocessing as mp
import multiprocessing.connection
import os
import re
import resource
import shutil
import signal
import string
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

DECKS = ROOT / "decks"

#: Lines ngspice prints that void a run.  "Error" is matched at a word boundary in any case;
#: a failed measure prints "failed" in one of several forms.
_ERROR = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|no such vector|singular matrix|"
                    r"timestep too small|doAnalyses|simulation\(s\) aborted|cannot|not found",
                    re.IGNORECASE)
#: Harmless lines that match the error pattern (ngspice's banners and notes).
_BENIGN = re.compile(r"^\s*(Note:|Warning: .*(redefin|title)|\*\*\* |Using SPARSE|"
                     r"Doing analysis|No compatibility mode|Circuit:|Reference value)", re.IGNORECASE)
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_TRAN = re.compile(r"^\s*tran\s", re.MULTILINE)
#: What ngspice prints when a SIGINT reaches it. In pipe mode it pauses the analysis and
#: goes on reading commands, so the words are the only sign of the interrupt.
_PAUSE = re.compile(r"pause requested|^\s*Interrupted (once|again)\b|simulation interrupted",
                    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice job failed or lacks a figure; names the run folder."""


class Interrupted(KeyboardInterrupt):
    """ngspice was interrupted, so the command stops as on Ctrl-C; never a miss."""


def render(template: str | Path, **fields) -> str:
    """Render a deck template from decks/ with ``${name}`` fields; a missing field fails."""
    path = Path(template)
    if not path.is_absolute():
        path = DECKS / path
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as e:
        raise SimulationError(f"deck template {path.name}: no value for field {e}") from None


def parse_figures(text: str) -> dict[str, float]:
    """Every ``name = value`` line of ngspice's output; a name printed twice fails."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            name = m[1]
            if name in out:
                raise SimulationError(f"figure {name} printed twice")
            out[name] = float(m[2])
    return out


def error_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if _ERROR.search(ln) and not _BENIGN.match(ln)]


def paused(text: str) -> bool:
    """Whether a log shows that ngspice was interrupted."""
    return _PAUSE.search(text) is not None


def first_error(text: str) -> str:
    """The first error line of a log, quoted, for a miss's message."""
    found = error_lines(text)
    return repr(found[0].strip()) if found else "no error line"


def run_folder(parent: Path) -> Path:
    """A new folder under parent named for this invocation (UTC time and process id)."""
    name = time.strftime("%Y%m%dT%H%M%SZ", time.gmtime()) + f"-{os.getpid()}"
    for n in itertools.count(1):
        folder = Path(parent) / (name if n == 1 else f"{name}-{n}")
        try:
            folder.mkdir(parents=True)
        except FileExistsError:
            continue
        return folder


# ngspice processes of this process

_live: set[subprocess.Popen] = set()
_starting = False
_stop_signal: int | None = None


def _start(command: list[str], **options) -> subprocess.Popen:
    """Popen that a worker's stop cannot miss: a stop that arrives meanwhile waits for it."""
    global _starting
    _starting = True
    try:
        process = subprocess.Popen(command, **options)
        _live.add(process)
    finally:
        _starting = False
        if _stop_signal is not None:
            _stop_worker(_stop_signal, None)
    return process


def _stop_worker(signum, frame) -> None:
    """Kill and reap this worker's ngspice processes, then end the worker."""
    global _stop_signal
    if _starting:
        _stop_signal = signum
        return

    # Reap with os.waitpid, since Popen.wait may hold its lock in the code this interrupts.
    for process in list(_live):
        if process.returncode is not None:
            continue
        try:
            os.kill(process.pid, signal.SIGKILL)
            os.waitpid(process.pid, 0)
        except (ProcessLookupError, ChildProcessError):
            pass
    os._exit(128 + signum)


@dataclass
class Job:
    """One ngspice process on one rendered deck."""
    name: str
    deck: str
    needs: list[str] = field(default_factory=list)

    def planned(self) -> int:
        """Transients the deck runs, one a ``tran`` line."""
        return len(_TRAN.findall(self.deck))


@dataclass
class Result:
    name: str
    figures: dict[str, float]
    folder: Path
    transients: int
    cpu_s: float
    log: str


def run_job(job: Job, folder: Path) -> Result:
    """Run ``ngspice -b`` on the job's deck in ``folder``; raise SimulationError on any failure."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{job.name}.sp"
    deck.write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with _start([exe, "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                stderr=subprocess.PIPE, text=True, env=env, stdin=subprocess.DEVNULL) as proc:
        try:
            stdout, stderr = proc.communicate()
        except BaseException:
            proc.kill()
            raise
        finally:
            _live.discard(proc)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = stdout + "\n" + stderr
    log_path = folder / f"{job.name}.out"
    log_path.write_text(log)

    # Read a pause, or a SIGINT that killed ngspice, as an interrupt before any error
    if proc.returncode == -signal.SIGINT or paused(log):
        raise Interrupted(f"{job.name}: ngspice was interrupted; see {log_path}")
    if proc.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exited {proc.returncode}, first error "
                              f"{first_error(log)}; see {log_path}")
    errs = error_lines(log)
    if errs:
        raise SimulationError(f"{job.name}: ngspice printed {errs[0].strip()!r}; see {log_path}")
    figures = parse_figures(stdout)
    missing = [n for n in job.needs if n not in figures]
    if missing:
        raise SimulationError(f"{job.name}: figures missing {missing[:5]}; see {log_path}")
    return Result(job.name, figures, folder, job.planned(), cpu, log)


class Session:
    """One interactive ngspice process (pipe mode) on one circuit, driven a command at a time.

    Every command's output is checked for error lines; ``may_fail`` names the measures
    whose failure is an outcome rather than an error. Each transient that ends moves the
    progress bar of run_jobs by one.
    """

    _PROMPT = re.compile(r"^ngspice \d+ -> ")
    _DONE = "@@end"
    _FATAL = re.compile(r"fatal error in ngspice", re.IGNORECASE)
    #: ngspice -p asks this where the deck has errors, and reads the answer from its input
    _QUESTION = re.compile(r"Run Spice anyway\? y/n \?")

    def __init__(self, name: str, deck: str, folder: Path):
        exe = shutil.which("ngspice")
        if exe is None:
            raise SimulationError("ngspice is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        self.name, self.folder = name, folder
        (folder / f"{name}.sp").write_text(deck)
        self.log_path = folder / f"{name}.out"
        self.log = self.log_path.open("w")
        self.transients = 0
        self.cpu_s = 0.0
        self._before = resource.getrusage(resource.RUSAGE_CHILDREN)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = _start([exe, "-p", f"{name}.sp"], cwd=folder, env=env,
                           stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("set num_threads=1\nset wotau_tag=end")

    def send(self, commands: str, may_fail: tuple[str, ...] = ()) -> list[str]:
        """Run commands; return the lines they printed, prompts left out."""
        # The marker is echoed through a variable so that ngspice's echo of the
        # command line itself never matches it.
        self.proc.stdin.write(commands + "\necho @@$wotau_tag\n")
        self.proc.stdin.flush()
        transients = len(_TRAN.findall(commands))
        self.transients += transients
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.close()
                if paused(self.log_path.read_text()):
                    raise Interrupted(f"{self.name}: ngspice was interrupted; "
                                      f"see {self.log_path}")
                raise SimulationError(f"{self.name}: ngspice ended early, first error "
                                      f"{first_error(self.log_path.read_text())}; "
                                      f"see {self.log_path}")
            self.log.write(line)
            if line.strip() == self._DONE:
                break

            # Where the deck has errors, ngspice -p asks whether to run anyway and takes
            # the commands as answers, so the marker would never come
            if self._FATAL.search(line) or self._QUESTION.search(line):
                self.proc.kill()
                self.close()

                # A SIGINT that lands during reset can end ngspice with a fatal error
                if paused(self.log_path.read_text()):
                    raise Interrupted(f"{self.name}: ngspice was interrupted; "
                                      f"see {self.log_path}")
                raise SimulationError(f"{self.name}: ngspice ended early, first error "
                                      f"{first_error(self.log_path.read_text())}; "
                                      f"see {self.log_path}")
            if not self._PROMPT.match(line):
                lines.append(line.rstrip("\n"))
        if paused("\n".join(lines)):
            self.close()
            raise Interrupted(f"{self.name}: ngspice was interrupted; see {self.log_path}")
        allowed = [re.compile(rf"\b{re.escape(m)}\b", re.IGNORECASE) for m in may_fail]
        errors = [ln for ln in error_lines("\n".join(lines))
                  if not any(a.search(ln) for a in allowed)]
        if errors:
            self.close()
            raise SimulationError(f"{self.name}: ngspice printed {errors[0].strip()!r}; "
                                  f"see {self.log_path}")
        advance(transients)
        return lines

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.wait()
        _live.discard(self.proc)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s = ((after.ru_utime - self._before.ru_utime)
                      + (after.ru_stime - self._before.ru_stime))
        if not self.log.closed:
            self.log.close()


# Progress

#: The worker's end of its pipe to run_jobs; None outside a worker.
_sender: mp.connection.Connection | None = None


def advance(transients: int = 1) -> None:
    """Move the bar of the job that this worker runs; nothing outside run_jobs."""
    if _sender is not None and transients > 0:
        _sender.send(("ran", transients))


def clock_text(seconds: float) -> str:
    """Seconds as m:ss, or h:mm:ss from an hour on."""
    whole = int(round(seconds))
    hours, rest = divmod(whole, 3600)
    minutes, secs = divmod(rest, 60)
    return f"{hours}:{minutes:02d}:{secs:02d}" if hours else f"{minutes}:{secs:02d}"


def time_left(elapsed_s: float, done: int, total: int) -> float | None:
    """Seconds still to run at the pace of the transients done so far; None before the
    first."""
    if done <= 0:
        return None
    return elapsed_s * max(total - done, 0) / done


class Progress:
    """A bar on stderr: transients run of transients planned, the time taken and an
    estimate of the time left.

    A job moves its share of the bar no further than its plan, and its end takes up what
    it planned but did not run, so the bar ends exactly full. On a terminal the bar is
    drawn again in place at each move; elsewhere (a log or a pipe) it prints one line at
    each tenth of the work.
    """

    WIDTH = 30

    def __init__(self, plans: list[int], label: str, terminal: bool | None = None,
                 clock=time.monotonic):
        self.plans, self.label = list(plans), label
        self.runs = [0] * len(self.plans)
        self.total = sum(self.plans)
        self.terminal = sys.stderr.isatty() if terminal is None else terminal
        self.clock = clock
        self.started = clock()
        self.tenths = 0
        self.drawn = 0
        self.ended = False
        self.show()

    @property
    def done(self) -> int:
        return sum(self.runs)

    def advance(self, index: int, transients: int) -> None:
        self._set(index, min(self.plans[index], self.runs[index] + transients))

    def finish(self, index: int) -> None:
        self._set(index, self.plans[index])

    def _set(self, index: int, runs: int) -> None:
        if runs != self.runs[index]:
            self.runs[index] = runs
            self.show()

    def line(self) -> str:
        """The bar, the count and the times, as one line without its end."""
        done, total = self.done, self.total
        fill = int(self.WIDTH * done / max(total, 1))
        elapsed = self.clock() - self.started
        share = 100 * done // total if total else 100
        text = (f"{self.label} [{'#' * fill}{'.' * (self.WIDTH - fill)}] {done}/{total} "
                f"({share}%), {clock_text(elapsed)} elapsed")
        left = time_left(elapsed, done, total)
        if done >= total:
            return text
        return text + (f", about {clock_text(left)} left" if left is not None else "")

    def show(self) -> None:
        if self.ended:
            return
        full = self.done >= self.total
        if self.terminal:
            # Pad over the end of a longer frame drawn before
            text = self.line()
            sys.stderr.write("\r" + text.ljust(self.drawn))
            self.drawn = max(self.drawn, len(text))
        else:
            tenths = 10 if full else 10 * self.done // max(self.total, 1)
            if tenths > self.tenths:
                self.tenths = tenths
                sys.stderr.write(self.line() + "\n")
        if full:
            self.end()
        sys.stderr.flush()

    def end(self) -> None:
        if not self.ended:
            if self.terminal:
                sys.stderr.write("\n")
            sys.stderr.flush()
            self.ended = True


# Pool


def _worker(job, folder: Path, sender) -> None:
    """Run one job in a child process and send its result, or its error, to run_jobs."""
    global _sender
    _sender = sender

    # Leave Ctrl-C to the parent, which stops the workers with SIGTERM
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})

    try:
        result = job.run(folder) if hasattr(job, "run") else run_job(job, folder)
        message = ("result", result)
    except SimulationError as error:
        message = ("result", error)
    except Interrupted as error:
        message = ("interrupt", str(error))
    except Exception as error:
        error.add_note(f"in the worker of {job.name}:\n{traceback.format_exc()}")
        message = ("raise", error)
    try:
        sender.send(message)
    except Exception:
        sender.send(("raise", RuntimeError(f"{job.name}: the worker's result cannot be "
                                           f"sent: {message[1]!r}")))


def run_jobs(jobs: list, run_root: Path, workers: int | None = None,
             label: str = "ngspice") -> list:
    """Run jobs on a pool of worker processes, each with its own folder under run_root.

    Returns a Result or a SimulationError for each job, in the jobs' order. A job has
    ``planned()``, its transient count for the bar, and either is a Job or has
    ``run(folder)``. Every ngspice runs one thread. On any exception, Ctrl-C included,
    every worker and its ngspice processes are ended before the exception goes on. An
    ngspice that was interrupted raises Interrupted here, as Ctrl-C would.
    """
    if workers is not None and workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs)))
    bar = Progress([job.planned() for job in jobs], label)
    results: list = [None] * len(jobs)
    context = mp.get_context("fork")
    waiting = list(enumerate(jobs))
    free = list(range(workers, 0, -1))
    running: dict = {}
    try:
        while waiting or running:

            # Start jobs on free workers
            while waiting and free:
                index, job = waiting.pop(0)
                slot = free.pop()
                receiver, sender = context.Pipe(duplex=False)
                sys.stdout.flush()
                sys.stderr.flush()
                process = context.Process(target=_worker, args=(job, Path(run_root) / f"w{slot}",
                                                                sender), daemon=True)

                # Hold Ctrl-C until the worker is on the list that a stop ends
                signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
                try:
                    process.start()
                    running[receiver] = (index, process, slot)
                finally:
                    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
                sender.close()

            # Read progress and results
            for receiver in mp.connection.wait(list(running)):
                index, process, slot = running[receiver]
                try:
                    kind, value = receiver.recv()
                except EOFError:
                    process.join()
                    kind, value = "result", SimulationError(
                        f"{jobs[index].name}: the worker ended without a result (exit code "
                        f"{process.exitcode})")
                if kind == "ran":
                    bar.advance(index, value)
                    continue
                del running[receiver]
                receiver.close()
                process.join()
                free.append(slot)
                bar.finish(index)
                if kind == "interrupt":
                    raise Interrupted(value)
                if kind == "raise":
                    raise value
                results[index] = value
    except BaseException:
        _stop(running)
        bar.end()
        raise
    return results


def _stop(running: dict) -> None:
    """End every running worker, and so its ngspice, and wait for each."""
    try:
        previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    except ValueError:
        previous = None
    try:
        for _, process, _ in running.values():
            process.terminate()
        for receiver, (_, process, _) in running.items():
            process.join()
            receiver.close()
    finally:
        if previous is not None:
            signal.signal(signal.SIGINT, previous)
