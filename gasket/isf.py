"""Impulse sensitivity function extraction"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .frequency import WaveformError, measure, rising_crossings
from .raw import read_raw
from .spice import control_block, run_ngspice

GROUND = {"0", "gnd"}


@dataclass
class IsfResult:
    phases: np.ndarray
    h: dict
    charge: float
    frequency: float
    amplitude: float
    reference: object = field(repr=False)
    injection_times: np.ndarray = field(repr=False)

    def bias(self, node):
        if node.lower() in GROUND:
            return np.zeros_like(self.injection_times)
        wave = self.reference[f"v({node})"]
        return np.interp(self.injection_times, self.reference.time, wave)


def differential(waveforms, output):
    plus, minus = output
    wave = np.zeros_like(waveforms.time)
    if plus.lower() not in GROUND:
        wave = wave + waveforms[f"v({plus})"]
    if minus.lower() not in GROUND:
        wave = wave - waveforms[f"v({minus})"]
    return wave


def saved_vectors(output, save):
    nodes = [node for node in (*output, *save) if node.lower() not in GROUND]
    return " ".join(dict.fromkeys(f"v({node})" for node in nodes))


def triangle_pwl(times, width, peak):
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.15e} 0", f"{time:.15e} {peak:.15e}",
                   f"{time + width / 2:.15e} 0"]
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def transient_deck(header, netlist, sources, period, stop, start, steps, tran_options, vectors,
                   raw_name):
    step = period / steps
    control = control_block([
        f"tran {step:.6e} {stop:.6e} {start:.6e} {step:.6e} {tran_options}".rstrip(),
        f"write {raw_name} {vectors}",
    ])
    return f"* gasket isf {raw_name}\n{header}\n{netlist}\n{sources}\n{control}.end\n"


def plan(reference_crossings, count, recovery_cycles, measure_cycles):
    crossings = np.asarray(reference_crossings)
    slot = 1 + recovery_cycles + measure_cycles
    first = measure_cycles + 1
    cycles = first + slot * np.arange(count)
    if cycles[-1] + slot >= crossings.size:
        raise WaveformError(
            f"reference run has {crossings.size} crossings, the schedule needs {cycles[-1] + slot + 1}")
    baseline = np.arange(1, first)
    windows = [np.arange(cycle + 1 + recovery_cycles, cycle + slot) for cycle in cycles]
    return cycles, baseline, windows


def excess_phase(reference, perturbed, period):
    if perturbed.size < 2:
        raise WaveformError("perturbed run has fewer than two crossings")

    # pair each reference crossing with the nearest perturbed one
    index = np.clip(np.searchsorted(perturbed, reference), 1, perturbed.size - 1)
    left, right = perturbed[index - 1], perturbed[index]
    nearest = np.where(np.abs(left - reference) < np.abs(right - reference), left, right)
    shift = nearest - reference
    if np.any(np.abs(shift) > 0.25 * period):
        raise WaveformError("a perturbed crossing moved by more than a quarter period")
    return -2 * np.pi * shift / period


def extract_isf(header, netlist, ports, frequency, settle, workdir, charge,
                output=("outp", "outn"), phases=32, recovery=None, measure_cycles=4,
                per_run=8, width=2e-12, steps=200, tran_options="", save=(),
                ngspice="ngspice", jobs=1):
    workdir = Path(workdir)
    if not isinstance(ports, dict):
        ports = {f"{plus}:{minus}": (plus, minus) for plus, minus in ports}
    period = 1.0 / frequency
    recovery_cycles = max(1, math.ceil((recovery if recovery is not None else 4 * period) * frequency))
    slot = 1 + recovery_cycles + measure_cycles
    chunks = [np.arange(start, min(start + per_run, phases)) for start in range(0, phases, per_run)]
    longest = max(len(chunk) for chunk in chunks)
    vectors = saved_vectors(output, save)

    # run long enough for a frequency a few percent below the nominal one
    needed = measure_cycles + 2 + slot * longest
    stop = settle + (1.05 * needed + 3) * period
    start = max(0.0, settle - period)

    # run the unperturbed reference
    deck = transient_deck(header, netlist, "", period, stop, start, steps, tran_options,
                          vectors, "reference.raw")
    run_ngspice(deck, workdir, "reference", ngspice)
    reference = read_raw(workdir / "reference.raw")
    reference_wave = differential(reference, output)
    oscillation = measure(reference.time, reference_wave, settle=settle)
    if abs(oscillation.frequency / frequency - 1) > 0.02:
        raise WaveformError(
            f"reference oscillates at {oscillation.frequency:.6e} Hz, expected {frequency:.6e} Hz")
    crossings = oscillation.crossings
    cycles, baseline, windows = plan(crossings, longest, recovery_cycles, measure_cycles)

    # place each impulse at its phase inside its own cycle
    phase_grid = 2 * np.pi * np.arange(phases) / phases
    local = np.diff(crossings)
    times = np.empty(phases)
    for chunk in chunks:
        slots = cycles[:len(chunk)]
        times[chunk] = crossings[slots] + phase_grid[chunk] / (2 * np.pi) * local[slots]

    # inject charge impulses, one run per port and chunk
    peak = 2 * charge / width
    runs = []
    for name, (plus, minus) in ports.items():
        for chunk in chunks:
            label = f"isf_{len(runs)}"
            source = f"Igasket_isf {minus} {plus} {triangle_pwl(times[chunk], width, peak)}"
            deck = transient_deck(header, netlist, source, period, stop, start, steps,
                                  tran_options, vectors, f"{label}.raw")
            runs.append((name, chunk, label, deck))

    def simulate(run):
        name, chunk, label, deck = run
        run_ngspice(deck, workdir, label, ngspice)
        perturbed = read_raw(workdir / f"{label}.raw")
        perturbed_crossings = rising_crossings(perturbed.time, differential(perturbed, output))
        perturbed_crossings = perturbed_crossings[perturbed_crossings >= settle]
        theta = excess_phase(crossings, perturbed_crossings, period)
        levels = np.array([theta[baseline].mean()]
                          + [theta[window].mean() for window in windows[:len(chunk)]])
        return name, chunk, phase_grid[chunk] + levels[:-1], np.diff(levels) / charge

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(simulate, runs))

    # collect the sensitivity per port
    h = {}
    for name in ports:
        actual = np.full(phases, np.nan)
        values = np.full(phases, np.nan)
        for port, chunk, actual_phases, chunk_values in outcomes:
            if port == name:
                actual[chunk] = actual_phases
                values[chunk] = chunk_values
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"port {name}: sensitivity missing at some phases")

        # earlier impulses shift the phase at which later ones land, so resample onto the grid
        order = np.argsort(np.mod(actual, 2 * np.pi))
        h[name] = np.interp(phase_grid, np.mod(actual, 2 * np.pi)[order], values[order],
                            period=2 * np.pi)
    for name, values in h.items():
        print(f"gasket: isf {name} peak {np.max(np.abs(values)):.4e} rad/C", flush=True)
    return IsfResult(phase_grid, h, charge, oscillation.frequency, oscillation.amplitude,
                     reference, times)


def simulate_oscillation(header, netlist, settle, stop, workdir, step, output=("outp", "outn"),
                         tran_options="", save=(), name="oscillation", ngspice="ngspice"):
    control = control_block([
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e} {tran_options}".rstrip(),
        f"write {name}.raw {saved_vectors(output, save)}",
    ])
    deck = f"* gasket {name}\n{header}\n{netlist}\n{control}.end\n"
    run_ngspice(deck, workdir, name, ngspice)
    waveforms = read_raw(Path(workdir) / f"{name}.raw")
    return measure(waveforms.time, differential(waveforms, output), settle=settle), waveforms
