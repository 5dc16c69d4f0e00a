"""Tests of the coupling symmetry check on small netlists."""

import pytest

from seacdac.errors import SeacdacError
from seacdac.layout import symmetry

PAIRS = (("a_p", "a_n"), ("b_p", "b_n"))


def netlist(*lines):
    return "* test\n.subckt cell a_p a_n b_p b_n clk vss\n" + "\n".join(lines) + "\n.ends\n"


def results(*lines):
    return symmetry.compare(symmetry.couplings(netlist(*lines)), PAIRS)


def worst(*lines):
    return results(*lines)[0]


BASE = ("C1 b_p vss 1f", "C2 b_n vss 1f", "C3 a_p b_n 0.1f", "C4 a_n b_p 0.1f")


@pytest.mark.parametrize("p, n", [("1.0f", "1.49f"), ("1.49f", "1.0f")])
def test_a_small_difference_just_inside_half_a_femtofarad_passes(p, n):
    one = worst(*BASE, f"C5 a_p clk {p}", f"C6 a_n clk {n}")
    assert one.passed and one.other == "clk"


@pytest.mark.parametrize("p, n", [("1.0f", "1.51f"), ("1.51f", "1.0f")])
def test_a_small_difference_just_past_half_a_femtofarad_fails(p, n):
    one = worst(*BASE, f"C5 a_p clk {p}", f"C6 a_n clk {n}")
    assert not one.passed and (one.p, one.other) == ("a_p", "clk")


@pytest.mark.parametrize("p, n", [("10f", "10.9f"), ("10.9f", "10f")])
def test_a_large_coupling_within_ten_percent_passes(p, n):
    assert all(one.passed for one in results(*BASE, f"C5 a_p clk {p}", f"C6 a_n clk {n}"))


@pytest.mark.parametrize("p, n", [("10f", "11.2f"), ("11.2f", "10f")])
def test_a_large_coupling_past_ten_percent_fails(p, n):
    one = worst(*BASE, f"C5 a_p clk {p}", f"C6 a_n clk {n}")
    assert not one.passed and one.difference == pytest.approx(1.2e-15)


@pytest.mark.parametrize("first, second", [("a_p b_n", "a_n b_p"), ("a_n b_p", "a_p b_n")])
def test_a_coupling_to_the_other_pair_is_compared_with_its_mirror(first, second):
    one = worst(*BASE[:2], f"C3 {first} 2f", f"C4 {second} 0.2f")
    assert not one.passed
    assert {one.other, one.mirrored} == {"b_n", "b_p"}


def test_a_coupling_that_only_one_side_has_fails():
    one = worst(*BASE, "C5 a_p clk 0.6f")
    assert not one.passed and (one.p_farads, one.n_farads) == (pytest.approx(0.6e-15), 0.0)


def test_parallel_capacitors_add_up():
    assert all(one.passed for one in results(*BASE, "C5 a_p clk 0.4f", "C6 a_p clk 0.4f", "C7 clk a_n 0.8e-15"))


def test_the_totals_are_compared():
    totals = [one for one in results(*BASE, "C5 a_p vss 3f", "C6 a_n clk 3f") if one.other == symmetry.TOTAL]
    assert all(one.passed for one in totals)
    totals = [one for one in results(*BASE, "C5 a_p vss 3f", "C6 a_n clk 2f") if one.other == symmetry.TOTAL]
    assert not all(one.passed for one in totals)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SeacdacError, match="cannot read the netlist"):
        symmetry.check(tmp_path / "none.spice")


@pytest.mark.parametrize("line, message", [
    ("C9 a_p clk", "needs two nets and a value"),
    ("C9 a_p clk 1.2x", "cannot read the value"),
    ("C9 a_p clk -1f", "negative capacitance"),
])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(SeacdacError, match=message):
        results(*BASE, line)


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(SeacdacError, match="no capacitors between nets"):
        symmetry.couplings(netlist("X1 a b c d nfet"))


def test_a_pair_without_capacitance_fails():
    with pytest.raises(SeacdacError, match="no capacitance on a_n"):
        results("C1 a_p vss 1f", "C2 b_p vss 1f", "C3 b_n vss 1f")


def test_a_symmetric_file_passes_and_reports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist(*BASE))
    passed, text = symmetry.check(path, PAIRS)
    assert passed and "0 asymmetric" in text
