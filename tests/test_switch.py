import json
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from ngspice_run import ROOT
from seacdac import cli, matching, netlist, switch
from seacdac.errors import SeacdacError

# Level-1 switches whose triode current is exact by hand: I = KP (W / L) (Vov - Vds / 2) Vds.
# TNOM is the run's temperature, so that KP and VTO stay as written.
KP_N, VTO_N = 60e-6, 0.8
KP_P, VTO_P = 20e-6, 1.0
LEVEL_ONE = f"""\
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
M1 d g s b fake_n w={{w * 1e-6}} l={{l * 1e-6}}
.model fake_n nmos level=1 vto={VTO_N} kp={KP_N} gamma=0 lambda=0 tnom=125
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
M1 d g s b fake_p w={{w * 1e-6}} l={{l * 1e-6}}
.model fake_p pmos level=1 vto={-VTO_P} kp={KP_P} gamma=0 lambda=0 tnom=125
.ends
"""

# A fixed 100 ohm in each drain, so that the resistance times width grows with the width.
SERIES = LEVEL_ONE.replace("M1 d g s b", "R1 d inner 100\nM1 inner g s b")
BROKEN = LEVEL_ONE.replace("kp=2e-05", "kp={undefined_term}")
NO_PFET = LEVEL_ONE.split(".subckt sky130_fd_pr__pfet")[0]


def fake_library(folder, devices):
    path = folder / "fake.lib.spice"
    path.write_text("* fake kit\n.lib ss\n.include \"devices.spice\"\n.endl ss\n")
    (folder / "devices.spice").write_text(devices)
    return path


def triode(kp, overdrive, vds):
    """Current per W / L of a level-1 device, by hand."""
    if overdrive <= 0:
        return 0.0
    if overdrive < vds:
        return kp / 2 * overdrive ** 2
    return kp * (overdrive - vds / 2) * vds


def by_hand(kind, drain_v, source_v, length_um=0.5, vdd=3.0):
    """Resistance times width in ohm um of a level-1 switch."""
    low, high = sorted((drain_v, source_v))
    across = high - low
    if kind == "nfet":
        current = triode(KP_N, vdd - low - VTO_N, across)
    elif kind == "pfet":
        current = triode(KP_P, high - VTO_P, across)
    else:
        current = triode(KP_N, vdd - low - VTO_N, across) + triode(KP_P, high - VTO_P, across)
    return across * length_um / current


# Probes and deck

def test_probes_hold_the_drain_toward_the_middle_of_the_supply():
    gates = [probe for probe in switch.probes(inputs=31) if probe.kind == "gate" and probe.width_um == 10.0]
    assert [probe.source_v for probe in gates] == pytest.approx([index / 10 for index in range(31)])
    assert gates[0].drain_v == pytest.approx(0.01) and gates[-1].drain_v == pytest.approx(2.99)
    assert gates[14].drain_v == pytest.approx(1.41) and gates[15].drain_v == pytest.approx(1.49)
    drivers = {probe.kind: probe for probe in switch.probes() if probe.width_um == 10.0 and probe.kind != "gate"}
    assert (drivers["nfet"].drain_v, drivers["nfet"].source_v) == (0.01, 0.0)
    assert (drivers["pfet"].drain_v, drivers["pfet"].source_v) == (2.99, 3.0)


def test_devices_have_the_templates_fingers_and_junctions():
    assert [switch.fingers(width) for width in (0.42, 5.0, 5.01, 10.0, 20.0)] == [1, 1, 2, 2, 4]
    deck = switch.render("* models", switch.probes(inputs=3))
    line = next(line for line in deck.splitlines() if line.startswith("Xn1 "))
    assert line == f"Xn1 d_n1 high low low sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 {netlist.junctions(20.0, 4)}"
    assert ".temp 125" in deck and "Vhigh high 0 3" in deck


# Picking the worst input and the agreement of the widths

@pytest.mark.parametrize("points, expected", [
    ([(0.0, 5.0), (1.5, 3.0), (3.0, 4.0)], (0.0, 5.0)),
    ([(0.0, 4.0), (1.5, 3.0), (3.0, 5.0)], (3.0, 5.0)),
    ([(0.0, 3.0), (1.9, 6.0), (3.0, 4.0)], (1.9, 6.0)),
    ([(0.0, 5.0), (3.0, 5.0)], (0.0, 5.0)),
])
def test_the_worst_input_is_the_largest_resistance_at_either_end(points, expected):
    assert switch.worst(points) == expected


def test_no_input_has_no_worst():
    with pytest.raises(SeacdacError, match="no input voltages"):
        switch.worst([])


@pytest.mark.parametrize("first, second", [(100.0, 103.0001), (103.0001, 100.0)])
def test_widths_just_past_the_agreement_limit_fail_in_either_order(first, second):
    with pytest.raises(SeacdacError, match="differ by more than 3 %, so the width does not divide out"):
        switch.agree(first, second, "nfet_g5v0d10v5 driver")


@pytest.mark.parametrize("first, second", [(100.0, 102.9999), (102.9999, 100.0)])
def test_widths_just_within_the_agreement_limit_pass_in_either_order(first, second):
    switch.agree(first, second, "nfet_g5v0d10v5 driver")


@pytest.mark.parametrize("current", [0.0, 1e-6, float("nan")])
def test_a_switch_that_passes_no_current_or_the_wrong_way_fails(current):
    probe = switch.Probe("n0", "nfet", 10.0, 0.01, 0.0)
    with pytest.raises(SeacdacError, match="which is no on-resistance"):
        switch.resistance(probe, current)
    assert switch.resistance(probe, -1e-6) == pytest.approx(1e5)


# Runs on stand-in devices

def test_level_one_switches_measure_as_the_hand_calculation(tmp_path):
    table = switch.measure(tmp_path / "run", fake_library(tmp_path, LEVEL_ONE))
    nfet = by_hand("nfet", 0.01, 0.0)
    pfet = by_hand("pfet", 2.99, 3.0)
    assert nfet == pytest.approx(0.5 / (KP_N * (3.0 - VTO_N - 0.005)))
    assert table["drivers"]["nfet_g5v0d10v5"]["ohm_um"] == pytest.approx(nfet, rel=1e-3)
    assert table["drivers"]["pfet_g5v0d10v5"]["ohm_um"] == pytest.approx(pfet, rel=1e-3)

    gates = {probe.source_v: by_hand("gate", probe.drain_v, probe.source_v)
             for probe in switch.probes() if probe.kind == "gate" and probe.width_um == switch.WIDTH_UM}
    points = table["input_gate"]["points"]
    assert [point["ohm_um"] for point in points] == pytest.approx([gates[point["input_v"]] for point in points],
                                                                  rel=1e-3)
    worst_v = max(gates, key=gates.get)
    assert worst_v == 2.2
    assert (table["input_gate"]["worst_input_v"], table["input_gate"]["ohm_um"]) == \
        (worst_v, pytest.approx(gates[worst_v], rel=1e-3))
    assert table["drivers"]["nfet_g5v0d10v5"]["check_ohm_um"] == pytest.approx(nfet, rel=1e-3)


def test_switches_whose_resistance_does_not_scale_with_width_fail(tmp_path):
    with pytest.raises(SeacdacError, match="nfet_g5v0d10v5 driver: .* differ by more than 3 %"):
        switch.measure(tmp_path / "run", fake_library(tmp_path, SERIES))


@pytest.mark.parametrize("devices, message", [
    (NO_PFET, "the kit's section ss of .* has no device sky130_fd_pr__pfet_g5v0d10v5"),
    (BROKEN, "ngspice failed on the switches at ss"),
])
def test_a_run_that_cannot_measure_writes_nothing(tmp_path, devices, message):
    out = tmp_path / "switch.json"
    out.write_text("earlier\n")
    with pytest.raises(SeacdacError, match=message):
        switch.write(out, tmp_path / "run", library=fake_library(tmp_path, devices))
    assert out.read_text() == "earlier\n"


def test_a_section_that_the_library_lacks_fails(tmp_path):
    with pytest.raises(SeacdacError, match="no section nokit"):
        switch.measure(tmp_path / "run", fake_library(tmp_path, LEVEL_ONE), section="nokit")


def test_write_names_its_generator_first(tmp_path):
    out = tmp_path / "data" / "switch.json"
    switch.write(out, tmp_path / "run", library=fake_library(tmp_path, LEVEL_ONE))
    table = json.loads(out.read_text())
    assert next(iter(table)) == "generator" and table["generator"] == "seacdac switch"
    assert switch.read_table(out) == table


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the switch data"),
    ("{\"generator\": ", "not a JSON file"),
    (b"\xff\xfe\x00garbage", "not a JSON file \\(not a text file\\)"),
    ("[1, 2]", "not written by seacdac switch"),
    ("{\"generator\": \"seacdac match\"}", "not written by seacdac switch"),
])
def test_a_file_that_seacdac_switch_did_not_write_is_refused(tmp_path, content, message):
    path = tmp_path / "switch.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(SeacdacError, match=message):
        switch.read_table(path)


def test_switch_without_a_kit_fails_with_status_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "switch.json"
    assert cli.main(["switch", "--out", str(out), "--work", str(tmp_path / "run")]) == 2
    assert "the kit's model library is missing" in capsys.readouterr().err
    assert not out.exists()


# The kit

@pytest.fixture(scope="session")
def kit_table(tmp_path_factory):
    return switch.measure(tmp_path_factory.mktemp("switch_kit") / "run")


def sweep(folder, circuit, source, start, stop, step):
    """Currents of a DC sweep of the hand-written circuit on the kit's ss section at 125 C, from its own deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "sweep.spice").write_text(
        f"* second measurement of a switch\n.lib \"{matching.kit_library()}\" ss\n.temp 125\n{circuit}\n"
        f".control\ndc {source} {start} {stop} {step}\nwrdata sweep.txt i(vread)\nquit\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    values = np.loadtxt(folder / "sweep.txt")
    return values[:, 0], values[:, 1]


# Junctions play no part in a DC sweep, so the devices have none.
DEVICE = "w=10 l=0.5 nf=2"


@pytest.mark.slow
@pytest.mark.xdist_group("switch_kit")
def test_kit_measurement_against_a_dc_sweep(kit_table, tmp_path):
    """A DC sweep of the drain over 20 mV on a 10 um device, whose slope gives the resistance within 5 %."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    circuits = {
        "nfet_g5v0d10v5": f"Vread d 0 0\nXn d high 0 0 sky130_fd_pr__nfet_g5v0d10v5 {DEVICE}\nVhigh high 0 3",
        "pfet_g5v0d10v5": f"Vread d 0 3\nXp d 0 high high sky130_fd_pr__pfet_g5v0d10v5 {DEVICE}\nVhigh high 0 3",
    }
    starts = {"nfet_g5v0d10v5": (0, 0.02), "pfet_g5v0d10v5": (2.98, 3.0)}
    for model, circuit in circuits.items():
        drain, current = sweep(tmp_path / model, circuit, "vread", *starts[model], 0.002)
        ohm_um = 10.0 / np.polyfit(drain, -current, 1)[0]
        print(f"{model}: {ohm_um:.1f} ohm um by the sweep, {kit_table['drivers'][model]['ohm_um']} measured")
        assert kit_table["drivers"][model]["ohm_um"] == pytest.approx(ohm_um, rel=0.05)

    # The input gate with its drain 10 mV below the input, the input swept over the supply.
    gate = ("Vin in 0 0\nEcopy copy 0 in 0 1\nVread copy d 0.01\nVhigh high 0 3\n"
            f"Xn d high in 0 sky130_fd_pr__nfet_g5v0d10v5 {DEVICE}\n"
            f"Xp d 0 in high sky130_fd_pr__pfet_g5v0d10v5 {DEVICE}")
    inputs, current = sweep(tmp_path / "gate", gate, "vin", 0, 3.0, 0.1)
    ohm_um = 0.01 / np.abs(current) * 10.0
    worst = int(np.argmax(ohm_um))
    print(f"input gate: {ohm_um[worst]:.1f} ohm um at {inputs[worst]:.2f} V by the sweep, "
          f"{kit_table['input_gate']['ohm_um']} at {kit_table['input_gate']['worst_input_v']} V measured")
    assert kit_table["input_gate"]["ohm_um"] == pytest.approx(ohm_um[worst], rel=0.05)
    assert kit_table["input_gate"]["worst_input_v"] == pytest.approx(inputs[worst], abs=0.15)


@pytest.mark.slow
@pytest.mark.xdist_group("switch_kit")
def test_committed_switch_data_is_what_the_kit_gives(kit_table):
    committed = json.loads((ROOT / "data" / "switch.json").read_text())
    assert next(iter(committed)) == "generator"
    assert committed == kit_table

