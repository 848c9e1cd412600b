"""Device terminal stress."""
import re
import subprocess
from itertools import combinations
from pathlib import Path

from .netlist import NetlistError

# terminals of each kit device, in instance order
TERMINALS = {
    "nfet": ("d", "g", "s", "b"),
    "pfet": ("d", "g", "s", "b"),
    "cap_mim": ("c0", "c1"),
    "res_high_po": ("r0", "r1", "b"),
}

PAIR_LINE = re.compile(r"^pair (\S+) (\S+) (\S+)$")


def device_kind(model):
    name = model.lower().removeprefix("sky130_fd_pr__")
    for kind in TERMINALS:
        if name.startswith(kind):
            return kind
    return None


def device_pairs(elements):
    """Every terminal pair of every kit device, as (device, pair, node, node)."""
    pairs = []
    for element in elements:
        kind = device_kind(element.model or "")
        if kind is None:
            continue
        terminals = TERMINALS[kind]
        if len(element.nodes) != len(terminals):
            raise NetlistError(f"{element.name}: {len(element.nodes)} nodes for a {kind}")
        for (first, node_a), (second, node_b) in combinations(zip(terminals, element.nodes), 2):
            pairs.append((element.name, f"{first}-{second}", node_a, node_b))
    if not pairs:
        raise NetlistError("no kit device found")
    return pairs


def largest_pair(pairs, pair_max):
    """Worst (volts, device, pair) given pair_max(node, node) -> largest |V(a) - V(b)|."""
    worst = (-1.0, None, None)
    for device, pair, node_a, node_b in pairs:
        value = 0.0 if node_a == node_b else pair_max(node_a, node_b)
        if value > worst[0]:
            worst = (value, device, pair)
    return worst


def vector(node):
    return "0" if node == "0" else f"v({node})"


def ngspice_pair_max(raw, pairs, workdir, ngspice="ngspice"):
    """Largest |V(a) - V(b)| of each node pair, computed by ngspice from a raw file.

    ngspice loads the waveforms itself because a Python reader holds many
    times the file's size in memory for a few hundred traces.
    """
    nodes = sorted({tuple(sorted((a, b))) for _, _, a, b in pairs if a != b})
    lines = ["stress pairs", ".control", "set num_threads=1", f"load {Path(raw).resolve()}"]
    for node_a, node_b in nodes:
        lines.append(f"let value = vecmax(abs({vector(node_a)} - {vector(node_b)}))")
        lines.append(f'echo "pair {node_a} {node_b} $&value"')
    lines += ["quit 0", ".endc", ".end", ""]
    deck = (Path(workdir) / "stress_pairs.sp").resolve()
    deck.write_text("\n".join(lines))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=workdir, stdin=subprocess.DEVNULL)
    found = {}
    for line in result.stdout.splitlines():
        match = PAIR_LINE.match(line.strip())
        if match:
            found[(match[1], match[2])] = float(match[3])
    missing = [pair for pair in nodes if pair not in found]
    if result.returncode != 0 or missing:
        detail = missing[0] if missing else result.stderr[-300:]
        raise NetlistError(f"ngspice gave no stress value for {len(missing)} pairs, first {detail}")

    def pair_max(node_a, node_b):
        return found[tuple(sorted((node_a, node_b)))]

    return pair_max
