"""The seacdac command line."""

import argparse
import sys
from importlib.metadata import PackageNotFoundError, version
from pathlib import Path

from seacdac.errors import SeacdacError

# Exit status after Ctrl-C.
INTERRUPTED = 130


def _netlist(arguments):
    from seacdac import netlist

    for path in netlist.build(arguments.design, arguments.cells or netlist.CELLS, arguments.out):
        print(path)


def _size(arguments):
    from seacdac import sizing

    _, lines = sizing.write(arguments.matching, arguments.design, arguments.plan, arguments.switch)
    print("\n".join(lines))
    print(f"design written to {arguments.design}")


def _command_line(arguments):
    return " ".join(["seacdac", *arguments.words])


def _plan(arguments):
    from seacdac import planner, plots

    coverage = planner.compute(arguments)
    labels = [step.label for step in coverage.steps]
    plots.coverage(coverage.bits, labels, coverage.redundancy, coverage.inputs, coverage.codes, coverage.missing,
                   arguments.plot, share=coverage.share, source=_command_line(arguments))
    planner.finish(arguments, coverage)


def _match(arguments):
    from seacdac import matching

    matching.main(arguments)


def _switch(arguments):
    from seacdac import switch

    switch.main(arguments)


def _layout(arguments):
    from seacdac.layout import main as layout_main

    layout_main.main(arguments)


def _symmetry(arguments):
    from seacdac.layout import symmetry

    passed, text = symmetry.check(arguments.netlist)
    print(text)
    if not passed:
        raise SeacdacError(f"{arguments.netlist}: the couplings of the differential pairs are asymmetric")


def _traverse(arguments):
    from seacdac import plots, traversal

    found = traversal.compute(arguments)
    plots.traversal(found.array.bits, found.directions, found.together, found.first, arguments.plot,
                    rule=found.rule.name, source=found.command)
    traversal.finish(arguments, found)


PLOTS = ("matching", "offset")


def _plot(arguments):
    from seacdac import matching, offset, plots

    out = Path(arguments.out)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        raise SeacdacError(f"no plot {unknown[0]}; choose from {', '.join(PLOTS)}")
    for which in arguments.plots or PLOTS:
        if which == "matching":
            path = out / "matching.png"
            plots.pelgrom(matching.read_fits(arguments.matching), path, arguments.matching)
        elif not arguments.plots and not Path(arguments.offset_runs).exists():
            # Leave out the offset plot when its run is absent, as on a fresh clone. A run that is there must read.
            print(f"seacdac plot: no offset.png, as there is no offset run in {arguments.offset_runs}; "
                  f"'{offset.RUN_COMMAND}' makes one", file=sys.stderr)
            continue
        else:
            path = out / "offset.png"
            plots.offset_histogram(offset.read_run(arguments.offset_runs), path, arguments.offset_runs)
        print(path)


def _map(arguments):
    from seacdac import mapping

    mapping.main(arguments)


def _model(arguments):
    from seacdac import model, plots

    result, lines = model.compute(arguments)
    data = model.plot_data(result)
    folder = Path(arguments.plots)
    drawings = ((plots.model_transfer, "model_transfer.png"), (plots.model_linearity, "model_dnl.png"),
                (plots.model_spectrum, "model_spectrum.png"))
    for draw, name in drawings:
        draw(data, folder / name, _command_line(arguments))
        lines.append(f"plot written to {folder / name}")
    print("\n".join(lines))


def _weights(arguments):
    from seacdac import weights

    weights.main(arguments)


def _codes(arguments):
    from seacdac import weights

    weights.codes_main(arguments)


def _settling(arguments):
    from seacdac import settling

    settling.main(arguments)


def _handover(arguments):
    from seacdac import settling

    settling.handover_main(arguments)


class Version(argparse.Action):
    """Looks the version up only when asked, so that a source tree without installed metadata still runs."""

    def __init__(self, option_strings, dest, **options):
        super().__init__(option_strings, dest, nargs=0, default=argparse.SUPPRESS, **options)

    def __call__(self, parser, namespace, values, option_string=None):
        try:
            found = version("seacdac")
        except PackageNotFoundError:
            parser.exit(2, "seacdac: the package is not installed, so it has no version; run make setup\n")
        print(f"seacdac {found}")
        parser.exit()


class Help(argparse.ArgumentDefaultsHelpFormatter):
    """Each help text ends in its default, except where the argument has none."""

    def _get_help_string(self, action):
        return action.help if action.default is None else super()._get_help_string(action)


class Parser(argparse.ArgumentParser):
    """A parser whose subcommands show their defaults too."""

    def __init__(self, **options):
        options.setdefault("formatter_class", Help)
        super().__init__(**options)


def parser():
    top = Parser(prog="seacdac", description="Sizes and draws the capacitor DAC and the comparator of a 10-bit SAR ADC "
                 "on SKY130. Run it from the project's root: every path, given or default, is relative to the folder "
                 "where it runs.",
                 epilog="seacdac COMMAND -h lists the options of a command with their defaults. Ctrl-C stops a "
                        "command with exit status 130.")
    top.add_argument("--version", action=Version, help="print the version of the installed package and exit")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("match", help="measure device mismatch on the kit's models")
    command.add_argument("--out", default="data/matching.json", help="matching data to write")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs at once; 0 runs one for each core")
    command.add_argument("--work", default="build/match", help="folder for the ngspice runs")
    command.set_defaults(run=_match)

    command = commands.add_parser("switch", help="measure the on-resistance of the CDAC's switches on the kit's "
                                                 "models at ss, 3.0 V and 125 C")
    command.add_argument("--out", default="data/switch.json", help="switch data to write")
    command.add_argument("--work", default="build/switch", help="folder for the ngspice run")
    command.set_defaults(run=_switch)

    from seacdac import planner

    command = commands.add_parser("plan", help="propose capacitor weights or check given ones, and report the "
                                               "codes that the search reaches")
    command.add_argument("--bits", type=int, help=f"resolution (default: {planner.BITS} for a proposal, "
                                                  "else the count of binary weights in the list)")
    command.add_argument("--redundancy", type=int, help="redundant weight of a proposal in LSB, which every larger "
                                                        f"step gets as r_k (default: {planner.REDUNDANCY_LSB})")
    command.add_argument("--weights", help="check these weights instead of proposing, a comma-separated list of "
                                           "unit counts in either order, such as 1,2,4,8,16,16,32,64,128,256")
    command.add_argument("--from", dest="netlist", metavar="NETLIST",
                         help="check the weights of a CDAC netlist (see seacdac.planner.read_netlist)")
    command.add_argument("--error", action="append", metavar="WEIGHT=ERROR",
                         help="error in LSB on the weight of this label, such as 128=+6 or 16r=-2; repeat for more")
    command.add_argument("--unit-sigma", type=float,
                         help="sigma of one unit capacitor as a fraction, for the yield over mismatch draws "
                              "(no yield without it)")
    command.add_argument("--offset-target-mv", type=float,
                         help="offset sigma in mV that seacdac size sizes the comparator's input pair for, which "
                              "the plan file carries (needed with --out)")
    command.add_argument("--draws", type=int, default=planner.DRAWS, help="mismatch draws")
    command.add_argument("--seed", type=int, default=planner.SEED, help="seed of the mismatch draws")
    command.add_argument("--grid", type=float, default=planner.GRID_LSB,
                         help="input grid in LSB, finer than the smallest weight; every subset sum is walked too")
    command.add_argument("--single-errors", type=float, metavar="LSB",
                         help="also try every single error up to +-LSB on each step above the redundant weight")
    command.add_argument("--error-step", type=float, default=planner.ERROR_STEP_LSB, help="step of the errors of --single-errors in LSB")
    command.add_argument("--every-code", action="store_true",
                         help="fail with exit status 2 unless every code is reached, after the report")
    command.add_argument("--out", help="plan file to write, such as design/sar10.plan.toml (none without it)")
    command.add_argument("--plot", default="build/plots/plan.png", help="PNG of the transfer and of r_k")
    command.set_defaults(run=_plan)

    command = commands.add_parser("size", help="pick the CDAC unit, the input pair and the widths of the switches, "
                                               "and write the design file")
    command.add_argument("--matching", default="data/matching.json", help="matching data to read")
    command.add_argument("--switch", default="data/switch.json", help="on-resistance of the switches to read")
    command.add_argument("--plan", default="design/sar10.plan.toml", help="plan of the weights to carry over")
    command.add_argument("--design", default="design/sar10.toml", help="design file to write")
    command.set_defaults(run=_size)

    command = commands.add_parser("netlist", help="render cell netlists from the design file")
    command.add_argument("cells", nargs="*", help="cells to render (default: every cell)")
    command.add_argument("--design", default="design/sar10.toml", help="design file to read")
    command.add_argument("--out", default="build/netlists", help="folder for the netlists")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write Magic Tcl and draw the cells")
    command.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    command.add_argument("--design", default="design/sar10.toml", help="design file to read")
    command.add_argument("--out", default="build", help="folder for tcl/, mag/, gds/ and lef/")
    command.set_defaults(run=_layout)

    command = commands.add_parser("symmetry", help="compare the couplings of the p and n sides of an extracted netlist")
    command.add_argument("netlist", help="extracted netlist, such as build/extracted/comparator.spice")
    command.set_defaults(run=_symmetry)

    from seacdac import traversal

    command = commands.add_parser("traverse", help="drive the CDAC as a DAC whose code rises and falls under the "
                                                   "interval-slope rule, and report the levels it reaches")
    command.add_argument("--design", help="design file whose [[weight]] tables give the capacitors "
                                          "(default: design/sar10.toml when --weights is not given)")
    command.add_argument("--weights", help="traverse these weights instead, a comma-separated list of unit counts "
                                           "with one redundant weight, such as 1,2,4,8,16,16,32,64,128,256")
    command.add_argument("--error", action="append", metavar="WEIGHT=ERROR",
                         help="error in LSB on the weight of this label, such as 128=+6 or 16r=-2; repeat for more")
    command.add_argument("--rule", choices=sorted(traversal.RULES), default="slope",
                         help="slope: paired while the interval code rises, binary while it falls; "
                              "binary: every code in binary")
    command.add_argument("--codes", metavar="FIRST:LAST",
                         help="also print each code from FIRST to LAST in both directions (none without it)")
    command.add_argument("--single-errors", type=float, metavar="LSB",
                         help="also try every single error up to +-LSB on each weight above the redundant one")
    command.add_argument("--error-step", type=float, default=planner.ERROR_STEP_LSB,
                         help="step of the errors of --single-errors in LSB")
    command.add_argument("--levels", default="build/traverse/levels.csv",
                         help="CSV of the level of every code in both directions")
    command.add_argument("--plot", default="build/plots/traverse.png", help="PNG of both transfers")
    command.set_defaults(run=_traverse)

    from seacdac import offset

    command = commands.add_parser("plot", help="draw the Pelgrom fit and the histogram of the offset samples")
    command.add_argument("plots", nargs="*", help="matching, offset or both (default: both, or matching alone "
                                                  "while there is no offset run)")
    command.add_argument("--matching", default="data/matching.json", help="matching data from seacdac match")
    command.add_argument("--offset-runs", default="build/signoff/sar_core.sim.offset/spec",
                         help=f"folder that '{offset.RUN_COMMAND}' leaves, with values.csv and a folder per sample")
    command.add_argument("--out", default="build/plots", help="folder of the PNG files")
    command.set_defaults(run=_plot)

    command = commands.add_parser("map", help="map raw decision words to output codes and over-range flags")
    # The dest is not "words", which main() fills with the command line for the plots.
    command.add_argument("raw_words", metavar="WORDS", help="file of raw words, or - for standard input: one word a line, exactly one "
                                       "binary digit a capacitor of the design with b[10] first and b[0] last, such "
                                       "as 00011110010 for the 64, 32, 16r, 16 and 2, and nothing else on the line")
    command.add_argument("--design", default="design/sar10.toml", help="design file whose [[weight]] tables give "
                                                                      "each bit's capacitor")
    command.add_argument("--weights", help="JSON file of calibrated weights in LSB of the sampled full scale, one for "
                                           "each capacitor, keyed by bit as \"b[5]\" or by label as \"16r\" "
                                           "(default: the design's nominal weights)")
    command.add_argument("--out", help="CSV file of word, sum_lsb, code and over_range to write "
                                       "(default: standard output)")
    command.set_defaults(run=_map)

    from seacdac import model

    command = commands.add_parser("model", help="run the behavioural model of the converter: ramp histogram and "
                                                "coherent FFT")
    command.add_argument("--design", default="design/sar10.toml", help="design file whose [[weight]] tables give "
                                                                      "the capacitors")
    command.add_argument("--weights", help="JSON file of the analog weights in LSB, as for seacdac map "
                                           "(default: the design's nominal weights)")
    command.add_argument("--mapping-weights", help="JSON file of the weights that the mapping credits "
                                                   "(default: the analog weights, as after a perfect calibration)")
    command.add_argument("--offset", type=float, default=0.0, help="comparator offset in LSB, added to the input")
    command.add_argument("--noise", type=float, default=0.0,
                         help="input-referred comparator noise in LSB rms, drawn anew for each comparison")
    command.add_argument("--ramp-samples", type=int, default=model.RAMP_SAMPLES,
                         help=f"samples of the ramp, at least {model.LEAST_SAMPLES_A_CODE} a code; the ramp runs "
                              f"{model.RAMP_MARGIN_LSB:g} LSB plus the offset plus {model.NOISE_SIGMAS:g} sigmas of "
                              "the noise past each end of the input range")
    command.add_argument("--fft-length", type=int, default=model.FFT_LENGTH, help="samples of the sine, a power of two of 64 or more")
    command.add_argument("--cycles", type=int, help="odd number of sine cycles in the FFT (default: 2 floor(N / 20) "
                                                    "+ 1 for an FFT length N)")
    command.add_argument("--level", type=float, default=model.AMPLITUDE_DBFS,
                         help="sine level in dBFS about the middle of the range, 0 dBFS spanning the whole range")
    command.add_argument("--seed", type=int, default=model.SEED, help="seed of the noise, drawn for the ramp first")
    command.add_argument("--plots", default="build/plots", help="folder of model_transfer.png, model_dnl.png and "
                                                                "model_spectrum.png")
    command.set_defaults(run=_model)

    command = commands.add_parser("weights", help="measure each capacitor's weight in ngspice, near vcm, and write "
                                                  "the weights file")
    _measurement_arguments(command, "build/weights")
    command.add_argument("--out", default="build/weights.json", help="weights file to write, keyed by label")
    command.add_argument("--alone", action="append", metavar="LABEL",
                         help="also raise this capacitor alone from vcm and print what that reads, for comparison "
                              "(none without it); repeat for more")
    command.set_defaults(run=_weights)

    command = commands.add_parser("codes", help="measure the weights as seacdac weights does, and print nmc, the "
                                                "count of missing codes, the least r_k and the largest DNL for "
                                                "signoff")
    _measurement_arguments(command, "build/codes")
    command.add_argument("--out", help="weights file to write as well (none without it)")
    command.set_defaults(run=_codes)

    command = commands.add_parser("settling", help="measure the weights near vcm, run benches/settling.sp on cdac, "
                                                   "and print the settling figures, the charge error at the end of "
                                                   "each conversion and the top plate's excursion for signoff")
    command.add_argument("netlist", metavar="NETLIST",
                         help="schematic or extracted netlist of cdac, such as build/netlists/cdac.spice")
    command.add_argument("--header", help="SPICE file of models, temperature, seed and .param vdd, such as "
                                          "$SIGNOFF_HEADER (default: the kit's tt section at 27 C and 3.3 V)")
    command.add_argument("--work", default="build/settling", help="folder of the ngspice runs")
    command.set_defaults(run=_settling)

    command = commands.add_parser("handover", help="run benches/handover.sp on cdac at each corner of the "
                                                   "specification, and fail unless the input gates open 0.2 ns to "
                                                   "2 ns before the drivers engage and close after they let go")
    command.add_argument("netlist", metavar="NETLIST",
                         help="schematic or extracted netlist of cdac, such as build/netlists/cdac.spice")
    command.add_argument("--corner", action="append", help="corner of signoff/sar_core.limits.toml, again for "
                                                           "more (default: every corner)")
    command.add_argument("--work", default="build/handover", help="folder of the ngspice runs, one for each corner")
    command.set_defaults(run=_handover)
    return top


def _measurement_arguments(command, work):
    command.add_argument("netlist", metavar="NETLIST",
                         help="schematic or extracted netlist of sar_core or cdac; a subcircuit that it uses and does "
                              "not define comes from a file of its name beside it, as seacdac netlist writes them")
    command.add_argument("--cell", choices=["sar_core", "cdac"],
                         help="cell to measure (default: sar_core when the netlist defines it, else cdac)")
    command.add_argument("--header", help="SPICE file of models, temperature, seed and .param vdd, such as "
                                          "$SIGNOFF_HEADER (default: the kit's tt section at 27 C and 3.3 V)")
    command.add_argument("--work", default=work, help="folder of the ngspice run")


def main(argv=None):
    try:
        return _run(argv)
    except KeyboardInterrupt:
        print("seacdac: stopped by Ctrl-C", file=sys.stderr)
        return INTERRUPTED


def _run(argv):
    arguments = parser().parse_args(argv)
    arguments.words = list(sys.argv[1:] if argv is None else argv)
    try:
        from seacdac import netlist

        # Refuse a copy of the package outside the project before any command writes.
        netlist.check()
        arguments.run(arguments)
    except SeacdacError as error:
        print(f"seacdac {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0
