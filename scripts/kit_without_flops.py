"""The kit's Liberty without the six flip-flops."""

import argparse
import os
import sys
from pathlib import Path

# Import this checkout's package, not an installed copy of another checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wotau import CELLS, ROOT, kit
from wotau.corner import PROJECT_CORNERS

NAME = Path(__file__).name


def fail(message: str) -> None:
    raise SystemExit(f"{NAME}: {message}")


def whole_lines(text: str, start: int, end: int) -> tuple[int, int]:
    """The span widened to whole lines where the group has its lines to itself."""
    line_start = text.rfind("\n", 0, start) + 1
    if text[line_start:start].strip(" \t") == "":
        start = line_start
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if text[end:line_end].strip() == "":
        end = line_end
    return start, end


def out_folder(out: Path, kit_root: Path) -> Path:
    """The output folder, refused inside the checkout's tracked folders or the kit."""
    folder = out.resolve()
    build = (ROOT / "build").resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(build):
        fail(f"--out {out} is inside the checkout {ROOT} but not under its build/ folder; "
             "name a folder under build/ or outside the checkout")
    if folder.is_relative_to(kit_root.resolve()):
        fail(f"--out {out} is inside the kit {kit_root}; name a folder of your own")
    if folder.exists() and not folder.is_dir():
        fail(f"--out {out} is a file, not a folder")
    return folder


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True,
                        help="a corner the kit ships, for example tt_025C_1v80")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "kit",
                        help="folder to write into (build/kit/ of this checkout if left out)")
    parser.add_argument("--pdk-root", type=Path,
                        help="folder that holds sky130A ($PDK_ROOT if left out)")
    args = parser.parse_args()

    # find the corner's file
    try:
        kit.parse_corner_name(args.corner)
        kit_root = kit.kit_dir(args.pdk_root)
        folder = kit.liberty_dir(args.pdk_root)
        path = kit.liberty_path(args.corner, folder)
    except kit.KitError as error:
        if args.corner in PROJECT_CORNERS:
            fail(f"{error}. {args.corner} is one of WOTAU's new corners, and the kit has "
                 "no gate tables there")
        fail(str(error))
    out = out_folder(args.out, kit_root)
    target = out / f"{path.stem}_without_flops.lib"

    # locate the six groups
    print(f"{NAME}: reading {path}", flush=True)
    try:
        layout = kit._layout(path)
        spans = {cell: kit._cell_span(path, cell) for cell in CELLS}
    except kit.KitError as error:
        fail(f"{error}; nothing written")
    groups = {name: (start, end) for name, start, end in layout.cells}
    for cell, span in spans.items():
        if groups.get(cell) != span:
            fail(f"{path.name}: cell ({cell}) is not a group of the library itself; "
                 "nothing written")

    # cut them out
    text = kit._text(path)
    if path.read_bytes() != text.encode("utf-8"):
        fail(f"{path.name} holds carriage returns or bytes that are not UTF-8, which the "
             "cut would change; nothing written")
    kept, position = [], 0
    for cell, (start, end) in sorted(spans.items(), key=lambda item: item[1]):
        start, end = whole_lines(text, start, end)
        first, last = kit._line(text, start), kit._line(text, end - 1)
        print(f"  removed cell ({cell}): lines {first} to {last}, {end - start} bytes")
        kept.append(text[position:start])
        position = end
    kept.append(text[position:])

    # write through a partial file
    out.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    with open(partial, "w", encoding="utf-8", newline="") as handle:
        handle.write("".join(kept))
    os.replace(partial, target)
    print(f"{NAME}: wrote {target}, {len(layout.cells) - len(CELLS)} of "
          f"{len(layout.cells)} cells kept")


if __name__ == "__main__":
    main()
