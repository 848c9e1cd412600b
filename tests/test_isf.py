"""Impulse sensitivity tests on an ideal tank"""

import numpy as np
import pytest

from gasket.frequency import WaveformError
from gasket.isf import extract_isf
from gasket.spice import SimulationError


@pytest.fixture(scope="module")
def ideal(tmp_path_factory, ngspice, case):
    netlist, values = case("ideal_tank.cir")
    frequency = 1 / (2 * np.pi * np.sqrt(values["ltank"] * values["ctank"]))

    # keep the charge near 1e-3 of C V0 so the unrestored amplitude drifts by under 1 %
    charge = 1e-3 * values["ctank"] * values["vstart"]
    result = extract_isf("", netlist, {"tank": ("outp", "outn")}, frequency, settle=1e-9,
                         workdir=tmp_path_factory.mktemp("ideal"), charge=charge,
                         output=("outp", "outn"), tran_options="uic", per_run=8,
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
