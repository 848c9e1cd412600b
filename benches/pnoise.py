"""Phase noise bench"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gasket.frequency import measure, rising_crossings  # noqa: E402
from gasket.isf import differential, extract_isf, mirror, simulate_oscillation  # noqa: E402
from gasket.netlist import NetlistError, flatten, parse_subcircuits  # noqa: E402
from gasket.phase_noise import (NoiseSource, attach_probe, estimate, mos_noise,  # noqa: E402
                                phase_spectrum, report, resistor_noise, resistor_voltage_noise,
                                static_path, transfer_functions)

TARGET = 2.44e9
OFFSET = 1e6
CODE_STEP = 11e6
TUNE_LOW, TUNE_HIGH = 0.3, 1.5
TUNE_SLOPE = 25e6
TOLERANCE = 3e6
MISS = 25e6

LEAF_CELLS = ("vco_core", "varactor", "bias", "inductor", "logic_supply", "buffer")
# The tank, bias and buffer, with the divider's clock load in place of the divider
TOP_NODES = "vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn clk".split()
LOAD_NODES = "vdd 0 clk".split()
CORE = "xvco.xcore"
BUFFER = "xvco.xbuffer"

# Every run starts from the operating point with en already high, so the bias
# filters begin settled. After an enable step vgb is still 90 mV low and rising
# at 500 ns, which holds the frequency 7 MHz off for microseconds.
SETTLE = 30e-9
MEASURE = 10e-9
STEP = 4e-12
STEPS_PER_PERIOD = 100

# The amplitude is within 0.05 % of its final value 10 ns after the kick. A
# stepped run is compared with the search's own run over the same window, so
# both carry the same slow drift, and the shift is within 1 % of a 30 ns settle.
ISF_SETTLE = 10e-9
STATIC_SETTLE = 12e-9
STATIC_STOP = 22e-9

# Impulse charge per group of ports. A bank plate (about 60 fF) or a buffer
# node (a few fF) holds far less than the tank, and a tank-sized impulse there
# stops the simulator.
CHARGE = 20e-15
PLATE_CHARGE = 2e-15
BUFFER_CHARGE = 0.5e-15

# Eight phases per port move the total by 0.1 dB against sixteen, and two
# recovery cycles with one measured cycle move it by 0.02 dB against four and
# three, because what has not settled is counted in the port's next impulse.
# The gap after a port's last impulse keeps its tail off the next port.
PHASES = 8
ISF_RUNS = 3
RECOVERY_CYCLES = 2
MEASURE_CYCLES = 1
GAP_CYCLES = 6

# A source estimated from the linear model alone must lie this far below the total.
MODEL_MARGIN_DB = 20

# Slow path
# The bias and varactor blocks reach the frequency only through the tail gates,
# the varactor gates and the varactor body. Impulses on those nodes keep moving
# the frequency for the whole of a run, so their sources are stepped in DC
# instead of injected.
SLOW_BLOCKS = ("xvco.xbias.", "xvco.xvaractor.")
CONTROL_NODES = ("xvco.tail_bias", "xvco.xvaractor.gate_p", "xvco.xvaractor.gate_n", "xvco.vbody")
LOW_FREQUENCY = 1.0


def load_cells(netlist_path):
    cells = parse_subcircuits(Path(netlist_path).read_text())
    borrowed = []
    for name in LEAF_CELLS:
        if name not in cells:
            for key, cell in parse_subcircuits((ROOT / "ip" / f"{name}.spice").read_text()).items():
                cells.setdefault(key, cell)
            borrowed.append(name)
    cells.update(parse_subcircuits((ROOT / "ip" / "vco.spice").read_text()))
    return cells, borrowed


def stimulus(vdd, code, vtune):
    lines = [
        f"Vdd vdd 0 {vdd}",
        "Iref vdd iref 100u",
        "Riref vdd iref 1meg",
        "Vmid vmid_source 0 0.9",
        "Rmid vmid_source vmid 1k",
        f"Vtune vtune_source 0 {vtune:.6f}",
        "Rtune vtune_source vtune 1k",
    ]
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"Vb{bit} b{bit}_source 0 {level}", f"Rb{bit} b{bit}_source b{bit} 1k"]
    lines += [f"Ven en 0 {vdd}", "Ikick outp outn pwl(0 0 1n 0 1.05n 1u 1.1n 0)"]
    return "\n".join(lines) + "\n"


def kind_of(name, element):
    model = (element.model or "").lower()
    if name.startswith("r."):
        return "resistor"
    if "__res_" in model:
        return "kit_resistor"
    if "fet" in model:
        return "mos"
    if name[0] in "cl" or "__cap_" in model:
        return None
    raise NetlistError(f"{name}: no noise model for a {model or name[0]} element")


# Collect the slow sources. A MOS with drain on source (a MOS capacitor or a
# varactor) has its channel noise shorted and is skipped.
def slow_elements(flat):
    found = []
    for name, element in flat.elements.items():
        path = name.partition(".")[2]
        if not path.startswith(SLOW_BLOCKS):
            continue
        kind = kind_of(name, element)
        if kind == "mos" and element.nodes[0] == element.nodes[2]:
            continue
        if kind is not None:
            block, device = path.split(".")[1:3]
            found.append((f"{block[1:]} {device}", name, kind))
    return found


class Bench:
    def __init__(self):
        self.started = time.monotonic()
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = f".include {os.environ['SIGNOFF_HEADER']}"
        self.cells, borrowed = load_cells(os.environ["SIGNOFF_NETLIST"])
        if borrowed:
            print(f"pnoise: cells taken from ip/ because the netlist lacks them: {' '.join(borrowed)}",
                  flush=True)
        self.flat = flatten(self.cells, "vco_analog", TOP_NODES, "xvco")
        load = flatten(parse_subcircuits((ROOT / "benches" / "divider_load.spice").read_text()),
                       "divider_load", LOAD_NODES, "xload")
        self.flat.elements.update(load.elements)
        self.flat.nodes.update(load.nodes)
        self.runs = 0

        # put a zero probe on every slow source before any run
        self.flat.require(*CONTROL_NODES)
        self.slow = [attach_probe(self.flat, label, name, "resistor" if "resistor" in kind else kind,
                                  f"probe{index}")
                     for index, (label, name, kind) in enumerate(slow_elements(self.flat))]
        terminals = {node for source in self.slow for node in source.terminals if node != "0"}
        self.save = tuple(sorted(terminals | set(CONTROL_NODES)))

    def netlist(self, code, vtune, values=None):
        return self.flat.text(values) + stimulus(self.vdd, code, vtune)

    def oscillate(self, label, code, vtune, values=None, settle=SETTLE, stop=SETTLE + MEASURE):
        # End a third of a step off the time grid, because a stop time on the grid
        # leaves a last step near 1e-23 s that ngspice rejects as too small.
        oscillation, waves = simulate_oscillation(
            self.header, self.netlist(code, vtune, values), settle, stop + STEP / 3,
            self.directory / "search", STEP, save=self.save, name=label)
        self.runs += 1
        print(f"pnoise: {label} code {code} vtune {vtune:.4f} V: {oscillation.frequency / 1e9:.5f} GHz,"
              f" amplitude {oscillation.amplitude:.3f} V", flush=True)
        return oscillation.frequency, waves

    # search the code at mid tune
    def search_code(self):
        frequencies = {16: self.oscillate(f"search_{self.runs}", 16, 0.9)}
        guess = int(np.clip(16 + round((frequencies[16][0] - TARGET) / CODE_STEP), 0, 31))
        for attempt in range(6):
            if guess in frequencies:
                break
            frequencies[guess] = self.oscillate(f"search_{self.runs}", guess, 0.9)
            above = [code for code, (frequency, _) in frequencies.items() if frequency >= TARGET]
            below = [code for code, (frequency, _) in frequencies.items() if frequency < TARGET]
            if above and below:
                low, high = max(above), min(below)
                if high - low <= 1:
                    break
                fraction = (frequencies[low][0] - TARGET) / (frequencies[low][0] - frequencies[high][0])
                guess = int(np.clip(low + round(fraction * (high - low)), low + 1, high - 1))
            elif above:
                code = max(above)
                guess = min(31, code + max(1, round((frequencies[code][0] - TARGET) / CODE_STEP)))
            else:
                code = min(below)
                guess = max(0, code - max(1, round((TARGET - frequencies[code][0]) / CODE_STEP)))

        # keep the codes on either side of the target
        ranked = sorted(frequencies, key=lambda code: abs(frequencies[code][0] - TARGET))
        above = [code for code in frequencies if frequencies[code][0] >= TARGET]
        below = [code for code in frequencies if frequencies[code][0] < TARGET]
        candidates = [code for code in (max(above, default=None), min(below, default=None))
                      if code is not None]
        return sorted(candidates, key=ranked.index), frequencies

    # settle vtune on the nearest codes by secant steps
    def search(self):
        candidates, frequencies = self.search_code()
        points = {code: [(0.9, *frequencies[code])] for code in candidates}
        slopes = {code: TUNE_SLOPE for code in candidates}

        def closest():
            return min(((code, *point) for code in points for point in points[code]),
                       key=lambda item: abs(item[2] - TARGET))

        for attempt in range(4):
            if abs(closest()[2] - TARGET) <= TOLERANCE:
                break
            requests = []
            for code in candidates:
                vtune, frequency, _ = min(points[code], key=lambda point: abs(point[1] - TARGET))
                guess = float(np.clip(vtune + (TARGET - frequency) / slopes[code], TUNE_LOW, TUNE_HIGH))
                if all(abs(point[0] - guess) > 1e-4 for point in points[code]):
                    requests.append((code, guess))
            if not requests:
                break
            for code, guess in requests:
                points[code].append((guess, *self.oscillate(f"search_{self.runs}", code, guess)))
                (low_v, low_f, _), (high_v, high_f, _) = sorted(points[code][-2:],
                                                               key=lambda point: point[0])
                if high_f > low_f:
                    slopes[code] = (high_f - low_f) / (high_v - low_v)

        code, vtune, frequency, waves = closest()
        if abs(frequency - TARGET) > MISS:
            raise RuntimeError(f"search ended {(frequency - TARGET) / 1e6:+.1f} MHz from the target"
                               f" at code {code}, vtune {vtune:.3f} V")
        return code, vtune, (frequency, waves)


# Find the core's devices by the nets on their terminals, because an extracted
# core numbers its devices but keeps the labelled nets of the schematic.
def core_devices(flat):
    prefix = f"{CORE}."
    devices = []
    for name, element in sorted(flat.elements.items()):
        if not name.partition(".")[2].startswith(prefix):
            continue
        kind = "mim" if "__cap_mim" in (element.model or "") else kind_of(name, element)
        if kind is None:
            continue
        nodes = [node[len(prefix):] if node.startswith(prefix) else node for node in element.nodes]
        channel = {nodes[0], nodes[2]} if kind == "mos" else {nodes[0], nodes[1]}
        gate = nodes[1] if kind == "mos" else None
        devices.append((name, kind, channel, gate))
    return devices


def fast_sources(flat, code):
    devices = core_devices(flat)

    def matching(kind, channel, gate=None):
        return [(name, found) for name, found, nodes, on in devices
                if kind in found and nodes == set(channel) and gate in (None, on)]

    # pair, tail and each set bit's tail segment
    groups = [
        ("Xn_p", matching("mos", {"outp", "tail"}), CHARGE),
        ("Xn_n", matching("mos", {"outn", "tail"}), CHARGE),
        ("Xp_p", matching("mos", {"outp", "vdd"}), CHARGE),
        ("Xp_n", matching("mos", {"outn", "vdd"}), CHARGE),
        ("Xtail", matching("mos", {"tail", "tail_source"}), CHARGE),
        ("Xtail_rs", matching("resistor", {"tail_source", "0"}), CHARGE),
    ]
    for bit in range(5):
        if code >> bit & 1:
            groups += [
                (f"Xtail_b{bit}", matching("mos", {f"segment{bit}", f"segment{bit}_source"}), CHARGE),
                (f"Xseg_rs{bit}", matching("resistor", {f"segment{bit}_source", "0"}), CHARGE),
            ]
    sources = []
    for label, found, charge in groups:
        if not found:
            raise NetlistError(f"no core device in the place of {label}")
        for index, (name, kind) in enumerate(found):
            suffix = f" {index + 1}" if index else ""
            sources.append((f"{label}{suffix}", name, kind, 1, charge))
    sources.append(("R1 inductor loss", "r.xvco.xinductor.r1", "resistor", 1, CHARGE))

    # A bank switch joins two plates, each a MIM away from the tank. Units in one
    # state see the same tank, so one unit stands for all of them.
    tank = {"outp", "outn"}
    plates = set()
    for name, kind, nodes, _ in devices:
        if kind == "mim" and len(nodes & tank) == 1:
            plates |= nodes - tank
    switches = {"on": [], "off": []}
    for name, kind, nodes, gate in devices:
        if kind == "mos" and nodes <= plates and gate in {f"b{bit}" for bit in range(5)}:
            state = "on" if code >> int(gate[1:]) & 1 else "off"
            switches[state].append((name, nodes))
    for state, found in switches.items():
        if not found:
            continue
        count, (switch, unit) = len(found), found[0]
        if state == "on":
            sources.append((f"bank switch x{count}", switch, "mos", count, CHARGE))
        resistors = [(name, kind) for name, kind, nodes, _ in devices
                     if "resistor" in kind and len(nodes & unit) == 1]
        if len(resistors) != 2:
            raise NetlistError(f"bank unit of {switch}: {len(resistors)} bias resistors, expected 2")
        sources += [(f"bank {state} Xbias x{count}{suffix}", name, kind, count, PLATE_CHARGE)
                    for suffix, (name, kind) in zip(("", " 2"), resistors)]

    # buffer input network; its coupling MIM is noiseless
    for side in "pn":
        sources += [(f"buffer Xr{side}", f"x.{BUFFER}.xr{side}", "kit_resistor", 1, BUFFER_CHARGE),
                    (f"buffer X1{side}n", f"x.{BUFFER}.x1{side}n", "mos", 1, BUFFER_CHARGE),
                    (f"buffer X1{side}p", f"x.{BUFFER}.x1{side}p", "mos", 1, BUFFER_CHARGE)]
    for _, element, _, _, _ in sources:
        flat.element(element)
    return sources


# The bench's vdd is an ideal source, so charge returned to it or to ground
# moves the oscillator alike and the two ports share one ISF.
def port_of(element, kind):
    plus, minus = (element.nodes[0], element.nodes[2]) if kind == "mos" else element.nodes[:2]
    return tuple("0" if node == "vdd" else node for node in (plus, minus))


# Map each node of the core and the buffer onto its mirror image across the
# differential axis. A node missing from the map has no image.
def mirror_nodes(flat):
    prefix = f"{CORE}."
    images = {"0": "0", "outp": "outn", "outn": "outp"}
    shared = ["tail", "tail_source"] + [name.format(bit) for bit in range(5)
                                        for name in ("segment{}", "segment{}_source", "bias{}")]
    images.update({prefix + name: prefix + name for name in shared})

    # pair the two plates of each bank unit by the tank side of their MIMs
    sides = {}
    for _, kind, nodes, _ in core_devices(flat):
        if kind == "mim" and len(nodes & {"outp", "outn"}) == 1:
            (plate,) = {f"{prefix}{node}" for node in nodes - {"outp", "outn"}}
            sides[plate] = (nodes & {"outp", "outn"}).pop()
    for _, kind, nodes, _ in core_devices(flat):
        plates = [f"{prefix}{node}" for node in nodes]
        if kind == "mos" and all(plate in sides for plate in plates) and len(plates) == 2:
            first, second = plates
            if sides[first] != sides[second]:
                images[first], images[second] = second, first

    # The buffer's negative side drives a dummy of the divider's clock load, so
    # its image is close but not exact.
    for node in ("gp", "mp"):
        plus, minus = f"{BUFFER}.{node}", f"{BUFFER}.{node[0]}n"
        images[plus], images[minus] = minus, plus
    return images


# Sort the ports into those injected over a whole period, those injected over
# half of one, and those taken from a mirror image already injected.
def port_symmetry(port_names, images):
    whole, half, mirrored = [], {}, {}
    for name, (plus, minus) in port_names.items():
        image = (images.get(plus), images.get(minus))
        if None in image:
            whole.append(name)
        elif image == (plus, minus):
            half[name] = 1
        elif image == (minus, plus):
            half[name] = -1
        else:
            found = [(other, sign) for other in whole for sign, pair in
                     ((1, image), (-1, image[::-1])) if port_names[other] == pair]
            if found:
                mirrored[name] = found[0]
            else:
                whole.append(name)
    return whole, half, mirrored


def density_deck(element, kind):
    if kind == "mos":
        return ("d", "g", "s", "b"), element.line("Xdevice", ["d", "g", "s", "b"])
    if kind == "kit_resistor":
        return ("a", "b"), element.line("Xdevice", ["a", "b", "0"])
    if not element.name.startswith("r."):
        raise NetlistError(f"{element.name}: expected a plain resistor")
    return ("a", "b"), element.line("Rdevice", ["a", "b"])


def main():
    bench = Bench()
    flat = bench.flat

    # search the code and tune
    code, vtune, base = bench.search()
    frequency, base_waves = base
    print(f"pnoise: settled on code {code}, vtune {vtune:.4f} V, {frequency / 1e9:.5f} GHz", flush=True)
    if abs(frequency - TARGET) > 5e6:
        print(f"pnoise: no code reaches {TARGET / 1e9:.2f} GHz within 5 MHz, measuring at the"
              f" closest point {(frequency - TARGET) / 1e6:+.1f} MHz away", flush=True)

    # collect the fast sources and their ports
    sources = fast_sources(flat, code)
    ports, charges, save = {}, {}, set()
    for label, name, kind, scale, charge in sources:
        element = flat.element(name)
        port = port_of(element, kind)
        ports.setdefault(port, f"{port[0]}:{port[1]}")
        charges[ports[port]] = min(charge, charges.get(ports[port], charge))
        save.update(node for node in element.nodes if node != "0")
    flat.require(*[node for port in ports for node in port if node != "0"])
    port_names = {name: port for port, name in ports.items()}
    whole, half, mirrored = port_symmetry(port_names, mirror_nodes(flat))
    for name, sign in half.items():
        print(f"pnoise: {name} is its own mirror image, injected over half a period"
              f" ({'repeats' if sign > 0 else 'changes sign'} after it)", flush=True)
    for name, (other, sign) in mirrored.items():
        print(f"pnoise: {name} taken from its mirror image {other}"
              f"{', negated' if sign < 0 else ''}", flush=True)

    # extract the ISF on the search's schedule
    injected = [name for name in port_names if name not in mirrored]
    crossings = rising_crossings(base_waves.time, differential(base_waves, ("outp", "outn")))
    isf = extract_isf(bench.header, bench.netlist(code, vtune),
                      {name: port_names[name] for name in injected}, frequency, ISF_SETTLE,
                      bench.directory / "isf", {name: charges[name] for name in injected},
                      phases=PHASES, half=half, runs=ISF_RUNS, recovery_cycles=RECOVERY_CYCLES,
                      measure_cycles=MEASURE_CYCLES, gap_cycles=GAP_CYCLES, schedule=crossings,
                      steps=STEPS_PER_PERIOD, save=sorted(save), jobs=1)
    for name, (other, sign) in mirrored.items():
        isf.h[name] = mirror(isf.h[other], sign)
    print(f"pnoise: reference {isf.frequency / 1e9:.5f} GHz, amplitude {isf.amplitude:.3f} V",
          flush=True)

    # take densities along the cycle
    noise = []
    for label, name, kind, scale, _ in sources:
        element = flat.element(name)
        terminals, instance = density_deck(element, kind)
        biases = {terminal: isf.bias(node) for terminal, node in zip(terminals, element.nodes)}
        function = mos_noise if kind == "mos" else resistor_noise
        table = function(bench.header, instance, biases, [OFFSET, isf.frequency],
                         bench.directory / "density", name=name.replace(".", "_"))
        h = isf.h[ports[port_of(element, kind)]]
        noise.append(NoiseSource(label, h, scale * table[:, 0], scale * table[:, 1]))
    fast_total = sum(phase_spectrum(source, OFFSET) for source in noise)

    # take each slow source's own density at its mean bias
    window = base_waves.time >= SETTLE

    def mean(node):
        return 0.0 if node == "0" else float(np.mean(base_waves[f"v({node})"][window]))

    densities = {}
    for source in bench.slow:
        element = flat.element(source.element)
        terminals, instance = density_deck(element, kind_of(source.element, element))
        biases = dict(zip(terminals, map(mean, source.terminals)))
        function = mos_noise if source.kind == "mos" else resistor_voltage_noise
        densities[source.name] = function(bench.header, instance, biases, [OFFSET],
                                          bench.directory / "density",
                                          name=f"slow_{source.element.replace('.', '_')}")[0, 0]

    # step the slow sources and roll them off through the bias network
    transfers = transfer_functions(bench.header, bench.netlist(code, vtune),
                                   [source.probe for source in bench.slow], CONTROL_NODES,
                                   [LOW_FREQUENCY, OFFSET], bench.directory / "static")

    # compare each stepped run with the search's run over the same window
    stop = STATIC_STOP + STEP / 3
    kept = base_waves.time <= stop
    static_base = measure(base_waves.time[kept], differential(base_waves, ("outp", "outn"))[kept],
                          settle=STATIC_SETTLE).frequency

    def frequency_of(source, step):
        return bench.oscillate(f"static_{source.probe}", code, vtune, {source.probe: step},
                               settle=STATIC_SETTLE, stop=STATIC_STOP)[0]

    searched = bench.runs
    static = static_path(bench.slow, static_base, frequency_of, transfers, densities, OFFSET,
                         fast=fast_total, margin=MODEL_MARGIN_DB)
    stepped = bench.runs - searched

    # save the ISF table and print each source
    table = [isf.phases] + [isf.h[name] for name in port_names]
    np.savetxt(bench.directory / "isf.csv", np.column_stack(table), delimiter=",",
               header="phase_rad," + ",".join(port_names))
    for source in noise:
        print(f"pnoise: {source.name}: ISF mean {np.mean(source.h):+.3e} rms"
              f" {np.sqrt(np.mean(source.h ** 2)):.3e} rad/C, density {np.mean(source.s_offset):.3e}"
              f" at 1 MHz and {np.mean(source.s_white):.3e} A^2/Hz at the carrier", flush=True)
    for source in static:
        print(f"pnoise: {source.name}: {source.sensitivity:.4e} Hz per unit at 1 MHz, density"
              f" {source.s_v:.3e} per Hz", flush=True)

    # check that every cheaper estimate lies well below the total
    result = estimate(noise, OFFSET, static)
    total = sum(result.contributions.values())
    cheaper = [source.name for source in static if not source.stepped]
    cheaper += [label for label, name, kind, _, _ in sources if name.startswith(f"x.{BUFFER}.")
                and ports[port_of(flat.element(name), kind)] in mirrored]
    close = [name for name in cheaper
             if result.contributions[name] > total * 10 ** (-MODEL_MARGIN_DB / 10)]
    if close:
        raise RuntimeError(f"{', '.join(close)} lie within {MODEL_MARGIN_DB} dB of the total,"
                           " so they need their own steps or impulses")
    elapsed = time.monotonic() - bench.started
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"# sources: {len(noise)} through the ISF on {len(ports)} ports, {len(static)} static"
          f" ({stepped} stepped, the rest from the linear model), {len(bench.slow) - len(static)}"
          " slow ones with no path to a control node")
    print(f"# ISF at {PHASES} phases: {len(whole)} ports injected over a whole period, {len(half)}"
          f" over half of one, {len(mirrored)} taken from their mirror images")
    print(f"# cheaper estimates, each more than {MODEL_MARGIN_DB} dB below the total: static sources"
          " from the linear model alone, and the buffer's negative side from the positive side's"
          " ISF (its dummy load only mirrors the divider)")
    print("# left out: segment and dump switches, clear bits' tail segments (their current goes to"
          " vdd), off bank switches, bank select devices, the buffer's second stage and dummy load,"
          " the divider's clock load, bench source resistors, the bias and varactor blocks' noise near the"
          " carrier, and slow paths other than tail_bias and the varactor gates and body")
    print(f"# wall time {elapsed:.0f} s, cpu time {cpu:.0f} s, {searched} search, {stepped} static"
          f" and {isf.runs} ISF runs")
    print(f"f_osc_ghz = {isf.frequency / 1e9:.5f}")
    print(f"code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    report(result)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"pnoise: failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
