"""seacdac layout: write each cell's Magic Tcl and draw it in Magic.

Magic runs in build/partial/CELL and writes there the script's log, CELL.mag with the generated
device cells beside it, CELL.gds and CELL.lef. They move to build/tcl, build/mag, build/gds and
build/lef only when Magic has finished, printed its DRC count and written a GDS and a LEF, so a
failed run leaves the earlier outputs as they were and its own files in build/partial/CELL.
"""

import os
import shutil
import sys
from pathlib import Path

from seacdac import design as designs
from seacdac import files
from seacdac.errors import SeacdacError
from seacdac.layout import comparator, magic

CELLS = {"comparator": comparator}
PARTIAL = "partial"


def script(cell, table, out):
    """The Magic Tcl that draws cell when run in out, and its Drawing; nothing is written here.

    Paths in the script are relative to the folder it runs in, so that the same script draws
    into a partial folder for seacdac and into out for a run by hand.
    """
    drawing = CELLS[cell].build(table)
    header = [
        f"# {cell}: written by seacdac layout for design {table['design']['name']}; edit the generator, not this file.",
        f"# Run in {Path(out).resolve()}:",
        f"#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/{cell}.tcl",
        "file mkdir mag gds lef",
        "",
        "# The cell is drawn anew, never loaded from an earlier run.",
        f"file delete -force {{mag/{cell}.mag}}",
        "cd mag",
        "",
    ]
    return "\n".join(header) + drawing.tcl(gds_path=f"../gds/{cell}.gds", lef_path=f"../lef/{cell}.lef"), drawing


def remove(folder):
    try:
        shutil.rmtree(folder)
    except FileNotFoundError:
        pass
    except OSError as error:
        raise SeacdacError(f"cannot remove {folder} ({error.strerror})") from None


def draw(program, cell, text, out):
    """Draw cell in out/partial/cell and move its files into out; return (DRC count, [DRC lines], seconds)."""
    partial = out / PARTIAL / cell
    remove(partial)
    tcl = partial / "tcl" / f"{cell}.tcl"
    files.replace(tcl, text, "Magic script")
    outputs = {"GDS": partial / "gds" / f"{cell}.gds", "LEF": partial / "lef" / f"{cell}.lef"}
    try:
        result = magic.run(program, tcl, tcl.with_suffix(".log"), partial, outputs)
    except SeacdacError as error:
        raise SeacdacError(f"{error}; the earlier outputs in {out} are unchanged") from None

    # GDS and LEF last, so that an interrupted move never leaves a new GDS beside an old script.
    moving = [tcl, tcl.with_suffix(".log"), *sorted((partial / "mag").glob("*.mag")), *outputs.values()]
    for path in moving:
        target = out / path.relative_to(partial)
        try:
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
        except OSError as error:
            raise SeacdacError(f"cannot move {path} to {target} ({error.strerror})") from None
    remove(partial)
    try:
        partial.parent.rmdir()
    except OSError:
        pass  # another cell's partial folder is still there
    return result


def main(arguments, executable=None):
    cells = list(arguments.cells or CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise SeacdacError(f"no layout generator for {', '.join(unknown)} (there is one for {', '.join(CELLS)})")
    table = designs.load(arguments.design)
    out = Path(arguments.out)
    texts = {cell: script(cell, table, out) for cell in cells}

    # Tools and kit first, since a run that cannot start must not touch the earlier outputs.
    program = magic.executable(executable or getattr(arguments, "magic", None))
    magic.rcfile()

    for cell, (text, drawing) in texts.items():
        drc, why, seconds = draw(program, cell, text, out)
        print(f"{out / 'gds' / (cell + '.gds')}: {len(drawing.instances)} devices, {seconds:.1f} s in Magic, "
              f"Magic DRC {drc} errors")
        for line in why[:20]:
            print(f"seacdac layout: warning: {cell}: Magic DRC: {line}", file=sys.stderr)
