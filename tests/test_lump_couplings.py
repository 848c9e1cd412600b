"""Small couplings of an extracted netlist lumped to ground"""

import sys
from collections import defaultdict
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from lump_couplings import LumpError, lump  # noqa: E402

CASES = Path(__file__).parent / "cases"


def capacitors(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            found[frozenset(fields[1:3])] = float(fields[3].replace("f", "e-15"))
    return found


def totals(found):
    # Each net's capacitance to everything else
    total = defaultdict(float)
    for pair, value in found.items():
        for net in pair:
            total[net] += value
    return total


def test_small_couplings_go_to_ground():
    print("lump: couplings of 0.05 and 0.04 fF go to ground, 2 fF stays")
    source = (CASES / "couplings.spice").read_text()
    text, lumped, written = lump(source)
    assert (lumped, written) == (2, 4)
    found = capacitors(text)
    assert found[frozenset(("a", "b"))] == pytest.approx(2e-15)
    assert frozenset(("a", "c")) not in found and frozenset(("b", "c")) not in found
    assert found[frozenset(("a", "vss"))] == pytest.approx(1e-15 + 5e-17)
    assert found[frozenset(("b", "vss"))] == pytest.approx(4e-17)
    assert found[frozenset(("c", "vss"))] == pytest.approx(3e-16 + 5e-17 + 4e-17)
    assert "X0 a b sky130_fd_pr__cap_mim_m3_1" in text


def test_each_net_keeps_its_capacitance():
    source = (CASES / "couplings.spice").read_text()
    before, after = totals(capacitors(source)), totals(capacitors(lump(source)[0]))
    for net in "abc":
        assert after[net] == pytest.approx(before[net])


def test_unparsed_capacitor_fails():
    text = (CASES / "couplings.spice").read_text().replace("Cw1 a c 5e-17", "Cw1 a c 5e-17 m=2")
    with pytest.raises(LumpError, match="unparsed capacitor line"):
        lump(text)


def test_garbled_value_fails():
    text = (CASES / "couplings.spice").read_text().replace("Cw1 a c 5e-17", "Cw1 a c small")
    with pytest.raises(LumpError, match="is not a number"):
        lump(text)


def test_subcircuit_without_ground_fails():
    text = (CASES / "couplings.spice").read_text().replace(".subckt cell a b c vss", ".subckt cell a b c gnd")
    with pytest.raises(LumpError, match="no port vss"):
        lump(text)
