import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def instance(self, name):
        for item in self.instances:
            if item.name.lower() == name.lower():
                return item
        raise NetlistError(f"{self.name} has no instance {name}")


_PARAM = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
ELEMENTS = {"x": None, "m": 4, "c": 2, "r": 2}  # letter: node count, None for a subcircuit call


def _lines(text):
    """Joins '+' continuation lines, drops comments, keeps the first line number of each."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def _instance(words, number, source):
    name = words[0]
    letter = name[0].lower()
    if letter not in ELEMENTS:
        raise NetlistError(f"{source}:{number}: element {name} of a kind konlay does not read")
    params = {}
    rest = list(words[1:])
    while rest and "=" in rest[-1]:
        word = rest.pop()
        match = _PARAM.match(word)
        if not match:
            raise NetlistError(f"{source}:{number}: parameter {word!r} of {name} is garbled")
        key = match.group(1).lower()
        if key in params:
            # netgen takes the last value, so a layout drawn from the first would fail LVS.
            raise NetlistError(f"{source}:{number}: {name} gives {key} twice ({word} and "
                               f"{key}={params[key]})")
        params[key] = match.group(2)
    if any("=" in word for word in rest):
        raise NetlistError(f"{source}:{number}: {name} has a parameter among its nodes")
    count = ELEMENTS[letter]
    if count is None:
        if len(rest) < 2:
            raise NetlistError(f"{source}:{number}: {name} needs nodes and a subcircuit name")
        nodes, model = rest[:-1], rest[-1]
        if model.lower() in KIT_PATHS and len(nodes) != KIT_PATHS[model.lower()][0]:
            raise NetlistError(f"{source}:{number}: {name} gives {len(nodes)} nodes, a {model} has "
                               f"{KIT_PATHS[model.lower()][0]}")
    else:
        if len(rest) < count or letter == "m" and len(rest) != count + 1:
            raise NetlistError(f"{source}:{number}: {name} needs {count} nodes"
                               + (" and a model" if letter == "m" else ""))
        nodes, model = rest[:count], " ".join(rest[count:])
    return Instance(name, nodes, model, params, number)


def read(path, cell=None):
    """The subcircuit `cell` (default: the only one) of a SPICE or xschem netlist."""
    circuits = read_all(path)
    if cell is None:
        if len(circuits) != 1:
            raise NetlistError(f"{path} holds {len(circuits)} subcircuits: name the cell")
        return next(iter(circuits.values()))
    try:
        return circuits[cell.lower()]
    except KeyError:
        raise NetlistError(f"{path} has no .subckt {cell}") from None


def read_all(path):
    """Every subcircuit of a netlist, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path} is not a text netlist: byte {error.start} is not UTF-8") from None
    if "\0" in text:
        raise NetlistError(f"{path} is not a text netlist: it holds a NUL byte at {text.index(chr(0))}")
    circuits = {}
    current = None
    for number, line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Circuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            circuits[current.name.lower()] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.instances.append(_instance(words, number, path))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no .subckt found")
    return circuits


# DC PATHS
# Which terminals of a kit device conduct to each other at DC: a channel, a junction
# or a resistor body. A capacitor plate, a gate and rppd's body terminal conduct to none.
KIT_PATHS = {
    "sg13_hv_nmos": (4, ((0, 2, 3),)),
    "sg13_hv_pmos": (4, ((0, 2, 3),)),
    "cap_cmim": (2, ()),
    "rppd": (3, ((0, 1),)),
    "ptap1": (2, ((0, 1),)),
    "ntap1": (2, ((0, 1),)),
}
ELEMENT_PATHS = {"c": (), "r": ((0, 1),), "m": ((0, 2, 3),)}
GROUND = "0"


def floating_nets(circuits, cell):
    """Nets of `cell`, and of the subcircuits it calls, from which no DC path leads to a port or ground.

    `circuits` is what read_all returns. A path runs through channels, junctions and resistors,
    so a net joined only by capacitors and gates floats, and so does an island of such nets tied
    together by a resistor. Inner nets of a subcircuit call are named INSTANCE.NET.
    """
    name = cell.lower()
    if name not in circuits:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    circuit = circuits[name]
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(nets):
        roots = [find(net) for net in nets]
        for root in roots[1:]:
            parent[root] = roots[0]

    for group in _paths(circuits, circuit, {port: port for port in circuit.ports}, "", ()):
        join(group)
    anchored = {find(net) for net in list(circuit.ports) + [GROUND] if net in parent}
    return sorted(net for net in list(parent) if find(net) not in anchored)


def _paths(circuits, circuit, nets, prefix, stack):
    """Every group of flat nets that one device joins at DC; a lone net is a group of one."""
    if circuit.name.lower() in stack:
        raise NetlistError(f"subcircuit {circuit.name} instantiates itself")
    stack = stack + (circuit.name.lower(),)

    def flat(node):
        if node == GROUND:
            return node
        return nets.get(node, prefix + node)

    for item in circuit.instances:
        letter = item.name[0].lower()
        model = item.model.lower()
        if letter in ELEMENT_PATHS or model in KIT_PATHS:
            count, groups = (len(item.nodes), ELEMENT_PATHS[letter]) if letter in ELEMENT_PATHS else KIT_PATHS[model]
            if len(item.nodes) != count:
                raise NetlistError(f"{item.name}: {item.model} has {count} terminals, the line gives {len(item.nodes)}")
            for node in item.nodes:
                yield (flat(node),)
            for group in groups:
                yield tuple(flat(item.nodes[index]) for index in group)
        elif model in circuits:
            called = circuits[model]
            if len(called.ports) != len(item.nodes):
                raise NetlistError(f"{item.name}: {item.model} has {len(called.ports)} ports, the line gives {len(item.nodes)}")
            inner = {port: flat(node) for port, node in zip(called.ports, item.nodes)}
            yield from _paths(circuits, called, inner, f"{prefix}{item.name}.", stack)
        else:
            raise NetlistError(f"{item.name}: cannot tell the DC paths of {item.model}, which is neither "
                               f"a kit device konlay knows nor a subcircuit of the netlist")
