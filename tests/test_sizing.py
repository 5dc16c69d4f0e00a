import copy
import json
import math
import tomllib

import numpy as np
import pytest

from seacdac import cli, design, planner, sizing
from seacdac.errors import SeacdacError

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# The pair coefficient at which 80 um of W at 1 um of L gives exactly 1.3 mV.
EXACT_AVT = 1.3 * math.sqrt(80.0)

# kT at 125 C, and the quantization noise of 6 bits at 3.0 V, in uV.
KT_125C = 1.380649e-23 * 398.15
LIMIT_6_BITS_UV = 0.25 * 3.0 / 64 / math.sqrt(12) * 1e6

# Units on the top plate of the 6-bit plan, 63 + 4 + 1.
UNITS_6_BITS = 68


def matching_table(nfet_avt=11.48, pfet_avt=16.9, nfet_vgs=0.83, pfet_vgs=1.02, ratio=0.66, area=2.0,
                   perimeter=0.15, corner=0.045, minimum=2.0, sizes=(2.0, 4.0, 8.0)):
    def pair(avt, vgs):
        return {"pair_avt_mv_um": avt,
                "points": [{"w_um": 8.0, "l_um": 1.0, "vgs_v": 9.9},
                           {"w_um": 80.0, "l_um": 1.0, "vgs_v": vgs},
                           {"w_um": 160.0, "l_um": 2.0, "vgs_v": 9.9}]}

    return {"generator": "seacdac match",
            "devices": {NFET: pair(nfet_avt, nfet_vgs), PFET: pair(pfet_avt, pfet_vgs)},
            "capacitors": {"cap_mim_m3_1": {
                "generator_minimum_um": minimum, "ratio_ac_pct_um": ratio, "area_ff_per_um2": area,
                "perimeter_ff_per_um": perimeter, "corner_ff": corner,
                "points": [{"w_um": size, "l_um": size} for size in sizes]}}}


def matching_file(folder, table=None, **changes):
    path = folder / "matching.json"
    path.write_text(json.dumps(table or matching_table(**changes)))
    return path


def switch_table(nfet=3255.4, pfet=9957.1, gate=19958.0, worst_v=1.9, length=0.5):
    return {"generator": "seacdac switch", "section": "ss", "temperature_c": 125, "vdd_v": 3.0, "l_um": length,
            "drivers": {NFET: {"ohm_um": nfet}, PFET: {"ohm_um": pfet}},
            "input_gate": {"ohm_um": gate, "worst_input_v": worst_v}}


def switch_file(folder, table=None, **changes):
    path = folder / "switch.json"
    path.write_text(json.dumps(table or switch_table(**changes)))
    return path


def switch_fit(nfet=3255.4, pfet=9957.1, gate=19958.0):
    return sizing.SwitchFit("ss", 125.0, 3.0, 0.5, nfet, pfet, gate, 1.9)


def plan_file(folder, bits=6, redundancy=4, draws=200, target=1.3):
    _, steps = planner.propose(bits, redundancy)
    path = folder / f"sar{bits}.plan.toml"
    path.write_text(planner.plan_text(bits, redundancy, 0.01, draws, 1, planner.GRID_LSB, 1.0, steps, target))
    return path


# A design file that sizing must leave alone when it fails.
EARLIER = "earlier design\n"


def earlier_design(folder, text=EARLIER):
    path = folder / "sar.toml"
    path.write_text(text)
    return path


def size(folder, matching, plan):
    design_path = earlier_design(folder)
    table, lines = sizing.write(matching, design_path, plan, switch_file(folder))
    return table, lines, design_path


# Yield

def test_yield_at_the_limit_passes_and_one_draw_fewer_fails():
    assert sizing.yield_met(999, 1000)
    assert not sizing.yield_met(998, 1000)
    assert sizing.yield_met(200, 200)
    assert not sizing.yield_met(199, 200)


@pytest.mark.parametrize("passing, chosen", [(999, True), (998, False)])
def test_unit_at_the_yield_limit(monkeypatch, passing, chosen):
    missing = np.array([0] * passing + [1] * (1000 - passing))
    monkeypatch.setattr(planner, "mismatch_yield", lambda *arguments: (passing / 1000, missing))
    bits, steps = planner.propose(6, 4)
    plan = sizing.Plan(bits, steps, 1000, 1, planner.GRID_LSB, 1.3)
    fit = sizing.UnitFit(2.0, 2.0, 0.66, 2.0, 0.15, 0.045)
    if chosen:
        assert sizing.choose_unit(fit, plan)[0].passing == 999
    else:
        with pytest.raises(SeacdacError, match="best yield is 998 of 1000 draws at 2 um, where 99.9 % is needed"):
            sizing.choose_unit(fit, plan)


@pytest.mark.parametrize("counts, best", [((990, 995), "995 of 1000 draws at 2.5 um"),
                                          ((995, 990), "995 of 1000 draws at 2 um")])
def test_failure_names_the_best_yield_in_either_order(monkeypatch, counts, best):
    calls = iter(counts)

    def fake(*arguments):
        passing = next(calls)
        return passing / 1000, np.array([0] * passing + [1] * (1000 - passing))

    monkeypatch.setattr(planner, "mismatch_yield", fake)
    bits, steps = planner.propose(6, 4)
    plan = sizing.Plan(bits, steps, 1000, 1, planner.GRID_LSB, 1.3)
    with pytest.raises(SeacdacError, match=f"from 2 um to 2.5 um meets both limits. The best yield is {best}"):
        sizing.choose_unit(sizing.UnitFit(2.0, 2.5, 0.66, 2.0, 0.15, 0.045), plan)


def test_the_walk_takes_the_first_size_that_meets_both_limits(tmp_path):
    table, lines, _ = size(tmp_path, matching_file(tmp_path, ratio=14.0), plan_file(tmp_path))
    assert (table["unit"]["w"], table["unit"]["l"]) == (3.0, 3.0)
    assert table["sizing"]["unit_sigma"] == pytest.approx(14.0 / 3.0 / math.sqrt(2) / 100, rel=1e-5)
    assert table["sizing"]["unit_yield"] == 1.0
    rows = [line.split() for line in lines[2:5]]
    assert [(row[0], row[2]) for row in rows] == [("2", "191/200"), ("2.5", "198/200"), ("3", "200/200")]
    assert lines[5] == ""


def test_no_size_meets_the_yield(tmp_path, capsys):
    matching = matching_file(tmp_path, ratio=40.0)
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching), "--plan", str(plan_file(tmp_path)),
                     "--design", str(design_path)]) == 2
    assert "no cap_mim_m3_1 unit from 2 um to 8 um meets both limits. The best yield is" in capsys.readouterr().err
    assert design_path.read_text() == EARLIER


def test_sizes_run_from_the_generator_minimum_to_the_largest_measured_unit():
    assert sizing.unit_sizes(sizing.UnitFit(2.0, 4.0, 0.66, 2.0, 0.15, 0.045)) == [2.0, 2.5, 3.0, 3.5, 4.0]
    assert sizing.unit_sizes(sizing.UnitFit(2.0, 3.9, 0.66, 2.0, 0.15, 0.045)) == [2.0, 2.5, 3.0, 3.5]
    assert sizing.unit_sizes(sizing.UnitFit(2.2, 2.2, 0.66, 2.0, 0.15, 0.045)) == [2.2]
    with pytest.raises(SeacdacError, match="largest measured cap_mim_m3_1 unit, 1.9 um, is under the generator's"):
        sizing.unit_sizes(sizing.UnitFit(2.0, 1.9, 0.66, 2.0, 0.15, 0.045))


def test_the_largest_measured_unit_is_the_side_of_the_largest_area(tmp_path):
    table = matching_table(sizes=(2.0,))
    table["capacitors"]["cap_mim_m3_1"]["points"].append({"w_um": 2.0, "l_um": 8.0})
    assert sizing.read_matching(matching_file(tmp_path, table)).unit.largest_um == 4.0


def test_unit_sigma_is_the_ratio_sigma_over_root_two():
    assert sizing.unit_sigma(0.66, 2.0) == pytest.approx(0.0033 / math.sqrt(2), rel=1e-12)


# kT/C

def test_noise_figures_by_hand():
    assert sizing.noise(1.0) == pytest.approx(74.14, abs=0.01)
    assert sizing.noise_limit(10) == pytest.approx(211.43, abs=0.01)
    assert sizing.unit_capacitance(sizing.UnitFit(2.0, 2.0, 0.66, 2.0, 0.15, 0.045), 2.0) == pytest.approx(9.245)


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_noise_just_under_and_just_over_its_limit(tmp_path, capsys, scale, passes):
    # A single measured unit of 2 um, whose area alone makes the array's kT/C noise the limit.
    array_f = KT_125C / (LIMIT_6_BITS_UV * 1e-6) ** 2
    area = array_f * 1e15 / UNITS_6_BITS / 4 * scale
    matching = matching_file(tmp_path, area=area, perimeter=0.0, corner=0.0, sizes=(2.0,))
    design_path = earlier_design(tmp_path)
    code = cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching), "--plan", str(plan_file(tmp_path)),
                     "--design", str(design_path)])
    if passes:
        assert code == 0
        table = design.load(design_path)
        assert table["unit"]["w"] == 2.0
        assert table["sizing"]["ktc_noise_uv"] == table["sizing"]["ktc_limit_uv"] == round(LIMIT_6_BITS_UV, 2)
    else:
        assert code == 2
        assert "the least kT/C noise is 3382.9 uV at 2 um, against 3382.9 uV" in capsys.readouterr().err
        assert design_path.read_text() == EARLIER


def test_noise_over_its_limit_moves_the_walk_to_a_larger_unit(tmp_path):
    array_f = KT_125C / (LIMIT_6_BITS_UV * 1e-6) ** 2
    area = array_f * 1e15 / UNITS_6_BITS / 4 * (1 - 1e-6)
    table, lines, _ = size(tmp_path, matching_file(tmp_path, area=area, perimeter=0.0, corner=0.0, sizes=(2.0, 2.5)),
                           plan_file(tmp_path))
    assert table["unit"]["w"] == 2.5
    assert [line.split()[0] for line in lines[2:4]] == ["2", "2.5"]


def test_array_counts_the_terminating_unit():
    assert sizing.array_units(planner.propose(6, 4)[1]) == UNITS_6_BITS
    assert sizing.array_units(planner.propose(10, 16)[1]) == 1040


# Input pair

def test_target_just_met_on_the_grid():
    width = sizing.pair_width(EXACT_AVT, 1.3)
    assert width == 80.0
    assert sizing.pair_offset(EXACT_AVT, width, 1.0) == pytest.approx(1.3, rel=1e-12)


def test_target_just_missed_rounds_the_width_up():
    avt = EXACT_AVT * 1.0001
    width = sizing.pair_width(avt, 1.3)
    assert width == 88.0
    assert sizing.pair_offset(avt, width, 1.0) <= 1.3
    assert sizing.pair_offset(avt, width - 2 * 8 * sizing.FINGER_GRID_UM, 1.0) > 1.3


def test_length_under_one_um_is_refused():
    with pytest.raises(SeacdacError, match="L of 0.99 um is under the 1 um floor"):
        sizing.pair_width(11.5, 1.3, length_um=0.99)
    assert sizing.pair_width(EXACT_AVT, 1.3, length_um=1.0) == 80.0


@pytest.mark.parametrize("model", [NFET, PFET])
def test_headroom_just_at_the_limit_qualifies(model):
    assert sizing.pair_option(sizing.PairFit(model, 11.48, 1.2), 1.3).qualifies
    assert not sizing.pair_option(sizing.PairFit(model, 11.48, 1.2 + 1e-6), 1.3).qualifies


def test_headroom_of_each_polarity():
    assert sizing.headroom(sizing.PairFit(NFET, 11.48, 0.83)) == pytest.approx(0.67)
    assert sizing.headroom(sizing.PairFit(PFET, 16.9, 1.02)) == pytest.approx(0.48)
    assert sizing.headroom(sizing.PairFit(NFET, 11.48, 0.83), vdd=3.6) == pytest.approx(0.97)


def option(model, area, qualifies=True):
    return sizing.PairOption(model, 11.48, area, area, 0.5 if qualifies else 0.2, qualifies)


@pytest.mark.parametrize("options", [[option(NFET, 80.0), option(PFET, 176.0)],
                                     [option(PFET, 176.0), option(NFET, 80.0)],
                                     [option(NFET, 200.0), option(PFET, 100.0, qualifies=False)],
                                     [option(NFET, 80.0), option(PFET, 80.0)]])
def test_the_nfet_is_chosen_for_the_smaller_area_among_qualifying_pairs(options):
    assert sizing.choose_pair(options).model == NFET


@pytest.mark.parametrize("options", [[option(NFET, 80.0), option(PFET, 79.0)],
                                     [option(PFET, 79.0), option(NFET, 80.0)],
                                     [option(NFET, 20.0, qualifies=False), option(PFET, 176.0)]])
def test_a_chosen_pfet_is_refused_as_the_template_cannot_build_it(options):
    with pytest.raises(SeacdacError, match="the pfet_g5v0d10v5 pair has the smaller gate area, but the comparator "
                                           "template's preamplifier is an NMOS pair"):
        sizing.choose_pair(options)


def test_no_pair_with_headroom_fails():
    with pytest.raises(SeacdacError, match="no input pair has 0.3 V of tail headroom at vdd 3 V "
                                           "\\(nfet_g5v0d10v5 0.2 V, pfet_g5v0d10v5 0.2 V\\)"):
        sizing.choose_pair([option(NFET, 80.0, False), option(PFET, 176.0, False)])


def test_vgs_comes_from_the_widest_point_at_the_pair_length(tmp_path):
    pairs = sizing.read_matching(matching_file(tmp_path, nfet_vgs=0.7, pfet_vgs=1.1)).pairs
    assert (pairs[NFET].vgs_v, pairs[PFET].vgs_v) == (0.7, 1.1)


def test_pfet_with_the_smaller_area_stops_the_sizing(tmp_path, capsys):
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path, pfet_avt=8.0)), "--plan",
                     str(plan_file(tmp_path)), "--design", str(design_path)]) == 2
    assert "cannot build it" in capsys.readouterr().err
    assert design_path.read_text() == EARLIER


# Design file

def test_size_writes_the_design_file(tmp_path, capsys):
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path)), "--design", str(design_path),
                     "--plan", str(plan_file(tmp_path))]) == 0
    text = design_path.read_text()
    assert text.startswith(f"# Generated by seacdac size from {tmp_path / 'matching.json'}, "
                           f"{tmp_path / 'switch.json'} and ")
    assert not list(tmp_path.glob("*.partial"))

    table = design.load(design_path)
    assert table["unit"] == {"model": "cap_mim_m3_1", "w": 2.0, "l": 2.0, "capacitance_ff": 9.245}
    assert (table["device"]["input"]["model"], table["device"]["input"]["w"]) == (NFET, 80.0)
    figures = table["sizing"]
    assert figures["pair_model"] == NFET
    assert (figures["nfet_pair_avt_mv_um"], figures["pfet_pair_avt_mv_um"]) == (11.48, 16.9)
    assert figures["pair_avt_mv_um"] == 11.48 and figures["pair_offset_mv"] == round(11.48 / math.sqrt(80), 4)
    assert figures["array_capacitance_pf"] == pytest.approx(UNITS_6_BITS * 9.245 / 1000, abs=1e-4)

    out = capsys.readouterr().out
    assert "nfet_g5v0d10v5       11.48      80        80       0.670  qualifies" in out
    assert "pfet_g5v0d10v5        16.9     176       176       0.480  qualifies" in out
    assert "unit: 2 um x 2 um, 9.245 fF, the smallest size that meets both limits" in out
    assert "input pair: nfet_g5v0d10v5 W = 80 um, L = 1 um, offset 1.284 mV" in out


def test_size_carries_the_plan_weights_over_unchanged(tmp_path):
    plan = tmp_path / "sar6.plan.toml"
    assert cli.main(["plan", "--bits", "6", "--redundancy", "4", "--unit-sigma", "0", "--draws", "1",
                     "--offset-target-mv", "1.3", "--out", str(plan), "--plot", str(tmp_path / "plan.png")]) == 0
    _, _, design_path = size(tmp_path, matching_file(tmp_path), plan)
    steps = tomllib.loads(plan.read_text())["step"]
    weights = tomllib.loads(design_path.read_text())["weight"]
    assert weights == [{key: step[key] for key in ("bit", "weight", "label")} for step in steps]
    assert [weight["label"] for weight in weights] == ["32", "16", "8", "4", "4r", "2", "1"]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the plan"),
    ("[plan]\nbits = 10\n", "not written by seacdac plan"),
])
def test_size_without_a_plan_fails_and_writes_nothing(tmp_path, capsys, text, message):
    plan = tmp_path / "sar10.plan.toml"
    if text is not None:
        plan.write_text(text)
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path)), "--design", str(design_path),
                     "--plan", str(plan)]) == 2
    assert message in capsys.readouterr().err
    assert design_path.read_text() == EARLIER


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("draws = 200", "draws = 0"), "draws is 0, not a whole number of 1 or more"),
    (lambda text: text.replace("seed = 1", "seed = -1"), "seed is -1, not a whole number of 0 or more"),
    (lambda text: text.replace("grid_lsb = 0.015625", "grid_lsb = \"fine\""), "grid_lsb is 'fine'"),
])
def test_garbled_plan_figures_fail(tmp_path, change, message):
    plan = plan_file(tmp_path)
    plan.write_text(change(plan.read_text()))
    with pytest.raises(SeacdacError, match=message):
        sizing.read_plan(plan)


def remove(*keys):
    def change(table):
        parent = table
        for key in keys[:-1]:
            parent = parent[key]
        del parent[keys[-1]]
    return change


def replace(value, *keys):
    def change(table):
        parent = table
        for key in keys[:-1]:
            parent = parent[key]
        parent[keys[-1]] = value
    return change


CAP = ("capacitors", "cap_mim_m3_1")


def write_data(path, content, table):
    """Write bytes or text as they are, or a copy of table() with content applied to it, or nothing for None."""
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif isinstance(content, str):
        path.write_text(content)
    elif content is not None:
        changed = copy.deepcopy(table())
        content(changed)
        path.write_text(json.dumps(changed))
    return path


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the matching data"),
    ("{\"generator\": \"seacdac match\", ", "not a JSON file"),
    (b"\xff\xfe\x00garbage", "not a JSON file"),
    ("[1, 2]", "not written by seacdac match"),
    ("{\"devices\": {}}", "not written by seacdac match"),
    (remove("devices"), "matching.json: no devices"),
    (remove("devices", PFET), "devices: no pfet_g5v0d10v5"),
    (remove("devices", NFET, "pair_avt_mv_um"), "nfet_g5v0d10v5: pair_avt_mv_um is None"),
    (replace(-1, "devices", NFET, "pair_avt_mv_um"), "nfet_g5v0d10v5: pair_avt_mv_um is -1, not a positive number"),
    (replace("11", "devices", PFET, "pair_avt_mv_um"), "pfet_g5v0d10v5: pair_avt_mv_um is '11'"),
    (replace([], "devices", PFET, "points"), "pfet_g5v0d10v5: no measured points"),
    (replace([{"w_um": 8.0, "l_um": 2.0, "vgs_v": 1.0}], "devices", NFET, "points"),
     "nfet_g5v0d10v5: no point at L = 1 um"),
    (replace([{"w_um": 8.0, "l_um": 1.0}], "devices", NFET, "points"), "nfet_g5v0d10v5: vgs_v at W = 8 um is None"),
    (replace([{"w_um": 8.0, "l_um": 1.0, "vgs_v": -1.0}], "devices", PFET, "points"),
     "pfet_g5v0d10v5: vgs_v at W = 8 um is -1.0, not a positive number"),
    (replace([{"w_um": 8.0, "vgs_v": 1.0}], "devices", PFET, "points"), "l_um of point 1 is None"),
    (remove("capacitors"), "no capacitors"),
    (remove(*CAP), "capacitors: no cap_mim_m3_1"),
    (remove(*CAP, "ratio_ac_pct_um"), "cap_mim_m3_1: ratio_ac_pct_um is None"),
    (replace(0.0, *CAP, "area_ff_per_um2"), "area_ff_per_um2 is 0.0, not a positive number"),
    (replace(float("nan"), *CAP, "corner_ff"), "corner_ff is nan, not a number"),
    (replace(None, *CAP, "generator_minimum_um"), "generator_minimum_um is None"),
    (replace([], *CAP, "points"), "cap_mim_m3_1: no measured points"),
    (replace(["2x2"], *CAP, "points"), "point 1 is '2x2', not a table"),
    (replace(8.5, *CAP, "generator_minimum_um"), "largest measured cap_mim_m3_1 unit, 8 um, is under"),
    (replace(-30.0, *CAP, "corner_ff"), "the capacitance fit gives -20.8 fF for a 2 um unit"),
])
def test_bad_matching_data_fails_and_writes_nothing(tmp_path, capsys, content, message):
    matching = write_data(tmp_path / "matching.json", content, matching_table)
    design_path = earlier_design(tmp_path)

    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching), "--design", str(design_path),
                     "--plan", str(plan_file(tmp_path))]) == 2
    assert message in capsys.readouterr().err
    assert design_path.read_text() == EARLIER
    assert not list(tmp_path.glob("*.partial"))


def test_committed_design_follows_the_committed_matching_and_plan(root):
    matching = sizing.read_matching(root / "data" / "matching.json")
    plan = sizing.read_plan(root / "design" / "sar10.plan.toml")
    switch_fit = sizing.read_switch(root / "data" / "switch.json")
    expected = sizing.to_toml(sizing.design(matching, plan, switch_fit)[0], "data/matching.json",
                              "design/sar10.plan.toml", "data/switch.json")
    assert (root / "design" / "sar10.toml").read_text() == expected


# Offset target

def test_the_committed_plan_carries_the_target(root):
    assert sizing.read_plan(root / "design" / "sar10.plan.toml").offset_target_mv == 1.3
    table = design.load(root / "design" / "sar10.toml")
    assert table["sizing"]["pair_offset_target_mv"] == 1.3
    assert "pair_offset_target_mv" not in table["design"]


def test_size_sizes_the_pair_for_the_target_of_the_plan(tmp_path, capsys):
    design_path = tmp_path / "sar.toml"
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path, nfet_avt=EXACT_AVT)), "--design",
                     str(design_path), "--plan", str(plan_file(tmp_path, target=0.65))]) == 0
    table = design.load(design_path)
    assert table["device"]["input"]["w"] == 320.0
    assert table["sizing"]["pair_offset_target_mv"] == 0.65
    assert "input pair at L = 1 um for 0.65 mV" in capsys.readouterr().out


TARGET_LINE = "pair_offset_target_mv = 1.3\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[comparator]\n" + TARGET_LINE, ""), "no [comparator] table"),
    (lambda text: text.replace(TARGET_LINE, ""), "[comparator] has no pair_offset_target_mv"),
    (lambda text: text.replace(TARGET_LINE, 'pair_offset_target_mv = "1.3"\n'),
     "[comparator] pair_offset_target_mv is '1.3', not a positive number"),
    (lambda text: text.replace(TARGET_LINE, "pair_offset_target_mv = true\n"),
     "[comparator] pair_offset_target_mv is True, not a positive number"),
    (lambda text: text.replace(TARGET_LINE, "pair_offset_target_mv = nan\n"),
     "[comparator] pair_offset_target_mv is nan, not a positive number"),
    (lambda text: text.replace(TARGET_LINE, "pair_offset_target_mv = 0.0\n"),
     "[comparator] pair_offset_target_mv is 0.0, not a positive number"),
    (lambda text: text.replace(TARGET_LINE, "pair_offset_target_mv = -1.3\n"),
     "[comparator] pair_offset_target_mv is -1.3, not a positive number"),
])
def test_a_missing_or_garbled_target_fails_in_one_line_and_writes_nothing(tmp_path, capsys, change, message):
    plan = plan_file(tmp_path)
    text = plan.read_text()
    assert TARGET_LINE in text
    plan.write_text(change(text))
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path)), "--design", str(design_path),
                     "--plan", str(plan)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("seacdac size: ") and message in error and error.count("\n") == 1
    assert design_path.read_text() == EARLIER
    assert not list(tmp_path.glob("*.partial"))


def test_a_target_just_over_zero_is_read(tmp_path):
    assert sizing.read_plan(plan_file(tmp_path, target=1e-3)).offset_target_mv == 1e-3


# Switches

def test_a_time_constant_on_the_aim_keeps_its_grid_point():
    # 1500 ohm um and 10 fF give exactly 1 ns at 0.015 um a unit.
    assert sizing.loop_time_constant(1500.0, 10.0, 0.015) == pytest.approx(1.0, rel=1e-12)
    assert sizing.unit_width(1500.0, 10.0, 1.0) == 0.015


@pytest.mark.parametrize("scale, width", [(1 + 1e-6, 0.02), (1 - 1e-6, 0.015)])
def test_a_time_constant_just_over_the_aim_steps_the_width_one_grid_point(scale, width):
    over = sizing.loop_time_constant(1500.0 * scale, 10.0, 0.015) > 1.0
    assert over == (scale > 1)
    assert sizing.unit_width(1500.0 * scale, 10.0, 1.0) == width
    assert sizing.loop_time_constant(1500.0 * scale, 10.0, width) <= 1.0


def test_switch_budgets_by_hand():
    window, step, count, budget = sizing.settling_budget(10)
    assert (window, step) == (160.0, 512)
    assert count == pytest.approx(math.log(5120))
    assert budget == pytest.approx(160 / math.log(5120))

    up = sizing.switch_budget(budget, 9957.1, 9.244)
    assert up.aim_ns == pytest.approx(160 / math.log(5120) / 3)
    assert 9957.1 * 9.244e-6 / up.aim_ns == pytest.approx(0.01474, rel=1e-4)
    assert up.unit_w_um == 0.015
    assert up.obtained_ns == pytest.approx(9957.1 / 0.015 * 9.244e-6)

    # A delay of tau moves the sample of a 1.5 V sine at 100 kHz by 2 pi 100 kHz 1.5 V tau, and
    # 0.5 LSB of 3.0 V is 1.465 mV, so tau may be 1.554 ns.
    assert sizing.tracking_budget(10) == pytest.approx(0.5 * 3.0 / 1024 / (2 * math.pi * 100e3 * 1.5) * 1e9)
    assert sizing.tracking_budget(10) == pytest.approx(1.554, abs=5e-4)
    tracking = sizing.switch_budget(sizing.tracking_budget(10), 19958.0, 9.244)
    assert tracking.unit_w_um == 0.36
    assert tracking.obtained_ns <= tracking.aim_ns


@pytest.mark.parametrize("nfet, pfet", [(3000.0, 9000.0), (9000.0, 3000.0)])
def test_each_driver_follows_its_own_resistance_in_either_order(tmp_path, nfet, pfet):
    plan = plan_file(tmp_path)
    table, lines = sizing.write(matching_file(tmp_path), tmp_path / "sar.toml", plan,
                                switch_file(tmp_path, nfet=nfet, pfet=pfet))
    plan = sizing.read_plan(plan)
    aim = (280 - 100 - 20) / math.log((1 << (plan.bits - 1)) / 0.1) / 3
    capacitance = table["unit"]["capacitance_ff"]
    assert table["switch"]["up_unit_w"] == sizing.unit_width(pfet, capacitance, aim)
    assert table["switch"]["down_unit_w"] == sizing.unit_width(nfet, capacitance, aim)
    assert any(line.startswith("pfet up driver ") and f" {pfet:g} " in line for line in lines)
    assert any(line.startswith("nfet down driver ") and f" {nfet:g} " in line for line in lines)


def test_the_budgets_follow_the_plans_bits(tmp_path):
    fit = switch_fit()
    plan = sizing.read_plan(plan_file(tmp_path, bits=6))
    switches = sizing.size_switches(fit, plan, 9.244)
    assert (switches.window_ns, switches.step_lsb) == (160.0, 32)
    assert switches.input.budget_ns == pytest.approx(1.554 * 1024 / 64, abs=0.01)


def test_bank_width_of_the_ten_bit_plan_by_hand():
    _, steps = planner.propose(10, 16)
    # 1023 units of binary capacitors with input gates, 1039 with drivers, each device at 0.42 um a unit.
    assert sizing.bank_width(steps, 0.42, 0.42, 0.42) == pytest.approx((2 * 0.42 * 1024, 2 * 0.42 * 1039 + 0.42))
    # At 0.36 um a unit every input gate but the 1's and the terminating unit's is wider than the
    # minimum. The up drivers from the 32 and the down drivers from the 128 are wider too.
    gates = 2 * (0.36 * (512 + 256 + 128 + 64 + 32 + 16 + 8 + 4 + 2) + 0.42 * 2)
    up = 0.015 * (512 + 256 + 128 + 64 + 32) + 0.42 * 6
    down = 0.005 * (512 + 256 + 128) + 0.42 * 8
    assert sizing.bank_width(steps, 0.36, 0.015, 0.005) == pytest.approx((gates, up + down + 0.42))
    assert sizing.bank_width(steps, 0.42 / 512, 0.42 / 512, 0.42 / 512) == \
        pytest.approx((2 * 0.42 * 11, 2 * 0.42 * 11 + 0.42))


def test_size_reports_the_switch_budget(tmp_path, capsys):
    design_path = earlier_design(tmp_path)
    assert cli.main(["size", "--switch", str(switch_file(tmp_path)), "--matching", str(matching_file(tmp_path)),
                     "--design", str(design_path), "--plan", str(plan_file(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "9957.1 ohm um for the pfet driver, and 19958 ohm um for the input gate at its worst input of 1.9 V" in out
    assert "the top plate must settle within 0.1 LSB 180 ns after a switching" in out
    assert "the largest step is 32 LSB, half of full scale" in out
    assert "at the Nyquist frequency of a 200 kS/s converter must move the sample by at most 0.5 LSB" in out
    rows = {" ".join(line.split()[:3]): line.split()[3:] for line in out.splitlines()}
    assert rows["pfet up driver"][0] == "9957.1"
    assert rows["nfet down driver"][0] == "3255.4"
    assert rows["input gate 19958"][0] == f"{sizing.tracking_budget(6):.3f}"
    table = design.load(design_path)
    assert rows["pfet up driver"][-2] == f"{table['switch']['up_unit_w']:g}"
    assert rows["nfet down driver"][-2] == f"{table['switch']['down_unit_w']:g}"
    assert rows["input gate 19958"][-2] == f"{table['switch']['input_unit_w']:g}"


def test_committed_design_has_the_switch_widths_of_the_budget(root):
    table = design.load(root / "design" / "sar10.toml")
    switch = table["switch"]
    assert (switch["input_unit_w"], switch["up_unit_w"], switch["down_unit_w"]) == (0.36, 0.015, 0.005)
    assert "unit_w" not in switch and "driver_unit_w" not in switch


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the switch data"),
    ("{\"generator\": \"seacdac switch\", ", "not a JSON file"),
    (b"\xff\xfe\x00garbage", "not a JSON file"),
    ("{\"drivers\": {}}", "not written by seacdac switch"),
    (remove("drivers"), "switch.json: no drivers"),
    (remove("drivers", PFET), "drivers: no pfet_g5v0d10v5"),
    (remove("drivers", NFET, "ohm_um"), "nfet_g5v0d10v5 driver ohm_um is None"),
    (remove("input_gate"), "switch.json: no input_gate"),
    (remove("input_gate", "ohm_um"), "input_gate ohm_um is None"),
    (remove("input_gate", "worst_input_v"), "input_gate worst_input_v is None"),
    (remove("l_um"), "l_um is None"),
    (remove("section"), "section is None, not the name of a section"),
    (remove("temperature_c"), "temperature_c is None"),
    (replace(0.0, "drivers", NFET, "ohm_um"), "nfet_g5v0d10v5 driver ohm_um is 0.0, not a positive number"),
    (replace(-3255.4, "drivers", PFET, "ohm_um"), "pfet_g5v0d10v5 driver ohm_um is -3255.4, not a positive number"),
    (replace(0.0, "input_gate", "ohm_um"), "input_gate ohm_um is 0.0, not a positive number"),
    (replace(-1.0, "input_gate", "ohm_um"), "input_gate ohm_um is -1.0, not a positive number"),
    (replace("19958", "input_gate", "ohm_um"), "input_gate ohm_um is '19958', not a positive number"),
    (replace(True, "drivers", PFET, "ohm_um"), "pfet_g5v0d10v5 driver ohm_um is True, not a positive number"),
    (replace(float("nan"), "drivers", NFET, "ohm_um"), "nfet_g5v0d10v5 driver ohm_um is nan"),
    (replace(0.0, "vdd_v"), "vdd_v is 0.0, not a positive number"),
    (replace(-0.001, "input_gate", "worst_input_v"), "worst input of -0.001 V lies outside 0 V to vdd, 3 V"),
    (replace(3.001, "input_gate", "worst_input_v"), "worst input of 3.001 V lies outside 0 V to vdd, 3 V"),
    (replace(1.0, "l_um"), "measured at L = 1 um, where the switches have L = 0.5 um"),
])
def test_bad_switch_data_fails_and_writes_nothing(tmp_path, capsys, content, message):
    path = write_data(tmp_path / "switch.json", content, switch_table)
    design_path = earlier_design(tmp_path)

    assert cli.main(["size", "--switch", str(path), "--matching", str(matching_file(tmp_path)), "--design",
                     str(design_path), "--plan", str(plan_file(tmp_path))]) == 2
    assert message in capsys.readouterr().err
    assert design_path.read_text() == EARLIER
    assert not list(tmp_path.glob("*.partial"))


@pytest.mark.parametrize("worst_v", [0.0, 3.0])
def test_a_worst_input_at_either_rail_is_read(tmp_path, worst_v):
    assert sizing.read_switch(switch_file(tmp_path, worst_v=worst_v)).input_worst_v == worst_v
