from pathlib import Path

import klayout.db as db

from . import draw
from .primitives.guard_ring import guard_ring

RING_MARGIN = 600  # from the oxide edge to the p+ ring, over TGO.b


def place(top, child, x=0, y=0):
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(int(x), int(y))))
    return db.Trans(int(x), int(y))


def label_pair(top, pair, trans, nets):
    """Labels each pair net with the circuit's name for it, in the top cell."""
    for key, (metal, shape) in pair.ports.items():
        draw.label(top, metal, shape.transformed(trans), nets[key])


def substrate_ring(layout, top, net="VSS", margin=RING_MARGIN):
    """A closed p+ ring around everything in `top`, labelled `net` on its bottom side."""
    inner = top.bbox().enlarged(margin, margin)
    ring = guard_ring(layout, inner, kind="p")
    place(top, ring)
    box = draw.bbox_of(ring, "Metal1")
    draw.label(top, "Metal1", db.Box(box.left, box.bottom, box.left + 400, box.bottom + 460), net)
    return ring


def save(layout, top, folder):
    path = Path(folder) / f"{top.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
