"""Phase noise from impulse sensitivity and noise densities"""

import re
from dataclasses import dataclass, field
from pathlib import Path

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
    stepped: bool = True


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


def point_commands(analysis, value, frequencies, tag, point):
    # One single-frequency analysis a line, its value echoed with its indices
    lines = []
    for index, frequency in enumerate(frequencies):
        lines += [
            f"{analysis} {frequency:.6e} {frequency:.6e}",
            f"let gasket_value = {value}",
            f'echo "{tag} {point} {index} $&gasket_value"',
            "destroy all",
        ]
    return lines


def noise_commands(output, frequencies, tag, point):
    return point_commands(f"noise v({output}) vgasket_in lin 1", "onoise_spectrum", frequencies, tag, point)


def terminal_deck(header, instance, terminals, sense, biases, frequencies, name, drive=None):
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
            stimulus = " ac 1" if terminal == drive else ""
            lines.append(f"vgasket_{terminal} {terminal} 0 dc 0{stimulus}")
    lines.append(instance)

    # sweep the bias points inside one run
    commands = []
    for point, row in enumerate(biases):
        commands += [f"alter vgasket_{terminal} dc = {value:.9e}"
                     for terminal, value in zip(terminals, row)]
        commands += noise_commands("gasket_out", frequencies, "gasket_noise", point)
        if drive is not None:
            commands += point_commands("ac lin 1", "mag(v(gasket_out))", frequencies, "gasket_admittance", point)
    deck = "\n".join(lines) + "\n" + control_block(commands) + ".end\n"
    return deck, (len(biases), len(frequencies))


def terminal_noise(header, instance, terminals, sense, biases, frequencies, workdir,
                   name="terminal_noise", ngspice="ngspice"):
    deck, shape = terminal_deck(header, instance, terminals, sense, biases, frequencies, name)
    log = run_ngspice(deck, workdir, name, ngspice)
    return parse_values(log, "gasket_noise", shape) ** 2


def mos_noise(header, instance, biases, frequencies, workdir, name="mos_noise", ngspice="ngspice"):
    return terminal_noise(header, instance, ("d", "g", "s", "b"), "d", biases, frequencies,
                          workdir, name, ngspice)


def resistor_noise(header, instance, biases, frequencies, workdir, name="resistor_noise",
                   ngspice="ngspice"):
    return terminal_noise(header, instance, ("a", "b"), "b", biases, frequencies, workdir,
                          name, ngspice)


# Divide the short-circuit current noise by the admittance squared to get the
# open-circuit voltage noise, which is what a series source on the resistor models.
def resistor_voltage_noise(header, instance, biases, frequencies, workdir,
                           name="resistor_voltage_noise", ngspice="ngspice"):
    deck, shape = terminal_deck(header, instance, ("a", "b"), "b", biases, frequencies, name,
                                drive="a")
    log = run_ngspice(deck, workdir, name, ngspice)
    current = parse_values(log, "gasket_noise", shape) ** 2
    admittance = parse_values(log, "gasket_admittance", shape)
    if np.any(admittance <= 0):
        raise SimulationError(f"{name}: the resistor conducts no small-signal current")
    return current / admittance ** 2


def node_noise(header, netlist, node, frequencies, workdir, name="node_noise", ngspice="ngspice"):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    commands = noise_commands(node, frequencies, "gasket_noise", 0)
    deck = (f"* gasket {name}\n{header}\n{netlist}\n{SOLVER}\nvgasket_in gasket_in 0 dc 0 ac 1\n"
            + control_block(commands) + ".end\n")
    log = run_ngspice(deck, workdir, name, ngspice)
    return parse_values(log, "gasket_noise", (1, len(frequencies)))[0] ** 2


def transfer_functions(header, netlist, probes, nodes, frequencies, workdir, name="transfer",
                       ngspice="ngspice"):
    probes, nodes = list(probes), list(nodes)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    # Write the values to a file, because ngspice's operating point notes on
    # stderr can land in the middle of an echoed line.
    table = Path(workdir) / f"{name}.txt"
    table.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)

    # drive one probe at a time with a unit AC value and read every node
    commands = ["set wr_singlescale", "set appendwrite"]
    for probe in probes:
        commands.append(f"alter {probe} acmag = 1")
        for frequency in frequencies:
            commands += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"wrdata {table.name} {vectors}",
                         "destroy all"]
        commands.append(f"alter {probe} acmag = 0")
    deck = (f"* gasket {name}\n{header}\n{netlist}\n{SOLVER}\n"
            + control_block(commands) + ".end\n")
    run_ngspice(deck, workdir, name, ngspice)

    # collect the complex values, probe by node by frequency
    try:
        rows = np.atleast_2d(np.loadtxt(table))
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: cannot read {table} ({error})") from error
    expected = (len(probes) * len(frequencies), 1 + 2 * len(nodes))
    if rows.shape != expected or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{name}: {table} holds {rows.shape} values, expected {expected}")
    if not np.allclose(rows[:, 0], np.tile(frequencies, len(probes)), rtol=1e-6):
        raise SimulationError(f"{name}: {table} is not in the order the probes were driven")
    values = (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(len(probes), len(frequencies), len(nodes))
    return {probe: values[index].T for index, probe in enumerate(probes)}


# Fit the frequency gain of each control node to the measured shifts. The transfers
# are taken at a frequency far below every bias filter's corner.
def fit_gains(shifts, transfers):
    names = list(shifts)
    if not names:
        raise ValueError("no measured shifts to fit")
    rows = np.array([np.real(transfers[name]) for name in names])
    values = np.array([shifts[name] for name in names])

    # weigh every shift by its relative error, whatever its unit
    scale = np.linalg.norm(rows, axis=1)
    if np.any(scale == 0):
        raise ValueError("a measured source moves no control node")
    gains, _, rank, _ = np.linalg.lstsq(rows / scale[:, None], values / scale, rcond=None)
    if rank < rows.shape[1]:
        raise ValueError(f"the {len(names)} measured shifts do not reach every control node")
    return gains


@dataclass
class SlowSource:
    name: str
    element: str
    kind: str
    probe: str
    terminals: list


def attach_probe(flat, name, element, kind, probe):
    terminals = list(flat.element(element).nodes)
    if kind == "resistor":
        terminal = 1 if terminals[1] != "0" else 0
        flat.series_probe(f"v{probe}", element, terminal)
        return SlowSource(name, element, kind, f"v{probe}", terminals)
    if kind == "mos":
        flat.parallel_probe(f"i{probe}", element, 0, 2)
        return SlowSource(name, element, kind, f"i{probe}", terminals)
    raise ValueError(f"{name}: no probe for a source of kind {kind!r}")


def static_path(sources, base, frequency_of, transfers, densities, offset, fast=0.0, margin=None,
                node_shift=3e-3, largest_step=30e-3, reach=1e-13):
    """Slow sources through measured frequency shifts and the bias network's roll-off.

    transfers holds each probe's response at the control nodes, at a low frequency
    and at the offset. The resistor that moves a control node most purely is
    stepped in a transient for each node, and so is every other source whose
    linear estimate lies less than margin dB below the total (every source when
    margin is None). The total is fast, the spectrum of the other sources, plus
    the linear estimates of all static ones.
    """
    low = {source.probe: transfers[source.probe][:, 0] for source in sources}
    high = {source.probe: transfers[source.probe][:, 1] for source in sources}

    # drop sources with no path to a control node
    reaching = []
    for source in sources:
        spread = np.sqrt(densities[source.name]) * max(np.max(np.abs(low[source.probe])),
                                                       np.max(np.abs(high[source.probe])))
        if spread < reach:
            print(f"gasket: {source.name} reaches no control node ({spread:.1e} V/rtHz)", flush=True)
        else:
            reaching.append(source)

    # step a source by a few mV at its most sensitive control node
    shifts = {}

    def measure(source):
        step = node_shift / np.max(np.abs(low[source.probe]))
        if source.kind == "resistor":
            step = min(step, largest_step)
        frequency = frequency_of(source, step)
        shifts[source.probe] = (frequency - base) / step
        unit = "V" if source.kind == "resistor" else "A"
        print(f"gasket: {source.name} stepped {step:.3e} {unit}: {(frequency - base) / 1e3:+.2f} kHz,"
              f" df/d{unit} {shifts[source.probe]:.4e} Hz/{unit}", flush=True)

    # anchor each control node on the resistor that moves it most purely
    def purity(node):
        return lambda source: abs(low[source.probe][node]) / np.sum(np.abs(low[source.probe]))

    resistors = [source for source in reaching if source.kind == "resistor"]
    for node in range(len(next(iter(low.values())))):
        movers = [source for source in resistors if abs(low[source.probe][node]) > 0.5]
        if not movers:
            raise ValueError(f"no resistor moves control node {node} by half its own step")
        anchor = max(movers, key=purity(node))
        if anchor.probe not in shifts:
            measure(anchor)
    gains = fit_gains(shifts, low)

    # step the others whose linear estimate lies within the margin of the total
    modelled = {source.probe: static_spectrum(StaticSource(
        source.name, abs(np.dot(gains, high[source.probe])), densities[source.name]), offset)
        for source in reaching}
    floor = None if margin is None else (fast + sum(modelled.values())) * 10 ** (-margin / 10)
    for source in reaching:
        if source.probe not in shifts and (floor is None or modelled[source.probe] >= floor):
            measure(source)
    gains = fit_gains(shifts, low)
    print("gasket: control node gains " + ", ".join(f"{gain / 1e6:.3f}" for gain in gains)
          + " MHz/V", flush=True)

    # keep each measured shift and roll it off as the bias network does
    static = []
    for source in reaching:
        model_low = np.dot(gains, low[source.probe])
        model_high = np.dot(gains, high[source.probe])
        if source.probe not in shifts:
            print(f"gasket: {source.name} from the linear model, {abs(model_high):.4e} Hz per unit"
                  f" at {offset:.3g} Hz", flush=True)
            static.append(StaticSource(source.name, abs(model_high), densities[source.name],
                                       stepped=False))
            continue
        if abs(model_low) < 1e-3 * np.sum(np.abs(gains * low[source.probe])):
            raise ValueError(f"{source.name}: its paths cancel at DC, so its roll-off is undefined")
        rolloff = abs(model_high / model_low)
        shift = shifts[source.probe]
        print(f"gasket: {source.name} df {shift:.4e} measured, {np.real(model_low):.4e} modelled,"
              f" roll-off {rolloff:.4e} at {offset:.3g} Hz", flush=True)
        static.append(StaticSource(source.name, abs(shift) * rolloff, densities[source.name]))
    return static
