import json
import math
import re

import numpy as np
import pytest

from seacdac import matching

MODEL = "nfet_g5v0d10v5"


def kit_file(name):
    return matching.kit_library().parent / name


def card_subcircuit(text, model):
    start = re.search(rf"(?m)^\.subckt\s+sky130_fd_pr__{model}\s", text)
    end = re.search(rf"(?m)^\.ends\s+sky130_fd_pr__{model}\s*$", text)
    assert start and end, f"no subcircuit sky130_fd_pr__{model} in the kit's models_fet.spice"
    return text[start.start():end.end()]


def committed_table(root):
    table = json.loads((root / "data" / "matching.json").read_text())
    assert next(iter(table)) == "generator" and table["generator"] == "seacdac match"
    assert table["section"] == "tt_mm"
    return table


def mismatch_switches():
    library = matching.kit_library().read_text()
    section = re.search(r"(?ms)^\.lib tt_mm$(.*?)^\.endl tt_mm$", library).group(1)
    assert re.search(r"(?m)^\.param MC_MM_SWITCH=1$", section)
    return float(re.search(r"(?m)^\.param mismatch_factor=(\S+)$", section).group(1))


@pytest.mark.parametrize("model", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_fitted_avt_against_the_model_card(root, model):
    """The fit holds the card's threshold term, and only that term.

    The card's delvto for each model has a global part, swx_vth (corner and process
    shifts), which both devices of a pair share and which cancels in the difference,
    and one per-instance part, sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH *
    AGAUSS(0,1,1) / sqrt(l w mult), which the fit measures. The card's oxide (deltox
    with sw_mm_tox_hv) and mobility (mulu0) mismatch lines are commented out, so no
    other mismatch reaches the pair. Both the gate-voltage and the threshold fit must
    match the hand figure.
    """
    device = committed_table(root)["devices"][model]

    subcircuit = card_subcircuit(kit_file("continuous/models_fet.spice").read_text(), model)
    active = [line for line in subcircuit.splitlines() if not line.lstrip().startswith("*")]
    random_lines = [line for line in active if "agauss" in line.lower()]
    assert len(random_lines) == 1 and random_lines[0].startswith("+ delvto")
    term = f"sw_mm_vth0_sky130_fd_pr__{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    assert random_lines[0].count("AGAUSS") == 1 and term in random_lines[0]
    assert re.search(r"(?m)^\*.*deltox.*sw_mm_tox_hv", subcircuit)
    factor = mismatch_switches()

    # W and L are in um under the card's scale, so the term is in V um per device.
    global_card = kit_file("continuous/models_global.spice").read_text()
    assert re.search(r"(?m)^\.option scale=1\.0u$", global_card)
    per_device = float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*(\S+)", global_card).group(1))
    hand_mv_um = math.sqrt(2) * per_device * factor * 1e3

    for key in ("pair_avt", "vth_pair_avt"):
        error = device[f"{key}_count_error_mv_um"]
        assert 4 * error < 0.1 * hand_mv_um, "too few pairs to tell a factor of sqrt(2)"
        assert device[f"{key}_mv_um"] == pytest.approx(hand_mv_um, abs=4 * error), key


def mim_card():
    """The card's area capacitance, edge growth and mismatch term of cap_mim_m3_1, in fF and um."""
    subcircuit = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?^\.ends",
                           kit_file("continuous/models_capacitors.spice").read_text()).group(0)
    random_lines = [line for line in subcircuit.splitlines() if "agauss" in line.lower()]
    assert len(random_lines) == 1
    assert "carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}" \
        in random_lines[0]
    assert ".param  wc = {w+sw_cap_mim_dw*1e6}" in subcircuit and "+ lc = {l+sw_cap_mim_dw*1e6}" in subcircuit

    parameters = kit_file("continuous/parameters_cap_nom.spice").read_text()
    area = float(re.search(r"(?m)^\.param sw_cap_mim_ca = \{(\S+)\+corner_factor\*0\.0\}", parameters).group(1))
    edge = float(re.search(r"(?m)^\.param sw_cap_mim_dw = \{(\S+)\+corner_factor\*0\.0\}", parameters).group(1))
    per_unit = float(re.search(r"sw_mm_cmim\s*=\s*(\S+)",
                               kit_file("continuous/models_global.spice").read_text()).group(1))
    return area * 1e15, edge * 1e6, per_unit * mismatch_switches()


def test_fitted_unit_coefficient_against_the_model_card(root):
    """The MIM's area law, with the card's edge growth, against the fit on drawn area.

    The card has one mismatch term, on the capacitance per area, over the square root of
    the grown area (W + dw)(L + dw). The fit is over the drawn area W L, so the hand
    figure of each point is sqrt(2) * sw_mm_cmim / sqrt((W + dw)(L + dw)), and the
    fitted coefficient is their count-weighted mean times sqrt(W L).
    """
    unit = committed_table(root)["capacitors"]["cap_mim_m3_1"]
    _, edge, per_unit = mim_card()
    points = unit["points"]
    hand = [math.sqrt(2) * per_unit * 100 / math.sqrt((p["w_um"] + edge) * (p["l_um"] + edge)) for p in points]
    weights = [p["pairs"] - 1 for p in points]
    hand_pct_um = sum(w * h * math.sqrt(p["area_um2"]) for w, h, p in zip(weights, hand, points)) / sum(weights)

    error = unit["ratio_ac_count_error_pct_um"]
    assert 4 * error < 0.1 * hand_pct_um, "too few pairs to tell a factor of sqrt(2)"
    assert unit["ratio_ac_pct_um"] == pytest.approx(hand_pct_um, abs=4 * error)
    for point, figure in zip(points, hand):
        assert point["ratio_sigma_pct"] == pytest.approx(figure, abs=4 * point["sigma_count_error_pct"])


def test_capacitance_law_against_the_model_card(root):
    """C = ca (W + dw)(L + dw), so the area term is ca, the perimeter term ca dw / 2 and the corner ca dw^2."""
    unit = committed_table(root)["capacitors"]["cap_mim_m3_1"]
    area, edge, per_unit = mim_card()
    assert unit["area_ff_per_um2"] == pytest.approx(area, rel=2e-3)
    assert unit["perimeter_ff_per_um"] == pytest.approx(area * edge / 2, rel=0.05)
    assert unit["corner_ff"] == pytest.approx(area * edge ** 2, abs=0.05)

    # The mean of 1000 units is within 4 standard errors of the card's nominal value.
    for point in unit["points"]:
        nominal = area * (point["w_um"] + edge) * (point["l_um"] + edge)
        sigma = per_unit / math.sqrt((point["w_um"] + edge) * (point["l_um"] + edge))
        assert point["mean_ff"] == pytest.approx(nominal, abs=4 * nominal * sigma / math.sqrt(2 * point["pairs"]))


def test_unit_sizes_begin_at_the_kit_generator_minimum(root):
    unit = committed_table(root)["capacitors"]["cap_mim_m3_1"]
    minimum = matching.generator_minimum("cap_mim_m3_1", matching.kit_library())
    assert unit["generator_minimum_um"] == minimum == 2.0
    sizes = [point["w_um"] for point in unit["points"]]
    assert sizes[0] == minimum and sizes[-1] == 10.0 and len(sizes) >= 5
    assert all(point["w_um"] == point["l_um"] for point in unit["points"])


def test_transistor_points_reach_from_half_a_micron_of_length(root):
    for model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        points = committed_table(root)["devices"][model]["points"]
        assert len(points) >= 5 and min(point["l_um"] for point in points) == 0.5


@pytest.mark.slow
def test_one_run_against_separate_runs(tmp_path):
    """Many instances in one run spread as much as the same count over runs with other seeds."""
    library = matching.kit_library()
    width, length = 8.0, 1.0
    runs = [(2001, 300), (2002, 100), (2003, 100), (2004, 100)]

    # One run at a time, since pytest -n already gives each worker one core.
    differences = [matching.run_point(MODEL, width, length, seed, tmp_path / str(seed), library, pairs=pairs)
                   for seed, pairs in runs]

    one = differences[0]
    separate = np.concatenate(differences[1:])
    assert len({float(values[0]) for values in differences[1:]}) == 3, "the seeds drew the same values"

    _, sigma_one = matching.spread(one)
    _, sigma_separate = matching.spread(separate)
    error = math.hypot(sigma_one / math.sqrt(2 * (one.size - 1)), sigma_separate / math.sqrt(2 * (separate.size - 1)))
    print(f"sigma {sigma_one * 1e3:.4f} mV in one run, {sigma_separate * 1e3:.4f} mV over three, "
          f"standard error of the difference {error * 1e3:.4f} mV")
    assert abs(sigma_one - sigma_separate) < 3 * error
