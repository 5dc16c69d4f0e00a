"""seacdac layout: write each cell's Magic Tcl and draw it in Magic.

Writes build/tcl/CELL.tcl, which saves build/mag/CELL.mag with the generated device cells beside it
and build/gds/CELL.gds. Magic is $SEACDAC_MAGIC, else magic on the PATH.
"""

import os
from pathlib import Path

from seacdac import design as designs
from seacdac.errors import SeacdacError
from seacdac.layout import comparator, magic

CELLS = {"comparator": comparator}


def script(cell, table, out):
    """The Magic Tcl that draws cell into out (build/mag, build/gds); nothing is written here."""
    out = Path(out).resolve()
    drawing = CELLS[cell].build(table)
    text = drawing.tcl(gds_path=f"{{{out / 'gds' / (cell + '.gds')}}}")
    mag = out / "mag"
    header = (f"# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc {out / 'tcl' / (cell + '.tcl')}\n"
              f"file mkdir {{{mag}}} {{{out / 'gds'}}}\n"
              f"file delete -force {{{mag / (cell + '.mag')}}}\n"
              f"cd {{{mag}}}\n")
    return header + text, drawing


def main(arguments, executable=None):
    cells = list(arguments.cells or CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise SeacdacError(f"no layout generator for {', '.join(unknown)} (there is one for {', '.join(CELLS)})")
    table = designs.load(arguments.design)
    out = Path(arguments.out)
    texts = {cell: script(cell, table, out) for cell in cells}
    program = magic.executable(executable or getattr(arguments, "magic", None))
    (out / "tcl").mkdir(parents=True, exist_ok=True)
    for cell, (text, drawing) in texts.items():
        path = out / "tcl" / f"{cell}.tcl"
        partial = path.with_suffix(".tcl.partial")
        partial.write_text(text)
        os.replace(partial, path)
        drc, why, seconds = magic.run(program, path, path.with_suffix(".log"), out / "gds" / f"{cell}.gds")
        print(f"{out / 'gds' / (cell + '.gds')}: {len(drawing.instances)} devices, {seconds:.1f} s in Magic, "
              f"Magic DRC {'not run' if drc is None else f'{drc} errors'}")
        for line in why[:20]:
            print(f"  drc: {line}")
