"""Own check of the written setup and hold tables in ngspice."""

import re

import pytest

from wotau import ROOT, characterise, constraint, liberty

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


def _run(path):
    outcomes = characterise.check_constraints(CORNER, path)
    for outcome in outcomes:
        print(f"  {outcome.line() if hasattr(outcome, 'line') else outcome}")
    return outcomes


def test_every_written_table_passes():
    print(f"own check of {LIBRARY.name}, one ngspice process a table")
    tables = constraint.library_constraints(LIBRARY)
    outcomes = _run(LIBRARY)
    errors = [o for o in outcomes if isinstance(o, Exception)]
    assert not errors, errors
    assert {o.key for o in outcomes} == {t.key for t in tables}
    assert all(o.passed for o in outcomes)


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
