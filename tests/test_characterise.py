"""Characterise: what is written and what is left out."""

import os
import re
from pathlib import Path

import pytest

from wotau import ROOT, characterise, cli, liberty, nldm
from wotau.ngspice import Result, SimulationError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"


def _no_ngspice(*args, **kwargs):
    raise AssertionError("ngspice was started")


@pytest.fixture(autouse=True)
def runs_in_tmp(monkeypatch, tmp_path):
    """Keep the run folders that these tests make out of build/."""
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")


def test_missing_netlist_fails_before_ngspice(monkeypatch, tmp_path):
    print("characterise with no netlist on disk")
    monkeypatch.setattr(characterise, "netlist_path", lambda cell: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match="no extracted netlist"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path)


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="unknown cells"):
        characterise.run(CORNER, ["sky130_fd_sc_hd__inv_1"], out_dir=tmp_path)


def test_failed_ckq_leaves_the_cell_out(monkeypatch, tmp_path):
    print("every job fails: the cell and the corner are listed, no Liberty is written")
    monkeypatch.setattr(characterise, "run_jobs",
                        lambda jobs, *a, **k: [SimulationError(f"{j.name}: made to fail") for j in jobs])
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    keys = [m.key for m in outcome.misses]
    assert f"arc:{CELL}/{CORNER}/Q-CLK/rising_edge" in keys
    assert f"wotau:liberty:{CELL}/{CORNER}/present" in keys
    assert f"wotau:liberty:{CORNER}/present" in keys
    assert outcome.library is None
    assert not list(tmp_path.glob("*.lib"))


def test_table_with_a_missing_figure_is_never_written(monkeypatch, tmp_path):
    print("the CK-to-Q job returns all figures but one")

    def partial(jobs, *a, **k):
        out = []
        for job in jobs:
            if not hasattr(job, "needs"):
                out.append(SimulationError(f"{job.name}: not run here"))
                continue
            figures = {name: 1e-10 for name in job.needs}
            if "ckq" in job.name:
                figures.pop(job.needs[-1])
            out.append(Result(job.name, figures, Path(tmp_path), 1, 0.0, ""))
        return out

    monkeypatch.setattr(characterise, "run_jobs", partial)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    assert outcome.library is None
    assert f"wotau:liberty:{CELL}/{CORNER}/present" in [m.key for m in outcome.misses]


def test_failed_constraint_table_leaves_out_its_arc_alone(monkeypatch, tmp_path):
    print("every constraint search fails: the cell is written without setup and hold")

    def constraints_fail(jobs, *a, **k):
        return [Result(job.name, {name: 1e-10 for name in job.needs}, Path(tmp_path), 1, 0.0, "")
                if hasattr(job, "needs") else SimulationError(f"{job.name}: made to fail")
                for job in jobs]

    monkeypatch.setattr(characterise, "run_jobs", constraints_fail)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    keys = [m.key for m in outcome.misses]
    assert keys == [f"arc:{CELL}/{CORNER}/D-CLK/setup_rising", f"arc:{CELL}/{CORNER}/D-CLK/hold_rising"]
    text = outcome.library.read_text()
    assert "rising_edge" in text and "setup_rising" not in text and "hold_rising" not in text
    missed = [b.job for b in outcome.bench if "missed" in b.job]
    assert missed == [f"{CELL}/{CORNER}/D-CLK/setup_rising (missed; 2 process(es) not counted)",
                      f"{CELL}/{CORNER}/D-CLK/hold_rising (missed; 2 process(es) not counted)"]


def test_a_missed_table_keeps_its_cost(monkeypatch, tmp_path):
    print("a search that fails carries its transients and CPU time to the benchmark")

    def constraints_fail(jobs, *a, **k):
        out = []
        for job in jobs:
            if hasattr(job, "needs"):
                out.append(Result(job.name, {name: 1e-10 for name in job.needs}, Path(tmp_path), 1, 0.0, ""))
            else:
                error = SimulationError(f"{job.name}: made to fail")
                error.transients, error.cpu_s = 7, 2.5
                out.append(error)
        return out

    monkeypatch.setattr(characterise, "run_jobs", constraints_fail)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    (setup,) = [b for b in outcome.bench if "setup_rising (missed" in b.job]
    assert (setup.processes, setup.transients, setup.cpu_s) == (2, 14, 5.0)


def test_thresholds_from_the_kit_header():
    from wotau import kit
    th = nldm.Thresholds.from_header(kit.header_facts(CORNER))
    assert (th.delay, th.slew_lo, th.slew_hi, th.slew_derate) == (0.5, 0.2, 0.8, 1.0)


def test_thresholds_that_differ_rise_and_fall_fail():
    from dataclasses import replace
    from wotau import kit
    facts = replace(kit.header_facts(CORNER), slew_lower_threshold_pct_fall=10.0)
    with pytest.raises(SimulationError, match="differ"):
        nldm.Thresholds.from_header(facts)


def test_two_cases_give_the_greater_value_at_each_point_in_either_order():
    print("case values 10/20 and 15/5 ps: the table holds 15 and 20, whichever comes first")
    from wotau import constraint
    arc = constraint.Arc("setup_rising", "rise")

    def result(values):
        return constraint.TableResult("t", arc, [values], [[300.0, 300.0]], [[8, 8]], 16, 1.0,
                                      Path("."))

    first, second = result([10.0, 20.0]), result([15.0, 5.0])
    for order in ([first, second], [second, first]):
        assert characterise.worst_tables(order) == {"rise_constraint": [[15.0, 20.0]]}


# Run folders


def _all_miss(roots):
    def stand_in(jobs, run_root, *args, **kwargs):
        roots.append(run_root)
        return [SimulationError(f"{job.name}: not run here") for job in jobs]
    return stand_in


def test_two_invocations_get_separate_run_folders(monkeypatch, tmp_path):
    print("characterise twice at one corner, then check-constraints twice")
    roots = []
    monkeypatch.setattr(characterise, "run_jobs", _all_miss(roots))
    characterise.run(CORNER, [CELL], out_dir=tmp_path / "lib")
    characterise.run(CORNER, [CELL], out_dir=tmp_path / "lib")
    library = ROOT / "lib" / f"{liberty.library_name(CORNER)}.lib"
    characterise.check_constraints(CORNER, library)
    characterise.check_constraints(CORNER, library)
    for root in roots:
        print(f"  {root}")
    assert len(set(roots)) == 4
    assert all(root.parent == tmp_path / "runs" / CORNER and root.is_dir() for root in roots)
    assert all(re.fullmatch(rf"\d{{8}}T\d{{6}}Z-{os.getpid()}(-\d+)?", root.name) for root in roots)


# Options


@pytest.mark.parametrize("command", ["characterise", "check-constraints", "extract"])
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_fewer_than_one_job_is_refused(command, jobs, capsys):
    print(f"wotau {command} --jobs {jobs}")
    argv = [command, "--jobs", jobs] + ([] if command == "extract" else ["--corner", CORNER])
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    err = capsys.readouterr().err
    print(f"  {err.strip().splitlines()[-1]}")
    assert caught.value.code == 2
    assert f"--jobs: must be at least 1, not {jobs}" in err


def test_one_job_is_taken():
    assert cli.job_count("1") == 1
    with pytest.raises(Exception, match="not a whole number"):
        cli.job_count("two")


def test_an_out_that_is_a_file_is_refused_before_ngspice(monkeypatch, tmp_path, capsys):
    print("--out names a file, then a folder under that file")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    file = tmp_path / "taken"
    file.write_text("not a folder\n")
    with pytest.raises(characterise.CharacteriseError, match="is a file"):
        characterise.run(CORNER, [CELL], out_dir=file)
    with pytest.raises(characterise.CharacteriseError, match="cannot be made"):
        characterise.run(CORNER, [CELL], out_dir=file / "lib")
    assert cli.main(["characterise", "--corner", CORNER, "--cells", "dfxtp_1",
                     "--out", str(file)]) == 2
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert f"output folder {file} is a file" in err
    assert not (tmp_path / "runs").exists()


def test_a_liberty_path_that_is_a_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    (tmp_path / f"{liberty.library_name(CORNER)}.lib").mkdir()
    with pytest.raises(characterise.CharacteriseError, match="is a folder"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path)
