"""Tests of the layout generator; those marked magic run Magic for a few seconds."""

import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from seacdac import design, netlist, sizing
from seacdac.errors import SeacdacError
from seacdac.layout import comparator, magic, main, mos, place, route
from seacdac.layout.comparator import PORTS
from seacdac.layout.geometry import Rect
from seacdac.layout.route import PITCH, SPACE, Crowded, Router, Track

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
SIZES = ROOT / "tests" / "cases" / "sizes.toml"


def arguments(design_path, out, cells=("comparator",)):
    return argparse.Namespace(cells=list(cells), design=str(design_path), out=str(out))


def committed():
    return design.load(DESIGN)


# The Tcl writer

def test_script_names_every_device_of_the_netlist(tmp_path):
    table = committed()
    text, _ = main.script("comparator", table, tmp_path)
    wanted = [line.split()[0] for line in netlist.render("comparator", table).splitlines() if line.startswith("X")]
    placed = re.findall(r"^seacdac_place \S+ (\S+) ", text, re.M)
    merged = [name[:-1] if name[1:-1] in comparator.SPLIT else name for name in placed]
    assert len(wanted) == 37
    assert sorted(set(merged)) == sorted(wanted)
    assert len(placed) == len(wanted) + len(comparator.SPLIT)


def test_a_split_device_is_drawn_as_two_halves_of_the_netlist_device():
    table = committed()
    _, drawing = main.script("comparator", table, "build")
    at = {one.name: one.x for one in drawing.instances}
    twice_centre = at["Xinput_pa"] + at["Xinput_pb"]
    for name in comparator.SPLIT:
        size = table["device"][comparator.DEVICES[name][3]]
        halves = [one for one in drawing.instances if one.name in (f"X{name}a", f"X{name}b")]
        assert len(halves) == 2
        assert sum(float(one.params["w"]) * one.params["nf"] for one in halves) == pytest.approx(size["w"])
        assert {one.params["l"] for one in halves} == {f"{size['l']:g}"}
        assert halves[0].x + halves[1].x == twice_centre


def test_script_labels_every_port_on_metal_and_the_probes(tmp_path):
    text, _ = main.script("comparator", committed(), tmp_path)
    labels = re.findall(r"^label (\S+) c (metal\d)\n(?:port make (\d+))?", text, re.M)
    ports = {name: int(index) for name, layer, index in labels if index}
    assert ports == {name: index for index, name in enumerate(PORTS, 1)}
    assert {"pre_p", "pre_n"} <= {name for name, _, index in labels if not index}


def test_script_draws_the_pairs_abba():
    _, drawing = main.script("comparator", committed(), "build")
    order = [one.name for one in drawing.instances]
    for a, b in (("Xinput_p", "Xinput_n"), ("Xlatch_input_p", "Xlatch_input_n"), ("Xlatch_ncross_p", "Xlatch_ncross_n")):
        at = order.index(a + "a")
        assert order[at:at + 4] == [a + "a", b + "a", b + "b", a + "b"]
        xs = [next(one.x for one in drawing.instances if one.name == name) for name in order[at:at + 4]]
        assert xs == sorted(xs)


def test_script_draws_the_quarter_width_pair_of_the_planted_fault():
    table = committed()
    table["device"]["input"]["w"] /= 4
    _, drawing = main.script("comparator", table, "build")
    half = next(one for one in drawing.instances if one.name == "Xinput_pa")
    assert float(half.params["w"]) == table["device"]["input"]["w"] / 2 / table["device"]["input"]["nf"]


def test_script_follows_the_design_sizes():
    table = committed()
    table["device"]["input"] |= {"w": 36.0, "l": 0.8, "nf": 6}
    _, drawing = main.script("comparator", table, "build")
    half = next(one for one in drawing.instances if one.name == "Xinput_pa")
    assert (half.params["w"], half.params["l"], half.params["nf"]) == ("3", "0.8", 6)


# Sizes on the layout grid

def test_a_size_just_inside_the_grid_tolerance_is_taken():
    assert mos.on_grid("X", "l", 1.004) == 1000


def test_a_size_just_past_the_grid_tolerance_is_refused():
    with pytest.raises(SeacdacError, match="off the 0.01 um grid"):
        mos.on_grid("X", "l", 0.506)


# Failures write nothing

@pytest.mark.parametrize("text, message", [
    (None, "cannot read the design file"),
    ("[design\nname = ", "not a TOML file"),
    ('[design]\nname = "x"\nvdd = 3.3\nibias_ua = 2.5\n', "no \\[device\\] tables"),
])
def test_a_missing_or_garbled_design_fails_and_writes_nothing(tmp_path, text, message):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "build"
    with pytest.raises(SeacdacError, match=message):
        main.main(arguments(path, out))
    assert not out.exists()


def test_an_unknown_cell_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "build"
    with pytest.raises(SeacdacError, match="no layout generator for nocell"):
        main.main(arguments(DESIGN, out, ["nocell"]))
    assert not out.exists()


def test_a_missing_magic_fails_clearly_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("SEACDAC_MAGIC", str(tmp_path / "no" / "magic"))
    out = tmp_path / "build"
    with pytest.raises(SeacdacError, match="cannot run Magic: no executable"):
        main.main(arguments(DESIGN, out))
    assert not out.exists()


def test_a_magic_that_fails_is_reported(tmp_path):
    fake = tmp_path / "magic"
    fake.write_text("#!/bin/sh\necho 'Error: no such layer' >&2\nexit 1\n")
    fake.chmod(0o755)
    out = tmp_path / "build"
    with pytest.raises(SeacdacError, match="Magic failed .*no such layer"):
        main.main(arguments(DESIGN, out), executable=str(fake))
    assert not (out / "gds" / "comparator.gds").exists()


def test_a_magic_that_writes_no_gds_is_reported(tmp_path):
    fake = tmp_path / "magic"
    fake.write_text("#!/bin/sh\necho 'SEACDAC DONE'\n")
    fake.chmod(0o755)
    with pytest.raises(SeacdacError, match="wrote no GDS"):
        main.main(arguments(DESIGN, tmp_path / "build"), executable=str(fake))


# The router

def pin(net, x0, x1, y):
    return mos.Pin(net, "metal1", x0, x1, y, "test")


@pytest.mark.parametrize("first", ["a_p", "a_n"])
def test_mirrored_pins_get_mirrored_stubs_and_equal_tracks(first):
    pins = {"a_p": [pin("a_p", -6300, -3800, 1000), pin("a_p", -6300, -3800, 5000)],
            "a_n": [pin("a_n", 3800, 6300, 1000), pin("a_n", 3800, 6300, 5000)]}
    router = Router(0, {"a_p": "a_n", "a_n": "a_p"})
    router.route(pins[first] + pins["a_n" if first == "a_p" else "a_p"], [Track("a_p", 2800), Track("a_n", 3500)])
    left = sorted(x for _, x, _ in router.routes["a_p"])
    right = sorted(-x for _, x, _ in router.routes["a_n"])
    assert left == right
    spans = {track.net: span for track, span in zip(router.tracks, router.spans().values())}
    assert spans["a_p"] == spans["a_n"] and spans["a_p"][0] == -spans["a_p"][1]
    for spans_at in router.stubs.values():
        for low, high, net, _ in spans_at:
            assert all(other == net or high + SPACE <= a or b + SPACE <= low for a, b, other, _ in spans_at)


def columns_of(router, net):
    return sorted(x for _, x, _ in router.routes[net])


def side_by_side(order, end=3700, **options):
    """Net a on a pin with one column, net b on a pin from beside it to end; b's column."""
    pins = {"a": mos.Pin("a", "metal1", 1300, 2900, 0, "Xpair_a"), "b": mos.Pin("b", "metal1", 2300, end, 0, "Xother")}
    router = Router(0, {}, **options)
    router.route([pins[net] for net in order], [Track("a", 3000), Track("b", 3700)])
    assert columns_of(router, "a") == [2100]
    return columns_of(router, "b")


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_stubs_take_neighbouring_columns_by_default(order):
    assert side_by_side(order) == [2800]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_nets_kept_apart_leave_free_columns_between_them(order):
    far = 2100 + (route.APART_COLUMNS + 1) * PITCH
    assert side_by_side(order, end=far + 2 * PITCH) == [far - PITCH]
    assert side_by_side(order, end=far + 2 * PITCH, apart=[("b", "a")]) == [far]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_a_stub_from_outside_an_abba_ring_keeps_off_the_columns_beside_it(order):
    assert side_by_side(order, quiet={"Xpair_a": "pair"}) == [3500]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_stubs_of_one_abba_ring_may_lie_side_by_side(order):
    assert side_by_side(order, quiet={"Xpair_a": "pair", "Xother": "pair"}) == [2800]


def test_a_stub_with_no_column_away_from_a_net_kept_apart_is_refused():
    end = 2100 + route.APART_COLUMNS * PITCH + 200
    pins = [mos.Pin("a", "metal1", 1300, 2900, 0, "one"), mos.Pin("b", "metal1", 2300, end, 0, "two")]
    with pytest.raises(SeacdacError, match="no free column"):
        Router(0, {}, apart=[("a", "b")]).route(pins, [Track("a", 3000), Track("b", 3700)])


def test_a_net_without_a_track_is_refused():
    with pytest.raises(SeacdacError, match="gives no track to b"):
        Router(0, {}).route([pin("a", 0, 2500, 0), pin("b", 0, 2500, 3000)], [Track("a", 1400)])


def test_a_pin_too_short_for_a_via_is_refused():
    with pytest.raises(SeacdacError, match="too short for a via"):
        Router(0, {}).route([pin("a", 1000, 1300, 0)], [Track("a", 1400)])


# With Magic

@pytest.fixture
def magic_on_path():
    if shutil.which("magic") is None:
        pytest.fail("Magic is not on PATH, and the layout tests need it")


needs_magic = pytest.mark.usefixtures("magic_on_path")


@pytest.mark.magic
@needs_magic
@pytest.mark.parametrize("model, w, l, nf", [("nfet_g5v0d10v5", 5000, 1000, 3), ("pfet_g5v0d10v5", 420, 500, 1),
                                             ("pfet_g5v0d10v5", 4000, 4000, 2)])
def test_the_generator_draws_what_the_model_expects(tmp_path, model, w, l, nf):
    device = mos.Mos("Xprobe", model, w, l, nf, {"d": "d", "g": "g", "s": "s"})
    params = " ".join(f"{key} {value}" for key, value in device.params().items())
    script = tmp_path / "probe.tcl"
    script.write_text(f"set g [magic::gencell_makecell sky130::sky130_fd_pr__{model} {params}]\n"
                      "puts \"CELL $g\"\nwriteall force\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.rcfile()), str(script)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    cell = re.search(r"^CELL (\S+)", done.stdout, re.M)[1]
    text = (tmp_path / f"{cell}.mag").read_text()
    layer = "mvndiff" if model.startswith("n") else "mvpdiff"
    section = re.search(rf"<< {layer} >>\n((?:rect.*\n)+)", text)[1]
    rects = [tuple(5 * int(v) for v in line.split()[1:]) for line in section.splitlines()]
    diffusion = device.diffusion
    assert min(r[1] for r in rects) == diffusion.y0 and max(r[3] for r in rects) == diffusion.y1
    assert min(r[0] for r in rects) == diffusion.x0 and max(r[2] for r in rects) == diffusion.x1
    contacts = re.search(r"<< polycont >>\n((?:rect.*\n)+)", text)[1].splitlines()
    centres = sorted(5 * (int(line.split()[1]) + int(line.split()[3])) // 2 for line in contacts)
    assert centres == device.fingers()
    assert {5 * (int(line.split()[2]) + int(line.split()[4])) // 2 for line in contacts} == {device.gate_y}


@pytest.mark.magic
@needs_magic
@pytest.mark.xdist_group("committed_layout")
def test_magic_draws_the_comparator(committed_drawing):
    code, output, out = committed_drawing
    assert code == 0, output
    assert (out / "gds" / "comparator.gds").stat().st_size > 0
    assert "MACRO comparator" in (out / "lef" / "comparator.lef").read_text()
    assert (out / "mag" / "comparator.mag").is_file()
    assert list((out / "mag").glob("sky130_fd_pr__nfet_g5v0d10v5_*.mag"))


# Placement

def test_each_half_of_an_abba_pair_has_a_tap_as_near_on_one_side():
    table = committed()
    rows = comparator.groups(comparator.instances(table), table)
    ring = next(group for row in rows for slot in row for group in slot if group.name == "latch_input")
    inner, spots, middle = ring._inner()
    edges = [(x + device.footprint.x0, x + device.footprint.x1) for device, (x, _) in zip(ring.devices, spots)]
    assert edges[0][0] - inner.x0 == middle[0] - edges[1][1] == place.CLEAR
    assert middle[1] + place.CLEAR == edges[2][0]
    assert inner.x1 - edges[3][1] == place.CLEAR
    assert middle[1] - middle[0] >= place.TAP


def test_a_split_device_that_disagrees_with_the_template_is_reported(monkeypatch):
    table = committed()
    monkeypatch.setitem(comparator.DEVICES, "tail", ("drain_p", "ibias", "vss", "tail"))
    with pytest.raises(SeacdacError, match=r"Xtail: the template has \['tail', 'ibias', 'vss', 'vss'\]"):
        comparator.check_netlist(table, comparator.instances(table))


def test_a_template_device_that_the_layout_lacks_is_reported(monkeypatch):
    table = committed()
    found = comparator.instances(table)
    del found["Xtaila"], found["Xtailb"]
    with pytest.raises(SeacdacError, match="the template has devices that the layout lacks: Xtail"):
        comparator.check_netlist(table, found)


# Size sets that sizing or a user may choose (tests/cases/sizes.toml)

SIZE_KEYS = {"w", "l", "nf"}


def size_cases(path=SIZES):
    """[(name, design table, reason it cannot be drawn or None)]: each case's sizes over the committed design."""
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SeacdacError(f"{path}: cannot read the size cases ({error})") from None
    found, names = [], set()
    for case in cases:
        name = case.get("name")
        if not isinstance(name, str) or name in names:
            raise SeacdacError(f"{path}: a case needs a name of its own, not {name!r}")
        if unknown := sorted(set(case) - {"name", "device", "miss"}):
            raise SeacdacError(f"{path}: case {name} has unknown keys {unknown}")
        names.add(name)
        table = committed()
        for role, sizes in case.get("device", {}).items():
            if role not in table["device"] or not sizes or set(sizes) - SIZE_KEYS:
                raise SeacdacError(f"{path}: case {name} sets {role} to {sizes!r}")
            table["device"][role] |= sizes
        found.append((name, design.check(table, f"{path}: case {name}"), case.get("miss")))
    return found


CASES = size_cases()


def as_params(cases):
    params = []
    for case in cases:
        marks = [pytest.mark.xfail(strict=True, reason=case[2])] if case[2] else []
        if case[0] == "committed":
            marks.append(pytest.mark.xdist_group("committed_layout"))
        params.append(pytest.param(case, id=case[0], marks=marks))
    return params


def test_the_size_cases_span_what_sizing_and_a_user_may_choose():
    sizes = {role: set() for role in committed()["device"]}
    for _, table, _ in CASES:
        for role, size in table["device"].items():
            sizes[role].add((size["w"], size["l"]))
    assert {(w, l) for w in (20.0, 40.0, 80.0, 160.0) for l in (1.0, 2.0)} <= sizes["input"]
    assert {(1.0, 1.0), (4.0, 4.0), (10.0, 10.0), (10.0, 1.0), (1.0, 10.0)} <= sizes["load"]
    today = committed()["device"]
    roles = ["tail", "bleed", "latch_input", "latch_tail", "latch_ncross", "latch_pcross", "latch_reset", "gate_n", "gate_p"]
    for role in roles:
        w, l = today[role]["w"], today[role]["l"]
        assert {(w / 2, l), (w * 2, l)} <= sizes[role], role


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the size cases"),
    ("[[case]\nname = ", "cannot read the size cases"),
    ('[[case]]\nname = "a"\n[[case]]\nname = "a"\n', "a name of its own"),
    ('[[case]]\nname = "a"\ndevice.nodevice = { w = 1.0 }\n', "sets nodevice"),
    ('[[case]]\nname = "a"\ndevice.load = { width = 1.0 }\n', "sets load"),
    ('[[case]]\nname = "a"\nmis = "typo"\n', "unknown keys"),
    ('[[case]]\nname = "a"\ndevice.load = { w = -1.0 }\n', "must be a positive number"),
])
def test_a_missing_or_garbled_size_case_fails(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SeacdacError, match=message):
        size_cases(path)


@pytest.mark.parametrize("case", as_params(CASES))
def test_every_size_case_gets_a_layout_script(case):
    _, table, _ = case
    _, drawing = main.script("comparator", table, "build")
    drawn = {one.name[:-1] if one.name[1:-1] in comparator.SPLIT else one.name for one in drawing.instances}
    assert drawn == set(netlist_devices(table))


def netlist_devices(table):
    return [line.split()[0] for line in netlist.render("comparator", table).splitlines() if line.startswith("X")]


def test_narrow_loads_draw_with_one_feeder_row(monkeypatch):
    _, table, _ = next(case for case in CASES if case[0] == "load_1_by_1")
    monkeypatch.setattr(comparator, "FEEDER_ROWS", 1)
    comparator.build(table)


def test_a_size_that_cannot_be_routed_is_refused_before_magic_runs(tmp_path, monkeypatch):
    _, table, _ = next(case for case in CASES if case[0] == "load_1_by_1")
    monkeypatch.setattr(comparator, "FEEDER_ROWS", 0)
    with pytest.raises(SeacdacError, match="no free column for the pins of pre_. on Xload_. .*the 0 feeder rows that"):
        comparator.build(table)

    path = tmp_path / "design.toml"
    path.write_text(sizing.to_toml(table))
    marker = tmp_path / "magic ran"
    fake = tmp_path / "magic"
    fake.write_text(f"#!/bin/sh\ntouch '{marker}'\n")
    fake.chmod(0o755)
    with pytest.raises(SeacdacError, match="no free column"):
        main.main(arguments(path, tmp_path / "build"), executable=str(fake))
    assert not marker.exists()


def draw_case(case, folder):
    """(exit code, output, out folder) of `seacdac layout` on a size case, drawn in folder."""
    name, table, _ = case
    path = folder / f"{name}.toml"
    path.write_text(sizing.to_toml(table))
    out = folder / name
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "seacdac", "layout", "--design", str(path), "--out", str(out), "comparator"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr, out


# One drawing of the committed sizes serves its size case and the test of the outputs.
@pytest.fixture(scope="module")
def committed_drawing(tmp_path_factory):
    return draw_case(next(case for case in CASES if case[0] == "committed"), tmp_path_factory.mktemp("committed"))


@pytest.mark.magic
@needs_magic
@pytest.mark.parametrize("case", as_params(CASES))
def test_magic_draws_every_size_case_clean_with_every_device(case, tmp_path, request):
    name, table, _ = case
    if name == "committed":
        code, output, out = request.getfixturevalue("committed_drawing")
    else:
        code, output, out = draw_case(case, tmp_path)
    assert code == 0, output
    count = re.search(r"Magic DRC (\d+) errors", output)
    assert count and int(count[1]) == 0, output
    used = re.findall(r"^use (\S+) +(\S+)", (out / "mag" / "comparator.mag").read_text(), re.M)
    merged = [instance[:-1] if instance[1:-1] in comparator.SPLIT else instance for _, instance in used]
    assert sorted(set(merged)) == sorted(netlist_devices(table))
    assert len(used) == len(netlist_devices(table)) + len(comparator.SPLIT)
    for cell, instance in used:
        device = instance[1:] if instance[1:] in comparator.DEVICES else instance[1:-1]
        assert cell.startswith(f"sky130_fd_pr__{table['device'][comparator.DEVICES[device][3]]['model']}_"), instance


# Tracks, feeders and channels

def floorplan_of(table, spare=None):
    rows = comparator.groups(comparator.instances(table), table)
    return comparator.floorplan(rows, comparator.centre_line(rows), spare or [0] * len(rows))


@pytest.mark.parametrize("name", ["committed", "latch_twice", "all_largest", "all_smallest"])
def test_each_row_starts_clear_of_the_tracks_below_it(name):
    _, table, _ = next(case for case in CASES if case[0] == name)
    rows, tracks = floorplan_of(table)
    ys = [track.y for track in tracks.found]
    assert len(set(ys)) == len({(track.y, track.side) for track in tracks.found}) - sum(track.side > 0 for track in tracks.found)
    for row in rows[1:]:
        bottom = min(group.outer.y0 for group in row)
        assert all(y + comparator.CLEARANCE <= bottom for y in ys if y < bottom)
        assert not any(bottom < y < bottom + comparator.CLEARANCE for y in ys)


def test_spare_rows_widen_their_channel_only():
    table = committed()
    rows, _ = floorplan_of(table)
    wider, _ = floorplan_of(table, [0, 0, 2, 0, 0])
    bottoms = [min(group.outer.y0 for group in row) for row in rows]
    moved = [min(group.outer.y0 for group in row) for row in wider]
    assert [b - a for a, b in zip(bottoms, moved)] == [0, 0, 0, 2 * PITCH, 2 * PITCH]


@pytest.mark.parametrize("taken, start, expected", [({1400}, 700, 2100), ({2800}, 700, 700), ({700, 2100}, 700, 2800)])
def test_a_block_of_tracks_moves_up_whole_past_taken_rows(taken, start, expected):
    tracks = comparator.Tracks([0])
    tracks.taken = set(taken)
    assert tracks.block(start, ["a", "b"]) == expected


def blocked(order, channels=(), ring=Rect(0, 2000, 4000, 3000)):
    """A pin on column 2100 at y = 0 whose way up to its main track at 8000 crosses a guarded ring."""
    pins = {"a": mos.Pin("a", "metal1", 1300, 2900, 0, "Xdevice", "d"),
            "tie": mos.Pin("a", "metal1", -9000, 9000, -2800, "ring", "tie")}
    router = Router(0, {}, guarded={"guarded": ring}, channels=channels)
    tracks = [Track("a", 8000)] + [Track("a", y, shield=True) for y in order]
    router.route([pins["a"], pins["tie"]], tracks)
    return router


@pytest.mark.parametrize("order", [(-1400, -2100), (-2100, -1400)])
def test_a_pin_cut_off_from_its_main_track_takes_the_nearest_other_track_of_its_net(order):
    router = blocked(order)
    assert [(x, track.y) for pin, x, track in router.routes["a"] if pin.owner == "Xdevice"] == [(2100, -1400)]


def test_a_pin_with_no_other_track_goes_through_a_feeder_on_the_nearest_free_row():
    ring = Rect(0, 3500, 4000, 4500)
    router = blocked((), channels=[(0, 1000, 3000)], ring=ring)
    (feeder, x0, x1), = router.feeders
    assert feeder.y == 1400 and (x0, x1) == (2100 - route.WIRE // 2, 4200 + route.WIRE // 2)
    legs = sorted((pin.terminal, x, track.y) for pin, x, track in router.routes["a"] if pin.terminal != "tie")
    assert legs == [("d", 2100, 1400), ("feeder", 4200, 8000)]


def test_mirrored_pins_get_mirrored_feeders():
    pins = [mos.Pin("a_p", "metal1", -2900, -1300, 0, "Xleft", "d"), mos.Pin("a_n", "metal1", 1300, 2900, 0, "Xright", "d"),
            mos.Pin("b", "metal1", -9000, 9000, -2800, "Xwide", "d")]
    ring = Rect(-4000, 3500, 4000, 4500)
    router = Router(0, {"a_p": "a_n", "a_n": "a_p"}, guarded={"guarded": ring}, channels=[(0, 1000, 3000)])
    router.route(pins, [Track("a_p", 8000), Track("a_n", 8700), Track("b", -3500)])
    spans = sorted((feeder.net, feeder.y, x0, x1) for feeder, x0, x1 in router.feeders)
    assert spans == [("a_n", 1400, 2100 - route.WIRE // 2, 4200 + route.WIRE // 2),
                     ("a_p", 1400, -4200 - route.WIRE // 2, -2100 + route.WIRE // 2)]


def test_a_feeder_with_no_free_row_asks_for_a_wider_channel():
    with pytest.raises(Crowded, match="no free column") as raised:
        blocked((), channels=[(3, 1000, 1300)], ring=Rect(0, 3500, 4000, 4500))
    assert raised.value.channel == 3


def test_a_track_block_at_a_place_that_the_floorplan_lacks_is_refused(monkeypatch):
    monkeypatch.setattr(comparator, "TRACKS", comparator.TRACKS + [("noring", "top", 0, ["vss"])])
    with pytest.raises(SeacdacError, match="names places that the floorplan lacks: noring"):
        floorplan_of(committed())


def test_a_net_routed_in_pieces_is_refused():
    pins = [mos.Pin("a", "metal1", 1300, 2900, 0, "Xone", "d"), mos.Pin("a", "metal1", 1300, 2900, 9000, "Xtwo", "d")]
    router = Router(0, {})
    router.tracks = [Track("a", 3500), Track("a", 5600, shield=True)]
    router.routes = {"a": [(pins[0], 2100, router.tracks[0]), (pins[1], 2100, router.tracks[1])]}
    with pytest.raises(SeacdacError, match="net a is routed in 2 pieces"):
        router._check_joined({"a": pins})
    router.routes["a"].append((pins[1], 2800, router.tracks[0]))
    router._check_joined({"a": pins})


def test_a_tap_cut_off_from_its_main_track_is_not_joined_through_a_shield_alone():
    ring = Rect(-6000, 2000, 6000, 3000)
    pins = [mos.Pin("a", "metal1", -1000, 1000, 0, "ring", "tie"), mos.Pin("b", "metal1", -9000, 9000, -2800, "Xwide", "d")]
    router = Router(0, {}, guarded={"guarded": ring})
    with pytest.raises(SeacdacError, match="no free column for the pins of a on ring"):
        router.route(pins, [Track("a", 8000), Track("a", 1400, shield=True), Track("b", -3500)])
