import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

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


def test_fitted_avt_against_the_model_card(root):
    """The fit holds the card's threshold term, and only that term.

    The card's delvto for nfet_g5v0d10v5 has a global part, swx_vth (corner and
    process shifts), which both devices of a pair share and which cancels in the
    difference, and one per-instance part, sw_mm_vth0 * mismatch_factor *
    MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l w mult), which the fit measures. The card's
    oxide (deltox with sw_mm_tox_hv) and mobility (mulu0) mismatch lines are commented
    out, so no other mismatch reaches the pair.
    """
    table = json.loads((root / "data" / "matching.json").read_text())
    assert next(iter(table)) == "generator" and table["generator"] == "seacdac match"
    device = table["devices"][MODEL]
    assert table["section"] == "tt_mm"

    subcircuit = card_subcircuit(kit_file("continuous/models_fet.spice").read_text(), MODEL)
    active = [line for line in subcircuit.splitlines() if not line.lstrip().startswith("*")]
    random_lines = [line for line in active if "agauss" in line.lower()]
    assert len(random_lines) == 1 and random_lines[0].startswith("+ delvto")
    term = f"sw_mm_vth0_sky130_fd_pr__{MODEL}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    assert random_lines[0].count("AGAUSS") == 1 and term in random_lines[0]
    assert re.search(r"(?m)^\*.*deltox.*sw_mm_tox_hv", subcircuit)

    library = matching.kit_library().read_text()
    section = re.search(r"(?ms)^\.lib tt_mm$(.*?)^\.endl tt_mm$", library).group(1)
    assert re.search(r"(?m)^\.param MC_MM_SWITCH=1$", section)
    factor = float(re.search(r"(?m)^\.param mismatch_factor=(\S+)$", section).group(1))

    # W and L are in um under the card's scale, so the term is in V um per device.
    global_card = kit_file("continuous/models_global.spice").read_text()
    assert re.search(r"(?m)^\.option scale=1\.0u$", global_card)
    per_device = float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{MODEL}\s*=\s*(\S+)", global_card).group(1))
    hand_mv_um = math.sqrt(2) * per_device * factor * 1e3

    error = device["pair_avt_count_error_mv_um"]
    assert 4 * error < 0.1 * hand_mv_um, "too few pairs to tell a factor of sqrt(2)"
    assert device["pair_avt_mv_um"] == pytest.approx(hand_mv_um, abs=4 * error)


@pytest.mark.slow
def test_one_run_against_separate_runs(tmp_path):
    """Many instances in one run spread as much as the same count over runs with other seeds."""
    library = matching.kit_library()
    width, length = 8.0, 1.0
    runs = [(2001, 300), (2002, 100), (2003, 100), (2004, 100)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        differences = list(pool.map(
            lambda run: matching.run_point(MODEL, width, length, run[0], tmp_path / str(run[0]), library,
                                           pairs=run[1]),
            runs))

    one = differences[0]
    separate = np.concatenate(differences[1:])
    assert len({float(values[0]) for values in differences[1:]}) == 3, "the seeds drew the same values"

    _, sigma_one = matching.spread(one)
    _, sigma_separate = matching.spread(separate)
    error = math.hypot(sigma_one / math.sqrt(2 * (one.size - 1)), sigma_separate / math.sqrt(2 * (separate.size - 1)))
    print(f"sigma {sigma_one * 1e3:.4f} mV in one run, {sigma_separate * 1e3:.4f} mV over three, "
          f"standard error of the difference {error * 1e3:.4f} mV")
    assert abs(sigma_one - sigma_separate) < 3 * error
