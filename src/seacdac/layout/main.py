"""seacdac layout: write each cell's Magic Tcl and draw it in Magic.

Writes build/tcl/CELL.tcl, which saves build/mag/CELL.mag with the generated device cells beside it,
build/gds/CELL.gds and build/lef/CELL.lef. Magic is $SEACDAC_MAGIC, else magic on the PATH.
"""

import sys
from pathlib import Path

from seacdac import design as designs
from seacdac import files
from seacdac.errors import SeacdacError
from seacdac.layout import comparator, magic

CELLS = {"comparator": comparator}


def script(cell, table, out):
    """The Magic Tcl that draws cell into out/mag and out/gds, and its Drawing; nothing is written here."""
    out = Path(out).resolve()
    drawing = CELLS[cell].build(table)
    mag, tcl = out / "mag", out / "tcl" / f"{cell}.tcl"
    header = [
        f"# {cell}: written by seacdac layout for design {table['design']['name']}; edit the generator, not this file.",
        f"# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc {tcl}",
        f"file mkdir {{{mag}}} {{{out / 'gds'}}} {{{out / 'lef'}}}",
        "",
        "# The cell is drawn anew, never loaded from an earlier run.",
        f"file delete -force {{{mag / (cell + '.mag')}}}",
        f"cd {{{mag}}}",
        "",
    ]
    return "\n".join(header) + drawing.tcl(gds_path=out / "gds" / f"{cell}.gds", lef_path=out / "lef" / f"{cell}.lef"), drawing


def main(arguments, executable=None):
    cells = list(arguments.cells or CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise SeacdacError(f"no layout generator for {', '.join(unknown)} (there is one for {', '.join(CELLS)})")
    table = designs.load(arguments.design)
    out = Path(arguments.out)
    texts = {cell: script(cell, table, out) for cell in cells}
    program = magic.executable(executable or getattr(arguments, "magic", None))
    for cell, (text, drawing) in texts.items():
        path = out / "tcl" / f"{cell}.tcl"
        files.replace(path, text, "Magic script")
        lef = out / "lef" / f"{cell}.lef"
        lef.unlink(missing_ok=True)
        drc, why, seconds = magic.run(program, path, path.with_suffix(".log"), out / "gds" / f"{cell}.gds")
        if not lef.is_file() or lef.stat().st_size == 0:
            raise SeacdacError(f"Magic wrote no LEF to {lef}; see {path.with_suffix('.log')}")
        print(f"{out / 'gds' / (cell + '.gds')}: {len(drawing.instances)} devices, {seconds:.1f} s in Magic, "
              f"Magic DRC {'not run' if drc is None else f'{drc} errors'}")
        for line in why[:20]:
            print(f"seacdac layout: warning: {cell}: Magic DRC: {line}", file=sys.stderr)
