"""The wotau command."""

from __future__ import annotations

import argparse
import math
import os
import shlex
import signal
import sys
import textwrap
from pathlib import Path

from . import CELLS, TABLE_KINDS, __version__

PREFIX = "sky130_fd_sc_hd__"

#: Exit codes
DONE, MISS, BAD_INPUT, INTERRUPTED = 0, 1, 2, 130

CORNER_HELP = ("corner name, e.g. tt_025C_1v80; wotau corners lists the kit's corners and "
               "WOTAU's new ones, and a name it lacks must pass wotau corners --new")
CELLS_HELP = ("one or more of " + ", ".join(c.removeprefix(PREFIX) for c in CELLS)
              + f", each with or without the prefix {PREFIX}; all six if left out")
JOBS_HELP = "ngspice processes at a time (one a usable core if left out)"


class CellNameError(ValueError):
    """A --cells name that is not one of the six cells."""


def job_count(text: str) -> int:
    """A --jobs value: a whole number of at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {count}")
    return count


def cells(names: list[str] | None, repeats: bool = False) -> list[str]:
    """The full names of --cells, all six if it was left out; a name that is none of the
    six, full or short, fails, and so does a cell named twice unless repeats are allowed
    (the stages of a chain)."""
    if names is None:
        return list(CELLS)
    chosen, unknown = [], []
    for name in names:
        full = name if name in CELLS else PREFIX + name
        if full not in CELLS:
            unknown.append(name)
        elif full in chosen and not repeats:
            raise CellNameError(f"cell {name} is named twice")
        else:
            chosen.append(full)
    if unknown:
        raise CellNameError(f"unknown cell(s) {', '.join(map(repr, unknown))}; the cells are "
                            f"{', '.join(c.removeprefix(PREFIX) for c in CELLS)}, each with "
                            f"or without the prefix {PREFIX}")
    return chosen


def _corners(args) -> int:
    from . import corner
    if not args.new:
        print(corner.list_text(), end="")
        return DONE

    # Check every name and report each
    refused = 0
    for name in args.new:
        try:
            text = corner.describe_new(name)
        except corner.CornerError as error:
            message = str(error) if name in str(error) else f"{name}: {error}"
            print(f"wotau corners: {message}", file=sys.stderr, flush=True)
            refused += 1
            continue
        print(text, end="", flush=True)
    return BAD_INPUT if refused else DONE


def _extract(args) -> int:
    from . import extract
    paths = extract.extract_all(cells(args.cells), jobs=args.jobs)
    for path in paths:
        print(f"wrote {path}")
    return DONE


def _characterise(args) -> int:
    from . import characterise
    command = "wotau " + " ".join(shlex.quote(a) for a in args.words)
    outcome = characterise.run(args.corner, cells(args.cells), out_dir=args.out,
                               jobs=args.jobs, command=command, update=args.update,
                               tables=args.tables, netlists=args.netlists)
    characterise.report(outcome)
    return MISS if outcome.misses else DONE


def _liberty(args) -> int:
    from . import characterise
    command = ["wotau", "liberty", "--corner", args.corner]
    for option, value in (("--lib", args.lib), ("--out", args.out)):
        if value is not None:
            command += [option, str(value)]
    path, cells = characterise.rewrite(args.corner, args.lib, args.out,
                                       " ".join(shlex.quote(word) for word in command))
    print(f"wrote {path} from the figures of {len(cells)} cell(s)")
    for cell in cells:
        print(f"  written  {cell}")
    return DONE


def _check_constraints(args) -> int:
    from . import characterise, liberty
    path = args.lib or characterise.ROOT / "lib" / f"{liberty.library_name(args.corner)}.lib"
    print(f"own check of the setup and hold tables in {path}")
    failed = 0
    for outcome in characterise.check_constraints(args.corner, path, jobs=args.jobs,
                                                  sample=args.sample):
        if isinstance(outcome, Exception):
            print(f"FAIL  {outcome}")
            failed += 1
        else:
            print(outcome.line())
            failed += not outcome.passed
    print(f"{failed} table(s) failed" if failed else "every table passed")
    return MISS if failed else DONE


def _compare(args) -> int:
    from . import ROOT, compare
    reference = args.reference or compare.reference_path(args.corner)
    signoff_report = args.signoff_report or compare.run_report_path(reference)
    command = ["wotau", "compare", "--corner", args.corner]
    for option, value in (("--reference", args.reference), ("--signoff-report", args.signoff_report),
                          ("--out", args.out)):
        if value is not None:
            command += [option, str(value)]
    result = compare.read_reference(args.corner, reference)
    run = compare.read_signoff_run(signoff_report, args.corner)
    compare.write_report(result, run, args.out or ROOT / "reports" / "flow-check",
                         " ".join(shlex.quote(word) for word in command))
    return DONE


def _metastability(args) -> int:
    from . import metastability
    command = "wotau " + " ".join(shlex.quote(a) for a in args.words)
    if args.low_phase:
        if args.refit or args.check:
            raise CellNameError("--low-phase runs its own steps and fits the corner again, so "
                                "it takes no --refit or --check")
        run = metastability.low_phase(args.corner, cells(args.cells), args.jobs, command,
                                      keep_balance=args.keep_balance)
    elif args.refit and args.check:
        if args.cells is not None or args.jobs is not None or args.keep_balance:
            raise CellNameError("--refit --check fits the committed points of every edge "
                                "again, with no ngspice, so it takes no --cells, --jobs or "
                                "--keep-balance")
        return _refit_check(metastability.refit_check(args.corner))
    elif args.check:
        return _recheck(metastability.recheck(args.corner, cells(args.cells), args.jobs))
    elif args.refit:
        if args.cells is not None or args.jobs is not None:
            raise CellNameError("--refit fits the committed points of every edge again, with "
                                "no ngspice, so it takes neither --cells nor --jobs")
        if args.keep_balance:
            raise CellNameError("--refit runs no steps, so it takes no --keep-balance")
        run = metastability.refit(args.corner, command)
    else:
        run = metastability.measure(args.corner, cells(args.cells), args.jobs, command,
                                    keep_balance=args.keep_balance)
    missed = 0
    for row in run.rows:
        floor = "no floor" if row.floor_k is None else f"floor at k {row.floor_k}"
        if row.status == "fitted":
            print(f"  fitted   {row.cell} D {row.edge}: tau {row.tau_ps:.3f} ps, T0 "
                  f"{row.t0_ps:.4g} ps, {row.points} points from {row.fit_from_s:.3g} to "
                  f"{row.fit_to_s:.3g} s ({floor}) on the {row.side}-value side, RMS "
                  f"{row.rms_ps:.2f} ps; tau_latch {row.tau_latch_ps:.3f} ps, the slave's "
                  f"{row.tau_slave_ps:.3f} ps; sign-off tau {row.tau_s_ps:.3f} ps and T0 "
                  f"{row.t0_s_ps:.4g} ps, the line set by the "
                  f"{'low phase' if row.a_low_ps >= row.a_s_ps else 'clock held high'} "
                  f"(high phase {row.high_s * 1e12:.1f} ps)")
        else:
            missed += 1
            print(f"  missed   {row.cell} D {row.edge}: {row.reason} ({floor})")
    for (cell, edge), found in run.held.items():
        print(_held_text(cell, edge, found))
    for path in run.plots:
        print(f"  plot     {path}")
    for (cell, edge), (transients, processes, cpu_s) in run.costs.items():
        print(f"  cost     {cell} D {edge}: {transients} transients in {processes} processes, "
              f"{cpu_s:.1f} CPU-s, the held-out runs not counted")
    print(f"wrote {run.library} with the constants of every fitted edge")
    return MISS if missed else DONE


def _mtbf(args) -> int:
    import csv

    from . import mtbf as B
    chain_cells = cells(args.chain, repeats=True) if args.chain else cells([args.cell])
    if args.tau is not None or args.t0 is not None:
        if args.tau is None or args.t0 is None or args.corner is not None or args.chain:
            raise B.MtbfError("--tau and --t0 come together, for one cell, with no --corner "
                              "and no --chain")
        given = {edge: B.EdgeConstants(args.tau[i], args.t0[i]) for i, edge in enumerate(B.EDGES)}
        constants = {c: given for c in chain_cells}
        source = "the command line"
    else:
        if args.corner is None:
            raise B.MtbfError("give --corner to read tau and T0 from its Liberty, or --tau and --t0")
        from . import ROOT
        from .liberty import library_name
        path = args.lib or ROOT / "lib" / f"{library_name(args.corner)}.lib"
        constants = {c: B.constants_from_liberty(path, args.corner, c) for c in dict.fromkeys(chain_cells)}
        source = str(path)
    period = 1e12 / B._positive(args.clock_hz, "--clock-hz")
    first = args.first_budget_ps if args.first_budget_ps is not None else period
    longest = max(args.stages, len(chain_cells))

    def stage_cells(n):
        return chain_cells[:n] if n <= len(chain_cells) else chain_cells + [chain_cells[-1]] * (n - len(chain_cells))

    def worst(n, devices):
        by_edge = {}
        for edge in B.EDGES:
            names = stage_cells(n)
            stages = B.chain([(c, constants[c][edge].tau_ps) for c in names], first, period)
            by_edge[edge] = B.ln_mtbf(stages, constants[names[0]][edge].t0_ps, args.clock_hz,
                                      args.data_hz, devices)
        edge = B.worse_edge(by_edge)
        return edge, by_edge[edge], by_edge

    print(f"tau and T0 from {source}; clock {args.clock_hz:g} Hz, data {args.data_hz:g} Hz; the "
          f"first flip-flop settles for {first:g} ps, each later one for a period of {period:g} ps")
    for c in dict.fromkeys(chain_cells):
        print(f"  {c}: " + ", ".join(f"D {e} {constants[c][e].describe()}" for e in B.EDGES))
        if constants[c]["rise"].condition:
            print(f"    {constants[c]['rise'].condition}")
    rows = []
    print("flip-flops  settling (ps)  MTBF (worse edge)")
    for n in range(1, longest + 1):
        edge, value, by_edge = worst(n, 1)
        settle = first + (n - 1) * period
        print(f"{n:>10}  {settle:>13g}  {B.display(value)} (D {edge})")
        rows.append(("chain", n, 1, settle, edge, value, B.log10_s(value)))
    n = len(chain_cells) if args.chain else args.fleet_stages
    print(f"devices in the field, {n} flip-flop(s): a failure somewhere every")
    for devices in args.devices:
        edge, value, _ = worst(n, devices)
        print(f"{devices:>10g}  {B.display(value)} (D {edge})")
        rows.append(("fleet", n, devices, first + (n - 1) * period, edge, value, B.log10_s(value)))
    target = math.log(args.target_years * B.SECONDS_PER_YEAR)
    needed = {}
    for edge in B.EDGES:
        c = chain_cells[0]
        needed[edge] = B.settling_ps(target, constants[c][edge].tau_ps, constants[c][edge].t0_ps,
                                     args.clock_hz, args.data_hz, args.devices[-1])
    edge = max(sorted(needed), key=lambda e: needed[e])
    print(f"settling time for {args.target_years:g} years with {args.devices[-1]:g} device(s), one "
          f"flip-flop of {chain_cells[0]}: {needed[edge]:.1f} ps (D {edge}; D "
          + ", D ".join(f"{e} {needed[e]:.1f}" for e in B.EDGES) + ")")
    rows.append(("solve", 1, args.devices[-1], needed[edge], edge, target, B.log10_s(target)))
    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(("table", "flip_flops", "devices", "settling_ps", "worse_edge",
                             "ln_mtbf_s", "log10_mtbf_s"))
            for row in rows:
                writer.writerow([row[0], row[1], repr(float(row[2])), repr(float(row[3])), row[4],
                                 repr(row[5]), repr(row[6])])
        print(f"wrote {args.csv}")
    return DONE


def _latch(args) -> int:
    from . import characterise, metastability, saddle
    from . import results as files
    command = "wotau " + " ".join(shlex.quote(a) for a in args.words)
    chosen = cells(args.cells)
    if args.check:
        failed = 0
        found = saddle.check(args.corner, chosen, args.jobs)
        for c in found:
            if c.tau_ps is None or c.committed_ps is None or c.tolerance_ps is None:
                text = f"undecided: {c.reason}"
            else:
                text = (f"{c.latch} tau {c.tau_ps:.3f} ps against the committed "
                        f"{c.committed_ps:.3f} ps, {c.tau_ps - c.committed_ps:+.3f} ps (the "
                        f"fits' tolerance {c.tolerance_ps:.3f} ps)")
            print(f"{'pass' if c.passed else 'FAIL'}  {c.cell} {c.latch} D {c.level}: {text}")
            failed += not c.passed
        print(f"{failed} latch tau(s) measured again outside the fits' tolerance"
              if failed else "every latch tau measured again within the fits' tolerance")

        # Hold each committed fit to the master's tau just measured
        by_cell = {}
        for c in found:
            if c.latch == "master":
                by_cell.setdefault(c.cell, []).append(c.tau_ps)
        wrong = 0
        for cell, taus in by_cell.items():
            tau_latch = None if None in taus else max(taus)
            checks = saddle.gross(args.corner, cell, tau_latch)
            for g in checks:
                if g.listed:
                    print(f"list  {cell} D {g.edge}: no fitted tau to check, {g.reason}; "
                          f"pending as {g.listed}")
                    continue
                if g.ratio is None:
                    text = f"undecided: {g.reason or 'no tau_latch measured'}"
                else:
                    text = (f"fitted tau {g.tau_fit_ps:.3f} ps is {g.ratio:.3f} of tau_latch "
                            f"{g.tau_latch_ps:.3f} ps (within 1/{saddle.GROSS_RATIO:g} to "
                            f"{saddle.GROSS_RATIO:g})")
                print(f"{'pass' if g.passed else 'FAIL'}  {cell} D {g.edge}: {text}")
                wrong += not g.passed
            if all(g.listed for g in checks):
                print(f"FAIL  {cell}: no data edge has a fitted tau to check")
                wrong += 1
        print(f"{wrong} fitted tau(s) grossly unlike tau_latch, or none to check" if wrong
              else "every fitted tau within the gross bound of tau_latch")
        return MISS if failed or wrong else DONE
    rows = saddle.measure(args.corner, chosen, args.jobs, command)
    missed = 0
    for row in rows:
        if row.status == "measured":
            print(f"  measured {row.cell} {row.latch} D {row.level}: saddle "
                  f"{row.saddle_v:.4f} V at {row.probe}, tau {row.tau_latch_ps:.3f} ps over "
                  f"{row.window_points} points, {row.transients} transients, "
                  f"{row.cpu_s:.1f} CPU-s")
        else:
            missed += 1
            print(f"  missed   {row.cell} {row.latch} D {row.level}: {row.reason}")
    if files.results_path(args.corner, characterise.RESULTS).exists():
        run = metastability.refit(args.corner, f"{command} (refit with the new tau_latch)")
        for row in run.rows:
            if row.status == "fitted":
                print(f"  sign-off {row.cell} D {row.edge}: tau_s {row.tau_s_ps:.3f} ps, T0_s "
                      f"{row.t0_s_ps:.4g} ps (fit {row.tau_ps:.3f} ps, tau_latch "
                      f"{row.tau_latch_ps:.3f} ps, the slave's {row.tau_slave_ps:.3f} ps)")
        print(f"wrote {run.library} with the sign-off constants of every fitted edge")
    return MISS if missed else DONE


def _refit_check(found) -> int:
    failed = 0
    for cell, edge, differences in found:
        if differences:
            failed += 1
            print(f"FAIL  {cell} D {edge}: " + "; ".join(differences))
        else:
            print(f"pass  {cell} D {edge}: the refit and the Liberty give the committed figures")
    print(f"{failed} edge(s) whose refit or Liberty differs from the committed results"
          if failed else f"all {len(found)} edges refit to the committed figures")
    return MISS if failed else DONE


def _recheck(checks) -> int:
    failed = 0
    for c in checks:
        if c.tau_ps is None:
            text = f"no fit: {c.reason}"
        else:
            text = (f"tau {c.tau_ps:.3f} ps against the committed {c.committed_tau_ps:.3f} ps, "
                    f"{c.tau_ps - c.committed_tau_ps:+.3f} ps (the two fits' 95% intervals "
                    f"+-{c.committed_interval_ps:.3f} and +-{c.interval_ps:.3f} ps add to "
                    f"{c.tolerance_ps:.3f} ps)")
        print(f"{'pass' if c.passed else 'FAIL'}  {c.cell} D {c.edge}: {text}")
        failed += not c.passed
    print(f"{failed} edge(s) measured again outside the committed fit's tau" if failed
          else "every edge measured again lies within the committed fit's tau")
    return MISS if failed else DONE


def _held_text(cell: str, edge: str, found) -> str:
    if isinstance(found, Exception):
        return f"FAIL  {cell} D {edge}: {found}"
    lines = []
    for h in found:
        simulated = "no crossing" if h.simulated_ps is None else f"{h.simulated_ps:.2f} ps"
        lines.append(f"      d {h.d_s:.3e} s: predicted {h.predicted_ps:.2f} ps, simulated "
                     f"{simulated}, error {h.error_ps:+.2f} ps (bound {h.bound_ps:.2f} ps), "
                     f"{100 * h.excess_share:+.1f}% of the excess delay")
    verdict = "pass" if all(h.passed for h in found) else "FAIL"
    return "\n".join([f"{verdict}  {cell} D {edge} held-out offsets"] + lines)


def _heldout(args) -> int:
    from . import metastability
    found = metastability.heldout_gate(args.corner, args.jobs)
    if not found:
        print(f"{args.corner}: the Liberty carries no tau or T0, so no held-out offset is run")
        return DONE
    failed = 0
    for cell, edge, result in found:
        print(_held_text(cell, edge, result))
        failed += isinstance(result, Exception) or not all(h.passed for h in result)
    print(f"{failed} fit(s) failed the held-out gate" if failed else
          f"every fit of {args.corner} passed the held-out gate")
    return MISS if failed else DONE


def epilog(outputs: str, codes: dict[int, str]) -> str:
    """The end of a subcommand's help: what it writes, and its exit codes."""
    lines = ["outputs:"]
    lines += textwrap.wrap(outputs, 76, initial_indent="  ", subsequent_indent="  ")
    lines += ["", "exit codes:"]
    for code, meaning in codes.items():
        lines += textwrap.wrap(meaning, 76, initial_indent=f"  {code:<5d}",
                               subsequent_indent=" " * 7)
    return "\n".join(lines)


def _subcommand(sub, name: str, summary: str, outputs: str, codes: dict[int, str]):
    return sub.add_parser(name, help=summary, description=summary[0].upper() + summary[1:] + ".",
                          epilog=epilog(outputs, codes),
                          formatter_class=argparse.RawDescriptionHelpFormatter)


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="wotau", description="Characterise re-extracted sky130_fd_sc_hd flip-flops in ngspice "
                                  "and write Liberty.")
    parser.add_argument("--version", action="version", version=f"wotau {__version__}")
    sub = parser.add_subparsers(dest="command", required=True)
    interrupted = "interrupted (Ctrl-C, or an ngspice that was interrupted)"
    ctrl_c = "interrupted (Ctrl-C)"

    p = _subcommand(
        sub, "corners", "list the kit's shipped corners beside WOTAU's new ones, or check new "
        "corner names",
        "the list of corners on standard output; with --new, a line on standard output for "
        "each name taken, naming the shipped corner it takes its header from, and a line on "
        "standard error for each name refused",
        {DONE: "done, every name taken", BAD_INPUT: "bad input: a name refused, or a kit that "
         "cannot be read", INTERRUPTED: ctrl_c})
    p.add_argument("--new", nargs="+", metavar="NAME",
                   help="check names as new corners: a VDD and temperature pair that no shipped "
                        "file has, between -40 and 125 C")
    p.set_defaults(run=_corners)

    p = _subcommand(
        sub, "extract", "extract RC netlists of the cells with Magic into netlists/",
        "netlists/<cell>.spice for each cell, and Magic's runs in build/extract/",
        {DONE: "done, every netlist written", BAD_INPUT: "bad input, or an extraction that "
         "failed (the netlists of the other cells are written)", INTERRUPTED: ctrl_c})
    p.add_argument("--cells", nargs="+", metavar="CELL", help=CELLS_HELP)
    p.add_argument("--jobs", type=job_count, default=2, help="Magic processes at a time")
    p.set_defaults(run=_extract)

    p = _subcommand(
        sub, "characterise", "measure the cells at a corner and write its Liberty",
        "the Liberty wotau_sky130_fd_sc_hd__<corner>.lib in the --out folder (lib/ if left "
        "out), the progress "
        "bar on standard error, and what was written, what missed and each job's cost on "
        "standard output; the decks and logs stay in build/runs/<corner>/<invocation>/",
        {DONE: "done, every table written", MISS: "a miss: a table or cell failed and is "
         "left out of the Liberty", BAD_INPUT: "bad input, refused before the first "
         "simulation", INTERRUPTED: interrupted + "; a Liberty is never left half-written"})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--cells", nargs="+", metavar="CELL", help=CELLS_HELP)
    p.add_argument("--jobs", type=job_count, help=JOBS_HELP)
    p.add_argument("--out", type=Path, help="folder for the Liberty (lib/ if left out)")
    p.add_argument("--update", action="store_true",
                   help="keep the other cells of the corner's existing Liberty as they stand")
    p.add_argument("--tables", nargs="+", choices=TABLE_KINDS, metavar="KIND",
                   help="run only these kinds of job (ckq, constraint, capacitance); "
                        "with --update, take the named cells' other figures from the "
                        "existing Liberty, and without it, leave them out of a Liberty "
                        "written outside lib/ (capacitance then among the kinds)")
    p.add_argument("--netlists", type=Path,
                   help="folder of extracted netlists (netlists/ if left out)")
    p.set_defaults(run=_characterise)

    p = _subcommand(
        sub, "liberty", "write a corner's Liberty again from the figures of a written one, "
        "with no ngspice",
        "the Liberty wotau_sky130_fd_sc_hd__<corner>.lib in the --out folder (lib/ if left "
        "out), and the cells "
        "written on standard output",
        {DONE: "done", BAD_INPUT: "bad input: a Liberty that is missing, garbled or not "
         "written by wotau, or an --out that cannot take it; nothing written",
         INTERRUPTED: ctrl_c})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--lib", type=Path, help="Liberty to read (the corner's file in lib/ if left out)")
    p.add_argument("--out", type=Path, help="folder for the Liberty (lib/ if left out)")
    p.set_defaults(run=_liberty)

    p = _subcommand(
        sub, "check-constraints", "run each written setup and hold table again at one grid "
        "point",
        "a line on standard output for each table, the progress bar on standard error, and "
        "the decks and logs in build/runs/<corner>/<invocation>/",
        {DONE: "done, every table passed", MISS: "a miss: a table failed or its run missed",
         BAD_INPUT: "bad input: a Liberty that cannot be read or holds no setup or hold "
         "table", INTERRUPTED: interrupted})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--lib", type=Path, help="Liberty to check (the corner's file in lib/ if left out)")
    p.add_argument("--jobs", type=job_count, help=JOBS_HELP)
    p.add_argument("--sample", action="store_true",
                   help="check the fixed sample only: every table of dfxtp_1 and the first "
                        "table of each other cell")
    p.set_defaults(run=_check_constraints)

    p = _subcommand(
        sub, "compare", "report signoff's comparison of a corner's Liberty with the kit's, "
        "per arc class",
        "the flow-check report in the --out folder (reports/flow-check/ if left out)",
        {DONE: "done", BAD_INPUT: "bad input: a reference or signoff report that is missing "
         "or cannot be read", INTERRUPTED: ctrl_c})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--reference", type=Path,
                   help="signoff's reference pairs (build/signoff/wotau/models/"
                        "reference.CORNER.csv if left out)")
    p.add_argument("--signoff-report", type=Path,
                   help="report.json of the signoff run that wrote them (the run folder's "
                        "if left out)")
    p.add_argument("--out", type=Path, help="report folder (reports/flow-check if left out)")
    p.set_defaults(run=_compare)

    p = _subcommand(
        sub, "latch", "measure the master latch's own tau at its saddle, for each cell and "
        "D level at a corner, and fit the corner's committed points again with it",
        "results/<corner>/latch_tau.csv, then the corner's metastability results and Liberty "
        "written again with the sign-off constants; with --check, nothing",
        {DONE: "done, every cell measured", MISS: "a miss: a cell whose saddle or tau_latch "
         "failed, or with --check a tau_latch outside the fits' tolerance", BAD_INPUT:
         "bad input, refused before the first simulation", INTERRUPTED: interrupted})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--cells", nargs="+", metavar="CELL", help=CELLS_HELP)
    p.add_argument("--jobs", type=job_count, help=JOBS_HELP)
    p.add_argument("--check", action="store_true",
                   help="measure the cells again on the netlists as they stand, writing "
                        "nothing, and fail where a tau_latch differs from the committed one "
                        "by more than the two 95%% intervals of the cell's committed fit")
    p.set_defaults(run=_latch)

    p = _subcommand(
        sub, "metastability", "measure tau and T0 of each cell and data edge at a corner, "
        "or fit the committed points again",
        "results/<corner>/metastability.csv and metastability_points.csv, one plot a fit in "
        "build/metastability/<corner>/, the corner's Liberty in lib/ written again with the "
        "constants, the progress bar on standard error and each fit and held-out offset on "
        "standard output",
        {DONE: "done, every edge fitted", MISS: "a miss: an edge whose balance, steps or fit "
         "failed is left out of the Liberty and named", BAD_INPUT: "bad input, refused "
         "before the first simulation", INTERRUPTED: interrupted})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--cells", nargs="+", metavar="CELL", help=CELLS_HELP)
    p.add_argument("--jobs", type=job_count, help=JOBS_HELP)
    p.add_argument("--refit", action="store_true",
                   help="run the side rule, the fit and T0 again from the committed points, "
                        "with no ngspice")
    p.add_argument("--check", action="store_true",
                   help="measure the cells again on the netlists as they stand, writing "
                        "nothing, and fail where a tau differs from the committed fit's by "
                        "more than the two fits' 95%% intervals added; with --refit, fit "
                        "the committed points again and write the Liberty into a scratch "
                        "folder, writing nothing, and fail where a figure differs from the "
                        "results file")
    p.add_argument("--keep-balance", action="store_true",
                   help="start each edge's steps from its committed balance point and "
                        "decision time; the steps' first pass must give the committed points "
                        "again, or the edge fails; with --low-phase, the low phase's own")
    p.add_argument("--low-phase", action="store_true",
                   help="run each committed fit's balance and steps again with the clock "
                        "falling (t_cq,nom + setup) / 2 after the measured edge, writing "
                        "low_phase.csv and its points, then fit the corner again with them")
    p.set_defaults(run=_metastability)

    p = _subcommand(
        sub, "mtbf", "compute the MTBF of a synchroniser from tau and T0, in log space",
        "tables of MTBF against chain length and fleet size and the settling time a target "
        "needs, on standard output, and with --csv the same as CSV",
        {DONE: "done", BAD_INPUT: "bad input: a constant, rate or count that is not positive "
         "and finite, or a Liberty without both edges' tau and T0"})
    p.add_argument("--corner", help=CORNER_HELP + "; tau and T0 are read from its Liberty")
    p.add_argument("--lib", type=Path, help="the Liberty to read (lib/ of the corner if left out)")
    p.add_argument("--cell", default="dfxtp_1", help="the synchroniser's cell (dfxtp_1 if left out)")
    p.add_argument("--chain", nargs="+", metavar="CELL",
                   help="the cells of a chain, first to last, each stage with its own tau")
    p.add_argument("--tau", nargs=2, type=float, metavar=("RISE", "FALL"),
                   help="tau of D rising and D falling (ps), in place of a Liberty")
    p.add_argument("--t0", nargs=2, type=float, metavar=("RISE", "FALL"),
                   help="T0 of D rising and D falling (ps), in place of a Liberty")
    p.add_argument("--clock-hz", type=float, default=100e6, help="the clock rate (100 MHz)")
    p.add_argument("--data-hz", type=float, default=10e6, help="the data rate (10 MHz)")
    p.add_argument("--first-budget-ps", type=float,
                   help="the settling time of the first flip-flop (a clock period if left out)")
    p.add_argument("--stages", type=job_count, default=4, help="the longest chain of the table (4)")
    p.add_argument("--fleet-stages", type=job_count, default=2,
                   help="the chain length of the fleet table (2)")
    p.add_argument("--devices", nargs="+", type=float, default=[1, 1e3, 1e6],
                   help="fleet sizes (1, 1000 and a million)")
    p.add_argument("--target-years", type=float, default=10.0,
                   help="the MTBF the backward solve aims at (10 years)")
    p.add_argument("--csv", type=Path, help="write the tables as CSV here")
    p.set_defaults(run=_mtbf)

    p = _subcommand(
        sub, "heldout", "run the held-out offsets of every fit that a corner's Liberty carries",
        "a line on standard output for each fit and offset, the progress bar on standard "
        "error, and the decks and logs in build/runs/<corner>/<invocation>/",
        {DONE: "done, every fit within 5% or 2 ps at each held-out offset", MISS: "a fit "
         "missed the gate, or its sides did not carry over", BAD_INPUT: "bad input: a Liberty "
         "or results file that cannot be read, or constants that disagree",
         INTERRUPTED: interrupted})
    p.add_argument("--corner", required=True, help=CORNER_HELP)
    p.add_argument("--jobs", type=job_count, help=JOBS_HELP)
    p.set_defaults(run=_heldout)
    return parser


def _exit_on_late_interrupt(command: str) -> None:
    """Make a Ctrl-C that lands after the command's work print its one line and exit 130.

    Python would print a traceback for it once main has returned. The handler writes
    with os.write and leaves with os._exit, so standard output is flushed first. A SIGINT
    that the caller ignores stays ignored.
    """
    if signal.getsignal(signal.SIGINT) is signal.SIG_IGN:
        return
    for stream in (sys.stdout, sys.stderr):
        try:
            stream.flush()
        except (OSError, ValueError):
            pass
    line = f"wotau {command}: interrupted\n".encode()

    def late(signum, frame):
        os.write(2, line)
        os._exit(INTERRUPTED)

    signal.signal(signal.SIGINT, late)


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    args.words = sys.argv[1:] if argv is None else list(argv)
    try:
        code = args.run(args)
    except KeyboardInterrupt:
        # Print one line, since run_jobs has ended every worker and its ngspice by now
        previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
        print(f"wotau {args.command}: interrupted", file=sys.stderr)
        signal.signal(signal.SIGINT, previous)
        code = INTERRUPTED
    except Exception as error:
        if not type(error).__name__.endswith("Error"):
            raise
        print(f"wotau {args.command}: {error}", file=sys.stderr)
        code = BAD_INPUT

    # Keep the late handler only in the program, which exits once main returns
    if argv is None:
        _exit_on_late_interrupt(args.command)
    return code


if __name__ == "__main__":
    sys.exit(main())
