"""Flattener tests"""

import re

import pytest

from gasket.netlist import NetlistError, flatten, parse_subcircuits
from gasket.spice import control_block, run_ngspice

EXPECTED = [
    "r.xdut.x1.r1 in xdut.x1.mid 1k",
    "r.xdut.x1.r2 xdut.x1.mid xdut.inner 1k",
    "c.xdut.x1.c1 xdut.x1.mid xdut.inner 1p",
    "r.xdut.x2.r1 xdut.inner xdut.x2.mid 1k",
    "r.xdut.x2.r2 xdut.x2.mid out 1k",
    "c.xdut.x2.c1 xdut.x2.mid out 1p",
    "r.xdut.rload out 0 2k",
    "x.xdut.xpdk in out 0 sky130_fd_pr__res_high_po w=0.35 l=21",
]


@pytest.fixture
def small(case):
    text, _ = case("flatten_small.spice")
    return text


def test_flatten_names_by_path(small):
    flat = flatten(parse_subcircuits(small), "pair", ["in", "out", "0"], "xdut")
    for line in flat.lines:
        print(line)
    assert flat.lines == EXPECTED
    assert flat.require("xdut.inner", "xdut.x2.mid")
    assert flat.element("x.xdut.xpdk").nodes == ["in", "out", "0"]


def test_flat_divider_matches_hierarchy(small, tmp_path, ngspice):
    # drop the kit resistor, which needs the models
    text = re.sub(r"^Xpdk.*$", "", small, flags=re.MULTILINE)
    flat = flatten(parse_subcircuits(text), "pair", ["in", "out", "0"], "xdut")
    control = control_block(["op", 'echo "inner $&v(xdut.inner) out $&v(out)"'])
    values = []
    for label, body in (("hierarchy", f"{text}\nXdut in out 0 pair\n"), ("flat", flat.text())):
        log = run_ngspice(f"* {label}\nVin in 0 1\n{body}\n{control}.end\n", tmp_path, label, ngspice)
        match = re.search(r"^inner (\S+) out (\S+)", log, re.MULTILINE)
        assert match, f"{label}: no operating point in the log"
        values.append((float(match[1]), float(match[2])))
    print(f"hierarchy {values[0]}, flat {values[1]}")
    assert values[0] == pytest.approx(values[1], rel=1e-9)
    assert values[1] == pytest.approx((2 / 3, 1 / 3), rel=1e-6)


def test_missing_subcircuit_raises(small):
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten(parse_subcircuits(small), "no_such_cell", ["a"], "x1")


def test_missing_node_raises(small):
    flat = flatten(parse_subcircuits(small), "pair", ["in", "out", "0"], "xdut")
    with pytest.raises(NetlistError, match="no node"):
        flat.require("xdut.tail")
    with pytest.raises(NetlistError, match="no element"):
        flat.element("x.xdut.xmissing")


def test_bad_netlists_raise(small):
    with pytest.raises(NetlistError, match="ports"):
        flatten(parse_subcircuits(small), "pair", ["in", "out"], "xdut")
    with pytest.raises(NetlistError, match="no .ends"):
        parse_subcircuits(".subckt open a b\nR1 a b 1k\n")
    with pytest.raises(NetlistError, match="not supported"):
        flatten(parse_subcircuits(".subckt gain a b\nE1 b 0 a 0 2\n.ends\n"), "gain", ["a", "b"], "x")


def test_probes_step_their_own_element(small, tmp_path, ngspice):
    text = re.sub(r"^Xpdk.*$", "", small, flags=re.MULTILINE)
    flat = flatten(parse_subcircuits(text), "pair", ["in", "out", "0"], "xdut")
    series = flat.series_probe("vstep", "r.xdut.x2.r2", 1)
    parallel = flat.parallel_probe("istep", "r.xdut.rload", 0, 1)
    assert flat.element("r.xdut.x2.r2").nodes == ["xdut.x2.mid", "out.vstep"]
    assert "vstep out.vstep out dc 1.000000000e-01 ac 0" in flat.text({series: 0.1}).splitlines()
    with pytest.raises(NetlistError, match="no probe"):
        flat.text({"vmissing": 0.1})

    # A 0.3 V series step in the last of four 1k resistors above the 2k load
    # lowers out by 0.3 V * 2k / 6k. 1 mA drawn across the load lowers it by
    # 1 mA * (4k || 2k).
    control = control_block(["op", 'echo "out $&v(out)"'])
    values = {}
    for label, steps in (("zero", {}), ("series", {series: 0.3}), ("parallel", {parallel: 1e-3})):
        log = run_ngspice(f"* {label}\nVin in 0 1\n{flat.text(steps)}\n{control}.end\n", tmp_path,
                          label, ngspice)
        values[label] = float(re.search(r"^out (\S+)", log, re.MULTILINE)[1])
    print(values)
    assert values["zero"] == pytest.approx(1 / 3, rel=1e-6)
    assert values["series"] - values["zero"] == pytest.approx(-0.1, rel=1e-6)
    assert values["parallel"] - values["zero"] == pytest.approx(-4 / 3, rel=1e-6)
