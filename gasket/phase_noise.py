"""Phase noise from impulse sensitivity and noise densities"""

import re
from dataclasses import dataclass, field

import numpy as np

from .spice import SimulationError, control_block, run_ngspice

NOTE = "ISF estimate from .noise densities, not a periodic noise simulation"

# Force the Sparse solver after the caller's header, because .noise gives wrong results under KLU.
SOLVER = ".options sparse"


@dataclass
class NoiseSource:
    name: str
    h: np.ndarray
    s_offset: np.ndarray
    s_white: np.ndarray


@dataclass
class StaticSource:
    name: str
    sensitivity: float
    s_v: float


@dataclass
class Estimate:
    offset: float
    dbc: float
    contributions: dict = field(default_factory=dict)


def phase_spectrum(source, offset):
    h = np.asarray(source.h, dtype=float)
    s_offset = np.broadcast_to(np.asarray(source.s_offset, dtype=float), h.shape)
    s_white = np.broadcast_to(np.asarray(source.s_white, dtype=float), h.shape)
    for label, values in (("h", h), ("s_offset", s_offset), ("s_white", s_white)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{source.name}: {label} is not finite")
    if np.any(s_offset < 0) or np.any(s_white < 0):
        raise ValueError(f"{source.name}: negative noise density")

    # pass slow noise through the mean ISF and white noise through the rms ISF
    slow = np.mean(h * np.sqrt(s_offset)) ** 2
    white = np.mean(h ** 2 * s_white) - np.mean(h * np.sqrt(s_white)) ** 2
    return (slow + white) / (2 * np.pi * offset) ** 2


def static_spectrum(source, offset):
    if not (np.isfinite(source.sensitivity) and np.isfinite(source.s_v) and source.s_v >= 0):
        raise ValueError(f"{source.name}: sensitivity or density is not a finite number")
    return source.sensitivity ** 2 * source.s_v / offset ** 2


def estimate(sources, offset, static=()):
    if offset <= 0:
        raise ValueError("offset must be positive")
    contributions = {}
    for source in sources:
        contributions[source.name] = phase_spectrum(source, offset)
    for source in static:
        contributions[source.name] = static_spectrum(source, offset)
    if not contributions:
        raise ValueError("no noise sources given")
    total = sum(contributions.values())
    return Estimate(offset, 10 * np.log10(total / 2), contributions)


def worst(estimates):
    estimates = list(estimates)
    if not estimates:
        raise ValueError("no estimates to compare")
    return max(estimates, key=lambda item: item.dbc)


def report(result, figure="pn_1mhz_dbc"):
    print(f"# {NOTE}")
    print(f"# offset {result.offset:.4g} Hz, contributions in dBc/Hz")
    for name, value in sorted(result.contributions.items(), key=lambda item: -item[1]):
        print(f"#   {name:<24} {10 * np.log10(value / 2):8.2f}")
    print(f"{figure} = {result.dbc:.1f}", flush=True)


def parse_values(log, tag, shape):
    values = np.full(shape, np.nan)
    pattern = re.compile(rf"^{tag}\s+(\d+)\s+(\d+)\s+(\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            values[int(match[1]), int(match[2])] = float(match[3])
    if not np.all(np.isfinite(values)):
        missing = np.argwhere(~np.isfinite(values))
        raise SimulationError(f"{tag}: {len(missing)} noise values missing from the log, first at {missing[0]}")
    return values


def noise_commands(output, frequencies, tag, point):
    lines = []
    for index, frequency in enumerate(frequencies):
        lines += [
            f"noise v({output}) vgasket_in lin 1 {frequency:.6e} {frequency:.6e}",
            "let gasket_value = onoise_spectrum",
            f'echo "{tag} {point} {index} $&gasket_value"',
            "destroy all",
        ]
    return lines


def terminal_noise(header, instance, terminals, sense, biases, frequencies, workdir,
                   name="terminal_noise", ngspice="ngspice"):
    terminals = list(terminals)
    if sense not in terminals:
        raise ValueError(f"sense terminal {sense!r} is not one of {terminals}")
    if set(biases) != set(terminals):
        raise ValueError(f"biases must name exactly the terminals {terminals}, got {sorted(biases)}")
    columns = np.broadcast_arrays(*(np.atleast_1d(np.asarray(biases[terminal], dtype=float))
                                    for terminal in terminals))
    biases = np.stack(columns, axis=1)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    # drive every terminal and sense one current through a unity transresistance
    lines = [f"* gasket {name}", header, SOLVER, "vgasket_in gasket_in 0 dc 0 ac 1"]
    for terminal in terminals:
        if terminal == sense:
            lines += [f"vgasket_{terminal} gasket_drive 0 dc 0",
                      f"vgasket_sense gasket_drive {terminal} dc 0",
                      "hgasket gasket_out 0 vgasket_sense 1"]
        else:
            lines.append(f"vgasket_{terminal} {terminal} 0 dc 0")
    lines.append(instance)

    # sweep the bias points inside one run
    commands = []
    for point, row in enumerate(biases):
        commands += [f"alter vgasket_{terminal} dc = {value:.9e}"
                     for terminal, value in zip(terminals, row)]
        commands += noise_commands("gasket_out", frequencies, "gasket_noise", point)
    deck = "\n".join(lines) + "\n" + control_block(commands) + ".end\n"
    log = run_ngspice(deck, workdir, name, ngspice)
    return parse_values(log, "gasket_noise", (len(biases), len(frequencies))) ** 2


def mos_noise(header, instance, biases, frequencies, workdir, name="mos_noise", ngspice="ngspice"):
    return terminal_noise(header, instance, ("d", "g", "s", "b"), "d", biases, frequencies,
                          workdir, name, ngspice)


def resistor_noise(header, instance, biases, frequencies, workdir, name="resistor_noise",
                   ngspice="ngspice"):
    return terminal_noise(header, instance, ("a", "b"), "b", biases, frequencies, workdir,
                          name, ngspice)


def node_noise(header, netlist, node, frequencies, workdir, name="node_noise", ngspice="ngspice"):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    commands = noise_commands(node, frequencies, "gasket_noise", 0)
    deck = (f"* gasket {name}\n{header}\n{netlist}\n{SOLVER}\nvgasket_in gasket_in 0 dc 0 ac 1\n"
            + control_block(commands) + ".end\n")
    log = run_ngspice(deck, workdir, name, ngspice)
    return parse_values(log, "gasket_noise", (1, len(frequencies)))[0] ** 2
