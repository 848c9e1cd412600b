"""Impulse sensitivity function extraction"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .frequency import WaveformError, measure, phase_at, rising_crossings
from .raw import read_raw
from .spice import control_block, run_ngspice

GROUND = {"0", "gnd"}

# KLU runs these transients about a sixth faster than Sparse and gives the same
# crossings to six digits. Noise decks keep Sparse, because .noise is wrong under KLU.
SOLVER = ".options klu"


@dataclass
class IsfResult:
    phases: np.ndarray
    h: dict
    charge: dict
    frequency: float
    amplitude: float
    reference: object = field(repr=False)
    injection_times: np.ndarray = field(repr=False)
    runs: int = 0

    def bias(self, node):
        if node.lower() in GROUND:
            return np.zeros_like(self.injection_times)
        wave = self.reference[f"v({node})"]
        return np.interp(self.injection_times, self.reference.time, wave)


@dataclass
class Impulse:
    port: str
    phase: int
    cycle: int
    window: np.ndarray
    time: float = np.nan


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
    return f"* gasket isf {raw_name}\n{header}\n{SOLVER}\n{netlist}\n{sources}\n{control}.end\n"


def mirror(h, sign=1):
    """The ISF of a port's mirror image, which sees the same cycle half a period later."""
    h = np.asarray(h, dtype=float)
    if h.size % 2:
        raise ValueError("a mirrored ISF needs an even number of phases")
    return sign * np.roll(h, -h.size // 2)


def share(counts, runs):
    """Split the ports over runs with about equal impulse counts, keeping their given order."""
    loads = [0] * max(1, min(runs, len(counts)))
    groups = [[] for _ in loads]
    for name in sorted(counts, key=lambda name: -counts[name]):
        index = loads.index(min(loads))
        groups[index].append(name)
        loads[index] += counts[name]
    order = list(counts)
    return [sorted(group, key=order.index) for group in groups]


def plan(sequence, first, recovery_cycles, measure_cycles, gap_cycles):
    """Give each impulse its cycle and measure window. sequence holds (port, phases) pairs.

    The last impulse of a port waits gap_cycles longer, so that little of its
    slow tail is counted against the next port.
    """
    impulses = []
    cycle = first
    for port, phases in sequence:
        for index, phase in enumerate(phases):
            wait = recovery_cycles + (gap_cycles if index == len(phases) - 1 else 0)
            window = np.arange(cycle + 1 + wait, cycle + 1 + wait + measure_cycles)
            impulses.append(Impulse(port, phase, cycle, window))
            cycle = int(window[-1]) + 1
    return impulses, cycle


def extend(crossings, count):
    """Continue a run's crossings at its final period, for a schedule longer than the run."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size >= count:
        return crossings
    tail = crossings[-min(crossings.size, 20):]
    period = np.polyfit(np.arange(tail.size), tail, 1)[0]
    more = crossings[-1] + period * np.arange(1, count - crossings.size + 1)
    return np.concatenate([crossings, more])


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
                output=("outp", "outn"), phases=32, half=None, runs=1, recovery_cycles=2,
                measure_cycles=1, gap_cycles=6, baseline_cycles=2, schedule=None, width=2e-12,
                steps=200, tran_options="", save=(), ngspice="ngspice", jobs=1):
    """Extract the ISF of each port by charge impulses at evenly spaced phases.

    half maps a port to +1 or -1 when its ISF repeats, or changes sign, after half
    a period: only the first half of its phases are then injected. schedule holds
    the crossing times of an unperturbed run of the same deck, which spares the
    schedule run.
    """
    workdir = Path(workdir)
    if not isinstance(ports, dict):
        ports = {f"{plus}:{minus}": (plus, minus) for plus, minus in ports}
    charges = dict(charge) if isinstance(charge, dict) else {name: charge for name in ports}
    if set(charges) != set(ports):
        raise ValueError(f"charges must name exactly the ports {sorted(ports)}")
    half = dict(half or {})
    if not set(half) <= set(ports) or any(sign not in (1, -1) for sign in half.values()):
        raise ValueError("half must map ports to +1 or -1")
    if half and phases % 2:
        raise ValueError("ports measured over half a period need an even number of phases")
    period = 1.0 / frequency
    vectors = saved_vectors(output, save)
    start = max(0.0, settle - period)

    # Put the ports with the smallest charge first in each run, because a port's
    # slow tail that outlasts its gap then lands on a larger port's impulse.
    counts = {name: phases // 2 if name in half else phases for name in ports}
    order = sorted(ports, key=lambda name: charges[name])
    groups = share({name: counts[name] for name in order}, runs)
    first = baseline_cycles + 1
    plans = [plan([(name, range(counts[name])) for name in group], first, recovery_cycles,
                  measure_cycles, gap_cycles) for group in groups]
    needed = max(end for _, end in plans) + 2

    # schedule the impulses on an unperturbed run
    count = 1 + len(plans)
    if schedule is None:
        count += 1
        stop = settle + (1.05 * needed + 3) * period
        deck = transient_deck(header, netlist, "", period, stop, start, steps, tran_options,
                              vectors, "schedule.raw")
        run_ngspice(deck, workdir, "schedule", ngspice)
        waves = read_raw(workdir / "schedule.raw")
        schedule = measure(waves.time, differential(waves, output), settle=settle).crossings
    schedule = np.asarray(schedule, dtype=float)
    schedule = schedule[schedule >= settle]
    if schedule.size < 4:
        raise WaveformError(f"the schedule holds {schedule.size} crossings after {settle:g} s, need 4")
    schedule = extend(schedule, needed + 1)
    if abs(np.mean(np.diff(schedule)) * frequency - 1) > 0.02:
        raise WaveformError(f"schedule period {np.mean(np.diff(schedule)):.6e} s does not match"
                            f" {frequency:.6e} Hz")
    stop = schedule[needed] + 2 * period
    phase_grid = 2 * np.pi * np.arange(phases) / phases
    for impulses, _ in plans:
        for impulse in impulses:
            local = schedule[impulse.cycle + 1] - schedule[impulse.cycle]
            impulse.time = schedule[impulse.cycle] + phase_grid[impulse.phase] / (2 * np.pi) * local

    # Give every run, the reference too, the breakpoints of every impulse. The
    # steps that ngspice cuts at a breakpoint otherwise lead the phase by about
    # 1e-4 rad per impulse, which swamps a small node's response.
    grid = np.unique([impulse.time for impulses, _ in plans for impulse in impulses])
    breakpoints = (f"Igasket_grid gasket_grid 0 {triangle_pwl(grid, width, 0.0)}\n"
                   "Rgasket_grid gasket_grid 0 1")
    deck = transient_deck(header, netlist, breakpoints, period, stop, start, steps, tran_options,
                          vectors, "reference.raw")
    run_ngspice(deck, workdir, "reference", ngspice)
    reference = read_raw(workdir / "reference.raw")
    oscillation = measure(reference.time, differential(reference, output), settle=settle)
    if abs(oscillation.frequency / frequency - 1) > 0.02:
        raise WaveformError(
            f"reference oscillates at {oscillation.frequency:.6e} Hz, expected {frequency:.6e} Hz")
    crossings = oscillation.crossings

    # move each window onto the reference's own cycle count
    for impulses, _ in plans:
        for impulse in impulses:
            cycle = int(np.searchsorted(crossings, impulse.time)) - 1
            impulse.window = impulse.window + (cycle - impulse.cycle)
            impulse.cycle = cycle
            if cycle < baseline_cycles or impulse.window[-1] >= crossings.size:
                raise WaveformError(f"the reference run's crossings do not cover the impulse at"
                                    f" {impulse.time:.4e} s")

    # inject charge impulses, each in its own cycle
    decks = []
    for index, (impulses, _) in enumerate(plans):
        label = f"isf_{index}"
        sources = [breakpoints]
        for name in dict.fromkeys(impulse.port for impulse in impulses):
            plus, minus = ports[name]
            peak = 2 * charges[name] / width
            times = [impulse.time for impulse in impulses if impulse.port == name]
            sources.append(f"Igasket_{len(sources)} {minus} {plus} {triangle_pwl(times, width, peak)}")
        deck = transient_deck(header, netlist, "\n".join(sources), period, stop, start, steps,
                              tran_options, vectors, f"{label}.raw")
        decks.append((impulses, label, deck))

    def simulate(job):
        impulses, label, deck = job
        run_ngspice(deck, workdir, label, ngspice)
        perturbed = read_raw(workdir / f"{label}.raw")
        perturbed_crossings = rising_crossings(perturbed.time, differential(perturbed, output))
        perturbed_crossings = perturbed_crossings[perturbed_crossings >= settle]
        theta = excess_phase(crossings, perturbed_crossings, period)
        levels = np.array([theta[1:impulses[0].cycle].mean()]
                          + [theta[impulse.window].mean() for impulse in impulses])
        landed = phase_at(crossings, [impulse.time for impulse in impulses]) + levels[:-1]
        values = np.diff(levels) / np.array([charges[impulse.port] for impulse in impulses])
        return [(impulse.port, impulse.phase, angle, value)
                for impulse, angle, value in zip(impulses, landed, values)]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = [item for items in pool.map(simulate, decks) for item in items]

    # collect the sensitivity per port
    h = {}
    for name in ports:
        found = {phase: (angle, value) for port, phase, angle, value in outcomes if port == name}
        if sorted(found) != list(range(counts[name])):
            raise WaveformError(f"port {name}: sensitivity missing at some phases")
        angles, values = map(np.array, zip(*found.values()))
        if name in half:
            angles = np.concatenate([angles, angles + np.pi])
            values = np.concatenate([values, half[name] * values])

        # earlier impulses shift the phase at which later ones land, so resample onto the grid
        angles = np.mod(angles, 2 * np.pi)
        order = np.argsort(angles)
        h[name] = np.interp(phase_grid, angles[order], values[order], period=2 * np.pi)
    for name, values in h.items():
        print(f"gasket: isf {name} peak {np.max(np.abs(values)):.4e} rad/C", flush=True)

    # take the bias at each phase of the first measured cycle
    cycle = baseline_cycles
    injection = crossings[cycle] + phase_grid / (2 * np.pi) * (crossings[cycle + 1] - crossings[cycle])
    return IsfResult(phase_grid, h, charges, oscillation.frequency, oscillation.amplitude,
                     reference, injection, count)


def simulate_oscillation(header, netlist, settle, stop, workdir, step, output=("outp", "outn"),
                         tran_options="", save=(), name="oscillation", ngspice="ngspice"):
    control = control_block([
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e} {tran_options}".rstrip(),
        f"write {name}.raw {saved_vectors(output, save)}",
    ])
    deck = f"* gasket {name}\n{header}\n{SOLVER}\n{netlist}\n{control}.end\n"
    run_ngspice(deck, workdir, name, ngspice)
    waveforms = read_raw(Path(workdir) / f"{name}.raw")
    return measure(waveforms.time, differential(waveforms, output), settle=settle), waveforms
