"""Interactive ngspice session on a small RC circuit."""

import pytest

from wotau.constraint import _figure
from wotau.ngspice import Session, SimulationError

RC = """* RC step
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.end
"""


def test_measure_and_a_measure_that_may_fail(tmp_path):
    print("one transient, a measure that holds and one that may fail")
    session = Session("rc", RC, tmp_path)
    try:
        lines = session.send("tran 10p 10n\n"
                             "meas tran t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
                             "meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1",
                             may_fail=("never",))
        delay = _figure(lines, "t50")
        print(f"  RC delay to 50%: {delay * 1e12:.1f} ps (ln 2 x 1 ns = 693.1 ps)")
        assert delay == pytest.approx(0.6931e-9 + 5e-12, rel=0.01)
        assert _figure(lines, "never") is None
        assert session.transients == 1
    finally:
        session.close()


def test_an_unexpected_error_fails(tmp_path):
    session = Session("rc", RC, tmp_path)
    try:
        session.send("tran 10p 10n")
        with pytest.raises(SimulationError, match="ngspice printed"):
            session.send("meas tran bad trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1")
    finally:
        session.close()


def test_ngspice_ending_early_fails(tmp_path):
    session = Session("rc", RC, tmp_path)
    with pytest.raises(SimulationError, match="ended early"):
        session.send("quit")
    session.close()


def test_a_sigint_that_pauses_ngspice_is_an_interrupt(tmp_path):
    import os
    import signal
    import threading
    from wotau.ngspice import Interrupted
    print("a long transient, SIGINT to ngspice -p alone after 1 s")
    session = Session("rc", RC, tmp_path)
    timer = threading.Timer(1.0, os.kill, (session.proc.pid, signal.SIGINT))
    timer.start()
    try:
        with pytest.raises(Interrupted) as caught:
            session.send("tran 1p 20u")
    finally:
        timer.cancel()
        session.close()
    log = (tmp_path / "rc.out").read_text()
    print(f"  {caught.value}")
    print("  " + "\n  ".join(line for line in log.splitlines() if "nterrupt" in line or "pause" in line))
    assert not isinstance(caught.value, SimulationError)
    assert "pause requested" in log


def test_a_fatal_error_in_the_deck_fails_at_once(tmp_path):
    print("a deck whose expression ngspice cannot read: the session fails, never waits")
    bad = RC.replace("V1 in 0 PWL(0 0 1n 0 1.01n 1)", "V1 in 0 PWL(0 0 {1n+sgn*2} 0 1.01n 1)")
    with pytest.raises(SimulationError, match="ended early, first error .Cannot compute substitute"):
        Session("bad", bad, tmp_path)
