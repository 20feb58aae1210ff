"""Characterise: what is written and what is left out."""

import os
import re
import signal
from pathlib import Path

import pytest

from wotau import ROOT, characterise, cli, constraint, liberty, nldm
from wotau.ngspice import Result, SimulationError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"


def _no_ngspice(*args, **kwargs):
    raise AssertionError("ngspice was started")


def _figures(job, value):
    """Every figure a job needs at one value, with Q settled at its rails before each
    CK-to-Q edge (Q starts low, Q_N high)."""
    figures = {name: value for name in job.needs}
    inverted = "ckq_Q_N" in job.name
    for name in job.needs:
        if name.endswith(("_q1", "_q2")):
            low = (name.endswith("_q1")) != inverted
            figures[name] = 0.0 if low else 1.8
    return figures


@pytest.fixture(autouse=True)
def runs_in_tmp(monkeypatch, tmp_path):
    """Keep the run folders that these tests make out of build/, and read no committed
    metastability results."""
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(characterise, "RESULTS", tmp_path / "no-results")


def test_missing_netlist_fails_before_ngspice(monkeypatch, tmp_path):
    print("characterise with --netlists naming a folder with no netlist")
    empty = tmp_path / "netlists"
    empty.mkdir()
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError,
                       match=f"no extracted netlist at {empty / CELL}.spice"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, netlists=empty)


def test_netlists_folder_is_where_the_decks_include_from(tmp_path):
    assert characterise.netlist_path(CELL) == ROOT / "netlists" / f"{CELL}.spice"
    assert characterise.netlist_path(CELL, tmp_path) == tmp_path / f"{CELL}.spice"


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
            figures = _figures(job, 1e-10)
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
        return [Result(job.name, _figures(job, 1e-10), Path(tmp_path), 1, 0.0, "")
                if hasattr(job, "needs") else SimulationError(f"{job.name}: made to fail")
                for job in jobs]

    monkeypatch.setattr(characterise, "run_jobs", constraints_fail)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    keys = [m.key for m in outcome.misses]
    groups = [f"arc:{CELL}/{CORNER}/D-CLK/{kind}" for kind in ("setup_rising", "hold_rising")]
    assert keys == [f"{group}/{table}" for group in groups
                    for table in ("rise_constraint", "fall_constraint")]
    text = outcome.library.read_text()
    assert "rising_edge" in text and "setup_rising" not in text and "hold_rising" not in text
    missed = [b.job for b in outcome.bench if "missed" in b.job]
    assert missed == [f"{CELL}/{CORNER}/D-CLK/{kind}/{table} (missed; 1 process(es) not counted)"
                      for kind in ("setup_rising", "hold_rising")
                      for table in ("rise_constraint", "fall_constraint")]


def _found(job, value_ps):
    """A constraint search that found value_ps at every point."""
    rows, columns = len(job.related_ns), len(job.constrained_ns)
    grid = [[value_ps] * columns for _ in range(rows)]
    return constraint.TableResult(job.name, job.arc, grid, grid, [[1] * columns] * rows,
                                  rows, 1.0, Path("."), job.case)


def test_one_missed_table_leaves_out_that_table_alone(monkeypatch, tmp_path):
    print("the D rising setup search misses: the D falling setup table is still written")

    def one_misses(jobs, *a, **k):
        out = []
        for job in jobs:
            if hasattr(job, "needs"):
                out.append(Result(job.name, _figures(job, 1e-10), Path(tmp_path), 1, 0.0, ""))
            elif job.arc.setup and job.arc.edge == "rise":
                out.append(SimulationError(f"{job.name}: made to fail"))
            else:
                out.append(_found(job, 120.0 if job.arc.setup else -30.0))
        return out

    monkeypatch.setattr(characterise, "run_jobs", one_misses)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    assert [m.key for m in outcome.misses] == [
        f"arc:{CELL}/{CORNER}/D-CLK/setup_rising/rise_constraint"]
    (cell,) = liberty.read_measured(outcome.library, CORNER, [CELL])
    tables = {(arc.timing_type, t.name): t.values[0][0] for arc in cell.arcs for t in arc.tables
              if arc.timing_type != "rising_edge"}
    print("  written:", tables)
    assert tables == {("setup_rising", "fall_constraint"): 0.12,
                      ("hold_rising", "rise_constraint"): -0.03,
                      ("hold_rising", "fall_constraint"): -0.03}


def test_a_missed_table_keeps_its_cost(monkeypatch, tmp_path):
    print("a search that fails carries its transients and CPU time to the benchmark")

    def constraints_fail(jobs, *a, **k):
        out = []
        for job in jobs:
            if hasattr(job, "needs"):
                out.append(Result(job.name, _figures(job, 1e-10), Path(tmp_path), 1, 0.0, ""))
            else:
                error = SimulationError(f"{job.name}: made to fail")
                error.transients, error.cpu_s = 7, 2.5
                out.append(error)
        return out

    monkeypatch.setattr(characterise, "run_jobs", constraints_fail)
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path)
    (setup,) = [b for b in outcome.bench if "setup_rising/rise_constraint (missed" in b.job]
    assert (setup.processes, setup.transients, setup.cpu_s) == (1, 7, 2.5)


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


# Some kinds of table measured again


def _committed():
    from wotau import ROOT, liberty
    return ROOT / "lib" / f"{liberty.library_name(CORNER)}.lib"


def _canned(ran, folder):
    """A stand-in for ngspice: CK-to-Q 125 ps, pin capacitance 2.5 fF, setup or hold 42 ps.
    dfxtp_1 has 7 CK-to-Q rows, 4 constraint searches and 1 capacitance job."""
    from wotau import constraint

    def run_jobs(jobs, *args, **kwargs):
        ran.extend(jobs)
        out = []
        for job in jobs:
            if isinstance(job, constraint.TableJob):
                rows, columns = len(job.related_ns), len(job.constrained_ns)
                out.append(constraint.TableResult(job.name, job.arc, [[42.0] * columns] * rows,
                                                  [[300.0] * columns] * rows,
                                                  [[8] * columns] * rows, 16, 1.0, folder))
            else:
                value = 2.5e-15 if job.name.endswith("__capacitance") else 1.25e-10
                out.append(Result(job.name, _figures(job, value), folder, 1, 1.0, ""))
        return out
    return run_jobs


def _kind(job) -> str:
    from wotau import constraint
    if isinstance(job, constraint.TableJob):
        return "constraint"
    return "capacitance" if job.name.endswith("__capacitance") else "ckq"


def _cells(text):
    import re
    starts = [m.start() for m in re.finditer(r'^  cell \("', text, re.M)] + [text.rindex("\n}")]
    return {text[a:b].split('"')[1]: text[a:b] for a, b in zip(starts, starts[1:])}


def _parts(cell_text):
    """Timing groups by pin and type, and each pin's three capacitance lines."""
    import re
    parts = {}
    for pin in re.finditer(r'^    pin \("([^"]+)"\) \{\n(.*?)^    \}\n', cell_text, re.M | re.S):
        caps = re.findall(r"^ +(?:rise_|fall_)?capacitance : .*$", pin[2], re.M)
        if caps:
            parts[(pin[1], "capacitance")] = caps
        for timing in re.finditer(r"^      timing \(\) \{\n.*?^      \}\n", pin[2], re.M | re.S):
            kind = re.search(r"timing_type : (\w+);", timing[0])[1]
            parts[(pin[1], kind)] = timing[0]
    return parts


def _kind_of_part(key) -> str:
    return {"capacitance": "capacitance", "rising_edge": "ckq"}.get(key[1], "constraint")


@pytest.mark.parametrize("kind", ["ckq", "constraint", "capacitance"])
def test_tables_runs_only_its_kind_and_keeps_the_rest(monkeypatch, tmp_path, kind):
    print(f"--tables {kind} on {CELL}, with a stand-in for ngspice")
    before = _committed().read_text()
    (tmp_path / _committed().name).write_text(before)
    ran = []
    monkeypatch.setattr(characterise, "run_jobs", _canned(ran, tmp_path))
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True, tables=[kind])
    print(f"  {len(ran)} jobs ran, all of kind {sorted({_kind(job) for job in ran})}")
    assert {_kind(job) for job in ran} == {kind}
    assert len(ran) == {"ckq": 7, "constraint": 4, "capacitance": 1}[kind]
    assert not outcome.misses and outcome.written == [CELL]

    # Compare the cell part by part and the others whole
    after = outcome.library.read_text()
    old, new = _cells(before), _cells(after)
    assert list(new) == list(old)
    for cell in old:
        if cell != CELL:
            assert new[cell] == old[cell], cell
    old_parts, new_parts = _parts(old[CELL]), _parts(new[CELL])
    assert list(new_parts) == list(old_parts)
    remade = [key for key in old_parts if _kind_of_part(key) == kind]
    kept = [key for key in old_parts if _kind_of_part(key) != kind]
    print(f"  remade {remade}; kept {kept}")
    assert remade and kept
    for key in kept:
        assert new_parts[key] == old_parts[key], key
    for key in remade:
        assert new_parts[key] != old_parts[key], key
    canned = {"ckq": '"0.125, 0.125', "constraint": '"0.042, 0.042, 0.042"',
              "capacitance": "rise_capacitance : 0.0025"}[kind]
    assert all(canned in str(new_parts[key]) for key in remade)
    assert after.splitlines()[1].startswith("/* Kept unchanged from an earlier file: ")


def test_tables_of_every_kind_equal_a_whole_run(monkeypatch, tmp_path):
    print("--tables with all three kinds writes what a whole run of the same figures writes")
    (tmp_path / _committed().name).write_text(_committed().read_text())
    monkeypatch.setattr(characterise, "run_jobs", _canned([], tmp_path))
    some = characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True,
                            tables=["ckq", "constraint", "capacitance"]).library.read_text()
    (tmp_path / _committed().name).write_text(_committed().read_text())
    whole = characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True).library.read_text()
    assert some == whole


def test_unknown_table_kind_refused_by_the_command(monkeypatch, capsys):
    from wotau import cli
    print("wotau characterise --tables power")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(SystemExit) as exit:
        cli.main(["characterise", "--corner", CORNER, "--cells", CELL, "--update",
                  "--tables", "ckq", "power"])
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"  exit {exit.value.code}: {error.strip().splitlines()[-1]}")
    assert exit.value.code == 2 and "invalid choice: 'power'" in error


@pytest.mark.parametrize("tables", [["power"], []])
def test_unknown_table_kind_refused_by_run(monkeypatch, tmp_path, tables):
    print(f"characterise.run with tables {tables}")
    (tmp_path / _committed().name).write_text(_committed().read_text())
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match="are not among"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True, tables=tables)


def test_tables_without_update_or_capacitance_refused(monkeypatch, tmp_path):
    print("--tables ckq without --update")
    (tmp_path / _committed().name).write_text(_committed().read_text())
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match="needs capacitance among them"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, tables=["ckq"])


def test_tables_without_update_into_lib_refused(monkeypatch):
    from wotau import ROOT
    print("--tables ckq capacitance without --update into lib/")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match="other than lib/"):
        characterise.run(CORNER, [CELL], out_dir=ROOT / "lib", tables=["ckq", "capacitance"])


def test_tables_without_update_write_only_their_kinds(monkeypatch, tmp_path):
    print(f"--tables ckq capacitance without --update on {CELL}, with a stand-in for ngspice")
    ran = []
    monkeypatch.setattr(characterise, "run_jobs", _canned(ran, tmp_path))
    outcome = characterise.run(CORNER, [CELL], out_dir=tmp_path, tables=["ckq", "capacitance"])
    print(f"  {len(ran)} jobs ran, of kinds {sorted({_kind(job) for job in ran})}")
    assert sorted(_kind(job) for job in ran) == ["capacitance"] + ["ckq"] * 7
    assert not outcome.misses and outcome.written == [CELL]
    text = outcome.library.read_text()
    parts = _parts(_cells(text)[CELL])
    print(f"  written parts {sorted(parts)}")
    assert sorted(parts) == [("CLK", "capacitance"), ("D", "capacitance"), ("Q", "rising_edge")]
    assert '"0.125, 0.125' in parts[("Q", "rising_edge")]
    assert "Kept unchanged" not in text


def test_tables_without_a_liberty_refused(monkeypatch, tmp_path):
    print("--tables ckq --update into an empty folder")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match="needs an existing Liberty"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True, tables=["ckq"])


def test_tables_with_a_garbled_liberty_refused(monkeypatch, tmp_path):
    from wotau import liberty
    print("--tables ckq --update on a Liberty cut short")
    text = _committed().read_text()
    (tmp_path / _committed().name).write_text(text[:len(text) // 2])
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True, tables=["ckq"])


def test_tables_of_a_cell_the_liberty_lacks_refused(monkeypatch, tmp_path):
    print("--tables ckq --update for dfxtp_1 on a Liberty that holds only the other cells")
    text = _committed().read_text()
    cell = _cells(text)[CELL]
    (tmp_path / _committed().name).write_text(text.replace(cell, ""))
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(characterise.CharacteriseError, match=f"holds no figures of {CELL}"):
        characterise.run(CORNER, [CELL], out_dir=tmp_path, update=True, tables=["ckq"])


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


def test_first_line_names_the_words_given_to_main(monkeypatch):
    print("wotau.cli.main called from Python with its own words, not the process's")
    from wotau import cli
    seen = {}

    def stand_in(corner, cells, **options):
        seen.update(options)
        return characterise.Outcome(corner, None)

    monkeypatch.setattr(characterise, "run", stand_in)
    monkeypatch.setattr(characterise, "report", lambda outcome: None)
    cli.main(["characterise", "--corner", CORNER, "--cells", "dfxtp_1", "--jobs", "1"])
    print(f"  command {seen['command']!r}")
    assert seen["command"] == f"wotau characterise --corner {CORNER} --cells dfxtp_1 --jobs 1"


# A second --update


def _rewritten(tmp_path):
    """The committed Liberty written again by wotau liberty into tmp_path/lib."""
    path, cells = characterise.rewrite(CORNER, None, tmp_path / "lib", f"wotau liberty --corner {CORNER}")
    assert len(cells) == 6
    return path


def test_update_twice_on_a_written_file(monkeypatch, tmp_path):
    print("wotau liberty, then characterise dfxtp_1 --update twice with a stand-in for ngspice")
    path = _rewritten(tmp_path)
    before = _cells(path.read_text())
    monkeypatch.setattr(characterise, "run_jobs", _canned([], tmp_path))
    texts = []
    for n in (1, 2):
        outcome = characterise.run(CORNER, [CELL], out_dir=path.parent, update=True,
                                   command=f"wotau characterise --update (run {n})")
        assert not outcome.misses and outcome.written == [CELL]
        texts.append(outcome.library.read_text())
        lines = texts[-1].splitlines()
        print(f"  run {n}: {lines[1][:90]}...")
        assert lines[0].startswith(f"/* Generated by wotau characterise --update (run {n})")
        assert lines[1].startswith("/* Kept unchanged from an earlier file: ")
        assert not lines[2].startswith("/*")
    first, second = _cells(texts[0]), _cells(texts[1])
    assert list(second) == list(before)
    for cell in before:
        if cell != CELL:
            assert first[cell] == second[cell] == before[cell], cell
    assert second[CELL] == first[CELL] != before[CELL]
    assert "that file said: Generated by wotau characterise --update (run 1)" in texts[1]


def _earlier(tmp_path, change):
    """A written Liberty in tmp_path/lib with change applied to its text."""
    path = _rewritten(tmp_path)
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)
    return path


HEADER_CHANGES = {
    "another slew derate": lambda text: text.replace("slew_derate_from_library : 1;",
                                                     "slew_derate_from_library : 0.9;", 1),
    "a comment line of another writer": lambda text: text.replace(
        "\nlibrary (", "\n/* Kept by hand */\nlibrary (", 1),
    "a voltage_map line fewer": lambda text: text.replace("  voltage_map (KAPWR, 1.8);\n", "", 1),
}


@pytest.mark.parametrize("change", sorted(HEADER_CHANGES))
def test_a_header_that_differs_is_refused_before_ngspice(monkeypatch, tmp_path, change):
    print(f"--update on an earlier file with {change}")
    path = _earlier(tmp_path, HEADER_CHANGES[change])
    before = path.read_text()
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(liberty.LibertyError, match="header differs") as caught:
        characterise.run(CORNER, [CELL], out_dir=path.parent, update=True)
    print(f"  {caught.value}")
    assert path.read_text() == before
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("change,match", [
    (lambda text: text.replace("/* Generated by", "/* Written by", 1), "not written by wotau"),
    (lambda text: text.replace('cell ("sky130_fd_sc_hd__dfrtp_2")',
                               'cell ("sky130_fd_sc_hd__dfrtp_1")', 1), "outside"),
    (lambda text: text[:text.rindex("\n  }\n")], "is not closed"),
], ids=["another writer", "a cell outside the six", "cut short"])
def test_cells_that_cannot_be_kept_are_refused_before_ngspice(monkeypatch, tmp_path, change, match):
    print(f"--update on an earlier file: {match}")
    path = _earlier(tmp_path, change)
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    with pytest.raises(liberty.LibertyError, match=match):
        characterise.run(CORNER, [CELL], out_dir=path.parent, update=True)
    assert not (tmp_path / "runs").exists()


def test_the_header_to_write_equals_a_written_files(tmp_path):
    print("liberty.library_header against the header that Kept reads, at each corner")
    from wotau import CELLS, corner
    for name in (CORNER, "ss_125C_1v62", "tt_125C_1v80"):
        path = ROOT / "lib" / f"{liberty.library_name(name)}.lib"
        kept = liberty.Kept.read(path, [CELL], CELLS)
        assert liberty.library_header(name, corner.setup(name).header) == kept.header, name


# A SIGINT after the Liberty is in place


def test_an_interrupt_after_the_rename_prints_its_line(monkeypatch, tmp_path, capsys):
    print("a KeyboardInterrupt raised just after the Liberty is renamed into place")
    monkeypatch.setattr(characterise, "run_jobs", _canned([], tmp_path))
    write = liberty.write_library_file

    def interrupted(*args, **kwargs):
        write(*args, **kwargs)
        raise KeyboardInterrupt

    monkeypatch.setattr(liberty, "write_library_file", interrupted)
    out = tmp_path / "lib"
    code = cli.main(["characterise", "--corner", CORNER, "--cells", "dfxtp_1", "--out", str(out)])
    err = capsys.readouterr().err
    with capsys.disabled():
        print(f"  exit {code}: {err.strip()}; {sorted(p.name for p in out.iterdir())}")
    assert code == 130 and err == "wotau characterise: interrupted\n"
    assert [p.name for p in out.iterdir()] == [f"{liberty.library_name(CORNER)}.lib"]


LATE = """import os, signal, sys, time
sys.argv = ["wotau", "corners"]
from wotau.cli import main
code = main()
os.kill(os.getpid(), signal.SIGINT)
time.sleep(10)
sys.exit(code)
"""


@pytest.mark.parametrize("sigint", [signal.SIG_DFL, signal.SIG_IGN], ids=["default", "ignored"])
def test_an_interrupt_after_main_returns(sigint):
    import subprocess
    import sys
    print(f"SIGINT once main has returned, SIGINT {'ignored' if sigint == signal.SIG_IGN else 'default'}")
    done = subprocess.run([sys.executable, "-c", LATE], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, preexec_fn=lambda: signal.signal(signal.SIGINT, sigint))
    print(f"  exit {done.returncode}, stderr {done.stderr!r}")
    assert "shipped by the kit" in done.stdout
    if sigint == signal.SIG_IGN:
        assert (done.returncode, done.stderr) == (0, "")
    else:
        assert (done.returncode, done.stderr) == (130, "wotau corners: interrupted\n")


# Cell names


def test_short_and_full_cell_names_taken():
    assert cli.cells(["dfxtp_1", "sky130_fd_sc_hd__dfrtp_2"]) == [
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2"]
    assert cli.cells(None) == list(characterise.CELLS)


@pytest.mark.parametrize("name", ["nokit_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__nokit",
                                  "dfxtp_2", "DFXTP_1", "sky130_fd_sc_hd__", ""])
def test_an_unknown_cell_is_named_as_given(name):
    with pytest.raises(cli.CellNameError) as caught:
        cli.cells(["dfxtp_1", name])
    print(f"  {name!r}: {caught.value}")
    assert str(caught.value).startswith(f"unknown cell(s) {name!r}; the cells are dfxtp_1, "
                                        "dfxtp_4, dfrtp_2, dfbbp_1, sdfxtp_2, edfxtp_1")


def test_a_cell_named_twice_is_refused():
    with pytest.raises(cli.CellNameError, match="named twice"):
        cli.cells(["dfxtp_1", "sky130_fd_sc_hd__dfxtp_1"])


@pytest.mark.parametrize("command", ["characterise", "extract"])
def test_cells_of_the_command_checked_before_anything_runs(monkeypatch, capsys, command):
    from wotau import extract
    print(f"wotau {command} --cells nokit_fd_sc_hd__dfxtp_1, then --cells with no name")
    monkeypatch.setattr(characterise, "run", _no_ngspice)
    monkeypatch.setattr(extract, "extract_all", _no_ngspice)
    corner = ["--corner", CORNER] if command == "characterise" else []
    assert cli.main([command, *corner, "--cells", "nokit_fd_sc_hd__dfxtp_1"]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"wotau {command}: unknown cell(s) 'nokit_fd_sc_hd__dfxtp_1'; the cells are")
    with pytest.raises(SystemExit) as caught:
        cli.main([command, *corner, "--cells"])
    err = capsys.readouterr().err
    with capsys.disabled():
        print(f"  exit {caught.value.code}: {err.strip().splitlines()[-1]}")
    assert caught.value.code == 2 and "--cells: expected at least one argument" in err


# wotau liberty --out


def _reads_nothing(monkeypatch):
    from wotau import corner
    monkeypatch.setattr(liberty, "read_measured", _no_ngspice)
    monkeypatch.setattr(corner, "setup", _no_ngspice)


def test_liberty_out_that_is_a_file_refused_before_reading(monkeypatch, tmp_path, capsys):
    print("wotau liberty --out naming a file, then a folder under that file")
    _reads_nothing(monkeypatch)
    file = tmp_path / "taken"
    file.write_text("not a folder\n")
    assert cli.main(["liberty", "--corner", CORNER, "--out", str(file)]) == 2
    err = capsys.readouterr().err
    assert err == f"wotau liberty: output folder {file} is a file\n"
    assert cli.main(["liberty", "--corner", CORNER, "--out", str(file / "lib")]) == 2
    err = capsys.readouterr().err
    with capsys.disabled():
        print(f"  {err.strip()}")
    assert err == f"wotau liberty: output folder {file / 'lib'} cannot be made: {file} is a file\n"
    assert file.read_text() == "not a folder\n"


def test_liberty_and_characterise_give_the_same_message(monkeypatch, tmp_path, capsys):
    file = tmp_path / "taken"
    file.write_text("not a folder\n")
    monkeypatch.setattr(characterise, "run_jobs", _no_ngspice)
    messages = []
    for command in ("liberty", "characterise"):
        assert cli.main([command, "--corner", CORNER, "--out", str(file / "lib")]) == 2
        messages.append(capsys.readouterr().err.split(": ", 1)[1])
    assert messages[0] == messages[1]


def test_liberty_out_made_where_it_can_be(tmp_path, capsys):
    print("wotau liberty --out a folder two levels below one that exists")
    out = tmp_path / "new" / "lib"
    assert cli.main(["liberty", "--corner", CORNER, "--out", str(out)]) == 0
    assert (out / f"{liberty.library_name(CORNER)}.lib").is_file()


def test_liberty_out_whose_liberty_is_a_folder_refused(monkeypatch, tmp_path, capsys):
    (tmp_path / f"{liberty.library_name(CORNER)}.lib").mkdir()
    monkeypatch.setattr(liberty, "read_measured", _no_ngspice)
    assert cli.main(["liberty", "--corner", CORNER, "--out", str(tmp_path)]) == 2
    assert "is a folder, so the Liberty cannot be written there" in capsys.readouterr().err


# Help


@pytest.mark.parametrize("command", ["corners", "extract", "characterise", "liberty",
                                     "check-constraints", "compare"])
def test_help_names_outputs_and_exit_codes(capsys, command):
    with pytest.raises(SystemExit) as caught:
        cli.main([command, "--help"])
    text = capsys.readouterr().out
    assert caught.value.code == 0
    assert "\noutputs:\n" in text and "\nexit codes:\n" in text
    codes = re.findall(r"^  (\d+) +", text.split("\nexit codes:\n")[1], re.M)
    with capsys.disabled():
        print(f"wotau {command} --help: exit codes {codes}")
    assert codes[0] == "0" and codes[-1] == "130" and "2" in codes
    if command in ("characterise", "check-constraints"):
        assert codes == ["0", "1", "2", "130"]
    if "--corner" in text:
        assert "wotau corners lists" in " ".join(text.split())
    if "--cells" in text:
        assert "dfxtp_1, dfxtp_4, dfrtp_2, dfbbp_1, sdfxtp_2, edfxtp_1" in " ".join(text.split())
