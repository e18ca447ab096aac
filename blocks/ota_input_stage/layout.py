import sys
from pathlib import Path

from konlay import cells, netlist, tech
from konlay.primitives.cc_pair import from_netlist

HERE = Path(__file__).resolve().parent
NAME = "ota_input_stage"
SPACE = 2000  # between the nmos pair's oxide and the pmos pair's n-well


def build(schematic=HERE / f"{NAME}.spice"):
    circuit = netlist.read(schematic, NAME)
    layout = tech.new_layout()
    top = layout.create_cell(NAME)

    # PAIRS
    nmos, nmos_nets = from_netlist(layout, circuit, "sg13_hv_nmos", units_per_device=4, rows=2)
    pmos, pmos_nets = from_netlist(layout, circuit, "sg13_hv_pmos", units_per_device=4, rows=2)

    # PLACEMENT
    left, right = nmos.cell.bbox(), pmos.cell.bbox()
    nmos_trans = cells.place(top, nmos.cell, -left.left, right.center().y - left.center().y)
    pmos_trans = cells.place(top, pmos.cell, left.width() + SPACE - right.left, 0)
    cells.label_pair(top, nmos, nmos_trans, nmos_nets)
    cells.label_pair(top, pmos, pmos_trans, pmos_nets)
    cells.substrate_ring(layout, top, net=_bulk(circuit, "sg13_hv_nmos"))
    return layout, top


def _bulk(circuit, model):
    nets = {item.nodes[3] for item in circuit.instances if item.model.lower() == model}
    if len(nets) != 1:
        raise netlist.NetlistError(f"{circuit.name}: the {model} devices have bulks {sorted(nets)}, expected one")
    return nets.pop()


if __name__ == "__main__":
    layout, top = build()
    print(cells.save(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
