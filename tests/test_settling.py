"""Tests of the settling bench on stand-in CDACs of ideal elements.

Each bottom plate of a stand-in follows its drive through one resistor, so every branch has
its own time constant. With one slow branch among fast ones the top plate settles after each
switching as a single exponential, whose size the model below gives from the word sequence.
"""

import math

import pytest

from ngspice_run import ROOT, RunFailed, run, values

SETTLING = (ROOT / "benches" / "settling.sp").read_text()

ORDER = [10, 9, 8, 7, 6, 4, 5, 3, 2, 1, 0]
WEIGHTS = {10: 512, 9: 256, 8: 128, 7: 64, 6: 32, 4: 16, 5: 16, 3: 8, 2: 4, 1: 2, 0: 1}
REDUNDANT = 5
TOTAL = sum(WEIGHTS.values()) + 1
INPUTS = [0.0, 1.0, 0.3337]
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


def decisions(fraction):
    """Which capacitors the ideal search keeps for an input of fraction of vrefp."""
    total, kept = 0, {}
    for bit in ORDER:
        kept[bit] = total + WEIGHTS[bit] <= 1024 * fraction
        total += WEIGHTS[bit] if kept[bit] else 0
    return kept


def steps():
    """Bottom-plate changes of each switching, in units of vdd, as a list of maps of branch to change."""
    changes = []
    for fraction in INPUTS:
        kept = decisions(fraction)
        bottom = {bit: 0.0 if bit == REDUNDANT else fraction for bit in WEIGHTS}
        bottom["terminator"] = fraction
        word = {branch: 0.0 for branch in bottom}
        for position, bit in enumerate(ORDER):
            if position:
                word[ORDER[position - 1]] = float(kept[ORDER[position - 1]])
            word[bit] = 1.0
            changes.append({branch: word[branch] - bottom[branch] for branch in bottom})
            bottom = dict(word)
    return changes


def expected(bit, tau_ns):
    """Error in LSB 180 ns after the worst switching, and the longest settling time in ns."""
    weight = WEIGHTS[bit]
    rest = TOTAL - weight
    largest = 0.0
    for change in steps():
        others = sum(WEIGHTS.get(branch, 1) * value for branch, value in change.items() if branch != bit)
        largest = max(largest, abs(weight * (others - change[bit] * rest) / rest))
    effective = tau_ns * rest / TOTAL
    return largest * math.exp(-CHECK_NS / effective), effective * math.log(largest / 0.1)


def figures(tmp_path, cell):
    found = run(SETTLING, cell, tmp_path, vdd=3.3, timeout=300)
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


def test_sequence_model():
    changes = steps()
    assert len(changes) == 33
    assert {branch for branch, value in changes[0].items() if value} == {10}
    assert {branch for branch, value in changes[11].items() if value == -1.0} == set(WEIGHTS) - {10, 5} | {"terminator"}
    # a slow 256 is worst where the 512 falls as it rises
    tau = 10.0
    assert expected(9, tau)[0] == pytest.approx(256 * (512 + 784) / 784 * math.exp(-CHECK_NS / (tau * 784 / 1040)))


def test_fast_array_settles_in_nanoseconds(tmp_path):
    result = figures(tmp_path, stand_in())
    assert result["top_lsb_mv"] == pytest.approx(3300 / 1040, rel=1e-4)
    assert result["settling_error_lsb"] < 1e-3
    assert result["settling_time_ns"] < 2.0
    assert result["hold_drift_lsb"] < 1e-3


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
        run(SETTLING, "", tmp_path, vdd=3.3)


def test_top_plate_that_ignores_vin_fails(tmp_path):
    with pytest.raises(RunFailed, match="first trials"):
        run(SETTLING, stand_in(vin_gain=0.0), tmp_path, vdd=3.3)
