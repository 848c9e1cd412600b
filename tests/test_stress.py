"""Device terminal stress tests"""

import numpy as np
import pytest

from gasket.netlist import Element, NetlistError
from gasket.stress import device_pairs, largest_in_windows, largest_pair

TIME = np.linspace(0, 1e-9, 101)
WAVES = {
    "0": np.zeros_like(TIME),
    "vdd": np.full_like(TIME, 1.8),
    "outp": 1.2 + 0.6 * np.sin(2 * np.pi * 2.4e9 * TIME),
    "outn": 1.2 - 0.6 * np.sin(2 * np.pi * 2.4e9 * TIME),
    "tail": np.full_like(TIME, 0.3),
    "swing_p": 0.3 + 0.6 * np.sin(2 * np.pi * 2.4e9 * TIME),
    "swing_n": 0.3 - 0.6 * np.sin(2 * np.pi * 2.4e9 * TIME),
}


def pair_max(node_a, node_b):
    return float(np.max(np.abs(WAVES[node_a] - WAVES[node_b])))


def worst(devices):
    return largest_pair(device_pairs(devices), pair_max)


def nfet(name, drain, gate, source):
    return Element(name, [drain, gate, source, "0"], "sky130_fd_pr__nfet_01v8_lvt", [])


def test_known_pair():
    print("stress: gate to drain of a cross-coupled device")
    devices = [Element("x.a", ["swing_p", "swing_n", "tail", "tail"], "sky130_fd_pr__nfet_01v8_lvt", [])]
    volts, device, pair = worst(devices)
    assert volts == pytest.approx(1.2, abs=0.01)
    assert (device, pair) == ("x.a", "d-g")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    print("stress: worst device picked in both orders")
    devices = [nfet("x.small", "tail", "tail", "0"), nfet("x.large", "vdd", "outp", "0")]
    volts, device, _ = worst(devices[::order])
    assert device == "x.large"
    assert volts == pytest.approx(1.8)


def test_non_kit_elements_are_skipped():
    devices = [Element("c.wire", ["outp", "0"], None, ["15f"]), nfet("x.a", "tail", "tail", "0")]
    volts, device, _ = worst(devices)
    assert device == "x.a" and volts == pytest.approx(0.3)


def test_no_device_fails():
    with pytest.raises(NetlistError):
        worst([Element("c.wire", ["outp", "0"], None, ["15f"])])


def test_wrong_node_count_fails():
    with pytest.raises(NetlistError):
        worst([Element("x.a", ["outp", "outn"], "sky130_fd_pr__nfet_01v8", [])])


def test_missing_waveform_fails():
    with pytest.raises(KeyError):
        worst([nfet("x.a", "outp", "nowhere", "0")])


def test_worst_window_is_named():
    print("stress: a pair that peaks in one window only is found there")
    devices = [nfet("x.quiet", "tail", "tail", "0"), nfet("x.kicked", "outp", "tail", "tail")]
    peaks = {0: 0.3, 1: 2.1, 2: 0.4}

    def window_max(node_a, node_b, index):
        base = pair_max(node_a, node_b)
        return base * peaks[index] / 0.4 if "outp" in (node_a, node_b) else base

    volts, device, pair, index = largest_in_windows(device_pairs(devices), window_max, [0, 1, 2])
    assert (device, index) == ("x.kicked", 1)
    # the same pair outside the kicked window
    volts_rest, _, _, index_rest = largest_in_windows(device_pairs(devices), window_max, [0, 2])
    assert index_rest == 2 and volts_rest < volts
