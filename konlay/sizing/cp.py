import math
import re
import string
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ota"
NETLIST = ROOT / "blocks" / "ota" / "ota.spice"
FREQUENCY = 1e4   # Hz, f1
SIDES = {"sp": "i(vip)", "sn": "i(vin)"}   # S node: the source in series with its OTA input
INPUTS = ("XMN1", "XMN2", "XMP1", "XMP2")
SIZE = re.compile(r"\bw=\S+ l=\S+ ng=\S+")


class CapacitanceError(ValueError):
    pass


def deck(corner, netlist=NETLIST):
    text = (BENCH / "cp.sp").read_text()
    return string.Template(text).substitute(header=spice.header(corner), ota=str(netlist), bench=str(BENCH))


def capacitance(traces):
    """The OTA's capacitance on each S, in F, from the traces of a benches/ota/cp.sp run."""
    if "frequency" not in traces:
        raise CapacitanceError("no trace frequency in the run")
    frequency = np.real(np.asarray(traces["frequency"]))
    if frequency.shape != (1,) or not np.isclose(frequency[0], FREQUENCY, rtol=1e-6):
        raise CapacitanceError(f"the run is not one point at {FREQUENCY:g} Hz: {frequency}")
    found = {}
    for node, current in SIDES.items():
        for key in (node, current):
            if key not in traces:
                raise CapacitanceError(f"no trace {key} in the run")
            if np.asarray(traces[key]).shape != (1,) or not np.all(np.isfinite(traces[key])):
                raise CapacitanceError(f"trace {key} is not one finite point: {traces[key]}")
        voltage = complex(traces[node][0])
        if abs(voltage) < 1e-3:
            raise CapacitanceError(f"{node} is not driven: {abs(voltage):.3g} V")
        value = (complex(traces[current][0]) / voltage).imag / (2 * math.pi * FREQUENCY)
        if value <= 0:
            raise CapacitanceError(f"the capacitance on {node} is {value:.3g} F, not positive")
        found[node] = value
    return found


def measure(corner, folder, netlist=NETLIST):
    return capacitance(spice.run(deck(corner, netlist), folder, "cp"))


def with_inputs(text, design):
    """The OTA netlist with its input pair at the design's sizes and every other line as it was."""
    sizes = {"XMN1": design.input_n, "XMN2": design.input_n, "XMP1": design.input_p, "XMP2": design.input_p}
    lines, changed = [], set()
    for line in text.splitlines():
        name = line.split()[0].upper() if line.strip() else ""
        if name in sizes:
            if not SIZE.search(line):
                raise CapacitanceError(f"{name} has no w, l and ng to set: {line!r}")
            device = sizes[name]
            line = SIZE.sub(f"w={device.width:g}u l={device.length:g}u ng={device.fingers}", line)
            changed.add(name)
        lines.append(line)
    missing = sorted(set(INPUTS) - changed)
    if missing:
        raise CapacitanceError(f"the netlist has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"
