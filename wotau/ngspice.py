"""ngspice job engine."""

from __future__ import annotations

import multiprocessing as mp
import os
import re
import resource
import shutil
import string
import subprocess
import sys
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


class SimulationError(RuntimeError):
    """An ngspice job failed or lacks a figure; names the run folder."""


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


@dataclass
class Job:
    """One ngspice process on one rendered deck."""
    name: str
    deck: str
    needs: list[str] = field(default_factory=list)
    #: measurements that may fail by design (not gated by the error scan)
    may_fail: bool = False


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
    proc = subprocess.run([exe, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + "\n" + proc.stderr
    (folder / f"{job.name}.out").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exited {proc.returncode}; see {folder}/{job.name}.out")
    if not job.may_fail:
        errs = error_lines(log)
        if errs:
            raise SimulationError(f"{job.name}: ngspice printed {errs[0].strip()!r}; see {folder}/{job.name}.out")
    figures = parse_figures(proc.stdout)
    missing = [n for n in job.needs if n not in figures]
    if missing:
        raise SimulationError(f"{job.name}: figures missing {missing[:5]}; see {folder}/{job.name}.out")
    ntran = len(re.findall(r"^\s*tran\s", job.deck, re.MULTILINE))
    return Result(job.name, figures, folder, ntran, cpu, log)


class Session:
    """One interactive ngspice process (pipe mode) on one circuit, driven a command at a time.

    Every command's output is checked for error lines; ``may_fail`` names the measures
    whose failure is an outcome rather than an error.
    """

    _PROMPT = re.compile(r"^ngspice \d+ -> ")
    _DONE = "@@end"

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
        self.proc = subprocess.Popen([exe, "-p", f"{name}.sp"], cwd=folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("set num_threads=1\nset wotau_tag=end")

    def send(self, commands: str, may_fail: tuple[str, ...] = ()) -> list[str]:
        """Run commands; return the lines they printed, prompts left out."""
        # The marker is echoed through a variable so that ngspice's echo of the
        # command line itself never matches it.
        self.proc.stdin.write(commands + "\necho @@$wotau_tag\n")
        self.proc.stdin.flush()
        self.transients += len(re.findall(r"^\s*tran\s", commands, re.MULTILINE))
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended early; see {self.log_path}")
            self.log.write(line)
            if line.strip() == self._DONE:
                break
            if not self._PROMPT.match(line):
                lines.append(line.rstrip("\n"))
        allowed = [re.compile(rf"\b{re.escape(m)}\b", re.IGNORECASE) for m in may_fail]
        errors = [ln for ln in error_lines("\n".join(lines))
                  if not any(a.search(ln) for a in allowed)]
        if errors:
            self.close()
            raise SimulationError(f"{self.name}: ngspice printed {errors[0].strip()!r}; "
                                  f"see {self.log_path}")
        return lines

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s = ((after.ru_utime - self._before.ru_utime)
                      + (after.ru_stime - self._before.ru_stime))
        if not self.log.closed:
            self.log.close()


def _worker_run(args):
    job, run_root = args[:2]
    ident = mp.current_process()._identity
    worker = f"w{ident[0] if ident else 0}"
    try:
        if hasattr(job, "run"):
            return job.run(Path(run_root) / worker)
        return run_job(job, Path(run_root) / worker)
    except SimulationError as e:
        return e


class Progress:
    """A bar on stderr: jobs done of jobs planned."""

    def __init__(self, total: int, label: str):
        self.total, self.done, self.label = total, 0, label
        self.show()

    def step(self):
        self.done += 1
        self.show()

    def show(self):
        width = 30
        fill = int(width * self.done / max(self.total, 1))
        sys.stderr.write(f"\r{self.label} [{'#' * fill}{'.' * (width - fill)}] {self.done}/{self.total}")
        if self.done >= self.total:
            sys.stderr.write("\n")
        sys.stderr.flush()


def run_jobs(jobs: list[Job], run_root: Path, workers: int | None = None,
             label: str = "ngspice") -> list[Result | SimulationError]:
    """Run jobs on a pool of workers, each with its own run folder under run_root.

    Returns a Result or a SimulationError for each job, in the jobs' order.  Every
    ngspice runs one thread.
    """
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    bar = Progress(len(jobs), label)
    results: list = [None] * len(jobs)
    if workers == 1:
        for i, job in enumerate(jobs):
            results[i] = _worker_run((job, str(run_root)))
            bar.step()
        return results
    with mp.get_context("fork").Pool(workers) as pool:
        for i, result in pool.imap_unordered(_indexed_run, [(j, str(run_root), i)
                                                            for i, j in enumerate(jobs)]):
            results[i] = result
            bar.step()
    return results


def _indexed_run(args):
    return args[2], _worker_run(args)
