"""The comparator netlist and its preamplifier's bias point at the three corners."""

import re

import pytest

from ngspice_run import ROOT, run, values
from seacdac import design, netlist

OFFSET = (ROOT / "benches" / "offset.sp").read_text()

CORNERS = ["tt", "ss_3v0_125c", "ff_3v6_m40c"]

# Least margin of vds over the model's vdsat for the pair and the cascodes, in V.
MARGIN = 0.1


@pytest.fixture(scope="module")
def cell():
    return netlist.render("comparator", design.load(ROOT / "design" / "sar10.toml"))


def test_latch_outputs_on_the_bottom_nmos(cell):
    """Either held state loads latch_p and latch_n alike."""
    for side, other in (("p", "n"), ("n", "p")):
        assert re.search(rf"^Xnand_{side}_nb nand_{side}_mid latch_{side} vss vss ", cell, re.M)
        assert re.search(rf"^Xnand_{side}_na out{side} out{other} nand_{side}_mid vss ", cell, re.M)


def other_order(cell):
    """The NAND gates with the latch outputs on the NMOS next to the gate output."""
    for side, other in (("p", "n"), ("n", "p")):
        cell = cell.replace(f"Xnand_{side}_na out{side} out{other} nand_{side}_mid",
                            f"Xnand_{side}_na out{side} latch_{side} nand_{side}_mid")
        cell = cell.replace(f"Xnand_{side}_nb nand_{side}_mid latch_{side} vss",
                            f"Xnand_{side}_nb nand_{side}_mid out{other} vss")
    return cell


@pytest.mark.slow
@pytest.mark.xdist_group("schematic_offset")
def test_nand_order_keeps_hysteresis_small(tmp_path, cell, schematic_offset):
    """The offset bench at tt, seed 1: the held state moves the threshold little, unlike the other order."""
    assert other_order(cell) != cell
    this = values(schematic_offset, "hysteresis_mv")
    other = values(run(OFFSET, other_order(cell), tmp_path, corner_name="tt", seed=1, mismatch=True), "hysteresis_mv")
    assert abs(this[0]) < 0.1
    assert abs(other[0]) > 0.5


def bias_deck(devices):
    probes = []
    for device in devices:
        for quantity in ("vds", "vdsat"):
            name = f"{device}_{quantity}"
            probes.append(f"let {name} = @m.xdut.x{device}.msky130_fd_pr__nfet_g5v0d10v5[{quantity}]\n"
                          f"echo {name} = $&{name}")
    return ("preamplifier bias point\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nIbias vdd ibias 2.5u\n"
            "Vinp inp 0 {vdd/2}\nVinn inn 0 {vdd/2}\nVclk clk 0 0\n"
            "Xdut vdd vss inp inn ibias clk outp outn comparator\n"
            ".control\nop\n" + "\n".join(probes) + "\n.endc\n.end\n")


@pytest.mark.parametrize("corner", CORNERS)
def test_pair_cascode_and_bleed_saturated(tmp_path, cell, corner):
    devices = ["input_pa", "input_pb", "input_na", "input_nb", "cascode_p", "cascode_n", "bleed_p", "bleed_n"]
    figures = run(bias_deck(devices), cell, tmp_path, corner_name=corner)
    for device in devices:
        vds = values(figures, f"{device}_vds")
        vdsat = values(figures, f"{device}_vdsat")
        assert len(vds) == 1 and len(vdsat) == 1, f"no bias point of {device}"
        assert vds[0] - vdsat[0] >= MARGIN, f"{device} at {corner}: vds {vds[0]:.3f} V, vdsat {vdsat[0]:.3f} V"
