import pytest

from seacdac import cli, design, netlist


def test_netlist_from_the_committed_design(root, tmp_path):
    design = root / "design" / "sar10.toml"
    assert cli.main(["netlist", "--design", str(design), "--out", str(tmp_path), "comparator"]) == 0
    text = (tmp_path / "comparator.spice").read_text()
    assert ".subckt comparator vdd vss inp inn ibias clk outp outn" in text
    assert "Xinput_pa drain_p inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8" in text


def test_templates_have_the_kits_minimum_width():
    environment = netlist.environment()
    assert environment.globals["minimum_w"] == design.MINIMUM_FINGER_UM == 0.42
    text = environment.from_string("{{ [minimum_w, 0.015 * 2] | max }} {{ [minimum_w, 0.015 * 512] | max }}").render()
    assert text == "0.42 7.68"


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the design file"),
    ("[design]\nname = \"sar10\"\nvdd = \n", "not a TOML file"),
    ("[design]\nname = \"sar10\"\nvdd = 3.3\nibias_ua = 2.5\n", "no [device] tables"),
])
def test_bad_design_file_writes_no_netlist_and_removes_a_stale_one(tmp_path, capsys, content, message):
    design = tmp_path / "sar10.toml"
    if content is not None:
        design.write_text(content)
    out = tmp_path / "netlists"
    out.mkdir()
    (out / "comparator.spice").write_text("* stale netlist\n")

    assert cli.main(["netlist", "--design", str(design), "--out", str(out), "comparator"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("seacdac netlist: ") and message in error
    assert list(out.iterdir()) == []
