"""The pending list that CI reads."""

import pytest

from wotau import pending


def _list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# Open items\n\n" + "\n".join(rows) + "\n")
    return path


def test_the_committed_list_names_no_gate():
    rows = pending.check()
    print(f"signoff/pending: {len(rows)} rows")
    assert rows


def test_rows_that_name_no_gate_pass(tmp_path):
    path = _list(tmp_path, "part:mtbf  mtbf.py is not built yet (issue 23)",
                 "arc:sky130_fd_sc_hd__dfxtp_1/*/CLK-CLK/min_pulse_width  not built yet")
    assert [row.key for row in pending.check(path)] == [
        "part:mtbf", "arc:sky130_fd_sc_hd__dfxtp_1/*/CLK-CLK/min_pulse_width"]


@pytest.mark.parametrize("row, gate", [
    ("part:metastability  tau fit, T0, and the CI check of fitted tau on unseen offsets",
     "held-out offsets"),
    ("part:metastability  the held-out gate for every written cell", "held-out offsets"),
    ("part:path-replay  wotau replay of the examples, and its CI comparison with STA",
     "comparison with STA"),
    ("part:path-replay  replayed paths within 10% of OpenSTA's arrival", "comparison with STA"),
    ("flow:check  the kit median of delays and slews at 11%", "kit median"),
    ("wotau:reference:tt_025C_1v80  11% against 10%", "the key"),
    ("heldout:dfxtp_1  5.2% against 5%", "the key"),
    ("replay:sync2  12% against 10%", "the key"),
])
def test_a_row_that_names_an_accuracy_gate_is_refused(tmp_path, row, gate):
    print(f"refused: {row}")
    path = _list(tmp_path, "part:mtbf  not built yet", row)
    with pytest.raises(pending.PendingError, match=f"line 4: .* names .*{gate}"):
        pending.check(path)


def test_a_row_without_a_reason_or_with_a_bad_key_fails(tmp_path):
    for row in ("part:mtbf", "part:mtbf   ", "-part  reason", "part mtbf"):
        print(f"garbled: {row!r}")
        path = _list(tmp_path, row)
        if row == "part mtbf":
            assert pending.read(path)[0].reason == "mtbf"
            continue
        with pytest.raises(pending.PendingError, match="not a key and a reason"):
            pending.read(path)


def test_a_row_twice_or_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="appear twice"):
        pending.read(_list(tmp_path, "part:mtbf  one", "part:mtbf  two"))
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.read(tmp_path / "none")


def test_the_command_exits_1_on_a_gate_and_0_on_a_clean_list(tmp_path, capsys):
    assert pending.main([str(_list(tmp_path, "replay:sync2  12%"))]) == 1
    assert "names an accuracy gate" in capsys.readouterr().err
    assert pending.main([str(_list(tmp_path, "part:mtbf  not built yet"))]) == 0
    assert pending.main([str(tmp_path / "none")]) == 1
