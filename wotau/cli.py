"""The wotau command."""

from __future__ import annotations

import argparse
import shlex
import sys
from pathlib import Path

from . import CELLS, TABLE_KINDS, __version__


def job_count(text: str) -> int:
    """A --jobs value: a whole number of at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {count}")
    return count


def _cells(names: list[str] | None) -> list[str]:
    if not names:
        return list(CELLS)
    prefix = "sky130_fd_sc_hd__"
    return [n if n.startswith(prefix) else prefix + n for n in names]


def _corners(args) -> int:
    from . import corner
    if args.new:
        for name in args.new:
            print(corner.describe_new(name), end="")
        return 0
    print(corner.list_text(), end="")
    return 0


def _extract(args) -> int:
    from . import extract
    paths = extract.extract_all(_cells(args.cells), jobs=args.jobs)
    for path in paths:
        print(f"wrote {path}")
    return 0


def _characterise(args) -> int:
    from . import characterise
    command = "wotau " + " ".join(shlex.quote(a) for a in args.words)
    outcome = characterise.run(args.corner, _cells(args.cells), out_dir=args.out,
                               jobs=args.jobs, command=command, update=args.update,
                               tables=args.tables, netlists=args.netlists)
    characterise.report(outcome)
    return 1 if outcome.misses else 0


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
    return 0


def _check_constraints(args) -> int:
    from . import characterise, liberty
    path = args.lib or characterise.ROOT / "lib" / f"{liberty.library_name(args.corner)}.lib"
    print(f"own check of the setup and hold tables in {path}")
    failed = 0
    for outcome in characterise.check_constraints(args.corner, path, jobs=args.jobs):
        if isinstance(outcome, Exception):
            print(f"FAIL  {outcome}")
            failed += 1
        else:
            print(outcome.line())
            failed += not outcome.passed
    print(f"{failed} table(s) failed" if failed else "every table passed")
    return 1 if failed else 0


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
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="wotau", description="Characterise re-extracted sky130_fd_sc_hd flip-flops in ngspice "
                                  "and write Liberty.")
    parser.add_argument("--version", action="version", version=f"wotau {__version__}")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("corners", help="list the kit's shipped corners beside WOTAU's new ones, "
                                       "or check new corner names")
    p.add_argument("--new", nargs="+", metavar="NAME",
                   help="check names as new corners: a VDD and temperature pair that no shipped "
                        "file has, between -40 and 125 C")
    p.set_defaults(run=_corners)

    p = sub.add_parser("extract", help="extract RC netlists of the cells with Magic into netlists/")
    p.add_argument("--cells", nargs="*", help="cells (full or short names); all six if left out")
    p.add_argument("--jobs", type=job_count, default=2, help="Magic processes at a time")
    p.set_defaults(run=_extract)

    p = sub.add_parser("characterise", help="measure the cells at a corner and write its Liberty")
    p.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    p.add_argument("--cells", nargs="*", help="cells (full or short names); all six if left out")
    p.add_argument("--jobs", type=job_count,
                   help="ngspice processes at a time (one a usable core if left out)")
    p.add_argument("--out", type=Path, help="folder for the Liberty (lib/ if left out)")
    p.add_argument("--update", action="store_true",
                   help="keep the other cells of the corner's existing Liberty as they stand")
    p.add_argument("--tables", nargs="+", choices=TABLE_KINDS, metavar="KIND",
                   help="with --update, run only these kinds of job (ckq, constraint, "
                        "capacitance) and take the named cells' other figures from the "
                        "existing Liberty")
    p.add_argument("--netlists", type=Path,
                   help="folder of extracted netlists (netlists/ if left out)")
    p.set_defaults(run=_characterise)

    p = sub.add_parser("liberty", help="write a corner's Liberty again from the figures of a "
                                       "written one, with no ngspice")
    p.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    p.add_argument("--lib", type=Path, help="Liberty to read (the corner's file in lib/ if left out)")
    p.add_argument("--out", type=Path, help="folder for the Liberty (lib/ if left out)")
    p.set_defaults(run=_liberty)

    p = sub.add_parser("check-constraints",
                       help="run each written setup and hold table again at one grid point")
    p.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    p.add_argument("--lib", type=Path, help="Liberty to check (the corner's file in lib/ if left out)")
    p.add_argument("--jobs", type=job_count,
                   help="ngspice processes at a time (one a usable core if left out)")
    p.set_defaults(run=_check_constraints)

    p = sub.add_parser("compare", help="report signoff's comparison of a corner's Liberty with "
                                       "the kit's, per arc class")
    p.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    p.add_argument("--reference", type=Path,
                   help="signoff's reference pairs (build/signoff/wotau/models/"
                        "reference.CORNER.csv if left out)")
    p.add_argument("--signoff-report", type=Path,
                   help="report.json of the signoff run that wrote them (the run folder's "
                        "if left out)")
    p.add_argument("--out", type=Path, help="report folder (reports/flow-check if left out)")
    p.set_defaults(run=_compare)

    args = parser.parse_args(argv)
    args.words = sys.argv[1:] if argv is None else list(argv)
    try:
        return args.run(args)
    except KeyboardInterrupt:
        # Print one line, since run_jobs has ended every worker and its ngspice by now
        print(f"wotau {args.command}: interrupted", file=sys.stderr)
        return 130
    except Exception as error:
        if type(error).__name__.endswith("Error"):
            print(f"wotau {args.command}: {error}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
