"""A corner and its ngspice model header."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kit

#: A corner name or value that cannot be used. kit.py parses and formats the names.
CornerError = kit.CornerNameError


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float  # V
    temp: float  # C

    @property
    def name(self) -> str:
        return kit.format_corner_name(self.process, self.vdd, self.temp)

    def model_header(self, pdk_root: str | Path | None = None) -> str:
        return model_header(self, pdk_root)


def parse_name(name: str) -> Corner:
    """``tt_025C_1v80`` -> Corner('tt', 1.80, 25.0)."""
    return Corner(*kit.parse_corner_name(name))


def model_header(corner: Corner, pdk_root_: str | Path | None = None) -> str:
    """The ngspice model header for a corner: explicit includes, .temp, .param vdd."""
    comb = kit.combined_dir(pdk_root_)
    p = corner.process
    # Explicit includes rather than `.lib sky130.lib.spice tt`: the same devices,
    # parsed in 0.3 s instead of 5 s.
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
