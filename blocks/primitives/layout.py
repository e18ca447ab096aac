import sys
from pathlib import Path

import klayout.db as db

from konlay import cells, devices, draw, netlist, tech
from konlay.primitives.cc_pair import from_netlist

HERE = Path(__file__).resolve().parent

# cell: (model, units per device, rows)
PAIRS = {
    "cc_pair_n": ("sg13_hv_nmos", 2, 1),
    "cc_pair_p": ("sg13_hv_pmos", 2, 2),
}


def pair_cell(name):
    circuit = netlist.read(HERE / f"{name}.spice", name)
    model, units, rows = PAIRS[name]
    layout = tech.new_layout()
    top = layout.create_cell(name)
    pair, nets = from_netlist(layout, circuit, model, units, rows)
    trans = cells.place(top, pair.cell)
    cells.label_pair(top, pair, trans, nets)
    cells.substrate_ring(layout, top)
    return layout, top


def ring_cell():
    circuit = netlist.read(HERE / "guard_ring.spice", "guard_ring")
    transistor = circuit.instance("XM1")
    drain, gate, source, _bulk = transistor.nodes
    layout = tech.new_layout()
    top = layout.create_cell("guard_ring")
    device = devices.mos(layout, "nmos", transistor.params["w"], transistor.params["l"], transistor.params["ng"])
    cells.place(top, device.cell)

    # GATE CONTACT ABOVE THE FINGER
    poly = device.terminals["G"][0][1]
    top_edge = round(device.params["w"] / device.params["ng"] / tech.DBU)
    draw.box(top, "GatPoly", poly.left, poly.top - 80, poly.right, top_edge + 480)
    middle = poly.center().x
    draw.box(top, "Cont", middle - 80, top_edge + 250, middle + 80, top_edge + 410)
    bar = draw.box(top, "Metal1", poly.left - 100, top_edge + 200, poly.right + 100, top_edge + 460)
    oxide = device.cell.bbox() + bar.enlarged(tech.rule("TGO.c"), tech.rule("TGO.c"))
    draw.box(top, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    draw.label(top, "Metal1", device.terminals["D"][0][1], drain)
    draw.label(top, "Metal1", device.terminals["S"][0][1], source)
    draw.label(top, "Metal1", bar, gate)
    cells.substrate_ring(layout, top)
    return layout, top


def main(folder):
    for name in PAIRS:
        layout, top = pair_cell(name)
        print(cells.save(layout, top, folder))
    layout, top = ring_cell()
    print(cells.save(layout, top, folder))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
