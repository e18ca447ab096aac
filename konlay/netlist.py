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
        params[match.group(1).lower()] = match.group(2)
    if any("=" in word for word in rest):
        raise NetlistError(f"{source}:{number}: {name} has a parameter among its nodes")
    count = ELEMENTS[letter]
    if count is None:
        if len(rest) < 2:
            raise NetlistError(f"{source}:{number}: {name} needs nodes and a subcircuit name")
        nodes, model = rest[:-1], rest[-1]
    else:
        if len(rest) < count:
            raise NetlistError(f"{source}:{number}: {name} needs {count} nodes")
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
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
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
# What each terminal of a kit device gives its net at DC: "dc" conducts (a channel end,
# a junction, a resistor end), "open" does not (a capacitor plate, a gate).
KIT_TERMINALS = {
    "sg13_hv_nmos": ("dc", "open", "dc", "dc"),
    "sg13_hv_pmos": ("dc", "open", "dc", "dc"),
    "cap_cmim": ("open", "open"),
    "rppd": ("dc", "dc", "dc"),
    "ptap1": ("dc", "dc"),
    "ntap1": ("dc", "dc"),
}
ELEMENT_TERMINALS = {"c": ("open", "open"), "r": ("dc", "dc"), "m": ("dc", "open", "dc", "dc")}


def floating_nets(circuits, cell):
    """Nets of `cell` that only capacitors and gates touch, so nothing sets their DC level.

    `circuits` is what read_all returns; a call of another subcircuit in it counts a port
    as a DC path only when the port's own net inside has one.
    """
    return sorted(_analyse(circuits, cell.lower(), {}, ())[1])


def _analyse(circuits, name, memo, stack):
    """(kind of each port, floating inner nets) of one subcircuit."""
    if name in memo:
        return memo[name]
    if name in stack:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    circuit = circuits[name]
    conducts = {}
    for item in circuit.instances:
        kinds = _terminal_kinds(circuits, item, memo, stack + (name,))
        for node, kind in zip(item.nodes, kinds):
            conducts[node] = conducts.get(node, False) or kind == "dc"
    ports = tuple("dc" if conducts.get(port, False) else "open" for port in circuit.ports)
    floating = {node for node, dc in conducts.items()
                if not dc and node not in circuit.ports and node != "0"}
    memo[name] = (ports, floating)
    return memo[name]


def _terminal_kinds(circuits, item, memo, stack):
    letter = item.name[0].lower()
    if letter in ELEMENT_TERMINALS:
        kinds = ELEMENT_TERMINALS[letter]
    elif item.model.lower() in KIT_TERMINALS:
        kinds = KIT_TERMINALS[item.model.lower()]
    elif item.model.lower() in circuits:
        kinds = _analyse(circuits, item.model.lower(), memo, stack)[0]
    else:
        raise NetlistError(f"{item.name}: cannot tell the DC paths of {item.model}, which is neither "
                           f"a kit device konlay knows nor a subcircuit of the netlist")
    if len(kinds) != len(item.nodes):
        raise NetlistError(f"{item.name}: {item.model} has {len(kinds)} terminals, the line gives {len(item.nodes)}")
    return kinds
