# =============================================================================
# netlist.py -- feedback network of the core from its netlist
# =============================================================================

import math
import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
NFET = re.compile(r"^sky130_fd_pr__nfet_\w+$")

# Nets of the core that the model reads
SUM, TOP_PLATE, OUTPUT, RESET = "sum", "cft", "vout", "rst"


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str = ""
    params: str = ""
    value: float = math.nan

    @property
    def kind(self):
        """Element letter of the leaf name (x, c, r, ...)."""
        return self.name.rsplit(".", 1)[-1][:1]

    def line(self, nodes):
        """The instance on other nodes, parameters as written."""
        return " ".join([self.name.replace(".", "_"), *nodes, self.model, self.params]).strip()


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class FeedbackNetwork:
    capacitor_units: list
    coupling: float
    series_resistor: list
    switch: Element
    input_nets: set
    shunt: float


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tokens(line):
    """Words of a card, keeping quoted and braced expressions whole and joining 'a = b'."""
    words, current, depth, quote = [], "", 0, ""
    for character in line:
        if quote:
            current += character
            quote = "" if character == quote else quote
        elif character in "'\"":
            current += character
            quote = character
        elif character in "{(":
            current += character
            depth += 1
        elif character in "})":
            current += character
            depth -= 1
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if quote or depth:
        raise NetlistError(f"unbalanced quote or bracket: {line!r}")
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def cards(text):
    """Logical lines in lower case, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def element(card):
    words = tokens(card)
    name = words[0]
    kind = name[0]
    if kind == "x":
        first_param = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if first_param < 3:
            raise NetlistError(f"instance without nodes or model: {card!r}")
        return Element(name, tuple(words[1:first_param - 1]), words[first_param - 1], " ".join(words[first_param:]))
    if kind in "cr":
        if len(words) < 4:
            raise NetlistError(f"two-terminal element without a value: {card!r}")
        return Element(name, tuple(words[1:3]), "", " ".join(words[4:]), number(words[3].split("=")[-1]))
    return Element(name, tuple(words[1:]), "", "")


def read_subcircuits(text):
    subcircuits, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not card.startswith("."):
            current.elements.append(element(card))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Leaf elements of one subcircuit, with the hierarchy's nets renamed."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")

    def expand(cell, mapping, prefix, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {cell.name} nests too deep")
        for item in cell.elements:
            nodes = tuple(mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in item.nodes)
            child = subcircuits.get(item.model) if item.kind == "x" else None
            if child is None:
                yield Element(prefix + item.name, nodes, item.model, item.params, item.value)
                continue
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{item.name} gives {len(nodes)} nodes to {child.name}, which has {len(child.ports)}")
            yield from expand(child, dict(zip(child.ports, nodes)), prefix + item.name + ".", depth + 1)

    cell = subcircuits[top]
    return list(expand(cell, {port: port for port in cell.ports}, "", 0))


def _resistor_graph(elements):
    graph = {}
    for item in elements:
        if RESISTOR.match(item.model) and len(item.nodes) >= 2:
            a, b = item.nodes[:2]
            graph.setdefault(a, []).append((b, item))
            graph.setdefault(b, []).append((a, item))
    return graph


def series_chain(elements, start, end):
    """(resistor, near net, far net) from start to end, in order, with no branch on the way."""
    graph = _resistor_graph(elements)
    if start not in graph or end not in graph:
        raise NetlistError(f"no resistor reaches {start if start not in graph else end}")
    chain, previous, net = [], None, start
    while net != end:
        onward = [(other, item) for other, item in graph[net] if item is not previous]
        if net != start and len(onward) != 1:
            raise NetlistError(f"the resistor path from {start} branches or stops at {net}")
        ahead = [(other, item) for other, item in onward if end in _reachable(graph, other, {net})]
        if len(ahead) != 1:
            raise NetlistError(f"{len(ahead)} resistor paths leave {net} towards {end}")
        following, previous = ahead[0]
        chain.append((previous, net, following))
        net = following
        if len(chain) > len(elements):
            raise NetlistError(f"the resistor path from {start} loops")
    return chain


def _reachable(graph, start, blocked=()):
    """Nets reached from start through resistors; blocked nets are reached but not crossed."""
    found, stack = set(), [start]
    while stack:
        here = stack.pop()
        if here in found:
            continue
        found.add(here)
        if here not in blocked:
            stack.extend(other for other, _ in graph.get(here, []))
    return found


def input_nets(elements):
    """Nets tied to the summing node through resistors alone."""
    return _reachable(_resistor_graph(elements), SUM)


def feedback_network(elements):
    """Cf units, coupling to VOUT, the R_S segments and the reset switch."""
    nets = {node for item in elements for node in item.nodes}
    for net in (SUM, TOP_PLATE, OUTPUT, RESET):
        if net not in nets:
            raise NetlistError(f"the core has no net {net}")

    inputs = input_nets(elements)
    if TOP_PLATE not in inputs:
        raise NetlistError(f"{TOP_PLATE} is not tied to {SUM} through resistors")

    units, coupling, shunt = [], 0.0, 0.0
    for item in elements:
        ends = set(item.nodes[:2])
        if MIM.match(item.model):
            if ends == {TOP_PLATE, OUTPUT}:
                units.append(item)
            elif ends & inputs:
                raise NetlistError(f"capacitor {item.name} on the input nets is not between {TOP_PLATE} and {OUTPUT}")
        elif item.kind == "c" and len(ends) == 2 and ends & inputs:
            if OUTPUT in ends:
                coupling += item.value
            elif not ends <= inputs:
                shunt += item.value
    if not units:
        raise NetlistError(f"no MIM capacitor between {TOP_PLATE} and {OUTPUT}")

    switches = [item for item in elements
                if NFET.match(item.model) and len(item.nodes) == 4
                and item.nodes[1] == RESET and {item.nodes[0], item.nodes[2]} == {SUM, OUTPUT}]
    if len(switches) != 1:
        raise NetlistError(f"expected one reset switch between {SUM} and {OUTPUT}, found {len(switches)}")

    return FeedbackNetwork(units, coupling, series_chain(elements, SUM, TOP_PLATE), switches[0], inputs, shunt)


def core_network(text, top="pleolum_core"):
    return feedback_network(flatten(read_subcircuits(text), top))
