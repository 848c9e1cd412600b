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

PAIR_LINE = re.compile(r"^pair (\S+) (\S+) (\d+) (\S+)$")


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


def _pair_nodes(pairs):
    return sorted({tuple(sorted((a, b))) for _, _, a, b in pairs if a != b})


def _run_pairs(raw, nodes, windows, workdir, ngspice):
    # Each window is a 0/1 mask over the raw file's time points
    lines = ["stress pairs", ".control", "set num_threads=1", f"load {Path(raw).resolve()}"]
    for index, (start, stop) in enumerate(windows):
        lines.append(f"let mask{index} = (time ge {start:.6e}) and (time le {stop:.6e})")
    for node_a, node_b in nodes:
        lines.append(f"let swing = abs({vector(node_a)} - {vector(node_b)})")
        for index in range(len(windows)):
            lines.append(f"let value = vecmax(swing * mask{index})")
            lines.append(f'echo "pair {node_a} {node_b} {index} $&value"')
    lines += ["quit 0", ".endc", ".end", ""]
    deck = (Path(workdir) / "stress_pairs.sp").resolve()
    deck.write_text("\n".join(lines))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=workdir, stdin=subprocess.DEVNULL)
    found = {}
    for line in result.stdout.splitlines():
        match = PAIR_LINE.match(line.strip())
        if match:
            found[(match[1], match[2], int(match[3]))] = float(match[4])
    missing = [(a, b, index) for a, b in nodes for index in range(len(windows))
               if (a, b, index) not in found]
    if result.returncode != 0 or missing:
        detail = missing[0] if missing else result.stderr[-300:]
        raise NetlistError(f"ngspice gave no stress value for {len(missing)} pairs, first {detail}")
    return found


def ngspice_pair_max(raw, pairs, workdir, windows=None, ngspice="ngspice"):
    """Largest |V(a) - V(b)| of each node pair, computed by ngspice from a raw file.

    ngspice loads the waveforms itself because a Python reader holds many
    times the file's size in memory for a few hundred traces. With windows,
    a list of (start, stop) times, pair_max takes the window's index as well.
    """
    whole = windows is None
    found = _run_pairs(raw, _pair_nodes(pairs), [(-1.0, 1.0)] if whole else windows, workdir, ngspice)

    def pair_max(node_a, node_b, index=0):
        first, second = sorted((node_a, node_b))
        return found[(first, second, index)]

    return pair_max


def largest_in_windows(pairs, pair_max, windows):
    """Worst (volts, device, pair, window) over the windows named by index."""
    worst = (-1.0, None, None, None)
    for index in windows:
        volts, device, pair = largest_pair(pairs, lambda a, b: pair_max(a, b, index))
        if volts > worst[0]:
            worst = (volts, device, pair, index)
    return worst
