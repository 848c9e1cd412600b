"""Frequency measurement tests"""

import numpy as np
import pytest

from gasket.frequency import WaveformError, measure, phase_at, rising_crossings

FREQUENCY = 2.44e9
AMPLITUDE = 0.8
OFFSET = 0.7


def sine(cycles=40, points=120, seed=1):
    # sample on a jittered grid so the crossings fall between points
    generator = np.random.default_rng(seed)
    period = 1 / FREQUENCY
    steps = period / points * (0.5 + generator.random(cycles * points))
    time = np.cumsum(steps)
    wave = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + OFFSET)
    return time, wave


def test_frequency_and_amplitude_of_known_sine():
    time, wave = sine()
    result = measure(time, wave, settle=2e-9)
    print(f"measured {result.frequency:.9e} Hz, amplitude {result.amplitude:.6f} V")
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert result.period == pytest.approx(1 / FREQUENCY, rel=1e-5)
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_crossings_are_rising_edges():
    time, wave = sine()
    crossings = rising_crossings(time, wave)
    expected = (np.arange(1, crossings.size + 1) * 2 * np.pi - OFFSET) / (2 * np.pi * FREQUENCY)
    print(f"first rising crossing {crossings[0]:.6e} s, expected {expected[0]:.6e} s")
    assert crossings.size == expected.size
    assert np.max(np.abs(crossings - expected)) < 1e-4 / FREQUENCY
    slope = np.interp(crossings + 1e-3 / FREQUENCY, time, wave) - np.interp(crossings, time, wave)
    assert np.all(slope > 0)


def test_phase_at_quarter_cycle():
    time, wave = sine()
    crossings = rising_crossings(time, wave)
    phase = phase_at(crossings, crossings[3] + 0.25 / FREQUENCY)
    assert phase == pytest.approx(np.pi / 2, abs=1e-3)


def test_settle_time_drops_startup():
    time, wave = sine()
    wave = np.where(time < 3e-9, 0.1 * np.sin(2 * np.pi * 1.3 * FREQUENCY * time), wave)
    result = measure(time, wave, settle=3.5e-9)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-5)


def test_flat_waveform_raises():
    time, _ = sine()
    with pytest.raises(WaveformError, match="flat"):
        measure(time, np.full_like(time, 0.9))


def test_too_few_cycles_raises():
    time, wave = sine(cycles=3)
    with pytest.raises(WaveformError, match="rising crossings"):
        measure(time, wave)


def test_non_finite_waveform_raises():
    time, wave = sine()
    wave[500] = np.nan
    with pytest.raises(WaveformError, match="non-finite"):
        measure(time, wave)
