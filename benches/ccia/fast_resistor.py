import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from konlay import netlist  # noqa: E402
from konlay.devices import DeviceError, parse_value  # noqa: E402
from konlay.sizing import spice  # noqa: E402
from konlay.sizing.mos import Table  # noqa: E402

CELL = "servo"
PREFIX = "xfp"              # XFP, or XFP1, XFP2 ... for a chain
MODEL = "sg13_hv_nmos"
SPAN = 0.25                 # V across the resistor, either sign
STEP = 1e-3                 # V, of the sweep and of the 0 V slope
EXTRAPOLATION = 0.5         # V, the farthest the hand figure reaches past the table's sweep
HANG = 300                  # s, only to stop a hung ngspice
NAME = "fast_resistor"


class FastResistorError(RuntimeError):
    pass


# NETLIST

def devices(path):
    """XFP's devices in the servo of a netlist, in order from OUTP to VGP."""
    try:
        circuits = netlist.read_all(path)
    except netlist.NetlistError as error:
        raise FastResistorError(str(error)) from None
    if CELL not in circuits:
        raise FastResistorError(f"{path} has no .subckt {CELL}")
    servo = circuits[CELL]
    found = [item for item in servo.instances if item.name.lower().startswith(PREFIX)]
    if not found:
        raise FastResistorError(f"the {CELL} in {path} has no device {PREFIX.upper()}")
    for item in found:
        check_device(item)
    ordered, inner = chain(found)
    ports = {port.upper() for port in servo.ports}
    for node in inner:
        if node in ports:
            raise FastResistorError(f"{PREFIX.upper()}'s chain passes through the servo's port {node}")
        users = [item.name for item in servo.instances if item not in found and node in upper(item.nodes)]
        if users:
            raise FastResistorError(f"{PREFIX.upper()}'s inner node {node} also joins {', '.join(users)}")
    return ordered


def check_device(item):
    if item.model.lower() != MODEL:
        raise FastResistorError(f"{item.name} is a {item.model}, not a {MODEL}")
    drain, gate, source, bulk = upper(item.nodes)
    if gate != "FG" or bulk != "VSS":
        raise FastResistorError(f"{item.name} has its gate on {gate} and its bulk on {bulk}, not on FG and VSS")
    for key in ("w", "l"):
        if key not in item.params:
            raise FastResistorError(f"{item.name} gives no {key}")
        try:
            value = parse_value(item.params[key], f"{item.name}'s {key}")
        except DeviceError as error:
            raise FastResistorError(str(error)) from None
        if value <= 0:
            raise FastResistorError(f"{item.name}'s {key} is not positive")


def chain(found):
    """The devices in series from OUTP to VGP, and the nodes between them."""
    remaining, ordered, inner = list(found), [], []
    node = "OUTP"
    while node != "VGP":
        touching = [item for item in remaining if node in (item.nodes[0].upper(), item.nodes[2].upper())]
        if len(touching) != 1:
            raise FastResistorError(f"{PREFIX.upper()}'s devices are not one series chain from OUTP to VGP: "
                                    f"{len(touching)} of them meet {node}")
        item = touching[0]
        remaining.remove(item)
        ordered.append(item)
        drain, _gate, source, _bulk = upper(item.nodes)
        node = source if drain == node else drain
        if node == "OUTP" or node in inner:
            raise FastResistorError(f"{PREFIX.upper()}'s devices close a loop at {node}")
        if node != "VGP":
            inner.append(node)
    if remaining:
        raise FastResistorError(f"{', '.join(item.name for item in remaining)} are not in the chain from OUTP to VGP")
    return ordered, inner


def upper(nodes):
    return [node.upper() for node in nodes]


def line(item):
    # The reader collects the parameters from the end of the line.
    ordered = reversed(list(item.params.items()))
    return " ".join([item.name, *item.nodes, item.model, *(f"{key}={value}" for key, value in ordered)])


# DECK

def deck(header, chain_devices, common, gate):
    return "\n".join([
        f"* servo fast-settling resistor, {len(chain_devices)} device(s) from OUTP to VGP",
        header.rstrip("\n"),
        ".subckt fast_resistor OUTP VGP FG VSS", *map(line, chain_devices), ".ends",
        f"Vfg fg 0 {gate:g}",
        f"Vvgp vgp 0 {common:g}",
        "Vacross outp vgp 0",
        "Xfast outp vgp fg 0 fast_resistor",
        f".dc Vacross {-SPAN:g} {SPAN:g} {STEP:g}",
        ".end"]) + "\n"


def simulate(text, folder, seed=1):
    """Runs the deck in its folder on one thread and returns its traces."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice._spiceinit(seed))
    (folder / f"{NAME}.sp").write_text(text)
    raw = folder / f"{NAME}.raw"
    raw.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "-r", raw.name, f"{NAME}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=HANG, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise FastResistorError(f"ngspice ran past {HANG} s in {folder}") from None
    except FileNotFoundError:
        raise FastResistorError("ngspice is not on PATH") from None
    (folder / f"{NAME}.log").write_text(done.stdout + done.stderr)
    problems = spice.problems(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit code {done.returncode}"
        raise FastResistorError(f"ngspice failed on {folder / NAME}.sp: {detail}")
    if not raw.is_file():
        raise FastResistorError(f"ngspice wrote no {raw}")
    try:
        return spice.read_raw(raw)
    except spice.SpiceError as error:
        raise FastResistorError(str(error)) from None


# FIGURES

def figures(traces):
    """R at 0 V from the slope over +-STEP, and V/I at +SPAN and -SPAN, in MOhm."""
    for key in ("v-sweep", "i(vacross)"):
        if key not in traces:
            raise FastResistorError(f"the run holds no trace {key}")
    voltage = np.real(np.asarray(traces["v-sweep"], dtype=complex))
    # Vacross drives OUTP from VGP, so the resistor's current from OUTP to VGP is minus its own.
    current = -np.real(np.asarray(traces["i(vacross)"], dtype=complex))
    if len(voltage) != len(current) or len(voltage) < 3:
        raise FastResistorError("the sweep holds fewer than three points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise FastResistorError("the sweep holds a value that is not finite")

    def point(target):
        index = int(np.argmin(np.abs(voltage - target)))
        if abs(voltage[index] - target) > STEP / 100:
            raise FastResistorError(f"the sweep has no point at {target:+g} V")
        return index

    centre, plus, minus = point(0.0), point(SPAN), point(-SPAN)
    if not 0 < centre < len(voltage) - 1:
        raise FastResistorError("the sweep has no point on both sides of 0 V")
    slope = (current[centre + 1] - current[centre - 1]) / (voltage[centre + 1] - voltage[centre - 1])
    found = {"fast_r0_mohm": 1 / slope if slope else math.inf,
             "fast_rplus_mohm": voltage[plus] / current[plus] if current[plus] else math.inf,
             "fast_rminus_mohm": voltage[minus] / current[minus] if current[minus] else math.inf}
    for key, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise FastResistorError(f"{key} is {value:g} ohm, not a finite positive resistance")
    return {key: value / 1e6 for key, value in found.items()}


# HAND FIGURE

def hand_resistance(chain_devices, corner, common, gate, tables=None):
    """R at 0 V from the gm/ID table, in ohm.

    The channel's conductance at VDS = 0 equals the source transconductance gm + gmb + gds of the
    same device in saturation at the same VGS and VSB. The table stops at VGS = 1.3 V and VSB = 1.5 V,
    below the 1.65 V of both here, so that conductance is carried on linearly from the last two VGS
    points and the two highest VSB values. It scales with W/L from the longest tabled length that is
    not longer than the device."""
    table = Table.of(MODEL, corner, **({"folder": tables} if tables else {}))
    vgs, vsb = gate - common, common
    swept_vgs, swept_vsb = sorted(set(table.data[:, 2])), sorted(set(table.data[:, 0]))
    if vgs - swept_vgs[-1] > EXTRAPOLATION or vsb - swept_vsb[-1] > EXTRAPOLATION:
        raise FastResistorError(f"VGS {vgs:g} V and VSB {vsb:g} V lie more than {EXTRAPOLATION} V past the table")
    total = 0.0
    for item in chain_devices:
        width = parse_value(item.params["w"]) * 1e6
        length = parse_value(item.params["l"]) * 1e6
        count = parse_value(item.params.get("m", "1"))
        shorter = [value for value in table.lengths() if value <= length + 1e-9]
        if not shorter:
            raise FastResistorError(f"{item.name}'s l = {length:g} um is shorter than the table's {table.lengths()[0]} um")
        tabled = shorter[-1]
        conductance = source_conductance(table, tabled, vgs, vsb, swept_vgs, swept_vsb)
        total += 1 / (conductance * width * count * tabled / length)
    return total


def source_conductance(table, length, vgs, vsb, swept_vgs, swept_vsb):
    """gm + gmb + gds per um of width, linear past the sweep's end in VGS and VSB."""
    def at(gate_source, source_bulk):
        row = table.at_vgs(length, gate_source, source_bulk)
        gm = row["gm_id"] * row["id_um"]
        return gm * (1 + row["gmb_gm"] + 1 / row["gm_gds"])

    def along_vgs(source_bulk):
        if vgs <= swept_vgs[-1]:
            return at(vgs, source_bulk)
        top, below = swept_vgs[-1], swept_vgs[-2]
        upper_value, lower_value = at(top, source_bulk), at(below, source_bulk)
        return upper_value + (vgs - top) * (upper_value - lower_value) / (top - below)

    if vsb <= swept_vsb[-1]:
        return along_vgs(vsb)
    top, below = swept_vsb[-1], swept_vsb[-2]
    upper_value, lower_value = along_vgs(top), along_vgs(below)
    return upper_value + (vsb - top) * (upper_value - lower_value) / (top - below)


# MAIN

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FastResistorError(f"{name} is not set: run this under signoff")
    try:
        return float(value)
    except ValueError:
        raise FastResistorError(f"{name} = {value} is not a number") from None


def signoff_file(name):
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise FastResistorError(f"{name} names no file: run this under signoff")
    return Path(path)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        header = signoff_file("SIGNOFF_HEADER").read_text()
        chain_devices = devices(signoff_file("SIGNOFF_NETLIST"))
        common, gate = setting("SIGNOFF_VDD") / 2, setting("SIGNOFF_VDVDD")
        found = figures(simulate(deck(header, chain_devices, common, gate), folder, seed))
    except (FastResistorError, OSError) as error:
        print(f"fast_resistor.py: {error}", file=sys.stderr)
        return 1
    sizes = ", ".join(sorted({f"w={item.params['w']} l={item.params['l']}" for item in chain_devices}))
    print(f"fast_resistor.py: {len(chain_devices)} in series ({sizes}); at +-{SPAN:g} V, {found['fast_rplus_mohm'] / found['fast_r0_mohm'] - 1:+.1%} "
          f"and {found['fast_rminus_mohm'] / found['fast_r0_mohm'] - 1:+.1%} of R0", file=sys.stderr)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
