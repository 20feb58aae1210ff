"""WOTAU (Window-Offset Tau)."""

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
