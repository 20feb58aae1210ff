#!/usr/bin/env python3
"""Extraction variants against the kit."""

from __future__ import annotations

import argparse
import csv
import shlex
import shutil
import subprocess
import sys
from pathlib import Path
from statistics import median

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wotau import CELLS, ROOT, extract, script_commit  # noqa: E402

CORNER = "tt_025C_1v80"
LIBRARY = f"wotau_sky130_fd_sc_hd__{CORNER}.lib"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

#: Each variant and the network each kind of net takes
VARIANTS = {
    "before": None,
    "whole network": {"signal": "extracted", "rail": "extracted", "well": "extracted"},
    "supplies shorted": {"signal": "extracted", "rail": "shorted", "well": "shorted"},
    "no resistors": {"signal": "shorted", "rail": "shorted", "well": "shorted"},
    "first rule": {"signal": "extracted", "rail": "ideal metal", "well": "shorted"},
    "licon, diffusion and metal ideal everywhere": {"signal": "ideal contacts and metal",
                                                    "rail": "ideal contacts and metal",
                                                    "well": "shorted"},
    "rule": extract.RULE,
}


def folder_name(variant: str) -> str:
    return variant.replace(" ", "-")


def write_netlists(variant: str, out: Path, before: str) -> None:
    """The six netlists of one variant, from the runs under build/extract/."""
    out.mkdir(parents=True, exist_ok=True)
    version = extract.magic_version()
    for cell in CELLS:
        target = out / f"{cell}.spice"
        if VARIANTS[variant] is None:
            text = subprocess.run(["git", "show", f"{before}:netlists/{cell}.spice"], cwd=ROOT,
                                  check=True, capture_output=True, text=True).stdout
        else:
            base = ROOT / "build" / "extract" / cell
            folders = {"extracted": base, **{run: base / run.replace(" ", "-")
                                             for run in extract.IDEAL_RUNS}}
            runs, conly = extract.read_runs(cell, folders)
            text = extract._postprocess(runs, conly, cell, version, VARIANTS[variant])
        target.write_text(text)


def characterise(variant: str, out: Path, jobs: int) -> None:
    """CK-to-Q tables of the six cells on the variant's netlists, other tables kept."""
    lib = out / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "lib" / LIBRARY, lib / LIBRARY)
    subprocess.run([sys.executable, "-m", "wotau", "characterise", "--corner", CORNER,
                    "--netlists", str(out / "netlists"), "--out", str(lib), "--update",
                    "--tables", "ckq", "--jobs", str(jobs)], cwd=ROOT, check=True)


#: Last lines of a signoff run whose reference pairs are read. A run with --only that
#: leaves no failure ends PARTIAL, and one that misses the kit's median ends FAIL.
VERDICTS = ("PASS", "PARTIAL", "FAIL")


def verdict(output: str, folder: Path) -> str:
    """The last line of a signoff run's output, refused unless it is one of VERDICTS."""
    lines = output.strip().splitlines()
    if not lines:
        raise SystemExit(f"signoff run into {folder} printed nothing, so it has no verdict")
    last = lines[-1].strip()
    words = last.split()
    if len(words) < 2 or words[0] != "SIGNOFF" or words[1] not in VERDICTS:
        raise SystemExit(f"signoff run into {folder} ended {last!r}, not SIGNOFF PASS, "
                         "PARTIAL or FAIL, so its reference pairs are not read")
    return last


def reference(out: Path) -> Path:
    """signoff's comparison of the variant's Liberty with the kit's tables."""
    folder = out / "signoff"

    # Remove the earlier run first, so its reference pairs can never pass for this one's
    if folder.exists():
        print(f"removing the earlier signoff run {folder}", flush=True)
        shutil.rmtree(folder)

    # A variant that misses the kit's median fails the check, which is a figure here
    print(f"signoff reference check into {folder}", flush=True)
    done = subprocess.run(["signoff", "run", "signoff/wotau.toml", "--only", "reference",
                           "-j", "2", "-D", f"libdir={out / 'lib'}", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="", flush=True)
    print(done.stderr, end="", file=sys.stderr, flush=True)
    last = verdict(done.stdout, folder)

    path = folder / "models" / f"reference.{CORNER}.csv"
    if not path.is_file():
        raise SystemExit(f"signoff ended {last!r} but wrote no {path}")
    return path


def medians(path: Path) -> dict[tuple[str, str], float]:
    """Median signed error (%) of each CK-to-Q table, by (cell, table) and (all, table)."""
    errors: dict[tuple[str, str], list[float]] = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row["timing_type"] != "rising_edge" or row["table"] not in TABLES:
                continue
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            if kit == 0:
                raise SystemExit(f"{path}: a kit value of zero in {row}")
            error = 100 * (own - kit) / kit
            errors.setdefault((row["cell"], row["table"]), []).append(error)
            errors.setdefault(("all", row["table"]), []).append(error)
            errors.setdefault((row["cell"], "abs"), []).append(abs(error))
            errors.setdefault(("all", "abs"), []).append(abs(error))
    if not errors:
        raise SystemExit(f"{path}: no CK-to-Q entries")
    return {key: median(values) for key, values in errors.items()}


def report(results: dict[str, dict], runs: dict[str, list[str]], command: str, commit: str) -> str:
    lines = [
        "<!-- Generated by scripts/extraction_variants.py; do not edit. -->",
        "# CK-to-Q of the extraction variants at tt_025C_1v80",
        "",
        f"Written by `{command}` at commit {commit} from these runs:",
        "",
        "| variant | command | commit |",
        "|---|---|---|",
        *(f"| {variant} | `{run[0]}` | {run[1]} |" for variant, run in runs.items()),
        "",
        "Each figure is the median, over the",
        "table's entries, of the signed error of the project's CK-to-Q table against the",
        "kit's, as signoff's `reference` check pairs them (`reference.tt_025C_1v80.csv` of",
        "each variant's run). Only the CK-to-Q tables are compared; the first rule and",
        "the rule were characterised in full, the others in their CK-to-Q tables alone.",
        "",
    ]
    lines += ["## Delays and slews of each cell", "",
              "The median |error| of all four CK-to-Q tables of each cell, the figure that",
              "signoff's `reference` bounds to 10% over the six cells.", "",
              "| variant | " + " | ".join(c.removeprefix("sky130_fd_sc_hd__") for c in CELLS)
              + " | six cells |", "|---|" + "---|" * (len(CELLS) + 1)]
    for variant, figures in results.items():
        lines.append(f"| {variant} | " + " | ".join(f"{figures[(c, 'abs')]:.2f}%" for c in CELLS)
                     + f" | {figures[('all', 'abs')]:.2f}% |")
    lines.append("")
    for cell in ("all", *CELLS):
        title = "All six cells" if cell == "all" else cell
        lines += [f"## {title}", "", "| variant | " + " | ".join(TABLES) + " |",
                  "|---|" + "---|" * len(TABLES)]
        for variant, figures in results.items():
            cells = [f"{figures[(cell, table)]:+.1f}%" for table in TABLES]
            lines.append(f"| {variant} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", default="b5ff977", help="commit of the netlists before")
    parser.add_argument("--variants", nargs="*", default=list(VARIANTS), choices=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes a variant")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "variants")
    parser.add_argument("--report", type=Path,
                        default=ROOT / "reports" / "extraction" / "variants.md")
    parser.add_argument("--skip-runs", action="store_true",
                        help="read the signoff runs already under --out")
    args = parser.parse_args()
    commit = script_commit(__file__)
    command = "python3 scripts/extraction_variants.py " + shlex.join(sys.argv[1:])

    results, runs = {}, {}
    for number, variant in enumerate(args.variants, 1):
        out = args.out / folder_name(variant)
        print(f"variant {number}/{len(args.variants)}: {variant}", flush=True)
        if not args.skip_runs:
            out.mkdir(parents=True, exist_ok=True)
            (out / "run.txt").write_text(f"{command.strip()}\n{commit}\n")
            write_netlists(variant, out / "netlists", args.before)
            characterise(variant, out, args.jobs)
            reference(out)
        results[variant] = medians(out / "signoff" / "models" / f"reference.{CORNER}.csv")
        runs[variant] = (out / "run.txt").read_text().splitlines()
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(results, runs, command.strip(), commit))
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
