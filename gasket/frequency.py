"""Oscillation frequency and amplitude"""

from dataclasses import dataclass

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Oscillation:
    frequency: float
    period: float
    amplitude: float
    crossings: np.ndarray


def rising_crossings(time, wave, level=0.0):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.shape != wave.shape or time.ndim != 1:
        raise WaveformError(f"time and wave shapes differ ({time.shape}, {wave.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise WaveformError("waveform contains non-finite samples")

    # interpolate linearly across each upward sign change
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    before, after = wave[index], wave[index + 1]
    fraction = -before / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(time, wave, settle=0.0, min_cycles=4):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = time >= settle
    if np.count_nonzero(keep) < 8:
        raise WaveformError(f"fewer than 8 samples after the settling time {settle:g} s")
    time, wave = time[keep], wave[keep]
    if np.ptp(wave) <= 1e-12 * max(1.0, np.max(np.abs(wave))):
        raise WaveformError("waveform is flat, no oscillation")

    crossings = rising_crossings(time, wave)
    if crossings.size < min_cycles + 1:
        raise WaveformError(
            f"only {crossings.size} rising crossings after {settle:g} s, need {min_cycles + 1}")

    # fit crossing time against cycle count
    cycles = np.arange(crossings.size)
    period, _ = np.polyfit(cycles, crossings, 1)
    if not period > 0:
        raise WaveformError("crossing times do not increase")
    intervals = np.diff(crossings)
    if np.max(np.abs(intervals - period)) > 0.25 * period:
        raise WaveformError("crossing intervals vary by more than a quarter period")

    # take the amplitude over whole cycles only
    span = (time >= crossings[0]) & (time <= crossings[-1])
    amplitude = 0.5 * (np.max(wave[span]) - np.min(wave[span]))
    return Oscillation(1.0 / period, period, amplitude, crossings)


def phase_at(crossings, times):
    crossings = np.asarray(crossings, dtype=float)
    times = np.asarray(times, dtype=float)
    cycle = np.searchsorted(crossings, times, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle >= crossings.size - 1):
        raise WaveformError("time lies outside the measured cycles")
    start, end = crossings[cycle], crossings[cycle + 1]
    return 2 * np.pi * (times - start) / (end - start)
