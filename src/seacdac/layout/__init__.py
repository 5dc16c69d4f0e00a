"""Layout generators: Python places and routes, Magic draws the kit's devices.

One module per cell (comparator.py; the CDAC and sar_core come later) builds a Drawing with
the shared helpers: geometry (rectangles in nm), mos (the kit generator's geometry and the
straps that bring each terminal to a pin), place (groups in guard rings, rows, wells),
route (over-the-cell routing on metal3 and metal4) and draw (the Magic Tcl). magic runs it.
"""
