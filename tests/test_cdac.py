import re
import shutil
import subprocess
import tomllib

import pytest

from ngspice_run import ROOT
from seacdac import cli, design, mapping, netlist, planner
from seacdac.errors import SeacdacError

DESIGN = ROOT / "design" / "sar10.toml"


def rendered(tmp_path, cells=("cdac",), design_path=DESIGN):
    assert cli.main(["netlist", "--design", str(design_path), "--out", str(tmp_path), *cells]) == 0
    return {cell: (tmp_path / f"{cell}.spice").read_text() for cell in cells}


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def width(fields):
    return float(next(field for field in fields if field.startswith("w="))[2:])


def test_template_design_planner_and_mapping_hold_the_same_bits(tmp_path):
    """Finding 3: one table of weights and bit indices, read alike by all four."""
    path = tmp_path / "cdac.spice"
    rendered(tmp_path)
    table = tomllib.loads(DESIGN.read_text())["weight"]
    by_bit = sorted(table, key=lambda entry: entry["bit"])

    weights, dummies, empty = planner.read_netlist(path)
    assert (dummies, empty) == (0, [])
    assert weights == [entry["weight"] for entry in by_bit]

    _, steps = planner.arrange(weights)
    assert [(step.bit, step.weight, step.label) for step in steps] == \
        [(entry["bit"], entry["weight"], entry["label"]) for entry in table]

    _, mapped = mapping.table(DESIGN)
    assert [(step.bit, step.weight, step.label) for step in mapped] == \
        [(entry["bit"], entry["weight"], entry["label"]) for entry in table]

    capacitors = netlist.capacitors(design.load(DESIGN)["weight"])
    assert [(entry["bit"], entry["weight"], entry["label"]) for entry in capacitors] == \
        [(entry["bit"], entry["weight"], entry["label"]) for entry in by_bit]
    assert [entry["label"] for entry in capacitors if entry["redundant"]] == ["16r"]


def test_array_has_1040_active_units_and_the_terminating_unit(tmp_path):
    text = rendered(tmp_path)["cdac"]
    units = instances(text, "XC")
    assert len(units) == 1040
    assert all(fields[1] == "top" and fields[3] == "sky130_fd_pr__cap_mim_m3_1" for fields in units)
    assert all(fields[4:6] == ["w=2", "l=2"] for fields in units)
    bottoms = [fields[2] for fields in units]
    assert bottoms.count("terminator") == 1
    assert bottoms.count("bottom[10]") == 512 and bottoms.count("bottom[5]") == 16 and bottoms.count("bottom[4]") == 16
    assert ".subckt cdac vdd vss vin vrefp vcm sample sample_d b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] " \
           "b[1] b[0] top\n" in text


def test_switches_scale_with_the_weight_from_the_kit_minimum(tmp_path):
    text = rendered(tmp_path)["cdac"]
    switch = design.load(DESIGN)["switch"]
    weights = {entry["bit"]: entry["weight"] for entry in tomllib.loads(DESIGN.read_text())["weight"]}
    for bit, weight in weights.items():
        for name in ("up", "down"):
            (fields,) = instances(text, f"X{name}{bit} ")
            assert width(fields) == pytest.approx(max(0.42, switch[f"{name}_unit_w"] * weight))
        inputs = instances(text, f"Xinput_n{bit} ") + instances(text, f"Xinput_p{bit} ")
        if bit == 5:
            assert inputs == [], "the 16r has no input gate"
        else:
            assert [width(fields) for fields in inputs] == pytest.approx([max(0.42, switch["input_unit_w"] * weight)] * 2)
    for name in ("Xinput_n_terminator ", "Xinput_p_terminator ", "Xdown_terminator "):
        (fields,) = instances(text, name)
        assert width(fields) == 0.42
    assert min(width(fields) for fields in instances(text, "X") if "fet" in fields[5]) == 0.42


def test_every_device_is_a_thick_oxide_transistor_or_a_mim_unit(tmp_path):
    texts = rendered(tmp_path, ("cdac", "sar_core"))
    models = set()
    for line in texts["cdac"].splitlines():
        if line.startswith("X"):
            model = next(field for field in line.split() if field.startswith("sky130_fd_pr__"))
            models.add(model)
    assert models == {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"}
    assert not re.search(r"(?m)^[RCLEGFHVIB]", texts["cdac"] + texts["sar_core"])


def test_top_plate_gate_has_half_size_dummies(tmp_path):
    text = rendered(tmp_path)["cdac"]
    for polarity in ("n", "p"):
        (gate,) = instances(text, f"Xtop_{polarity} ")
        (dummy,) = instances(text, f"Xtop_dummy_{polarity} ")
        assert width(dummy) == pytest.approx(width(gate) / 2)
        assert dummy[1] == dummy[3] == "top"
        assert dummy[2] != gate[2], "a dummy switches on the opposite phase"


def test_sar_core_puts_the_top_plate_on_inn_and_vcm_on_inp(tmp_path):
    text = rendered(tmp_path, ("sar_core",))["sar_core"]
    assert ".subckt sar_core vdd vss vin vrefp vcm ibias sample sample_d clk b[10] b[9] b[8] b[7] b[6] b[5] b[4] " \
           "b[3] b[2] b[1] b[0] outp outn\n" in text
    assert "Xcomparator vdd vss vcm top ibias clk outp outn comparator\n" in text
    assert re.search(r"(?m)^Xcdac vdd vss vin vrefp vcm sample sample_d b\[10\] .* b\[0\] top cdac$", text)


def design_text(change):
    return change(DESIGN.read_text())


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('weight = 1\nlabel = "1"', 'weight = 1.5\nlabel = "1"'),
     "must be a whole number of LSB"),
    (lambda text: text.replace('weight = 16\nlabel = "16r"', 'weight = 24\nlabel = "16r"'),
     "bit 5 is the 16r of weight 24, where the search order puts the 24r of weight 24 on it"),
    (lambda text: text.replace('bit = 4\nweight = 16\nlabel = "16"', 'bit = 4\nweight = 16\nlabel = "16x"'),
     "bit 4 is the 16x of weight 16, where the search order puts the 16 of weight 16 on it"),
    (lambda text: re.sub(r"\[unit\]\n(.*\n)*?\n", "", text, count=1), "no [unit] table"),
    (lambda text: text.replace("[unit]\nmodel = \"cap_mim_m3_1\"\nw = 2.0\n", "[unit]\nmodel = \"cap_mim_m3_1\"\n"),
     "no w in [unit], the unit's width in um"),
    (lambda text: re.sub(r"(?m)^up_unit_w = .*$", "up_unit_w = 0.0", text),
     "switch.up_unit_w must be a positive number, not 0.0"),
    (lambda text: re.sub(r"(?m)^down_unit_w = .*$", "down_unit_w = -0.005", text),
     "switch.down_unit_w must be a positive number, not -0.005"),
    (lambda text: re.sub(r"(?m)^input_unit_w = .*$", "input_unit_w = -0.01", text),
     "switch.input_unit_w must be a positive number, not -0.01"),
    (lambda text: text.replace("logic_w = 0.42", "logic_w = 0.3"), "switch.logic_w is 0.3 um"),
])
def test_design_the_template_cannot_build_writes_nothing(tmp_path, capsys, change, message):
    path = tmp_path / "sar10.toml"
    path.write_text(design_text(change))
    out = tmp_path / "netlists"
    out.mkdir()
    (out / "cdac.spice").write_text("* earlier netlist\n")
    assert cli.main(["netlist", "--design", str(path), "--out", str(out), "comparator", "cdac", "sar_core"]) == 2
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == []


def test_redundant_weight_fault_misses_the_papers_codes(tmp_path, capsys):
    """The planted fault as signoff plants it: the 16r deleted, then the coverage with the 128 at 134."""
    templates = tmp_path / "templates"
    shutil.copytree(ROOT / "templates", templates)
    patch = ROOT / "tests" / "faults" / "no_redundant_weight.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    path = tmp_path / "cdac.spice"
    path.write_text(netlist.render("cdac", design.load(DESIGN), templates))

    assert planner.read_netlist(path)[2] == [5]
    arguments = ["plan", "--from", str(path), "--error", "128=+6", "--every-code", "--plot", str(tmp_path / "p.png")]
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    assert "missing codes (24): 128-133, 384-389, 640-645, 896-901" in captured.out.splitlines()
    assert "codes missing (128-133, 384-389" in captured.err

    rendered(tmp_path / "clean")
    arguments[2] = str(tmp_path / "clean" / "cdac.spice")
    assert cli.main(arguments) == 0
    assert "missing codes: none" in capsys.readouterr().out.splitlines()


def test_weights_out_of_the_planners_order_are_refused():
    table = design.load(DESIGN)["weight"]
    swapped = [dict(entry) for entry in table]
    for entry in swapped:
        if entry["label"] == "16":
            entry["bit"] = 5
        elif entry["label"] == "16r":
            entry["bit"] = 4
    with pytest.raises(SeacdacError, match="bit 4 is the 16r of weight 16, where the search order puts the 16 of weight"):
        netlist.capacitors(swapped)


def fets(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "fet_g5v0d10v5" in line]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


@pytest.mark.parametrize("width, fingers, expected", [
    # Magic's extraction of the comparator layout: a lone finger, and eight fingers of 5 um whose
    # drains lie between them, summed over the fingers that it lists one by one.
    (4.0, 1, {"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58}),
    (40.0, 8, {"ad": 5.8, "as": 7.25, "pd": 42.32, "ps": 52.9}),
    (8.0, 2, {"ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16}),
    (15.0, 3, {"ad": 2.9, "as": 2.9, "pd": 21.16, "ps": 21.16}),
])
def test_junctions_follow_the_fingers_as_the_kits_generator_draws_them(width, fingers, expected):
    found = {key: float(value) for key, value in (field.split("=") for field in netlist.junctions(width, fingers).split())}
    assert found == pytest.approx(expected)


def test_every_transistor_carries_the_junctions_of_its_fingers(tmp_path):
    texts = rendered(tmp_path, ("cdac", "comparator"))
    for cell, text in texts.items():
        devices = fets(text)
        assert devices, cell
        for fields in devices:
            values = parameters(fields)
            expected = netlist.junctions(float(values["w"]), int(values["nf"]))
            assert " ".join(f"{key}={values[key]}" for key in ("ad", "as", "pd", "ps")) == expected, fields[0]


def connections(devices, output):
    """{gate: polarity} of the devices whose drain is output, for an inverter {input: both}."""
    found = {}
    for fields in devices:
        if fields[1] == output:
            found.setdefault(fields[2], set()).add(fields[5].removeprefix("sky130_fd_pr__")[0])
    return found


def test_the_handover_breaks_before_it_makes(tmp_path):
    """Finding 17: the input gates take hold, which falls before engage can rise, and the drivers take
    enable and enable_b from engage, which also waits for hold."""
    text = rendered(tmp_path)["cdac"]
    devices = fets(text)
    assert sorted(fields[0] for fields in devices if fields[2] == "sample_d") == \
        ["Xengage_na", "Xengage_pa", "Xsample_d_b_n", "Xsample_d_b_p"]

    # the two-phase generator: a NOR of two inputs has a pfet and an nfet on each
    assert connections(devices, "hold_pre") == {"sample_d_b": {"n"}, "enable_late": {"p", "n"}}
    assert connections(devices, "hold_pre_series") == {"sample_d_b": {"p"}}
    assert connections(devices, "engage") == {"sample_d": {"n"}, "hold": {"p", "n"}}
    assert connections(devices, "engage_series") == {"sample_d": {"p"}}
    chain = [("hold_pre", "hold_b"), ("hold_b", "hold"), ("engage", "enable_head"), ("enable_head", "enable"),
             ("engage_pass", "enable_b"), ("enable", "enable_late_b"), ("enable_late_b", "enable_late")]
    for before, after in chain:
        assert connections(devices, after) == {before: {"p", "n"}}, after

    # the always-on transmission gate that matches enable_b's path to enable's
    by_name = {fields[0]: fields for fields in devices}
    assert by_name["Xpass_n"][1:5] == ["engage_pass", "vdd", "engage", "vss"]
    assert by_name["Xpass_p"][1:5] == ["engage_pass", "vss", "engage", "vdd"]

    for fields in devices:
        if fields[0].startswith("Xinput_n"):
            assert fields[2] == "hold", fields[0]
        elif fields[0].startswith("Xinput_p"):
            assert fields[2] == "hold_b", fields[0]
        elif fields[0].startswith(("Xnand_pb", "Xnand_nb")):
            assert fields[2] == "enable", fields[0]
        elif fields[0].startswith(("Xnor_pb", "Xnor_nb")):
            assert fields[2] == "enable_b", fields[0]
    (terminator,) = instances(text, "Xdown_terminator ")
    assert terminator[2] == "enable"


def test_every_bit_has_the_same_rise_delay_before_its_gates(tmp_path):
    """Finding 15: a bit reaches its drivers through its delay, which is alike in every bit."""
    text = rendered(tmp_path)["cdac"]
    switch = design.load(DESIGN)["switch"]
    by_name = {fields[0]: fields for fields in fets(text)}
    bits = sorted(entry["bit"] for entry in design.load(DESIGN)["weight"])
    for bit in bits:
        slow, charge, cap = by_name[f"Xslow_n{bit}"], by_name[f"Xslow_p{bit}"], by_name[f"Xslow_cap{bit}"]
        assert (slow[1], slow[2], slow[3]) == (f"slow[{bit}]", f"b[{bit}]", "vss")
        assert parameters(slow)["l"] == f"{switch['delay_l']:g}" and width(slow) == switch["delay_n_w"]
        assert (charge[1], charge[2], charge[3]) == (f"slow[{bit}]", f"b[{bit}]", "vdd")
        assert (cap[1], cap[2], cap[3]) == ("vss", f"slow[{bit}]", "vss")
        assert parameters(cap)["l"] == f"{switch['delay_cap_l']:g}" and width(cap) == switch["delay_cap_w"]
        for polarity, size in (("n", switch["late_n_w"]), ("p", switch["late_p_w"])):
            late = by_name[f"Xlate{bit}_{polarity}"]
            assert (late[1], late[2], width(late)) == (f"late[{bit}]", f"slow[{bit}]", size)
        gates = [fields for name, fields in by_name.items()
                 if name.startswith(("Xnand", "Xnor")) and name.rstrip("0123456789").endswith(("a", "b"))
                 and name[len(name.rstrip("0123456789")):] == str(bit)]
        assert gates and all(fields[2] in (f"late[{bit}]", "enable", "enable_b") for fields in gates)
        assert not any(f"b[{bit}]" == fields[2] for fields in gates), "a gate that sees b directly skips the delay"
