"""The hand estimate of the offset sigma, and its cross-check with the 40-sample run."""

import math
import statistics

import pytest

from ngspice_run import ROOT
from seacdac import design
from seacdac.errors import SeacdacError
from seacdac.offset import estimate

# Pair coefficients of the model card: 8.2 and 12 mV um for one device, times sqrt(2).
NFET_PAIR = 11.6
PFET_PAIR = 12.0 * math.sqrt(2)

# Gain at tt from the decision bench:
# signoff sim signoff/sar_core.toml decision --schematic --corner tt
GAIN_TT = 5.44


def table(input_area=80.0, load_area=100.0, latch_area=30.0):
    return {"device": {
        "input": {"w": input_area, "l": 1.0},
        "load": {"w": load_area / 10.0, "l": 10.0},
        "latch_input": {"w": latch_area, "l": 1.0},
    }}


def test_shares():
    shares = estimate(table(), 4.0, NFET_PAIR, PFET_PAIR)
    assert shares["input"] == pytest.approx(11.6 / math.sqrt(80))
    assert shares["load"] == pytest.approx(PFET_PAIR / 10.0 / 4.0)
    assert shares["latch_input"] == pytest.approx(11.6 / math.sqrt(30) / 4.0)
    assert shares["total"] == pytest.approx(math.hypot(shares["input"], shares["load"], shares["latch_input"]))


def test_smallest_positive_gain():
    assert estimate(table(), 1e-9, NFET_PAIR, PFET_PAIR)["total"] > 1e6


@pytest.mark.parametrize("gain", [0.0, -4.0, float("nan"), "4"])
def test_bad_gain_fails(gain):
    with pytest.raises(SeacdacError, match="preamplifier gain"):
        estimate(table(), gain, NFET_PAIR, PFET_PAIR)


def test_missing_device_fails():
    broken = table()
    del broken["device"]["load"]
    with pytest.raises(SeacdacError, match="no device load"):
        estimate(broken, 4.0, NFET_PAIR, PFET_PAIR)


def test_garbled_size_fails():
    broken = table()
    broken["device"]["latch_input"]["w"] = "thirty"
    with pytest.raises(SeacdacError, match="latch_input.w"):
        estimate(broken, 4.0, NFET_PAIR, PFET_PAIR)


def test_zero_coefficient_fails():
    with pytest.raises(SeacdacError, match="pfet pair coefficient"):
        estimate(table(), 4.0, NFET_PAIR, 0.0)


def read_samples(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no first line naming the run")
    return [float(line) for line in lines[1:]]


def test_estimate_agrees_with_forty_samples():
    """The estimate of the committed design within a factor of 1.4 of the run's sigma."""
    shares = estimate(design.load(ROOT / "design" / "sar10.toml"), GAIN_TT, NFET_PAIR, PFET_PAIR)
    samples = read_samples(ROOT / "tests" / "fixtures" / "offset_tt_40.txt")
    assert len(samples) == 40
    ratio = statistics.stdev(samples) / shares["total"]
    assert 1 / 1.4 < ratio < 1.4
