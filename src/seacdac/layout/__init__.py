"""Layout generators for the cells of seacdac.

Python places the kit's generated devices, draws rings, wells and wires, and writes Magic Tcl; Magic
draws the cell and writes its .mag, GDS and LEF. Each cell has a module (comparator.py) built on the
shared helpers for devices (mos), placement (place), routing (route) and the Tcl (draw).
"""
