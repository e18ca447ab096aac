import sys
from pathlib import Path

import klayout.db as db

from . import tech

RING_PREFIX = "guard_ring_"
RING_LAYERS = {"p": ("Activ", "pSD", "Metal1"), "n": ("Activ", "Metal1")}


def _region(layout, cell, layer_name, trans=None):
    number, datatype = tech.LAYERS[layer_name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.transformed(trans) if trans is not None else region


def _rings(layout, top):
    """Every guard ring instance under `top`, with its transformation into `top`."""
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(RING_PREFIX):
            found.append((cell, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    if top.name.startswith(RING_PREFIX):
        found.append((top, db.ICplxTrans()))
    return found


def check_ring(layout, top, ring, trans):
    """Problems of one ring: not one closed loop on each of its layers, or nothing inside."""
    kind = ring.name[len(RING_PREFIX)]
    layers = RING_LAYERS.get(kind)
    if layers is None:
        return [f"ring cell {ring.name} is neither a p nor an n ring"]
    problems = []
    hole = None
    for layer_name in layers:
        merged = _region(layout, ring, layer_name, trans).merged()
        pieces = merged.count()
        holes = sum(polygon.holes() for polygon in merged.each())
        if pieces != 1 or holes == 0:
            detail = "missing" if pieces == 0 else f"{pieces} piece{'s' * (pieces != 1)}, {holes} hole{'s' * (holes != 1)}"
            problems.append(f"not closed ({layer_name}: {detail})")
        elif holes > 1:
            problems.append(f"not one loop ({layer_name}: {holes} holes)")
        elif layer_name == "Activ":
            polygon = next(iter(merged.each()))
            hole = db.Region(db.Polygon([point for point in polygon.each_point_hole(0)]))
    if hole is not None:
        inside = (_region(layout, top, "Activ") - _region(layout, ring, "Activ", trans)) & hole
        if inside.is_empty():
            problems.append("encloses nothing")
    return problems


def check_file(path):
    """Problems of one GDS, each a line of text; an empty list means every ring is closed."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no such file"], 0
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: unreadable: {str(error).splitlines()[0]}"], 0
    tops = list(layout.top_cells())
    if not tops:
        return [f"{path}: holds no cell"], 0
    problems = []
    count = 0
    for top in tops:
        rings = _rings(layout, top)
        if not rings:
            problems.append(f"{path}: {top.name}: no guard ring")
        for ring, trans in rings:
            count += 1
            origin = trans * db.Point(ring.bbox().left, ring.bbox().bottom)
            where = f"{path}: {top.name}: {ring.name} at ({origin.x * layout.dbu:.3f}, {origin.y * layout.dbu:.3f}) um"
            problems.extend(f"{where}: {problem}" for problem in check_ring(layout, top, ring, trans))
    return problems, count


def main(arguments):
    if not arguments:
        print("layout check: no GDS given")
        return 1
    problems = []
    rings = 0
    for argument in arguments:
        found, count = check_file(argument)
        problems.extend(found)
        rings += count
    for line in problems:
        print(line)
    if problems:
        print(f"layout check: FAIL, {len(problems)} problem(s) in {len(arguments)} file(s)")
        return 1
    print(f"layout check: PASS, {rings} guard ring(s) closed in {len(arguments)} file(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
