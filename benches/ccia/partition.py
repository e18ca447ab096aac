import argparse
import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import fft  # noqa: E402
import servo_state  # noqa: E402
from konlay.sizing import spice  # noqa: E402

CLOCK_STEP = 20e-9        # s, largest step at which the divider's latches keep their decisions
EDGE_TOLERANCE = 2e-9     # s, between an edge and its repeat one period later
LEVEL_ERROR = 10e-3       # V, of a replayed waveform against the recorded one
GRID = 5e-9               # s, every replayed point lies on it; a coarser grid merges breakpoints
SWITCH_OFF = 0.7          # V from mid-rail, beyond which a chopper switch is off
GAP_SHARE = 0.9          # of the longest edge-free stretch, for the splice
CHECKED_PERIODS = 16      # CLK periods of the repeat that must be compared
FIRST_RUN = 152           # CLK periods after RSTN rises
LONGEST_RUN = 512
POR_PERIODS = 13          # divider periods after RSTN rises that the reset part runs: the sequence ends within ten
QUIET_PERIODS = 2         # at the end of the reset part, in which an output either holds or repeats the divider's period
HANG = 1800               # s, only to stop a hung ngspice
WHOLE_HANG = 4 * 3600     # s, for the whole block at the divider's step, outside CI


class PartitionError(RuntimeError):
    pass


# NETLIST

def subcircuits(text):
    """Every .subckt of a netlist: name to (ports, body lines)."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[^\n]*\n\+)*[^\n]*)\n(.*?)^\.ends\b[^\n]*\n?", text,
                             flags=re.S | re.M | re.I):
        name = match.group(1).lower()
        if name in found:
            raise PartitionError(f"the netlist defines subcircuit {name} twice")
        ports = [port for port in match.group(2).replace("\n+", " ").split() if "=" not in port]
        body = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[name] = (ports, body)
    return found


def instances(body):
    """Instance lines of a subcircuit body as (name, nodes, cell), continuation lines joined."""
    joined = []
    for line in body:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        if not line[:1].upper() == "X":
            continue
        words = [word for word in line.split() if "=" not in word]
        found.append((words[0], words[1:-1], words[-1].lower()))
    return found


def split(cells, top="ccia", divider="divider"):
    """The top's divider instance and its choppers. CLK must reach the divider alone, because the
    analog part holds it still; RSTN also resets the servos and stays a source in both parts."""
    circuits = subcircuits(cells)
    for name in (top, divider, "chopper"):
        if name not in circuits:
            raise PartitionError(f"the netlist has no subcircuit {name}")
    ports, body = circuits[top]
    placed = instances(body)
    dividers = [item for item in placed if item[2] == divider]
    if len(dividers) != 1:
        raise PartitionError(f"{top} holds {len(dividers)} instances of {divider}, expected one")
    for net in dividers[0][1][:1]:
        readers = [name for name, nodes, _cell in placed if net in nodes]
        if readers != [dividers[0][0]]:
            raise PartitionError(f"{net} of {top} reaches {', '.join(readers)}, so it cannot be held still "
                                 "outside the divider part")
    choppers = [item for item in placed if item[2] == "chopper"]
    if not choppers:
        raise PartitionError(f"{top} holds no chopper for the divider to drive")
    return circuits, dividers[0], choppers, ports


def divider_part(cells):
    """A subcircuit of the divider loaded by every chopper, with the choppers' signal pins at CM."""
    circuits, (name, nodes, cell), choppers, _ports = split(cells)
    chopper_ports = circuits["chopper"][0]
    lines = [".subckt divider_part CLK RSTN DVDD VSS CM", f"{name} {' '.join(nodes)} {cell}"]
    for chopper, pins, _cell in choppers:
        held = ["CM" if port in ("AP", "AN", "BP", "BN") else net for port, net in zip(chopper_ports, pins)]
        lines.append(f"{chopper} {' '.join(held)} chopper")
    lines.append(".ends")
    outputs = [net for net in nodes[2:] if net not in ("DVDD", "VSS")]
    return "\n".join(lines) + "\n", nodes, outputs


def replace_divider(cells, replay, name="divider"):
    cut, count = re.subn(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", cells, flags=re.S | re.M | re.I)
    if count != 1:
        raise PartitionError(f"the netlist holds {count} {name} subcircuits, expected one")
    return cut + replay


def pininfo(cells, name, views=()):
    """Port directions of a subcircuit from xschem's *.PININFO lines: I, O or B by port.

    signoff's netlist drops comment lines, so the cell's own xschem netlists in views are read
    where the netlist has none."""
    for text in (cells, *views):
        match = re.search(rf"^\.subckt\s+{name}\s[^\n]*\n(?:\+[^\n]*\n)*((?:\*\.PININFO[^\n]*\n|\*\+[^\n]*\n)+)", text,
                          flags=re.M | re.I)
        if match:
            break
    else:
        raise PartitionError(f"subcircuit {name} has no *.PININFO line")
    found = {}
    for word in match.group(1).replace("*.PININFO", " ").replace("*+", " ").split():
        port, _colon, kind = word.partition(":")
        if kind not in ("I", "O", "B"):
            raise PartitionError(f"subcircuit {name} has a garbled *.PININFO entry {word}")
        found[port] = kind
    return found


def por_instance(cells, top="ccia", cell="por"):
    """The top's power-on reset instance, or None where the top has none."""
    circuits = subcircuits(cells)
    if top not in circuits:
        raise PartitionError(f"the netlist has no subcircuit {top}")
    found = [item for item in instances(circuits[top][1]) if item[2] == cell]
    if len(found) > 1:
        raise PartitionError(f"{top} holds {len(found)} instances of {cell}, expected one at most")
    return found[0] if found else None


def cell_views(name):
    """The xschem netlists of a cell that make netlists wrote and that the project commits."""
    paths = [ROOT / "build" / "netlists" / f"{name}.spice", ROOT / "blocks" / name / f"{name}.spice"]
    return [path.read_text() for path in paths if path.is_file()]


def por_part(cells, top="ccia"):
    """A subcircuit of the power-on reset, the replayed divider and every cell that drives one of the
    reset's other inputs (the OTA for its bias), whose remaining inputs sit at CM.

    Returns the subcircuit, the reset's instance and its output nets."""
    circuits, divider, _choppers, _ports = split(cells, top)
    name, nodes, cell = por_instance(cells, top)
    kinds = pininfo(cells, cell, cell_views(cell))
    ports = circuits[cell][0]
    if len(ports) != len(nodes):
        raise PartitionError(f"{name} has {len(nodes)} nets for the {len(ports)} ports of {cell}")
    divider_outputs = set(divider[1][2:])
    supplies = {"AVDD", "DVDD", "VSS"}
    wanted = {net for port, net in zip(ports, nodes)
              if kinds[port] == "I" and net not in divider_outputs and net not in ("CLK", "RSTN")}
    lines = [f".subckt por_part AVDD DVDD VSS CLK RSTN CM", f"{divider[0]} {' '.join(divider[1])} divider",
             f"{name} {' '.join(nodes)} {cell}"]
    for other, pins, kind in instances(circuits[top][1]):
        if kind not in circuits or kind in ("divider", cell):
            continue
        other_ports = circuits[kind][0]
        other_kinds = pininfo(cells, kind, cell_views(kind))
        driven = {net for port, net in zip(other_ports, pins) if other_kinds.get(port) == "O"}
        if not driven & wanted:
            continue
        held = []
        for port, net in zip(other_ports, pins):
            if net in supplies or net in wanted:
                held.append(net)
            elif other_kinds.get(port) == "O":
                held.append(f"{other}_{port}")
            else:
                held.append("CM")
        lines.append(f"{other} {' '.join(held)} {kind}")
        wanted -= driven
    if wanted:
        raise PartitionError(f"nothing in {top} drives {', '.join(sorted(wanted))} of {name}")
    lines.append(".ends")
    outputs = [(port, net) for port, net in zip(ports, nodes) if kinds[port] == "O"]
    return "\n".join(lines) + "\n", (name, nodes, cell), outputs


def instance_terms(line, instance, prefix):
    """The .ic or .nodeset terms of a deck line that name nodes inside one instance of the DUT, renamed."""
    terms = re.findall(r"v\(\s*xdut\.([^)\s]+)\s*\)\s*=\s*(\S+)", line, flags=re.I)
    return [f"v({prefix}.{node.lower()})={value}" for node, value in terms
            if node.lower().startswith(instance.lower() + ".")]


def strip_instance_terms(deck, instance):
    """The deck without .ic terms inside an instance that the analog part replaces by a replay."""
    pattern = rf"\s*v\(\s*xdut\.{re.escape(instance.lower())}\.[^)]*\)\s*=\s*\S+"
    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".ic"):
            line = re.sub(pattern, "", line, flags=re.I)
            if not line.strip()[3:].strip():
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# DECK

def source(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] and line.split()[0].lower() == name.lower()]
    if len(lines) != 1:
        raise PartitionError(f"the bench deck has {len(lines)} lines for source {name}, expected one")
    return lines[0]


def clock_period(line):
    match = re.search(r"pulse\s*\(([^)]*)\)", line, flags=re.I)
    if not match or len(match.group(1).split()) != 7:
        raise PartitionError(f"CLK must be a pulse with seven values: {line}")
    return spice_number(match.group(1).split()[6])


def release_time(line):
    match = re.search(r"pwl\s*\(([^)]*)\)", line, flags=re.I)
    if not match:
        raise PartitionError(f"RSTN must be a pwl rising once: {line}")
    values = match.group(1).split()
    if len(values) < 4 or len(values) % 2:
        raise PartitionError(f"RSTN's pwl has an odd or short list: {line}")
    times = [spice_number(value) for value in values[0::2]]
    return times[-1]


def spice_number(text):
    from konlay import devices
    text = text.strip("{}")
    if re.fullmatch(r"[A-Za-z_]\w*", text):
        return None
    try:
        return devices.parse_value(text)
    except devices.DeviceError as error:
        raise PartitionError(str(error)) from None


# RUNS

def spiceinit(folder, seed):
    (folder / ".spiceinit").write_text(spice._spiceinit(seed))


def ngspice(text, folder, name, seed, hang=HANG):
    """Runs one deck in its own folder on one thread and fails on any unusable result."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, seed)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    started = time.perf_counter()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=hang, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise PartitionError(f"ngspice on {deck} ran past {hang} s") from None
    log.write_text(done.stdout + done.stderr)
    seconds = time.perf_counter() - started
    problems = spice.problems(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise PartitionError(f"ngspice failed on {deck}: {detail.strip()}")
    return seconds


def header_text():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise PartitionError("SIGNOFF_HEADER names no file: run this under signoff")
    return Path(path).read_text()


def cells_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise PartitionError("SIGNOFF_NETLIST names no file: run this under signoff")
    return Path(path).read_text()


def supply():
    value = os.environ.get("SIGNOFF_VDVDD") or os.environ.get("SIGNOFF_VDD")
    if not value:
        raise PartitionError("neither SIGNOFF_VDVDD nor SIGNOFF_VDD is set")
    return float(value)


# DIVIDER PART

def divider_deck(header, cells, deck, stop, clock):
    part, _nodes, outputs = divider_part(cells)
    saved = " ".join(f"v(xpart.{net.lower()})" for net in outputs)
    return "\n".join([
        "* divider part", header, cells, part,
        "Vdvdd dvdd 0 {vdvdd}", "Vcm cm 0 {vdd/2}",
        source(deck, "Vclk"), source(deck, "Vrstn"),
        "Xpart clk rstn dvdd 0 cm divider_part",
        # At sf_cold the long-channel devices in reset leave pivots below SPARSE's defaults, and
        # every operating-point method fails; smaller bounds let it converge (doc/ccia.rst).
        ".options pivtol=1e-30 pivrel=1e-6",
        f".tran {clock / 100:.6g} {stop:.6g} 0 {CLOCK_STEP:.6g}",
        ".control", "run", f"write divider.raw v(clk) v(dvdd) {saved}", "rusage traniter tranpoints trantime",
        ".endc", ".end"]) + "\n", outputs


def edges(time, values, level):
    """Crossing times of a level, by linear interpolation, with +1 for rising and -1 for falling."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        found.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return found


def period(time, drives, clock, release, key="c1s"):
    """The outputs' period, from two like edges of C1S, in whole CLK periods."""
    level = float(np.mean(drives["dvdd"])) / 2
    found = [item for item in edges(time, drives[key], level) if item[0] > release]
    if not found:
        return None
    like = [edge for edge, sense in found if sense == found[0][1]]
    if len(like) < 2:
        return None
    span = like[1] - like[0]
    cycles = round(span / clock)
    if cycles < 1 or abs(span - cycles * clock) > EDGE_TOLERANCE:
        raise PartitionError(f"C1S repeats after {span * 1e6:.4f} us, not a whole number of CLK periods")
    return cycles * clock


def splice(time, drives, outputs, clock, release, length):
    """The middle of the first long stretch without an output edge, after the first edge that follows RSTN.

    The stretch from the release to the first edge is left out, so that the repeat starts in the
    divider's steady cycle. A stretch counts as long within GAP_SHARE of the longest, and the
    earliest long one is taken, so that the run needed for the repeat check stays short."""
    level = float(np.mean(drives["dvdd"])) / 2
    first = release + clock / 4
    moves = sorted(edge for net in outputs for edge, _sense in edges(time, drives[net], level)
                   if first <= edge <= first + length)
    if not moves:
        raise PartitionError("no output of the divider moves within one period after RSTN rises")
    bounds = moves + [first + length]
    gaps = [(later - earlier, earlier) for earlier, later in zip(bounds, bounds[1:])]
    longest = max(width for width, _earlier in gaps)
    width, earlier = next(gap for gap in gaps if gap[0] >= GAP_SHARE * longest)
    return round((earlier + width / 2) / GRID) * GRID


def check_repeats(time, drives, outputs, start, length):
    """Every output edge after start must come again one period later, and the reverse."""
    level = float(np.mean(drives["dvdd"])) / 2
    end = time[-1]
    if end < start + length:
        raise PartitionError("the divider run is shorter than one period after its start")
    for net in outputs:
        found = [(edge, sense) for edge, sense in edges(time, drives[net], level) if edge >= start]
        for edge, sense in found:
            if edge + length <= end - EDGE_TOLERANCE:
                if not any(abs(other - edge - length) <= EDGE_TOLERANCE and s == sense for other, s in found):
                    raise PartitionError(f"{net.upper()}'s edge at {edge * 1e6:.4f} us does not come again "
                                         f"{length * 1e6:.4f} us later")
            if edge - length >= start + EDGE_TOLERANCE:
                if not any(abs(edge - other - length) <= EDGE_TOLERANCE and s == sense for other, s in found):
                    raise PartitionError(f"{net.upper()}'s edge at {edge * 1e6:.4f} us has no match "
                                         f"{length * 1e6:.4f} us earlier")


def plateaus(time, values, level):
    """The settled low and high levels of a drive, as medians away from its edges."""
    low, high = values[values < level], values[values >= level]
    if not len(low) or not len(high):
        return float(np.median(values)), float(np.median(values))
    return float(np.median(low)), float(np.median(high))


def crossing(time, values, target, around, rising, reach):
    """The time nearest 'around', within 'reach', at which the drive passes 'target' in its edge's sense."""
    window = (time >= around - reach) & (time <= around + reach)
    if window.sum() < 2:
        return around
    found = [moment for moment, sense in edges(time[window], values[window], target) if (sense > 0) == rising]
    return min(found, key=lambda moment: abs(moment - around)) if found else around


def pwl(time, values, start, length, scale, reach=20e-9):
    """PWL points of values/scale on the grid, from 0 to start + length, to repeat from start.

    Each edge becomes one straight ramp through its 50 % crossing, as steep as the recorded edge
    between 10 % and 90 %, and every plateau its settled level. Every PWL point is a breakpoint at
    which ngspice shortens its step, so two points an edge keep the analog part fast."""
    end = start + length
    low, high = plateaus(time, values, (values.max() + values.min()) / 2)
    middle = (low + high) / 2
    swing = high - low
    opening, closing = np.interp([start, end], time, values)
    if abs(opening - closing) > LEVEL_ERROR:
        raise PartitionError(f"a drive is at {opening:.4f} V at the repeat's start and {closing:.4f} V at its end")
    settled = high if opening >= middle else low
    if swing > 0 and abs(opening - settled) > LEVEL_ERROR:
        raise PartitionError(f"a drive is moving at the repeat's start ({opening:.4f} V)")
    points = [(0.0, high if values[0] >= middle else low)]
    if swing > 0:
        points += ramps(time, values, low, high, end, reach)
    points += [(start, settled), (end, settled)]
    return on_grid(points, start, scale)


def ramps(time, values, low, high, end, reach):
    """Two points for every edge before end: a straight ramp through its 50 % crossing, as steep as the
    recorded edge between 10 % and 90 %."""
    middle = (low + high) / 2
    points = []
    for edge, sense in edges(time, values, middle):
        if not 0 < edge < end:
            continue
        rising = sense > 0
        first, last = (low, high) if rising else (high, low)
        early, half, late = (crossing(time, values, level, edge, rising, reach)
                             for level in (first + 0.1 * (last - first), middle, first + 0.9 * (last - first)))
        ramp = (late - early) / 0.8
        opening = math.floor((half - ramp / 2) / GRID + 1e-9) * GRID
        closing = max(math.ceil((half + ramp / 2) / GRID - 1e-9), round(opening / GRID) + 1) * GRID
        points += [(opening, first), (closing, last)]
    return points


def pwl_once(time, values, scale, quiet, reach=20e-9):
    """PWL points of values/scale on the grid for a waveform that settles and holds its last level.

    No edge may fall after 'quiet', so that the replay can hold its last level for ever."""
    low, high = plateaus(time, values, (values.max() + values.min()) / 2)
    middle = (low + high) / 2
    points = [(0.0, high if values[0] >= middle else low)]
    if high > low:
        late = [edge for edge, _sense in edges(time, values, middle) if edge > quiet]
        if late:
            raise PartitionError(f"an output of the power-on reset still moves at {late[0] * 1e6:.2f} us")
        points += ramps(time, values, low, high, time[-1], reach)
    final = high if values[-1] >= middle else low
    points.append((time[-1], final))
    return on_grid(points, None, scale)


def on_grid(points, start, scale):
    """Points sorted and rounded to the grid, later duplicates of a moment dropped."""
    points.sort(key=lambda item: item[0])
    moments, levels = [], []
    for moment, level in points:
        moment = round(moment / GRID) * GRID
        if moments and moment <= moments[-1]:
            if start is not None and moment == moments[-1] and abs(moment - start) < GRID / 2:
                levels[-1] = level
            continue
        moments.append(moment)
        levels.append(level)
    if start is not None and not any(abs(moment - start) < GRID / 2 for moment in moments):
        raise PartitionError("the repeat's start is off the replay grid")
    return np.array(moments), np.array(levels) / scale


def break_before_make(replays, choppers, ports, middle):
    """Refuses a replay in which both switches of a chopper side could conduct at once."""
    for name, pins, _cell in choppers:
        nets = dict(zip(ports, pins))
        times = np.unique(np.concatenate([replays[nets[key]][0] for key in ("S", "X", "SB", "XB")]))
        level = {key: np.interp(times, *replays[nets[key]]) for key in ("S", "X", "SB", "XB")}
        nmos = np.minimum(level["S"], level["X"]) > middle - SWITCH_OFF
        pmos = np.maximum(level["SB"], level["XB"]) < middle + SWITCH_OFF
        for kind, both in (("NMOS", nmos), ("PMOS", pmos)):
            if np.any(both):
                moment = times[np.argmax(both)]
                raise PartitionError(f"both {kind} switches of {name} conduct at {moment * 1e6:.4f} us")


def replay(ports, outputs, time, drives, start, length):
    """A subcircuit in the divider's place that repeats its recorded outputs, scaled by DVDD."""
    scale = float(np.mean(drives["dvdd"]))
    lines = [f".subckt divider {' '.join(ports)}"]
    found = {}
    for net in outputs:
        points, levels = pwl(time, drives[net.lower()], start, length, scale)
        found[net] = (points, levels * scale)
        pairs = [f"{t:.12g} {v:.6g}" for t, v in zip(points, levels)]
        body = "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        lines.append(f"Vreplay_{net} replay_{net} VSS pwl(\n{body} ) r={start:.12g}")
        lines.append(f"Bdrive_{net} {net} VSS V = v(DVDD, VSS) * v(replay_{net})")
    lines.append(".ends")
    return "\n".join(lines) + "\n", found


def nominal(header):
    """The header without mismatch: a sample's divider part is its corner's."""
    lines = []
    for line in header.splitlines():
        if line.startswith("*") or re.match(r"\.options?\s+seed\s*=", line, flags=re.I):
            continue
        lines.append(re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", line, flags=re.I))
    return "\n".join(lines) + "\n"


def reachable(circuits, names):
    """The named subcircuits and every one they instantiate, in a fixed order."""
    found, waiting = [], list(names)
    while waiting:
        name = waiting.pop(0)
        if name in found or name not in circuits:
            continue
        found.append(name)
        waiting += [cell for _name, _nodes, cell in instances(circuits[name][1])]
    return sorted(found)


def record_key(header, cells, deck):
    circuits = subcircuits(cells)
    parts = [header, source(deck, "Vclk"), source(deck, "Vrstn"), Path(__file__).read_text()]
    for name in reachable(circuits, ["divider", "chopper"]):
        ports, body = circuits[name]
        parts.append(" ".join([name] + ports) + "\n" + "\n".join(body))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:20]


def record_divider(header, cells, deck, folder, seed):
    """Runs the divider part long enough to see its period and returns the replay subcircuit."""
    clock = clock_period(source(deck, "Vclk"))
    release = release_time(source(deck, "Vrstn"))
    if clock is None or release is None:
        raise PartitionError("CLK's period and RSTN's release must be numbers in the deck")
    circuits, _divider, choppers, _ports = split(cells)
    _part, _nodes, outputs = divider_part(cells)
    names = [net.lower() for net in outputs]
    cycles = FIRST_RUN
    total = 0.0
    while True:
        stop = release + cycles * clock
        text, _outputs = divider_deck(header, cells, deck, stop, clock)
        total += ngspice(text, folder, "divider", seed)
        traces = spice.read_raw(folder / "divider.raw")
        drives = {name.replace("xpart.", ""): np.real(values) for name, values in traces.items()}
        time = np.real(traces["time"])
        length = period(time, drives, clock, release)
        if length is not None:
            start = splice(time, drives, names, clock, release, length)
            if time[-1] >= start + length + CHECKED_PERIODS * clock:
                break
        if cycles >= LONGEST_RUN:
            raise PartitionError(f"no period of the divider's outputs within {LONGEST_RUN} CLK periods")
        cycles *= 2
    check_repeats(time, drives, names, start, length)
    text, replays = replay(circuits["divider"][0], outputs, time, drives, start, length)
    break_before_make(replays, choppers, circuits["chopper"][0], float(np.mean(drives["dvdd"])) / 2)
    return text, {"period_us": length * 1e6, "start_us": start * 1e6, "seconds": total}


def cached_record(header, cells, deck, folder, seed, own_sample):
    """The divider record of this corner and divider, made once and shared by every run that needs it."""
    if not own_sample:
        header = nominal(header)
    store = ROOT / "build" / "partition"
    store.mkdir(parents=True, exist_ok=True)
    key = record_key(header, cells, deck)
    path = store / f"{key}.spice"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            text = path.read_text()
            note = "shared record"
        else:
            text, facts = record_divider(header, cells, deck, folder, seed)
            path.write_text(text)
            note = ", ".join(f"{name} {value:.4g}" for name, value in facts.items())
    print(f"partition.py: divider record {key} ({note})", file=sys.stderr)
    return text


# POWER-ON RESET PART

def ic_terms(deck, instance, prefix):
    return [term for line in deck.splitlines() if line.lower().startswith(".ic")
            for term in instance_terms(line, instance, prefix)]


def replay_timing(text):
    """The repeat's start and length of a divider replay: every PWL repeats from r= to its last point."""
    found = re.findall(r"pwl\(\s*((?:[^)]|\n)*?)\)\s*r=(\S+)", text, flags=re.I)
    if not found:
        raise PartitionError("the divider replay holds no repeating PWL source")
    spans = set()
    for body, start in found:
        values = body.replace("+", " ").split()
        spans.add((float(start), float(values[-2]) - float(start)))
    if len(spans) != 1:
        raise PartitionError("the divider replay's sources repeat over different spans")
    return spans.pop()


def por_deck(header, cells, deck, divider_replay, stop):
    part, (name, _nodes, _cell), outputs = por_part(cells)
    terms = ic_terms(deck, name, "xpart")
    saved = " ".join(f"v(xpart.{net.lower()})" for _port, net in outputs)
    return "\n".join([
        "* power-on reset part", header, replace_divider(cells, divider_replay), part,
        source(deck, "Vavdd"), source(deck, "Vdvdd"), "Vcm cm 0 {vdd/2}", "Vclk clk 0 0", source(deck, "Vrstn"),
        "Xpart avdd dvdd 0 clk rstn cm por_part",
        ".ic " + " ".join(terms) if terms else "",
        # The reset's own release is an internal edge, not a breakpoint. The trapezoidal rule rings
        # across it and flips the counter's flip-flops, which gear integration does not.
        ".options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6 method=gear",
        # A 250 ns maximum step took three quarters off this part's time and left every replayed
        # edge on its grid point but those of the power-on detector's PU, an analog edge, which moved
        # by 65 ns to 165 ns at tt and ff_hot. Crosstalk at ff_hot then moved by 1.7 dB (doc/ccia.rst,
        # section "Run time"), so the step stays at CLOCK_STEP.
        f".tran {CLOCK_STEP:.6g} {stop:.6g} 0 {CLOCK_STEP:.6g}",
        ".control", "run", f"write por.raw v(dvdd) {saved}", "rusage traniter tranpoints trantime",
        ".endc", ".end"]) + "\n"


def gate_conflicts(replays, choppers, ports, middle, since=0.0):
    """Refuses drives of an input chopper that could join its two inputs: a straight switch of one half
    conducting with the crossed switch of the other half onto the same plate. Only moments after
    'since' count, when DVDD is up."""
    pairs = (("SP", "XN", "NMOS"), ("SN", "XP", "NMOS"), ("SPB", "XNB", "PMOS"), ("SNB", "XPB", "PMOS"))
    for name, pins, _cell in choppers:
        nets = dict(zip(ports, pins))
        for first, second, kind in pairs:
            if nets[first] not in replays or nets[second] not in replays:
                continue
            times = np.unique(np.concatenate([replays[nets[key]][0] for key in (first, second)]))
            times = times[times >= since]
            one, other = (np.interp(times, *replays[nets[key]]) for key in (first, second))
            if kind == "NMOS":
                both = np.minimum(one, other) > middle - SWITCH_OFF
            else:
                both = np.maximum(one, other) < middle + SWITCH_OFF
            if np.any(both):
                moment = times[np.argmax(both)]
                raise PartitionError(f"{first} and {second} of {name} conduct together at {moment * 1e6:.4f} us, "
                                     "which joins the channel's inputs")


def reset_replay(time, values, scale, repeat, length, quiet, name="output"):
    """PWL points of one output of the reset part, and the repeat that follows them.

    An output without an edge after 'quiet' is replayed once and holds its last level. One that
    still moves follows the divider: each of its edges after 'quiet' must come again one period
    later, and its replay repeats the period from 'repeat'."""
    late = [edge for edge, _sense in edges(time, values, scale / 2) if edge > quiet]
    if not late:
        points, levels = pwl_once(time, values, scale, quiet)
        return points, levels, ""
    check_repeats(time, {name.lower(): values, "dvdd": np.full_like(time, scale)}, [name.lower()], quiet, length)
    points, levels = pwl(time, values, repeat, length, scale)
    # On the divider's grid, like its own points: the analog deck writes every repeat out (unrolled),
    # so that edges of one moment share one breakpoint.
    return points, levels, f" r={repeat:.12g}"


def record_por(header, cells, deck, divider_replay, folder, seed):
    """Runs the power-on reset part and returns a subcircuit in the reset's place that replays its outputs.

    An output that holds over the last QUIET_PERIODS is replayed once and held. One that still moves
    there follows the divider, and it is replayed to its last whole period and repeats that period,
    which must repeat the one before it."""
    start, length = replay_timing(divider_replay)
    release = release_time(source(deck, "Vrstn"))
    if release is None:
        raise PartitionError("RSTN's release must be a number in the deck")
    text = por_deck(header, cells, deck, divider_replay, release + POR_PERIODS * length)
    _part, (_name, _nodes, cell), outputs = por_part(cells)
    seconds = ngspice(text, folder, "por", seed)
    traces = spice.read_raw(folder / "por.raw")
    time = np.real(traces["time"])
    # DVDD rises from 0 V at the start of the part, so its median is its level
    scale = float(np.median(np.real(traces["dvdd"])))
    repeat = start + math.floor((time[-1] - EDGE_TOLERANCE - start) / length - 1) * length
    quiet = repeat - (QUIET_PERIODS - 1) * length
    lines = [f".subckt {cell} {' '.join(subcircuits(cells)[cell][0])}"]
    found = {}
    for port, net in outputs:
        key = f"xpart.{net.lower()}"
        if key not in traces:
            raise PartitionError(f"the power-on reset part wrote no trace of {net}")
        points, levels, tail = reset_replay(time, np.real(traces[key]), scale, repeat, length, quiet, net)
        found[net] = (points, levels * scale)
        pairs = [f"{moment:.12g} {level:.6g}" for moment, level in zip(points, levels)]
        body = "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        lines.append(f"Vreplay_{port} replay_{port} VSS pwl(\n{body} ){tail}")
        lines.append(f"Bdrive_{port} {port} VSS V = v(DVDD, VSS) * v(replay_{port})")
    lines.append(".ends")
    circuits = subcircuits(cells)
    if "input_chopper" in circuits:
        choppers = [item for item in instances(circuits["ccia"][1]) if item[2] == "input_chopper"]
        supply = np.real(traces["dvdd"])
        up = float(time[np.argmax(supply >= 0.99 * supply.max())])
        gate_conflicts(found, choppers, circuits["input_chopper"][0], scale / 2, up)
    return "\n".join(lines) + "\n", {"seconds": seconds}


def cached_por(header, cells, deck, divider_replay, folder, seed, own_sample):
    """The power-on reset record of this corner, shared like the divider's; None where the top has no reset."""
    found = por_instance(cells)
    if found is None:
        return None
    if not own_sample:
        header = nominal(header)
    circuits = subcircuits(cells)
    _part, _instance, _outputs = por_part(cells)
    parts = [header, source(deck, "Vavdd"), source(deck, "Vdvdd"), source(deck, "Vrstn"),
             " ".join(ic_terms(deck, found[0], "xpart")), divider_replay, Path(__file__).read_text()]
    for name in reachable(circuits, [found[2], "ota"]):
        ports, body = circuits[name]
        parts.append(" ".join([name] + ports) + "\n" + "\n".join(body))
    key = hashlib.sha256("\n".join(parts).encode()).hexdigest()[:20]
    store = ROOT / "build" / "partition"
    store.mkdir(parents=True, exist_ok=True)
    path = store / f"{key}.por.spice"
    with open(store / f"{key}.por.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            text, note = path.read_text(), "shared record"
        else:
            text, facts = record_por(header, cells, deck, divider_replay, folder, seed)
            path.write_text(text)
            note = f"seconds {facts['seconds']:.4g}"
    print(f"partition.py: power-on reset record {key} ({note})", file=sys.stderr)
    return text


# ANALOG PART

def stop_time(deck):
    """The stop time of the deck's one .tran line."""
    lines = [line.split() for line in deck.splitlines() if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) < 3 or spice_number(lines[0][2]) is None:
        raise PartitionError("the bench deck needs one .tran line with a number for its stop time")
    return spice_number(lines[0][2])


def unrolled(text, stop):
    """The replay with every repeating PWL source written out to 'stop', each moment on the grid.

    ngspice repeats a source over its own r= and length, and two sources whose repeats start at
    different moments get periods that differ by some 1e-20 s in floating point, so breakpoints of
    one moment drift apart: 6e-20 s stopped the xtalk run at ss_cold (Timestep too small). Written
    out, a moment has one spelling in every source, so edges of one moment share one breakpoint."""
    def expand(match):
        values = match.group(1).replace("+", " ").split()
        if len(values) % 2 or len(values) < 4:
            raise PartitionError("a replay's PWL source holds an odd number of values")
        points = [(float(values[k]), values[k + 1]) for k in range(0, len(values), 2)]
        repeat = float(match.group(2))
        first = [index for index, (moment, _level) in enumerate(points) if abs(moment - repeat) < GRID / 2]
        if not first:
            raise PartitionError(f"a replay's PWL source has no point at its repeat's start {repeat:.12g}")
        head, period = points[:first[0]], points[first[0]:]
        length = period[-1][0] - period[0][0]
        if length <= 0 or float(period[0][1]) != float(period[-1][1]):
            raise PartitionError(f"a replay's PWL source does not repeat from {repeat:.12g}: "
                                 "its period must end at the level it starts from")
        steps = [(round(moment / GRID), level) for moment, level in head]
        offset, cycle = round(period[0][0] / GRID), round(length / GRID)
        shape = [(round(moment / GRID) - offset, level) for moment, level in period]
        cycles = max(1, math.ceil((stop - period[0][0]) / length - 1e-9))
        for count in range(cycles):
            steps += [(offset + count * cycle + step, level) for index, (step, level) in enumerate(shape)
                      if count == 0 or index > 0]
        pairs = [f"{step * GRID:.12g} {level}" for step, level in steps]
        body = "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        return f"pwl(\n{body} )"
    return re.sub(r"pwl\(\s*((?:[^)]|\n)*?)\)\s*r=(\S+)", expand, text, flags=re.I)


def analog_deck(header, cells, deck, replay_text, por_text=None):
    title, _newline, body = deck.partition("\n")
    clock = source(body, "Vclk")
    name, plus, minus = clock.split()[:3]
    body = body.replace(clock, f"{name} {plus} {minus} 0")
    stop = stop_time(body)
    netlist = replace_divider(cells, unrolled(replay_text, stop))
    if por_text is not None:
        netlist = replace_divider(netlist, unrolled(por_text, stop), "por")
        body = strip_instance_terms(body, por_instance(cells)[0])
    return "\n".join([title, header, netlist, body])


def whole_deck(header, cells, deck):
    """The bench on the whole block with its own divider, at the divider's step: a check of the split."""
    title, _newline, body = deck.partition("\n")
    lines = [line for line in body.splitlines() if line.lower().startswith(".tran")]
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) not in (5, 6) or len(words) == 6 and words[5].lower() != "uic":
        raise PartitionError("the bench deck needs one .tran line with step, stop, start and maximum step")
    body = body.replace(lines[0], " ".join(words[:4] + [f"{CLOCK_STEP:.6g}"] + words[5:]))
    # Only what the deck writes is kept: with every node a whole tone run grew past 11 GB.
    written = [line.split()[2:] for line in body.splitlines() if line.lower().startswith("write ")]
    if len(written) != 1 or not written[0]:
        raise PartitionError("the bench deck needs one write line that names the vectors it keeps")
    body = body.replace("\n.control", f"\n.save {' '.join(written[0])}\n.control", 1)
    return "\n".join([title, header, cells, body])


# A mismatch sample of the tone bench runs a short form, judged on (G1 - G2)/G1 alone: the bench with
# reltol at 1e-2 in place of 5e-3, which takes 15 % of the time points off. At tt the two forms gave
# (G1 - G2)/G1 of -0.03189 % and -0.02771 %, the gains within 0.0014 dB, and THD 0.86 dB apart, so
# only the sample's mismatch figure is printed (doc/ccia.rst, section "Run time").
FULL_RELTOL = "reltol=5e-3"
SHORT_RELTOL = "reltol=1e-2"


def is_sample(header):
    """Whether signoff's header turns on the statistical models, as it does for a mismatch sample only."""
    return any(re.match(r"\.lib\s+\S+\s+\w+_mismatch\b", line.strip(), flags=re.I) for line in header.splitlines())


def short_form(text):
    """The analog deck of a mismatch sample: the bench's one reltol setting raised."""
    found = re.findall(rf"(?im)^\.options?\b.*\b{FULL_RELTOL}\b", text)
    if len(found) != 1:
        raise PartitionError(f"the short form needs exactly one .options line with {FULL_RELTOL}, found {len(found)}")
    return re.sub(rf"(?im)^(\.options?\b.*)\b{FULL_RELTOL}\b", rf"\g<1>{SHORT_RELTOL}", text)


BENCHES = {
    "tone": ("tone.sp", "tone.raw", fft.tone_figures),
    "xtalk": ("xtalk.sp", "xtalk.raw", fft.xtalk_figures),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs a CCIA transient bench as a divider part and an analog part.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--tone", type=float, required=True, help="Hz")
    parser.add_argument("--window", type=float, required=True, help="s")
    parser.add_argument("--settle", type=float, required=True, help="s before the window")
    parser.add_argument("--own-divider", action="store_true",
                        help="simulate this sample's own divider instead of sharing its corner's record")
    parser.add_argument("--full-sample", action="store_true",
                        help="run a mismatch sample of the tone bench in the full form, with every figure")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole block with its divider in one simulation instead, to check the split")
    options = parser.parse_args(arguments)
    deck_name, raw_name, measure = BENCHES[options.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        header, cells = header_text(), cells_text()
        deck = (HERE / deck_name).read_text()
        analog = folder / ("whole" if options.whole else "analog")
        if analog.exists():
            shutil.rmtree(analog)
        if options.whole:
            text = whole_deck(header, cells, deck)
        else:
            replay_text = cached_record(header, cells, deck, folder / "divider", seed, options.own_divider)
            por_text = cached_por(header, cells, deck, replay_text, folder / "por", seed, options.own_divider)
            text = analog_deck(header, cells, deck, replay_text, por_text)
        sample = options.bench == "tone" and is_sample(header) and not options.full_sample
        if sample:
            text = short_form(text)
        analog_seconds = ngspice(text, analog, options.bench, seed, WHOLE_HANG if options.whole else HANG)
        traces = fft.read_raw(analog / raw_name)
        opening = servo_state.guard(traces, float(os.environ.get("SIGNOFF_VDD") or 3.3))
        print(f"partition.py: servos off the rails and bias settled when the window opens at {opening * 1e6:.1f} us",
              file=sys.stderr)
        figures = measure(traces, options.tone, options.window, options.settle)
        if sample:
            figures = {"gain_diff_pct": figures["gain_diff_pct"]}
    except (PartitionError, servo_state.ServoStateError, fft.FftError, spice.SpiceError, OSError) as error:
        print(f"partition.py: {error}", file=sys.stderr)
        return 1
    print(f"partition.py: {analog.name} part {analog_seconds:.0f} s", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
