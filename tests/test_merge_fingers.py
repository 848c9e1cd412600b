"""Finger merging of an extracted netlist"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import MergeError, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            values = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], {name: float(value) for name, value in values.items()})
    return found


def test_parallel_fingers_become_one_device():
    print("merge: three fingers of one device, one drawn flipped")
    text, fingers, count = merge((CASES / "fingers.spice").read_text())
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    nodes, values = merged["X0"]
    assert nodes == ["a", "g", "t", "vss"]
    assert values["w"] == pytest.approx(30.0)
    assert values["nf"] == 3
    assert values["l"] == pytest.approx(0.35)

    # the flipped finger's source area joins the drain side
    assert values["ad"] == pytest.approx(1.45 + 1.2 + 1.45)
    assert values["as"] == pytest.approx(2.9 + 1.6 + 1.45)
    assert values["pd"] == pytest.approx(10.29 + 9.0 + 10.29)
    assert values["ps"] == pytest.approx(20.58 + 11.0 + 10.29)


def test_other_nets_or_lengths_stay_apart():
    text, _, _ = merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert merged["X3"][0] == ["b", "g", "t", "vss"] and merged["X3"][1]["nf"] == 1
    assert merged["X4"][1]["l"] == pytest.approx(0.5) and merged["X4"][1]["w"] == pytest.approx(10.0)
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1" in text and "C0 a b 1.5e-15" in text


def test_missing_area_fails():
    text = (CASES / "fingers.spice").read_text().replace(" as=1.2", "")
    with pytest.raises(MergeError, match="X1 has no as"):
        merge(text)


def test_garbled_parameter_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=10 l=0.5", "w=10 l=0.5 junk")
    with pytest.raises(MergeError, match="unparsed parameter"):
        merge(text)


def test_scaled_values_are_read():
    text = (CASES / "fingers.spice").read_text().replace("ps=20.58", "ps=0.02058k")
    merged = devices(merge(text)[0])
    assert merged["X0"][1]["ps"] == pytest.approx(20.58 + 11.0 + 10.29)
