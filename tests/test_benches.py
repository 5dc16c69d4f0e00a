"""Tests of the offset, decision and recovery benches.

Most cases run the decks on stand-in comparators built from ideal elements, whose
offset, delays, kickback and memory are known, so they take a second each. One case runs the
offset search twice on the schematic with the kit's mismatch, to show that a run keeps
one mismatch draw across its search steps.
"""

import importlib.util
import math
import re
import tomllib

import pytest

from ngspice_run import LIMITS, ROOT, RunFailed, run, values

OFFSET = (ROOT / "benches" / "offset.sp").read_text()
DECISION = (ROOT / "benches" / "decision.sp").read_text()
RECOVERY = (ROOT / "benches" / "recovery.sp").read_text()

MEMORY_TAU_NS = 30.0


def stand_in(offset_mv=0.0, rise_ns=1.0, fall_ns=1.0, kick_rise_mv=0.0, kick_fall_mv=0.0, decides=True, gain=4.0,
             memory_low=0.0, memory_high=0.0):
    """A comparator of ideal elements: it samples inp - inn on the rising clock edge.

    With memory, its threshold moves by memory_low or memory_high times m, the difference
    inn - inp passed through a first-order lag of MEMORY_TAU_NS, for m below or above zero.
    """
    # outp rises after rise_ns and falls after fall_ns: an AND of the two delayed
    # copies takes the later edge, an OR the earlier one.
    later_rises = rise_ns >= fall_ns
    gate = "&&" if later_rises else "||"
    # charge onto inn per volt of a smoothed clock edge, for the given step on 9.9 pF at 3.3 V
    rise_farad = kick_rise_mv * 1e-3 * 9.9e-12 / 3.3
    fall_farad = kick_fall_mv * 1e-3 * 9.9e-12 / 3.3
    if decides:
        outputs = (f"Boutp outp vss v = v(vdd)*((v(late_r) > 0.25*v(vdd)) {gate} (v(late_f) > 0.25*v(vdd)) ? 1 : 0)\n"
                   "Boutn outn vss v = v(vdd) - v(outp)")
    else:
        outputs = "Boutp outp vss v = v(vdd)/2\nBoutn outn vss v = v(vdd)/2"
    return f"""
.subckt comparator vdd vss inp inn ibias clk outp outn
Rbias ibias vss 100k
Epre_p pre_p vss vol = {{v(vdd)/2 + {gain / 2}*(v(inp) - v(inn))}}
Epre_n pre_n vss vol = {{v(vdd)/2 - {gain / 2}*(v(inp) - v(inn))}}
Vtail tail vss 0.7
Vdrain drain_p tail 0.3
Eclock_low clock_low vss vdd clk 1
Ememory_in memory_in vss inn inp 1
Rmemory memory_in memory 1k
Cmemory memory vss {MEMORY_TAU_NS}p
Bshift shift vss v = {memory_low}*min(v(memory), 0) + {memory_high}*max(v(memory), 0)
Edifference difference vss vol = {{1000*(v(inp) - v(inn) - {offset_mv * 1e-3} - v(shift))}}
Ssample difference held clock_low vss switch
Cheld held vss 1p
Bdecision decision vss v = v(held) > 0 ? v(vdd) : 0
Sregister decision q clk vss switch
Cq q vss 1p
Ebuffer_r buffer_r vss q vss 1
Rsource_r buffer_r line_r 1k
Tline_r line_r vss late_r vss z0=1k td={rise_ns}n
Rend_r late_r vss 1k
Ebuffer_f buffer_f vss q vss 1
Rsource_f buffer_f line_f 1k
Tline_f line_f vss late_f vss z0=1k td={fall_ns}n
Rend_f late_f vss 1k
{outputs}
Rsmooth clk smooth 1k
Csmooth smooth vss 1p
Bkick inn vss i = -{rise_farad:.6g}*max(ddt(v(smooth)), 0) - {fall_farad:.6g}*max(-ddt(v(smooth)), 0)
.model switch sw vt=1.65 vh=0 ron=10 roff=1e13
.ends comparator
"""


def offset_run(tmp_path, cell, searches=1):
    deck = OFFSET.replace("set searches = 1", f"set searches = {searches}")
    return run(deck, cell, tmp_path)


# offset bench

@pytest.mark.parametrize("offset_mv", [3.3, -7.77, 24.5, -24.5])
def test_offset_found_within_resolution(tmp_path, offset_mv):
    figures = offset_run(tmp_path, stand_in(offset_mv=offset_mv))
    assert len(values(figures, "vos_mv")) == 1
    assert values(figures, "vos_mv")[0] == pytest.approx(offset_mv, abs=0.025)
    assert values(figures, "hysteresis_mv")[0] == pytest.approx(0.0, abs=0.025)


@pytest.mark.parametrize("offset_mv", [25.5, -25.5])
def test_offset_outside_range_fails(tmp_path, offset_mv):
    with pytest.raises(RunFailed, match="outside the search range"):
        offset_run(tmp_path, stand_in(offset_mv=offset_mv))


def test_offset_undecided_fails(tmp_path):
    with pytest.raises(RunFailed, match="did not decide"):
        offset_run(tmp_path, stand_in(decides=False))


def test_offset_without_cell_fails(tmp_path):
    with pytest.raises(RunFailed):
        offset_run(tmp_path, "* no comparator here\n")


@pytest.mark.slow
@pytest.mark.xdist_group("schematic_offset")
def test_offset_repeated_search_same_draw(tmp_path, committed_comparator, schematic_offset):
    """On the schematic, with the kit's mismatch of seed 1: two searches in one run agree."""
    first = values(schematic_offset, "vos_mv")
    assert len(first) == 2
    assert first[0] == first[1]

    # a second draw gives another offset, so the mismatch is on
    second = values(run(OFFSET, committed_comparator, tmp_path, corner_name="tt", seed=2, mismatch=True), "vos_mv")
    assert abs(second[0] - first[0]) > 0.1


# decision bench

@pytest.mark.parametrize("rise_ns, fall_ns", [(2.0, 5.0), (5.0, 2.0)])
def test_decision_takes_slower_edge(tmp_path, rise_ns, fall_ns):
    figures = run(DECISION, stand_in(rise_ns=rise_ns, fall_ns=fall_ns), tmp_path)
    assert values(figures, "tdec_ns") == [pytest.approx(5.0, abs=0.05)]


def test_decision_just_inside_clock_high(tmp_path):
    figures = run(DECISION, stand_in(rise_ns=19.0), tmp_path)
    assert values(figures, "tdec_ns") == [pytest.approx(19.0, abs=0.05)]


def test_decision_past_clock_high_fails(tmp_path):
    with pytest.raises(RunFailed, match="did not decide while the clock was high"):
        run(DECISION, stand_in(rise_ns=21.0), tmp_path)


def test_decision_undecided_fails(tmp_path):
    with pytest.raises(RunFailed):
        run(DECISION, stand_in(decides=False), tmp_path)


@pytest.mark.parametrize("rise_mv, fall_mv", [(0.1, 0.4), (0.4, 0.1)])
def test_kick_takes_larger_edge(tmp_path, rise_mv, fall_mv):
    figures = run(DECISION, stand_in(kick_rise_mv=rise_mv, kick_fall_mv=fall_mv), tmp_path)
    # The stand-in's ddt() injects about 10 % more charge than asked for.
    assert values(figures, "kick_mv") == [pytest.approx(0.4, rel=0.15)]


def test_gain_and_operating_point(tmp_path):
    figures = run(DECISION, stand_in(gain=4.0), tmp_path)
    assert values(figures, "gain") == [pytest.approx(4.0, rel=1e-3)]
    assert values(figures, "vds_pair_mv") == [pytest.approx(300.0, rel=1e-3)]
    # the stand-in draws only its ibias from vdd
    assert values(figures, "static_ua") == [pytest.approx(2.5, rel=1e-3)]


def test_decision_without_preamplifier_nodes_fails(tmp_path):
    cell = re.sub(r"^Epre_n .*$", "", stand_in(), flags=re.M)
    with pytest.raises(RunFailed):
        run(DECISION, cell, tmp_path)


@pytest.mark.parametrize("memory_low, memory_high", [(0.01, 0.01), (0.0, 0.0)])
def test_decision_after_excursion_within_memory(tmp_path, memory_low, memory_high):
    """A threshold still 0.58 mV off 100 ns after the return leaves 1 mV decisions right."""
    figures = run(DECISION, stand_in(memory_low=memory_low, memory_high=memory_high), tmp_path)
    assert values(figures, "tdec_after_excursion_ns") == [pytest.approx(1.0, abs=0.05)]
    assert values(figures, "tdec_ns") == [pytest.approx(1.0, abs=0.05)]


@pytest.mark.parametrize("memory_low, memory_high", [(0.02, 0.0), (0.0, 0.02)])
def test_decision_after_excursion_past_memory_fails(tmp_path, memory_low, memory_high):
    """1.16 mV of memory after either excursion turns a 1 mV decision the wrong way."""
    with pytest.raises(RunFailed):
        run(DECISION, stand_in(memory_low=memory_low, memory_high=memory_high), tmp_path)


# recovery bench

LSB_MV = 1000 * 3.3 / 1024


def recovery_level(name):
    (value,) = re.findall(rf"^\.csparam {name} = (\S+)$", RECOVERY, re.M)
    return float(value)


def expected_trip_mv(offset_mv, memory_low, memory_high, level=None, delay_ns=100.0, vdd=3.3):
    """The stand-in's trip point in x, by bisection on its threshold condition."""
    vcm = vdd / 2
    # the step's midpoint is at 200.5 ns and the clock crosses vdd/2 0.1 ns after its edge
    decay = math.exp(-(delay_ns - 0.4) / MEMORY_TAU_NS)

    def margin(x):
        memory = x if level is None else x + (level - vcm - x) * decay
        shift = memory_low * min(memory, 0) + memory_high * max(memory, 0)
        return -x - offset_mv * 1e-3 - shift

    low, high = -0.5, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) > 0 else (low, middle)
    return 1000 * (low + high) / 2


def expected_shifts(offset_mv, memory_low, memory_high, vdd=3.3):
    static = expected_trip_mv(offset_mv, memory_low, memory_high, vdd=vdd)
    shifts = {}
    for side, level in (("low", recovery_level("low_level")), ("high", vdd - recovery_level("high_below_vdd"))):
        for delay in (100, 75, 50):
            shifts[f"{side}_{delay}_mv"] = expected_trip_mv(offset_mv, memory_low, memory_high, level, delay, vdd) - static
    return static, shifts


def test_recovery_shifts_follow_memory(tmp_path):
    figures = run(RECOVERY, stand_in(offset_mv=1.0, memory_low=0.05, memory_high=0.05), tmp_path)
    static, shifts = expected_shifts(1.0, 0.05, 0.05)
    assert values(figures, "static_mv") == [pytest.approx(static, abs=0.025)]
    for name, shift in shifts.items():
        assert values(figures, name) == [pytest.approx(shift, rel=0.03, abs=0.05)], name
    assert shifts["low_100_mv"] > 2.0
    assert shifts["high_100_mv"] < -2.0


@pytest.mark.parametrize("memory_low, memory_high", [(0.05, 0.02), (0.02, 0.05)])
def test_recovery_takes_larger_side(tmp_path, memory_low, memory_high):
    figures = run(RECOVERY, stand_in(memory_low=memory_low, memory_high=memory_high), tmp_path)
    _, shifts = expected_shifts(0.0, memory_low, memory_high)
    worst = max(abs(shifts["low_100_mv"]), abs(shifts["high_100_mv"]))
    assert values(figures, "recovery_lsb") == [pytest.approx(worst / LSB_MV, rel=0.03)]


@pytest.mark.parametrize("offset_mv", [-2.0, 199.0, -199.0])
def test_recovery_without_memory(tmp_path, offset_mv):
    figures = run(RECOVERY, stand_in(offset_mv=offset_mv), tmp_path)
    assert values(figures, "static_mv") == [pytest.approx(-offset_mv, abs=0.025)]
    for side in ("low", "high"):
        for delay in (100, 75, 50):
            assert values(figures, f"{side}_{delay}_mv") == [pytest.approx(0.0, abs=0.05)]
    assert values(figures, "recovery_lsb")[0] < 0.05 / LSB_MV


@pytest.mark.parametrize("offset_mv", [201.0, -201.0])
def test_recovery_outside_range_fails(tmp_path, offset_mv):
    with pytest.raises(RunFailed, match="outside the search range"):
        run(RECOVERY, stand_in(offset_mv=offset_mv), tmp_path)


def test_recovery_memory_outside_range_fails(tmp_path):
    """A trip point 232 mV off at 50 ns is outside the search and voids the run."""
    with pytest.raises(RunFailed, match="outside the search range"):
        run(RECOVERY, stand_in(memory_low=2.0, memory_high=2.0), tmp_path)


def test_recovery_undecided_fails(tmp_path):
    with pytest.raises(RunFailed, match="did not decide"):
        run(RECOVERY, stand_in(decides=False), tmp_path)


def test_recovery_without_cell_fails(tmp_path):
    with pytest.raises(RunFailed):
        run(RECOVERY, "* no comparator here\n", tmp_path)



# the recovery bench's levels against the settling bench's fixture

def review(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "review" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settling_rc = review("settling_rc")


def inside_levels(low_level, high_below_vdd, rows, supplies):
    """(corner, side, top plate, level) wherever the top plate goes beyond the level the recovery bench starts from."""
    misses = []
    for row in rows:
        if low_level > row["top_low_v"]:
            misses.append((row["corner"], "low", row["top_low_v"], low_level))
        high = supplies[row["corner"]] - high_below_vdd
        if high < row["top_high_v"]:
            misses.append((row["corner"], "high", row["top_high_v"], high))
    return misses


def fixture_rows():
    return settling_rc.table(settling_rc.FIXTURE, ["top_low_v", "top_high_v"])


def supplies():
    return {entry["name"]: entry["vdd"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def test_recovery_levels_lie_beyond_every_top_plate_of_the_settling_fixture():
    rows = fixture_rows()
    assert sorted(row["corner"] for row in rows) == sorted(supplies())
    assert inside_levels(recovery_level("low_level"), recovery_level("high_below_vdd"), rows, supplies()) == []


@pytest.mark.parametrize("side", ["low", "high"])
def test_recovery_levels_just_inside_the_settling_fixture_fail(side):
    rows = fixture_rows()
    low = recovery_level("low_level")
    high_below_vdd = recovery_level("high_below_vdd")
    if side == "low":
        low = min(row["top_low_v"] for row in rows) + 1e-4
    else:
        high_below_vdd = min(supplies()[row["corner"]] - row["top_high_v"] for row in rows) + 1e-4
    misses = inside_levels(low, high_below_vdd, rows, supplies())
    assert [miss[1] for miss in misses] == [side]


SUPPLIES = {"tt": 3.3, "ss_3v0_125c": 3.0}
TT = {"corner": "tt", "top_low_v": -0.020, "top_high_v": 3.280}
SS = {"corner": "ss_3v0_125c", "top_low_v": -0.026, "top_high_v": 2.985}


@pytest.mark.parametrize("rows", [[TT, SS], [SS, TT]])
@pytest.mark.parametrize("low_level, high_below_vdd, missed", [
    (-0.0261, 0.0149, []),
    (-0.0259, 0.0149, [("ss_3v0_125c", "low")]),
    (-0.0261, 0.0151, [("ss_3v0_125c", "high")]),
    (-0.0199, 0.0201, [("ss_3v0_125c", "high"), ("ss_3v0_125c", "low"), ("tt", "high"), ("tt", "low")]),
])
def test_recovery_levels_are_judged_at_each_corner_in_either_order(rows, low_level, high_below_vdd, missed):
    """The highest top plate of ss lies lower than that of tt, but nearer its own vdd."""
    misses = inside_levels(low_level, high_below_vdd, rows, SUPPLIES)
    assert sorted(miss[:2] for miss in misses) == missed


def test_recovery_levels_need_the_vdd_of_every_corner():
    with pytest.raises(KeyError, match="ss_3v0_125c"):
        inside_levels(-0.03, 0.01, [TT, SS], {"tt": 3.3})


# the benches bias the comparator as the design does

@pytest.mark.parametrize("deck", [OFFSET, DECISION, RECOVERY])
def test_bench_bias_matches_design(deck):
    table = tomllib.loads((ROOT / "design" / "sar10.toml").read_text())
    currents = re.findall(r"^Ibias\w* vdd \w+ ([0-9.]+)u$", deck, re.M)
    assert currents and all(float(current) == table["design"]["ibias_ua"] for current in currents)
