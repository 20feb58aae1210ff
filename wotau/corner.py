"""A corner's name, process, VDD and temperature, both ways, and its ngspice model header.

Names follow the kit's files: ``tt_025C_1v80`` is process tt, 25 C, 1.80 V;
``ss_n40C_1v60`` is -40 C.  The model header is composed as explicit
``.include`` lines of ``libs.tech/combined`` (architecture, section 4), not
``.lib sky130.lib.spice tt``, which gives the same devices but parses slower.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"^(?P<proc>[a-z]{2})_(?:(?P<neg>n)(?P<ntemp>\d{2})|(?P<temp>\d{3}))C_(?P<v>\d)v(?P<mv>\d{2})$")


class CornerError(ValueError):
    """A corner name or value that cannot be used."""


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float  # V
    temp: float  # C

    @property
    def name(self) -> str:
        return format_name(self.process, self.vdd, self.temp)

    def model_header(self, pdk_root: str | Path | None = None) -> str:
        return model_header(self, pdk_root)


def parse_name(name: str) -> Corner:
    """``tt_025C_1v80`` -> Corner('tt', 1.80, 25.0).  An unknown process fails."""
    m = _NAME.match(name)
    if not m:
        raise CornerError(f"corner name {name!r} is not PROCESS_TTTC_VvMM (e.g. tt_025C_1v80)")
    proc = m["proc"]
    if proc not in PROCESSES:
        raise CornerError(f"corner {name!r}: unknown process {proc!r}; sky130A has {', '.join(PROCESSES)}")
    temp = -float(m["ntemp"]) if m["neg"] else float(m["temp"])
    if m["neg"] and temp == 0:
        raise CornerError(f"corner {name!r}: n00C is not a temperature")
    vdd = int(m["v"]) + int(m["mv"]) / 100
    return Corner(proc, round(vdd, 2), temp)


def format_name(process: str, vdd: float, temp: float) -> str:
    """Corner('tt', 1.8, 25) -> ``tt_025C_1v80``; the inverse of parse_name."""
    if process not in PROCESSES:
        raise CornerError(f"unknown process {process!r}")
    t = int(round(temp))
    if abs(t - temp) > 1e-9:
        raise CornerError(f"temperature {temp} C is not a whole degree")
    cv = int(round(vdd * 100))
    if abs(cv - vdd * 100) > 1e-6:
        raise CornerError(f"VDD {vdd} V is not a whole 10 mV")
    tpart = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    return f"{process}_{tpart}C_{cv // 100}v{cv % 100:02d}"


def pdk_root(pdk_root: str | Path | None = None) -> Path:
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    if not str(root) or not (root / "sky130A").is_dir():
        raise CornerError(f"PDK_ROOT={str(root)!r} has no sky130A folder")
    return root


def model_header(corner: Corner, pdk_root_: str | Path | None = None) -> str:
    """The ngspice model header for a corner: explicit includes, .temp, .param vdd."""
    comb = pdk_root(pdk_root_) / "sky130A" / "libs.tech" / "combined"
    p = corner.process
    files = [
        f"continuous/parameters_fet_{p}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{p}.spice",
        f"corners/{p}/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    lines = [f"* model header for {corner.name}: sky130A libs.tech/combined, process {p}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in files:
        path = comb / f
        if not path.is_file():
            raise CornerError(f"model file missing: {path}")
        lines.append(f'.include "{path}"')
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"
