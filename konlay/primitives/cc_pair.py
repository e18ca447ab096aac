import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, draw, tech
from .guard_ring import guard_ring

GAP = 600            # Activ to Activ between neighbouring units
TRACK = 260          # Metal2 track height, Via1 plus the 0.035 um enclosure on both sides
TRUNK = 290          # Metal3 trunk width
TRUNK_PITCH = 540
MIN_FINGER = 1.0     # um, so both drain tracks fit over the diffusion

# Heights above the top of the diffusion, in dbu
POLY_BAR = (100, 480)
GATE_CONTACT = (250, 410)
GATE_BAR = (200, 460)
GB_TRACK = (700, 960)
GB_PAD_TOP = 975
SOURCE_BUS = (-500, -220)
ROW_SPACE = 2000     # from the top of one row's diffusion to the next row's diffusion, beyond the finger


@dataclass
class Unit:
    device: str      # "A", "B" or "dummy"
    row: int
    active: db.Box
    fingers: int


@dataclass
class Pair:
    cell: db.Cell
    kind: str
    ports: dict = field(default_factory=dict)   # net: (metal, db.Box)
    units: list = field(default_factory=list)

    def centroid(self, device):
        """Mean centre of a device's gate fingers, in dbu."""
        chosen = [unit for unit in self.units if unit.device == device]
        total = sum(unit.fingers for unit in chosen)
        x = sum(unit.active.center().x * unit.fingers for unit in chosen) / total
        y = sum(unit.active.center().y * unit.fingers for unit in chosen) / total
        return x, y

    def gate_count(self, device):
        return sum(unit.fingers for unit in self.units if unit.device == device)


def pattern(units_per_device, rows):
    """Device order of each row: ABBA... in one row, ABAB../BABA.. in two."""
    if units_per_device < 2 or units_per_device % 2:
        raise devices.DeviceError(f"a common-centroid pair needs an even number of units per device, not {units_per_device}")
    if rows == 1:
        return [list("ABBA" * (units_per_device // 2))]
    if rows == 2:
        first = list("AB" * (units_per_device // 2))
        return [first, [{"A": "B", "B": "A"}[name] for name in first]]
    raise devices.DeviceError(f"a common-centroid pair has 1 or 2 rows, not {rows}")


def cc_pair(layout, kind, w, l, ng, units_per_device=2, rows=1, name="cc_pair"):
    """Two matched devices A and B (each of total width w with ng fingers) in common centroid.

    Each device is split into units_per_device equal units. Every row ends in a one-finger
    dummy on each side, tied to the common source S. Nets: GA, GB, DA, DB, S, and for a
    pmos pair also B, the n-well tap ring.
    """
    if kind not in devices.MOS:
        raise devices.DeviceError(f"unknown MOS kind {kind!r}: use one of {sorted(devices.MOS)}")
    w_m = devices.parse_value(w, "w")
    l_m = devices.parse_value(l, "l")
    fingers = devices.whole(ng, "ng")
    units = devices.whole(units_per_device, "units per device")
    order = pattern(units, devices.whole(rows, "rows"))
    given = f"w={w}, ng={ng}"
    if fingers < units:
        raise devices.DeviceError(f"ng={ng} is fewer fingers than the {units} units of each device, "
                                  "which need at least one each")
    if fingers % units:
        raise devices.DeviceError(f"ng={ng} does not split into {units} equal units")
    unit_fingers = fingers // units
    finger_um = w_m * 1e6 / fingers
    low, high = devices.MOS[kind][2]
    if finger_um < max(low, MIN_FINGER) - 1e-9:
        raise devices.DeviceError(f"finger width {finger_um:.3f} um ({given}) is below the pair's {MIN_FINGER} um")
    if finger_um > high + 1e-9:
        raise devices.DeviceError(f"finger width {finger_um:.3f} um ({given}) is outside the PCell's range "
                                  f"{low} to {high} um")
    if abs(finger_um * 100 - round(finger_um * 100)) > 1e-6:
        raise devices.DeviceError(f"finger width {finger_um:.4f} um ({given}) is not a multiple of 10 nm")

    unit = devices.mos(layout, kind, f"{finger_um * unit_fingers:.4f}u", l, unit_fingers)
    dummy = devices.mos(layout, kind, f"{finger_um:.4f}u", l, 1)
    cell = layout.create_cell(layout.unique_cell_name(name))
    pair = Pair(cell, kind)

    finger = tech.um(finger_um)
    length = tech.um(l_m * 1e6)
    pitch = length + 380            # finger pitch of the PCell
    row_pitch = finger + ROW_SPACE
    unit_width = unit_fingers * pitch + 300
    dummy_width = pitch + 300
    row_right = 2 * (dummy_width + GAP) + len(order[0]) * (unit_width + GAP) - GAP
    tracks = {net: [] for net in ("GA", "GB", "DA", "DB")}
    source_buses = []

    for row, names in enumerate(order):
        base = row * row_pitch
        x = 0
        for device_name in ["dummy"] + names + ["dummy"]:
            device = dummy if device_name == "dummy" else unit
            count = 1 if device_name == "dummy" else unit_fingers
            cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, base)))
            active = db.Box(x, base, x + (dummy_width if device_name == "dummy" else unit_width), base + finger)
            pair.units.append(Unit(device_name, row, active, count))
            _wire_unit(cell, device, device_name, x, base, finger, length, pitch, count)
            x = active.right + GAP

        # ROW BUSES
        source_buses.append(draw.box(cell, "Metal1", 70, base + SOURCE_BUS[0], row_right - 70, base + SOURCE_BUS[1]))
        centre = finger // 2
        spans = {"GA": (finger + GATE_BAR[0], finger + GATE_BAR[1]), "GB": (finger + GB_TRACK[0], finger + GB_TRACK[1]),
                 "DA": (centre - 250 - TRACK // 2, centre - 250 + TRACK // 2),
                 "DB": (centre + 250 - TRACK // 2, centre + 250 + TRACK // 2)}
        for net, (low, high) in spans.items():
            left = 0 if rows == 1 else _trunk_x(net) - 160
            tracks[net].append(draw.box(cell, "Metal2", left, base + low, row_right, base + high))

    # IMPLANT, OXIDE
    gates = db.Region(cell.begin_shapes_rec(tech.layer(layout, "GatPoly")))
    actives = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ")))
    oxide = draw.bbox_of(cell, "ThickGateOx") + gates.bbox().enlarged(tech.rule("TGO.c"), tech.rule("TGO.c"))
    oxide += actives.bbox().enlarged(tech.rule("TGO.a"), tech.rule("TGO.a"))
    if kind == "pmos":
        implant = draw.bbox_of(cell, "pSD") + gates.bbox().enlarged(100, 100)
        draw.box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    draw.box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # PORTS
    if rows == 1:
        for net, boxes in tracks.items():
            track = boxes[0]
            pair.ports[net] = ("Metal2", db.Box(track.left, track.bottom, track.left + 400, track.top))
        bus = source_buses[0]
        pair.ports["S"] = ("Metal1", db.Box(bus.left, bus.bottom, bus.left + 400, bus.top))
    else:
        for net, boxes in tracks.items():
            x = _trunk_x(net)
            low = boxes[0].center().y - 145
            high = boxes[-1].center().y + 145
            for track in boxes:
                draw.via2(cell, x, track.center().y)
            pair.ports[net] = ("Metal3", draw.box(cell, "Metal3", x - TRUNK // 2, low, x + TRUNK // 2, high))
        trunk_left = row_right + 400
        for bus in source_buses:
            draw.box(cell, "Metal1", bus.right, bus.bottom, trunk_left + TRUNK, bus.top)
        pair.ports["S"] = ("Metal1", draw.box(cell, "Metal1", trunk_left, source_buses[0].bottom,
                                              trunk_left + TRUNK, source_buses[-1].top))

    if kind == "pmos":
        _well(layout, pair)
    return pair


def _trunk_x(net):
    return -700 - ["GA", "GB", "DA", "DB"].index(net) * TRUNK_PITCH


def _wire_unit(cell, device, device_name, x, base, finger, length, pitch, count):
    top = base + finger
    first_gate = x + 340
    last_gate = x + 340 + (count - 1) * pitch + length
    centre = (first_gate + last_gate) // 2

    # GATE BAR
    draw.box(cell, "GatPoly", first_gate, top + POLY_BAR[0], last_gate, top + POLY_BAR[1])
    for index in range(count):
        middle = first_gate + index * pitch + length // 2
        draw.box(cell, "Cont", middle - 80, top + GATE_CONTACT[0], middle + 80, top + GATE_CONTACT[1])
    strips = [box.moved(x, base) for _layer, box in device.terminals["S"] + device.terminals["D"]]
    sources = [box.moved(x, base) for _layer, box in device.terminals["S"]]
    drains = [box.moved(x, base) for _layer, box in device.terminals["D"]]
    if device_name == "dummy":
        # Every terminal of a dummy goes to S, so LVS drops it as shorted.
        left = min(strip.left for strip in strips)
        right = max(strip.right for strip in strips)
        draw.box(cell, "Metal1", left, top + GATE_BAR[0], right, top + GATE_BAR[1])
        for strip in strips:
            draw.box(cell, "Metal1", strip.left, base + SOURCE_BUS[1], strip.right, top + GATE_BAR[0])
        return
    draw.box(cell, "Metal1", first_gate, top + GATE_BAR[0], last_gate, top + GATE_BAR[1])

    # SOURCES, DRAINS
    for strip in sources:
        draw.box(cell, "Metal1", strip.left, base + SOURCE_BUS[1], strip.right, strip.bottom)
    offset = -250 if device_name == "A" else 250
    for strip in drains:
        draw.via1(cell, strip.center().x, base + finger // 2 + offset, lower_pad=True)

    # GATE TO ITS TRACK
    if device_name == "A":
        draw.via1(cell, centre, top + (GATE_BAR[0] + GATE_BAR[1]) // 2)
    else:
        draw.box(cell, "Metal1", centre - 145, top + GATE_BAR[0], centre + 145, top + GB_PAD_TOP)
        draw.via1(cell, centre, top + (GB_TRACK[0] + GB_TRACK[1]) // 2)


def _well(layout, pair):
    """An n-well over the whole pmos pair with a closed n+ tap ring, net B."""
    cell = pair.cell
    inner = cell.bbox().enlarged(600, 600)
    ring = guard_ring(layout, inner, kind="n")
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    well = ring.bbox().enlarged(700, 700)  # NW.e1 asks 0.62 um around a tie inside the oxide
    draw.box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    draw.box(cell, "ThickGateOx", well.left, well.bottom, well.right, well.top)
    ring_box = draw.bbox_of(ring, "Metal1")
    pair.ports["B"] = ("Metal1", db.Box(ring_box.left, ring_box.bottom, ring_box.left + 400, ring_box.bottom + 460))


def from_netlist(layout, circuit, model, units_per_device=2, rows=1, name=None):
    """The pair of `model` devices in a circuit, and the circuit's net for each pair net.

    The first device of the model becomes A and the second B. Both must have the same
    size, source and bulk.
    """
    chosen = [item for item in circuit.instances if item.model.lower() == model.lower()]
    if len(chosen) != 2:
        raise devices.DeviceError(f"{circuit.name}: a pair needs exactly two {model} devices, found {len(chosen)}")
    kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}.get(model.lower())
    if kind is None:
        raise devices.DeviceError(f"{model} is not a device a pair is drawn from")
    first, second = chosen
    where = f"{circuit.name}: {first.name} (line {first.line}) and {second.name} (line {second.line})"
    for item in chosen:
        for key in ("w", "l"):
            if key not in item.params:
                raise devices.DeviceError(f"{circuit.name}: {item.name} (line {item.line}) gives no {key}, "
                                          "and konlay takes no default for it")
        if str(item.params.get("m", "1")) != "1":
            raise devices.DeviceError(f"{circuit.name}: {item.name} (line {item.line}) has m={item.params['m']}; "
                                      "a pair device takes m=1 only")
    try:
        for key in ("w", "l", "ng"):
            read = devices.whole if key == "ng" else devices.parse_value
            values = [read(item.params.get(key, "1"), key) for item in chosen]
            if not math.isclose(values[0], values[1], rel_tol=1e-9):
                raise devices.DeviceError(f"they differ in {key} ({first.params.get(key, '1')} and "
                                          f"{second.params.get(key, '1')})")
        drains, gates = (first.nodes[0], second.nodes[0]), (first.nodes[1], second.nodes[1])
        for what, nets in (("drain", drains), ("gate", gates)):
            if nets[0].lower() == nets[1].lower():
                raise devices.DeviceError(f"they share the {what} net {nets[0]}, and a pair draws a {what} "
                                          "track for each device")
        if first.nodes[2].lower() != second.nodes[2].lower() or first.nodes[3].lower() != second.nodes[3].lower():
            raise devices.DeviceError("they need a common source and bulk")
        pair = cc_pair(layout, kind, first.params["w"], first.params["l"], first.params.get("ng", "1"),
                       units_per_device, rows, name or f"{circuit.name}_{kind}")
    except devices.DeviceError as error:
        raise devices.DeviceError(f"{where}: {error}") from None
    nets = {"DA": first.nodes[0], "GA": first.nodes[1], "DB": second.nodes[0], "GB": second.nodes[1],
            "S": first.nodes[2], "B": first.nodes[3]}
    return pair, nets
