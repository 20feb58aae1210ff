"""Own check of the written setup and hold tables in ngspice."""

import re

import pytest

from wotau import ROOT, characterise, constraint, liberty
from wotau.corner import PROJECT_CORNERS

CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"{liberty.library_name(CORNER)}.lib"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def _dfxtp_only() -> str:
    """The written Liberty cut to dfxtp_1, which keeps the planted cases short."""
    text = LIBRARY.read_text()
    for cell in re.findall(r'^  cell \("([^"]+)"\) \{$', text, re.M):
        if cell != DFXTP:
            start = text.index(f'  cell ("{cell}") {{')
            text = text[:start] + text[text.index("\n  }\n", start) + len("\n  }\n"):]
    return text


def _run(path, corner=CORNER):
    outcomes = characterise.check_constraints(corner, path)
    for outcome in outcomes:
        print(f"  {outcome.line() if hasattr(outcome, 'line') else outcome}")
    return outcomes


def test_every_written_table_passes():
    print(f"own check of {LIBRARY.name}, one ngspice process a table")
    tables = constraint.library_constraints(LIBRARY)
    outcomes = _run(LIBRARY, CORNER)
    errors = [o for o in outcomes if isinstance(o, Exception)]
    assert not errors, errors
    assert {o.key for o in outcomes} == {t.key for t in tables}
    assert all(o.passed for o in outcomes)


# The new corners take the fixed sample, which keeps CI within its time
@pytest.mark.parametrize("corner", PROJECT_CORNERS)
def test_the_fixed_sample_passes(corner):
    library = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
    print(f"own check of the fixed sample of {library.name}")
    sample = characterise.fixed_sample(constraint.library_constraints(library))
    outcomes = [o for o in characterise.check_constraints(corner, library, sample=True)]
    for outcome in outcomes:
        print(f"  {outcome.line() if hasattr(outcome, 'line') else outcome}")
    errors = [o for o in outcomes if isinstance(o, Exception)]
    assert not errors, errors
    assert {o.key for o in outcomes} == {t.key for t in sample}
    assert all(o.passed for o in outcomes)


@pytest.mark.parametrize("order", [1, -1])
def test_the_fixed_sample_keeps_dfxtp_1_whole_and_the_first_of_each_other_cell(order):
    from types import SimpleNamespace as Table
    tables = [Table(cell=DFXTP, key="a"), Table(cell="sky130_fd_sc_hd__dfxtp_4", key="b"),
              Table(cell=DFXTP, key="c"), Table(cell="sky130_fd_sc_hd__dfxtp_4", key="d"),
              Table(cell="sky130_fd_sc_hd__edfxtp_1", key="e")][::order]
    kept = [t.key for t in characterise.fixed_sample(tables)]
    print(f"  order {order}: kept {kept}")
    assert kept == (["a", "b", "c", "e"] if order == 1 else ["e", "d", "c", "a"])


def test_a_doubled_setup_fails(tmp_path):
    print("the setup rise table written twice as large: the step past it still meets the push-out")
    text = _dfxtp_only()
    start = text.index('timing_type : "setup_rising"') if 'timing_type : "setup_rising"' in text \
        else text.index("timing_type : setup_rising")
    group = text.rfind("timing", 0, start)
    block = text.index("rise_constraint", group)
    values = text.index("values", block)
    end = text.index(";", values)
    doubled = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                     lambda m: repr(2 * float(m[0])), text[values + len("values"):end])
    path = tmp_path / LIBRARY.name
    path.write_text(text[:values + len("values")] + doubled + text[end:])
    outcomes = _run(path)
    failed = [o.key for o in outcomes if not isinstance(o, Exception) and not o.passed]
    assert failed == [f"{DFXTP}/D-CLK/setup_rising/rise_constraint"]


def _with_values(text: str, timing_type: str, table: str, rows_ps) -> str:
    """text with one table of dfxtp_1's D pin given other values (ps)."""
    group = text.index(f"timing_type : {timing_type};")
    values = text.index("values", text.index(table, group))
    end = text.index(";", values)
    lines = ", \\\n".join(
        "            \"" + ", ".join(repr(v / 1000) for v in row) + "\"" for row in rows_ps)
    return text[:values] + "values ( \\\n" + lines + " \\\n          )" + text[end:]


#: The pass/fail edge of the setup tables of dfxtp_1 (ps), from the definition study
#: (reports/constraint-study/dfxtp_1-tt_025C_1v80.md, commit 82611b0). That study ran the
#: earlier constraint deck, whose tables lie within 1.55 ps of today's.
PASS_FAIL_SETUP_PS = {
    "rise_constraint": [[46.1, 152.6, 211.6], [-12.6, 83.0, 134.8], [-18.3, 72.8, 121.6]],
    "fall_constraint": [[104.0, 323.4, 639.3], [2.4, 217.4, 530.4], [-57.8, 155.3, 465.4]],
}


def test_a_setup_at_the_pass_fail_edge_fails(tmp_path):
    print("both setup tables written at the pass/fail edge: CK-to-Q at the value is beyond "
          "the push-out")
    text = _dfxtp_only()
    for table, rows in PASS_FAIL_SETUP_PS.items():
        text = _with_values(text, "setup_rising", table, rows)
    path = tmp_path / LIBRARY.name
    path.write_text(text)
    outcomes = _run(path)
    assert not any(isinstance(o, Exception) for o in outcomes), outcomes
    failed = {o.key: o for o in outcomes if not o.passed}
    assert sorted(failed) == [f"{DFXTP}/D-CLK/setup_rising/{t}" for t in sorted(PASS_FAIL_SETUP_PS)]
    assert not any(case.meets for o in failed.values() for case in o.cases)


def test_swapped_data_edges_fail(tmp_path):
    print("rise_constraint and fall_constraint swapped in every table: each table fails")
    text = _dfxtp_only().replace("rise_constraint", "@").replace("fall_constraint", "rise_constraint")
    path = tmp_path / LIBRARY.name
    path.write_text(text.replace("@", "fall_constraint"))
    outcomes = _run(path)
    assert len(outcomes) == 4
    assert not any(isinstance(o, Exception) or o.passed for o in outcomes)


def test_a_library_without_constraints_fails(tmp_path):
    path = tmp_path / "none.lib"
    path.write_text('library (none) {\n  cell ("sky130_fd_sc_hd__dfxtp_1") {\n  }\n}\n')
    with pytest.raises(characterise.CharacteriseError, match="no setup_rising or hold_rising"):
        characterise.check_constraints(CORNER, path)
