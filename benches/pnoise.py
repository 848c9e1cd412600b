"""Phase noise bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gasket.isf import extract_isf, simulate_oscillation  # noqa: E402
from gasket.netlist import NetlistError, flatten, parse_subcircuits  # noqa: E402
from gasket.phase_noise import (NoiseSource, StaticSource, estimate, mos_noise,  # noqa: E402
                                node_noise, report, resistor_noise)

TARGET = 2.44e9
OFFSET = 1e6
CODE_STEP = 11e6
TUNE_LOW, TUNE_HIGH = 0.3, 1.5
TUNE_SLOPE = 25e6
TOLERANCE = 3e6
MISS = 25e6
JOBS = 2

LEAF_CELLS = ("vco_core", "varactor", "bias", "inductor", "buffer", "divider")
TOP_NODES = "vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16".split()

# Every run starts from the operating point with en already high, so the bias
# filters begin settled. After an enable step vgb is still 90 mV low and rising
# at 500 ns, which holds the frequency 7 MHz off for microseconds.
SETTLE = 30e-9
MEASURE = 10e-9
STEP = 4e-12
CHARGE = 20e-15
STEPS_PER_PERIOD = 100

# Small DC currents that move the slow bias nodes by about 10 mV. The varactor
# gates are slow nodes too (Rb with the coupling caps), and impulses there pile
# up over a 32-impulse run, so their Rb noise goes through the static path.
NUDGES = {"xvco.tail_bias": 20e-9, "xvco.vgb": 80e-9,
          "xvco.xvaractor.gate_p": 0.5e-6, "xvco.xvaractor.gate_n": 0.5e-6}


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


def stimulus(vdd, code, vtune, extra=()):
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
    lines += [f"Ven en 0 {vdd}", "Ikick outp outn pwl(0 0 1n 0 1.05n 1u 1.1n 0)", *extra]
    return "\n".join(lines) + "\n"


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
        self.flat = flatten(self.cells, "vco", TOP_NODES, "xvco")
        self.runs = 0

    def netlist(self, code, vtune, extra=()):
        return self.flat.text() + stimulus(self.vdd, code, vtune, extra)

    def oscillate(self, label, code, vtune, extra=(), save=()):
        # End a third of a step off the time grid, because a stop time on the grid
        # leaves a last step near 1e-23 s that ngspice rejects as too small.
        oscillation, waves = simulate_oscillation(
            self.header, self.netlist(code, vtune, extra), SETTLE, SETTLE + MEASURE + STEP / 3,
            self.directory / "search", STEP, save=save, name=label)
        self.runs += 1
        print(f"pnoise: {label} code {code} vtune {vtune:.4f} V: {oscillation.frequency / 1e9:.5f} GHz,"
              f" amplitude {oscillation.amplitude:.3f} V", flush=True)
        return oscillation.frequency, waves

    def batch(self, requests):
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            return list(pool.map(lambda request: self.oscillate(*request), requests))

    # search the code at mid tune
    def search_code(self, save):
        frequencies = {16: self.oscillate(f"search_{self.runs}", 16, 0.9, (), save)}
        guess = int(np.clip(16 + round((frequencies[16][0] - TARGET) / CODE_STEP), 0, 31))
        for attempt in range(6):
            if guess in frequencies:
                break
            frequencies[guess] = self.oscillate(f"search_{self.runs}", guess, 0.9, (), save)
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
        save = tuple(NUDGES)
        candidates, frequencies = self.search_code(save)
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
                    requests.append((f"search_{self.runs + len(requests)}", code, guess, (), save))
            if not requests:
                break
            for request, result in zip(requests, self.batch(requests)):
                code = request[1]
                points[code].append((request[2], *result))
                (low_v, low_f, _), (high_v, high_f, _) = sorted(points[code][-2:],
                                                               key=lambda point: point[0])
                if high_f > low_f:
                    slopes[code] = (high_f - low_f) / (high_v - low_v)

        code, vtune, frequency, waves = closest()
        if abs(frequency - TARGET) > MISS:
            raise RuntimeError(f"search ended {(frequency - TARGET) / 1e6:+.1f} MHz from the target"
                               f" at code {code}, vtune {vtune:.3f} V")
        return code, vtune, (frequency, waves)

    # measure df/dV of a slow bias node from a small DC shift
    def static_sensitivity(self, code, vtune, base, nudges):
        save = tuple(nudges)
        requests = [(f"static_{node.split('.')[-1]}", code, vtune,
                     (f"Inudge_{index} 0 {node} {current:.6e}",), save)
                    for index, (node, current) in enumerate(nudges.items())]
        results = self.batch(requests)
        base_frequency, base_waves = base
        window = base_waves.time >= SETTLE
        sensitivities = {}
        for (node, _), (frequency, waves) in zip(nudges.items(), results):
            shift = np.mean(waves[f"v({node})"][window]) - np.mean(base_waves[f"v({node})"][window])
            if abs(shift) < 1e-3:
                raise RuntimeError(f"{node} moved by only {shift * 1e3:.3f} mV")
            sensitivities[node] = (frequency - base_frequency) / shift
            print(f"pnoise: {node} moved {shift * 1e3:.2f} mV, df/dV {sensitivities[node] / 1e6:.3f} MHz/V",
                  flush=True)
        return sensitivities


def device_sources(flat, code):
    core = "xvco.xcore"
    tail = f"{core}.tail"
    sources = [
        ("Xn_p", f"x.{core}.xn_p", "mos", None),
        ("Xn_n", f"x.{core}.xn_n", "mos", None),
        ("Xp_p", f"x.{core}.xp_p", "mos", None),
        ("Xp_n", f"x.{core}.xp_n", "mos", None),
        ("Xtail", f"x.{core}.xtail", "mos", None),
        ("Xtail_rs", f"x.{core}.xtail_rs", "kit_resistor", None),
        ("R1 inductor loss", "r.xvco.xinductor.r1", "resistor", None),
    ]

    # each set bit's tail segment and its source resistor
    for bit in range(5):
        if code >> bit & 1:
            sources.append((f"Xtail_b{bit}", f"x.{core}.xtail_b{bit}", "mos", None))
            sources.append((f"Xseg_rs{bit}", f"x.{core}.xseg_rs{bit}", "kit_resistor", None))

    # every on unit sees the same tank, so one unit stands for all of them
    if code:
        bit = code.bit_length() - 1
        sources.append((f"bank switches x{code}", f"x.{core}.xb{bit}u0.xswitch", "mos", None))
    for _, element, _, _ in sources:
        flat.element(element)
    return sources


def port_of(element, kind, override):
    if override is not None:
        return override
    return (element.nodes[0], element.nodes[2]) if kind == "mos" else (element.nodes[0], element.nodes[1])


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
    frequency = base[0]
    print(f"pnoise: settled on code {code}, vtune {vtune:.4f} V, {frequency / 1e9:.5f} GHz", flush=True)
    if abs(frequency - TARGET) > 5e6:
        print(f"pnoise: no code reaches {TARGET / 1e9:.2f} GHz within 5 MHz, measuring at the"
              f" closest point {(frequency - TARGET) / 1e6:+.1f} MHz away", flush=True)

    # collect the sources and their ports
    sources = device_sources(flat, code)
    ports, save = {}, set()
    for label, name, kind, override in sources:
        element = flat.element(name)
        port = port_of(element, kind, override)
        ports.setdefault(port, f"{port[0]}:{port[1]}")
        save.update(node for node in element.nodes if node != "0")
    flat.require(*[node for port in ports for node in port if node != "0"])
    port_names = {name: port for port, name in ports.items()}

    # extract the ISF at 32 phases
    isf = extract_isf(bench.header, bench.netlist(code, vtune), port_names, frequency, SETTLE,
                      bench.directory / "isf", CHARGE, phases=32, per_run=32,
                      measure_cycles=3, steps=STEPS_PER_PERIOD, save=sorted(save), jobs=JOBS)
    print(f"pnoise: reference {isf.frequency / 1e9:.5f} GHz, amplitude {isf.amplitude:.3f} V",
          flush=True)

    # take densities along the cycle
    def densities(source):
        label, name, kind, override = source
        element = flat.element(name)
        terminals, instance = density_deck(element, kind)
        biases = {terminal: isf.bias(node) for terminal, node in zip(terminals, element.nodes)}
        function = mos_noise if kind == "mos" else resistor_noise
        tag = name.replace(".", "_")
        return function(bench.header, instance, biases, [OFFSET, isf.frequency],
                        bench.directory / "density", name=tag)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        tables = list(pool.map(densities, sources))
    noise = []
    for (label, name, kind, override), table in zip(sources, tables):
        scale = code if label.startswith("bank") else 1
        element = flat.element(name)
        h = isf.h[ports[port_of(element, kind, override)]]
        noise.append(NoiseSource(label, h, scale * table[:, 0], scale * table[:, 1]))

    # add the slow bias nodes through their static sensitivity
    flat.require(*NUDGES)
    sensitivities = bench.static_sensitivity(code, vtune, base, NUDGES)
    static = []
    for node, sensitivity in sensitivities.items():
        density = node_noise(bench.header, bench.netlist(code, vtune), node, [OFFSET],
                             bench.directory / "node", name=f"node_{node.split('.')[-1]}")[0]
        print(f"pnoise: {node} noise {np.sqrt(density) * 1e9:.2f} nV/rtHz at 1 MHz", flush=True)
        static.append(StaticSource(node.split(".")[-1], sensitivity, density))

    # save the ISF table and print each source
    table = [isf.phases] + [isf.h[name] for name in port_names]
    np.savetxt(bench.directory / "isf.csv", np.column_stack(table), delimiter=",",
               header="phase_rad," + ",".join(port_names))
    for source in noise:
        print(f"pnoise: {source.name}: ISF mean {np.mean(source.h):+.3e} rms"
              f" {np.sqrt(np.mean(source.h ** 2)):.3e} rad/C, density {np.mean(source.s_offset):.3e}"
              f" at 1 MHz and {np.mean(source.s_white):.3e} A^2/Hz at the carrier", flush=True)

    result = estimate(noise, OFFSET, static)
    elapsed = time.monotonic() - bench.started
    print("# left out: bank bias resistors, segment switches, buffer and divider devices,"
          " bench source resistors; bias block devices enter only through tail_bias and vgb")
    print(f"# wall time {elapsed:.0f} s, {bench.runs + len(ports) + 1} oscillation runs")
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
