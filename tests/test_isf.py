"""Impulse sensitivity tests on an ideal tank"""

import numpy as np
import pytest

from gasket.frequency import WaveformError, rising_crossings
from gasket.isf import differential, extract_isf, mirror, plan, share
from gasket.spice import SimulationError


@pytest.fixture(scope="module")
def ideal(tmp_path_factory, ngspice, case):
    netlist, values = case("ideal_tank.cir")
    frequency = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))

    # keep the charge near 1e-3 of C V0 so the unrestored amplitude drifts by under 1 %
    charge = 1e-3 * values["ctank"] * values["vstart"]
    result = extract_isf("", netlist, {"tank": ("outp", "outn")}, frequency, settle=1e-9,
                         workdir=tmp_path_factory.mktemp("ideal"), charge=charge,
                         output=("outp", "outn"), tran_options="uic", runs=2,
                         ngspice=ngspice, jobs=2)
    return result, values


def test_ideal_tank_isf_is_cosine(ideal):
    result, values = ideal
    normalized = result.h["tank"] * values["ctank"] * result.amplitude
    phases = result.phases
    basis = np.column_stack([np.cos(phases), np.sin(phases), np.ones_like(phases)])
    cosine, sine, offset = np.linalg.lstsq(basis, normalized, rcond=None)[0]
    magnitude = np.hypot(cosine, sine)
    shift = np.arctan2(sine, cosine)
    print(f"h * C * V0: magnitude {magnitude:.4f}, phase {shift:+.4f} rad, offset {offset:+.4f}")
    assert magnitude == pytest.approx(1.0, rel=0.05)
    assert abs(shift) < 0.1
    assert abs(offset) < 0.05
    assert np.max(np.abs(normalized - np.cos(phases))) < 0.05


def test_ideal_tank_isf_peaks_at_zero_crossing(ideal):
    result, _ = ideal
    h = result.h["tank"]
    count = h.size
    print(f"h at rising crossing {h[0]:.4e}, at peak {h[count // 4]:.4e}, "
          f"at falling crossing {h[count // 2]:.4e} rad/C")
    assert np.argmax(h) in (count - 1, 0, 1)
    assert np.argmin(h) in (count // 2 - 1, count // 2, count // 2 + 1)
    assert h[0] > 0 > h[count // 2]
    assert abs(h[count // 4]) < 0.05 * h[0]
    assert abs(h[3 * count // 4]) < 0.05 * h[0]


def test_ideal_tank_frequency_and_bias(ideal):
    result, values = ideal
    expected = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))
    assert result.frequency == pytest.approx(expected, rel=1e-3)
    assert result.amplitude == pytest.approx(values["vstart"], rel=1e-3)
    swing = result.bias("outp") - result.bias("outn")
    assert np.allclose(swing, result.amplitude * np.sin(result.phases), atol=0.02 * result.amplitude)
    assert np.all(result.bias("0") == 0)


def test_empty_impulse_moves_no_phase(tmp_path, ngspice, case):
    netlist, values = case("ideal_tank.cir")
    frequency = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))

    # with a charge of 1e-24 C any phase left over is the simulator's own
    result = extract_isf("", netlist, {"tank": ("outp", "outn")}, frequency, settle=1e-9,
                         workdir=tmp_path, charge=1e-24, output=("outp", "outn"),
                         tran_options="uic", phases=8, ngspice=ngspice)
    leftover = np.max(np.abs(result.h["tank"])) * 1e-24
    print(f"largest leftover phase {leftover:.2e} rad")
    assert leftover < 1e-6


def test_half_period_matches_whole(ideal, tmp_path, ngspice, case):
    whole, values = ideal
    netlist, _ = case("ideal_tank.cir")

    # the tank's ISF changes sign after half a period; take the schedule from the whole run
    crossings = rising_crossings(whole.reference.time, differential(whole.reference, ("outp", "outn")))
    charge = 1e-3 * values["ctank"] * values["vstart"]
    result = extract_isf("", netlist, {"tank": ("outp", "outn")}, whole.frequency, settle=1e-9,
                         workdir=tmp_path, charge=charge, output=("outp", "outn"),
                         tran_options="uic", half={"tank": -1}, schedule=crossings,
                         ngspice=ngspice)
    error = np.max(np.abs(result.h["tank"] - whole.h["tank"])) / np.max(np.abs(whole.h["tank"]))
    print(f"half against whole period: largest difference {error:.4f} of the peak,"
          f" {result.runs} runs")
    assert result.runs == 2
    assert error < 0.03


def test_mirror_port_is_shifted_half_period(tmp_path, ngspice, case):
    netlist, values = case("ideal_tank.cir")
    frequency = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))

    # both sides in one run, so the gap between ports is exercised too
    charge = 1e-3 * values["ctank"] * values["vstart"]
    result = extract_isf("", netlist, {"plus": ("outp", "0"), "minus": ("outn", "0")}, frequency,
                         settle=1e-9, workdir=tmp_path, charge=charge, output=("outp", "outn"),
                         tran_options="uic", phases=16, ngspice=ngspice)
    image = mirror(result.h["plus"])
    error = np.max(np.abs(image - result.h["minus"])) / np.max(np.abs(result.h["minus"]))
    print(f"mirror of the plus side against the minus side: largest difference {error:.4f}"
          f" of the peak")
    assert result.runs == 3
    assert error < 0.03


def test_mirror_needs_even_phases():
    assert np.allclose(mirror([1.0, 2.0, 3.0, 4.0], -1), [-3.0, -4.0, -1.0, -2.0])
    with pytest.raises(ValueError):
        mirror([1.0, 2.0, 3.0])


def test_plan_gives_each_port_a_gap():
    impulses, end = plan([("a", range(2)), ("b", range(2))], 3, recovery_cycles=2,
                         measure_cycles=1, gap_cycles=6)
    print([(impulse.port, impulse.phase, impulse.cycle, list(impulse.window)) for impulse in impulses])
    assert [impulse.cycle for impulse in impulses] == [3, 7, 17, 21]
    assert [list(impulse.window) for impulse in impulses] == [[6], [16], [20], [30]]
    assert end == 31


def test_share_balances_runs_in_order():
    groups = share({"small": 4, "a": 8, "b": 8, "c": 4}, 2)
    print(groups)
    assert groups == [["small", "a"], ["b", "c"]]
    assert share({"a": 8}, 3) == [["a"]]


def test_bad_half_raises(tmp_path, ngspice, case):
    netlist, _ = case("ideal_tank.cir")
    with pytest.raises(ValueError):
        extract_isf("", netlist, {"tank": ("outp", "outn")}, 2.4e9, settle=1e-9, workdir=tmp_path,
                    charge=1e-15, half={"tank": 2}, ngspice=ngspice)
    with pytest.raises(ValueError):
        extract_isf("", netlist, {"tank": ("outp", "outn")}, 2.4e9, settle=1e-9, workdir=tmp_path,
                    charge=1e-15, phases=7, half={"tank": 1}, ngspice=ngspice)


def test_dead_oscillator_raises(tmp_path, ngspice):
    netlist = "Cp outp 0 2.2p\nL1 outp 0 2n\n"
    with pytest.raises(WaveformError):
        extract_isf("", netlist, [("outp", "0")], 2.4e9, settle=1e-9, workdir=tmp_path,
                    charge=1e-15, output=("outp", "0"), tran_options="uic", ngspice=ngspice)


def test_simulation_failure_raises(tmp_path, ngspice):
    netlist = "Cp outp 0 2.2p ic=0.5\nL1 outp 0 2n\nX1 outp no_such_cell\n"
    with pytest.raises(SimulationError):
        extract_isf("", netlist, [("outp", "0")], 2.4e9, settle=1e-9, workdir=tmp_path,
                    charge=1e-15, output=("outp", "0"), tran_options="uic", ngspice=ngspice)
