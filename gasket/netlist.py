"""Subcircuit flattener"""

import re
from dataclasses import dataclass, field

# nodes taken by each primitive, after the element name
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    def line(self, name=None, nodes=None, rest=None):
        words = [name or self.name, *(nodes or self.nodes), *([self.model] if self.model else []),
                 *(self.rest if rest is None else rest)]
        return " ".join(words)


def probe_value(value):
    return ["dc", f"{value:.9e}", "ac", "0"]


@dataclass
class Flat:
    elements: dict = field(default_factory=dict)
    nodes: set = field(default_factory=set)
    probes: set = field(default_factory=set)

    @property
    def lines(self):
        return [element.line() for element in self.elements.values()]

    def text(self, values=None):
        values = {name.lower(): value for name, value in (values or {}).items()}
        unknown = [name for name in values if name not in self.probes]
        if unknown:
            raise NetlistError(f"no probe {unknown[0]!r} in the flattened netlist")
        lines = [element.line(rest=probe_value(values[key])) if key in values else element.line()
                 for key, element in self.elements.items()]
        return "\n".join(lines) + "\n"

    def element(self, name):
        if name.lower() not in self.elements:
            raise NetlistError(f"no element {name!r} in the flattened netlist")
        return self.elements[name.lower()]

    def require(self, *nodes):
        missing = [node for node in nodes if node.lower() not in self.nodes]
        if missing:
            raise NetlistError(f"no node {missing[0]!r} in the flattened netlist")
        return nodes

    def add_probe(self, name, nodes):
        name = name.lower()
        if name[0] not in "vi" or name in self.elements:
            raise NetlistError(f"probe {name!r} must be a new source name")
        self.elements[name] = Element(name, list(nodes), None, probe_value(0.0))
        self.probes.add(name)
        return name

    # Add a 0 V source between an element's terminal and its node. A DC value on
    # the source then moves the element exactly as its own noise voltage would.
    def series_probe(self, name, element, terminal):
        target = self.element(element)
        node = target.nodes[terminal]
        inner = f"{node}.{name.lower()}"
        if inner in self.nodes:
            raise NetlistError(f"node {inner!r} already exists")
        target.nodes[terminal] = inner
        self.nodes.add(inner)
        return self.add_probe(name, [inner, node])

    # Add a 0 A source across two terminals, the way a noise current flows
    def parallel_probe(self, name, element, plus, minus):
        target = self.element(element)
        return self.add_probe(name, [target.nodes[plus], target.nodes[minus]])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]!r} inside {current.name!r}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f".subckt {words[1]!r} takes parameters, which are not supported")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{keyword} inside .subckt {current.name!r} is not supported")
            current.body.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name!r} has no .ends")
    return subcircuits


def split_instance(line):
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"instance without a subcircuit name: {line!r}")
        return positional[:-1], positional[-1], words[len(positional) + 1:]
    if letter not in NODE_COUNT:
        raise NetlistError(f"element {words[0]!r} is not supported by the flattener")
    count = NODE_COUNT[letter]
    if len(words) < count + 1:
        raise NetlistError(f"element {words[0]!r} has too few nodes")
    return words[1:count + 1], None, words[count + 1:]


def flatten(subcircuits, name, nodes, prefix):
    name = name.lower()
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name!r}")
    flat = Flat()
    expand(subcircuits, name, [node.lower() for node in nodes], prefix.lower(), flat)
    return flat


def expand(subcircuits, name, nodes, prefix, flat):
    cell = subcircuits[name]
    if len(nodes) != len(cell.ports):
        raise NetlistError(f"{prefix}: {name} has {len(cell.ports)} ports, given {len(nodes)} nodes")
    mapping = dict(zip(cell.ports, nodes))

    # map ports to the caller's nodes and the rest under the instance path
    def local(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, f"{prefix}.{node}")

    for line in cell.body:
        element = line.split()[0].lower()
        terminals, model, rest = split_instance(line)
        mapped = [local(node) for node in terminals]
        flat.nodes.update(mapped)
        path = f"{prefix}.{element}"
        if model is not None and model.lower() in subcircuits:
            if rest:
                raise NetlistError(f"{path}: parameters on subcircuit {model!r} are not supported")
            expand(subcircuits, model.lower(), mapped, path, flat)
            continue
        name = f"{element[0]}.{path}"
        if name in flat.elements:
            raise NetlistError(f"element {name!r} appears twice")
        flat.elements[name] = Element(name, mapped, model, rest)
