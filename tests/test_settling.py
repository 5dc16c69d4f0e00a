"""Tests of the settling bench on stand-in CDACs of ideal elements.

Each bottom plate of a stand-in follows its drive through one resistor, so every branch has
its own time constant. With one slow branch among fast ones the top plate settles after each
switching as a single exponential, whose size the model below gives from the word sequence.
"""

import math

import pytest

from ngspice_run import ROOT, RunFailed, output, run, values
from seacdac import settling

SETTLING = (ROOT / "benches" / "settling.sp").read_text()

ORDER = [10, 9, 8, 7, 6, 4, 5, 3, 2, 1, 0]
WEIGHTS = {10: 512, 9: 256, 8: 128, 7: 64, 6: 32, 4: 16, 5: 16, 3: 8, 2: 4, 1: 2, 0: 1}
REDUNDANT = 5
TOTAL = sum(WEIGHTS.values()) + 1
VDD = 3.3
VCM = VDD / 2
SCALE = VDD / TOTAL

# Input in LSB, and which edge leads where one capacitor falls as another rises.
CONVERSIONS = [(0.3, "ahead"), (0.3, "behind"), (1026.7, "ahead"), (1026.7, "behind"), (341.7, "ahead"),
               (341.7, "behind"), (512.3, None)]
SKEW_NS = 1.0
UNIT_FARAD = 10e-15
FAST_NS = 0.05
CHECK_NS = 180.0


def stand_in(slow=None, vin_gain=1.0):
    """A CDAC with every branch at FAST_NS but those in slow, a map of bit to time constant in ns."""
    slow = slow or {}
    ports = " ".join(f"b{bit}" for bit in range(10, -1, -1))
    lines = [f".subckt cdac vdd vss vin vrefp vcm sample sample_d {ports} top",
             "Btop top vcm i = (v(top) - v(vcm))*v(sample)/v(vdd)/100"]
    for bit, weight in WEIGHTS.items():
        word = f"(1 - v(sample_d)/v(vdd))*v(b{bit})/v(vdd)*v(vrefp)"
        drive = word if bit == REDUNDANT else f"{vin_gain}*v(vin)*v(sample_d)/v(vdd) + {word}"
        farad = weight * UNIT_FARAD
        ohm = slow.get(bit, FAST_NS) * 1e-9 / farad
        lines += [f"Bdrive{bit} drive{bit} vss v = {drive}",
                  f"R{bit} drive{bit} bottom{bit} {ohm:.6g}",
                  f"C{bit} bottom{bit} top {farad:.6g}"]
    ohm = FAST_NS * 1e-9 / UNIT_FARAD
    lines += [f"Bdrive_terminator drive_terminator vss v = {vin_gain}*v(vin)*v(sample_d)/v(vdd)",
              f"R_terminator drive_terminator bottom_terminator {ohm:.6g}",
              f"C_terminator bottom_terminator top {UNIT_FARAD:.6g}",
              ".ends cdac"]
    return "\n".join(lines) + "\n"


def decisions(input_lsb):
    """Which capacitors the ideal search keeps for an input in LSB."""
    total, kept = 0, {}
    for bit in ORDER:
        kept[bit] = total + WEIGHTS[bit] <= input_lsb
        total += WEIGHTS[bit] if kept[bit] else 0
    return kept


def steps():
    """The edges of each switching, as lists of (time in ns from the last edge, map of branch to change in vdd)."""
    switchings = []
    for input_lsb, lead in CONVERSIONS:
        kept = decisions(input_lsb)
        fraction = input_lsb / 1024
        bottom = {bit: 0.0 if bit == REDUNDANT else fraction for bit in WEIGHTS}
        bottom["terminator"] = fraction
        word = {branch: 0.0 for branch in bottom}
        word[ORDER[0]] = 1.0
        switchings.append([(0.0, {branch: word[branch] - bottom[branch] for branch in bottom})])
        for position in range(1, len(ORDER)):
            rising, falling = ORDER[position], ORDER[position - 1]
            edges = [(0.0, {rising: 1.0})]
            if not kept[falling]:
                fall = {falling: -1.0}
                if lead == "ahead":
                    edges = [(-SKEW_NS, {rising: 1.0}), (0.0, fall)]
                elif lead == "behind":
                    edges = [(-SKEW_NS, fall), (0.0, {rising: 1.0})]
                else:
                    edges = [(0.0, {rising: 1.0, falling: -1.0})]
            switchings.append(edges)
    return switchings


def expected(bit, tau_ns):
    """Error in LSB 180 ns after the worst switching, and the longest settling time in ns.

    Each edge leaves the slow bottom plate off its drive by the top plate's jump from the others
    less its own change, and that part decays from the edge's own time.
    """
    weight = WEIGHTS[bit]
    rest = TOTAL - weight
    effective = tau_ns * rest / TOTAL
    largest = 0.0
    for edges in steps():
        size = 0.0
        for at_ns, change in edges:
            others = sum(WEIGHTS.get(branch, 1) * value for branch, value in change.items() if branch != bit)
            size += weight * (others / rest - change.get(bit, 0.0)) * math.exp(at_ns / effective)
        largest = max(largest, abs(size))
    return largest * math.exp(-CHECK_NS / effective), effective * math.log(largest / 0.1)


def figures(tmp_path, cell):
    found = run(SETTLING, cell, tmp_path, vdd=VDD, timeout=300)
    result = {}
    for name in ("top_lsb_mv", "settling_error_lsb", "settling_time_ns", "hold_drift_lsb"):
        printed = values(found, name)
        assert len(printed) == 1, name
        result[name] = printed[0]
    return result


def tau_for_error(bit, error):
    """The time constant of bit that gives this error at the check point."""
    low, high = 1.0, 200.0
    for _ in range(60):
        middle = (low + high) / 2
        if expected(bit, middle)[0] < error:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def level(sum_lsb, input_lsb, gain=1.0):
    """The top plate of an ideal stand-in in V, with sum_lsb up after sampling gain times the input."""
    return VCM + SCALE * (sum_lsb - gain * input_lsb)


# Its users carry xdist_group("settling_fast"), so that pytest -n runs them on one worker, which runs it once.
@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    """The log of one run on the stand-in with every branch fast."""
    return output(SETTLING, stand_in(), tmp_path_factory.mktemp("fast"), vdd=VDD)


def test_sequence_model():
    switchings = steps()
    assert len(switchings) == 77
    first = switchings[22][0][1]
    assert first[10] == pytest.approx(-2.7 / 1024) and first[5] == 0
    assert {branch for branch, value in first.items() if value == pytest.approx(-1026.7 / 1024)} == \
        set(WEIGHTS) - {10, 5} | {"terminator"}
    # a slow 256 is worst where the 512 falls as it rises, and more so with the 512 falling first
    tau = 10.0
    effective = tau * 784 / 1040
    ahead = 256 * (1 * math.exp(-1 / effective) + 512 / 784)
    behind = 256 * (512 / 784 * math.exp(-1 / effective) + 1)
    assert behind > ahead
    assert expected(9, tau)[0] == pytest.approx(behind * math.exp(-CHECK_NS / effective))


def test_the_search_of_each_conversion_ends_near_vcm():
    ends = {0.3: 1, 1026.7: 1027, 341.7: 341, 512.3: 513}
    for input_lsb, end in ends.items():
        kept = decisions(input_lsb)
        assert sum(WEIGHTS[bit] for bit in ORDER[:-1] if kept[bit]) + 1 == end


@pytest.mark.xdist_group("settling_fast")
def test_fast_array_settles_in_nanoseconds(fast):
    printed = settling.parse(fast, 77)
    assert printed.figures["top_lsb_mv"] == pytest.approx(1000 * SCALE, rel=1e-4)
    assert printed.figures["settling_error_lsb"] < 1e-3
    assert printed.figures["settling_time_ns"] < 2.0
    assert printed.figures["hold_drift_lsb"] < 1e-3


@pytest.mark.xdist_group("settling_fast")
def test_fast_array_prints_the_words_and_levels_of_each_conversion(fast):
    printed = settling.parse(fast, 77)
    words = [conversion.word for conversion in printed.conversions]
    assert words == [1, 1, 2035, 2035, 661, 661, 1025]
    for conversion, (input_lsb, _) in zip(printed.conversions, CONVERSIONS):
        assert conversion.input_v == pytest.approx(input_lsb * VDD / 1024, rel=1e-5)
        assert conversion.vrefp_v == VDD
    assert printed.reference == 6 and printed.reference_word == 1024
    assert printed.reference_level_v == pytest.approx(level(512, 512.3) - VCM, abs=1e-6)
    assert printed.conversions[2].end_v == pytest.approx(level(1027, 1026.7) - VCM, abs=1e-6)


@pytest.mark.xdist_group("settling_fast")
def test_fast_array_swings_as_the_skewed_edges_take_it(fast):
    conversions = settling.parse(fast, 77).conversions
    # the 256 rising 1 ns ahead of the 512 falling, at vin = 0.3 LSB
    assert conversions[0].high_v == pytest.approx(level(768, 0.3), abs=0.05)
    # the 512 falling first, where the first trial is the highest
    assert conversions[1].high_v == pytest.approx(level(512, 0.3), abs=1e-3)
    # the first trial at vin = 1026.7 LSB, and the 512 falling ahead of the 256 at 341.7 LSB
    assert conversions[2].low_v == pytest.approx(level(512, 1026.7), abs=1e-3)
    assert conversions[5].low_v == pytest.approx(level(0, 341.7), abs=0.05)


@pytest.mark.xdist_group("settling_fast")
def test_fast_array_keeps_its_charge(fast):
    printed = settling.parse(fast, 77)
    found, charge = settling.figures(printed, [WEIGHTS[bit] for bit in range(11)], SCALE, 10, VDD)
    assert max(abs(error) for error in charge.errors) < 0.005
    assert found["excursion_v"] == pytest.approx(level(768, 0.3) - VDD, abs=0.05)


def test_charge_error_of_a_cdac_that_samples_more_than_vin(tmp_path):
    # Sampling 1.001 vin moves the level at zero residue by 0.001 of the reference's 512.3 LSB
    # and each end level by 0.001 of its own input, so the end of conversion n reads
    # 0.001 (512.3 - input) LSB off.
    gain = 1.001
    printed = settling.parse(output(SETTLING, stand_in(vin_gain=gain), tmp_path, vdd=VDD), 77)
    _, charge = settling.figures(printed, [WEIGHTS[bit] for bit in range(11)], SCALE, 10, VDD)
    hand = [(gain - 1) * (512.3 - input_lsb) for input_lsb, _ in CONVERSIONS]
    assert charge.errors == pytest.approx(hand, abs=0.005)
    assert hand[2] == pytest.approx(-0.5144)


@pytest.mark.parametrize("error", [0.095, 0.105])
def test_error_on_either_side_of_the_limit(tmp_path, error):
    tau = tau_for_error(9, error)
    result = figures(tmp_path, stand_in({9: tau}))
    assert result["settling_error_lsb"] == pytest.approx(error, rel=0.03)
    assert (result["settling_error_lsb"] > 0.1) == (error > 0.1)
    assert result["settling_time_ns"] == pytest.approx(expected(9, tau)[1], abs=0.5)


@pytest.mark.parametrize("bit, tau", [(10, 40.0), (0, 70.0)])
def test_worst_switching_early_or_late_in_the_search(tmp_path, bit, tau):
    # a slow 512 is worst at the second switching of a conversion, a slow 1 at the last
    error, settle = expected(bit, tau)
    result = figures(tmp_path, stand_in({bit: tau}))
    assert result["settling_error_lsb"] == pytest.approx(error, rel=0.03)
    assert result["settling_time_ns"] == pytest.approx(settle, rel=0.02)


def test_tail_past_the_cycle_counts(tmp_path):
    # At 60 ns the 256 still moves 0.2 LSB between the end of its cycle and the end of the long
    # hold, which a final value taken at the end of the cycle would leave out.
    tau = 60.0
    error, _ = expected(9, tau)
    result = figures(tmp_path, stand_in({9: tau}))
    assert result["hold_drift_lsb"] > 0.1
    assert result["settling_error_lsb"] == pytest.approx(error, rel=0.05)


def test_without_cell_fails(tmp_path):
    with pytest.raises(RunFailed):
        run(SETTLING, "", tmp_path, vdd=VDD)


def test_top_plate_that_ignores_vin_fails(tmp_path):
    with pytest.raises(RunFailed, match="first trials"):
        run(SETTLING, stand_in(vin_gain=0.0), tmp_path, vdd=VDD)
