"""WOTAU (Window-Offset Tau)."""

import subprocess
from pathlib import Path

__version__ = "0.1.0"

#: The project's root: decks/, netlists/, lib/ and signoff/ live here.
ROOT = Path(__file__).resolve().parent.parent

#: The six flip-flops
CELLS = (
    "sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfxtp_4",
    "sky130_fd_sc_hd__dfrtp_2",
    "sky130_fd_sc_hd__dfbbp_1",
    "sky130_fd_sc_hd__sdfxtp_2",
    "sky130_fd_sc_hd__edfxtp_1",
)

#: Kinds of job that characterise --tables runs again
TABLE_KINDS = ("ckq", "constraint", "capacitance")


def head_commit(root: Path = ROOT) -> str:
    """The checkout's short commit; RuntimeError where git cannot name it."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", None) or error
        raise RuntimeError(f"git cannot name the commit in {root}: "
                           f"{str(detail).strip()}") from None
    commit = done.stdout.strip()
    if not commit:
        raise RuntimeError(f"git printed no commit in {root}")
    return commit


def script_commit(script: str) -> str:
    """head_commit for a script, which ends with a one-line message where git cannot name
    the commit."""
    try:
        return head_commit(ROOT)
    except RuntimeError as error:
        raise SystemExit(f"{Path(script).name}: {error}") from None
