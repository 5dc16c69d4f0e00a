"""The seacdac command line."""

import argparse
import sys

from seacdac.errors import SeacdacError


def _netlist(arguments):
    from seacdac import netlist

    for path in netlist.build(arguments.design, arguments.cells or netlist.CELLS, arguments.out):
        print(path)


def _size(arguments):
    from seacdac import sizing

    table = sizing.write(arguments.matching, arguments.design)
    pair = table["device"]["input"]
    print(f"input pair {pair['model']} W = {pair['w']:g} um, L = {pair['l']:g} um, "
          f"offset {table['sizing']['pair_offset_mv']:.3f} mV for a target of {table['sizing']['pair_offset_target_mv']} mV")
    print(arguments.design)


def _match(arguments):
    from seacdac import matching

    matching.main(arguments)


def _layout(arguments):
    from seacdac.layout import main as layout_main

    layout_main.main(arguments)


def _symmetry(arguments):
    from seacdac.layout import symmetry

    passed, text = symmetry.check(arguments.netlist)
    print(text)
    if not passed:
        raise SeacdacError(f"{arguments.netlist}: the couplings of the differential pairs are asymmetric")


def _plot(arguments):
    from seacdac import plots

    plots.main(arguments)


def parser():
    top = argparse.ArgumentParser(prog="seacdac", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("match", help="measure device mismatch on the kit's models")
    command.add_argument("--out", default="data/matching.json")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: the cores)")
    command.add_argument("--work", default="build/match", help="run folder")
    command.set_defaults(run=_match)

    command = commands.add_parser("size", help="pick device sizes and write the design file")
    command.add_argument("--matching", default="data/matching.json")
    command.add_argument("--design", default="design/sar10.toml")
    command.set_defaults(run=_size)

    command = commands.add_parser("netlist", help="render cell netlists from the design file")
    command.add_argument("cells", nargs="*")
    command.add_argument("--design", default="design/sar10.toml")
    command.add_argument("--out", default="build/netlists")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write Magic Tcl and draw the cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--design", default="design/sar10.toml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=_layout)

    command = commands.add_parser("symmetry", help="compare the couplings of the p and n sides of an extracted netlist")
    command.add_argument("netlist")
    command.set_defaults(run=_symmetry)

    command = commands.add_parser("plot", help="draw the Pelgrom fit and the histogram of the offset samples")
    command.add_argument("plots", nargs="*", help="matching, offset or both (default: both)")
    command.add_argument("--matching", default="data/matching.json",
                         help="matching data from seacdac match (default: %(default)s)")
    command.add_argument("--offset-runs", default="build/signoff/sar_core.sim.offset/spec",
                         help="folder that 'signoff sim signoff/sar_core.toml offset --corner tt --samples 40' "
                              "leaves, with values.csv and a folder per sample (default: %(default)s)")
    command.add_argument("--out", default="build/plots", help="folder of the PNG files (default: %(default)s)")
    command.set_defaults(run=_plot)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except SeacdacError as error:
        print(f"seacdac {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0
