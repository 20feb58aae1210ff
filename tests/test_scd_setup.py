"""SCD setup of sdfxtp_2 against a second simulation."""

import math
import re
import subprocess

import pytest

from wotau import ROOT, characterise, kit, nldm
from wotau.corner import parse_name
from wotau.ngspice import SimulationError, run_jobs

CELL = "sky130_fd_sc_hd__sdfxtp_2"
CORNER = "tt_025C_1v80"

#: CLK and SCD 20-80% transitions (ns) of the first grid point, and Q's load (pF), the
#: lightest of the kit's CK-to-Q index
CLK_NS, SCD_NS, LOAD_PF = 0.01, 0.01, 0.0005

#: Offsets around the product's value (ps) at which the second simulation runs
OFFSETS_PS = [-6.0, -4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 6.0]

#: Allowed difference (ps) between the product's value and the second simulation's crossing
AGREE_PS = 1.0

DECK = """* SCD setup, SCE held high, D held low: a second simulation
{header}
.include "{netlist}"
.option method=gear reltol=1e-4
.param setup=0
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VSCE SCE 0 1.8
VD D 0 0
* clock: a rising edge at 2 ns stores SCD low, the measured one has its 50% point at 12 ns
VCLK CLK 0 PWL(0 0 {{2n-{clk}/2}} 0 {{2n+{clk}/2}} 1.8 6n 1.8 {{6n+{clk}}} 0
+ {{12n-{clk}/2}} 0 {{12n+{clk}/2}} 1.8)
VSCD SCD 0 PWL(0 0 {{12n-setup-{scd}/2}} 0 {{12n-setup+{scd}/2}} 1.8)
X1 {ports} {cell}
CQ Q 0 {load}
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

RUN = """alterparam setup={setup}
reset
tran 0.5p 14n
meas tran ckq{n} trig v(CLK) val=0.9 rise=2 targ v(Q) val=0.9 rise=1 td=10n
meas tran end{n} find v(Q) at=13.99n
destroy all"""


def _second_simulation(offsets_ps, tmp_path):
    """CK-to-Q (ps) at each setup, and with SCD far ahead, from one batch ngspice run."""
    corner = parse_name(CORNER)
    netlist = characterise.netlist_path(CELL)
    ports = re.search(rf"^\.subckt {CELL} (.*)$", netlist.read_text(), re.M)[1]
    full = 1 / 0.6
    setups = [1000.0] + list(offsets_ps)
    runs = "\n".join(RUN.format(setup=f"{s * 1e-12:.6e}", n=n) for n, s in enumerate(setups))
    deck = DECK.format(header=corner.model_header(), netlist=netlist, ports=ports, cell=CELL,
                       clk=f"{CLK_NS * full:.6g}n", scd=f"{SCD_NS * full:.6g}n",
                       load=f"{LOAD_PF}p", runs=runs)
    path = tmp_path / "scd_setup.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          timeout=None, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for name, value in re.findall(r"^\s*(ckq\d+|end\d+)\s*=\s*([-+.\deE]+)", done.stdout, re.M):
        found[name] = float(value)
    ckq = []
    for n in range(len(setups)):
        if f"end{n}" not in found:
            raise AssertionError(f"run {n}: no final level of Q in the second simulation")
        stored = found[f"end{n}"] > 1.62 and f"ckq{n}" in found
        ckq.append(found[f"ckq{n}"] * 1e12 if stored else math.inf)
    return ckq[0], ckq[1:]


def _crossing(values_ps, ckq_ps, limit_ps):
    """The setup where CK-to-Q falls to the limit, by linear interpolation between runs."""
    pairs = sorted(zip(values_ps, ckq_ps))
    for (v0, c0), (v1, c1) in zip(pairs, pairs[1:]):
        if c0 > limit_ps >= c1:
            if math.isinf(c0):
                return v1
            return v0 + (c0 - limit_ps) / (c0 - c1) * (v1 - v0)
    return None


def test_crossing_by_hand():
    print("CK-to-Q 400, 330, 310 ps at 0, 2, 4 ps; limit 320 ps: 3 ps")
    assert _crossing([4.0, 0.0, 2.0], [310.0, 400.0, 330.0], 320.0) == pytest.approx(3.0)
    assert _crossing([0.0, 2.0], [math.inf, 300.0], 320.0) == 2.0
    assert _crossing([0.0, 2.0], [300.0, 290.0], 320.0) is None


def test_scd_setup_agrees_with_a_second_simulation(tmp_path):
    corner = parse_name(CORNER)
    header = kit.header_facts(CORNER)
    thresholds = nldm.Thresholds.from_header(header)
    structure = kit.cell_structure(CORNER, CELL)
    load = characterise.constraint_load(CELL, structure, header)
    assert load.load_pf == LOAD_PF
    (timing,) = [t for t, pin, _, _ in characterise.constraint_arcs(structure, load, header)
                 if pin == "SCD" and t.timing_type == "setup_rising"]
    jobs = [job for job in characterise.constraint_jobs(
        CELL, load, timing, "SCD", [CLK_NS], [SCD_NS], corner, corner.model_header(),
        thresholds, 10.0) if job.arc.edge == "rise"]
    print(f"product search of {jobs[0].name} at CLK {CLK_NS} ns, SCD {SCD_NS} ns")
    (result,) = run_jobs(jobs, tmp_path / "runs", 1, label="SCD setup")
    if isinstance(result, SimulationError):
        pytest.fail(f"SCD setup disagrees with the second simulation: the product's search "
                    f"found no value ({result})")
    value = result.values_ps[0][0]

    print(f"second simulation around the product's {value:.2f} ps")
    nominal, ckq = _second_simulation([value + d for d in OFFSETS_PS], tmp_path)
    limit = nominal * 1.10
    for d, c in zip(OFFSETS_PS, ckq):
        print(f"  setup {value + d:8.2f} ps  CK-to-Q {c:8.2f} ps")
    crossing = _crossing([value + d for d in OFFSETS_PS], ckq, limit)
    print(f"  nominal {nominal:.2f} ps, limit {limit:.2f} ps, crossing {crossing}")
    assert crossing is not None and abs(crossing - value) <= AGREE_PS, (
        f"SCD setup disagrees with the second simulation: the product wrote {value:.2f} ps, "
        f"the second simulation crosses 10% push-out at {crossing} ps")
