import klayout.db as db

from . import tech

CONTACT = 160   # Cnt.a
VIA = 190       # V1.a, V2.a
PAD = 290
GRID = 10       # drawing grid of every generated edge, finer than the kit's 5 nm       # Metal1 or Metal2 square around a via, with the endcap on every side


def box(cell, layer_name, left, bottom, right, top):
    shape = db.Box(int(left), int(bottom), int(right), int(top))
    cell.shapes(tech.layer(cell.layout(), layer_name)).insert(shape)
    return shape


def square(cell, layer_name, x, y, size):
    half = size // 2
    return box(cell, layer_name, x - half, y - half, x - half + size, y - half + size)


def via1(cell, x, y, lower_pad=False, upper_pad=False):
    _via(cell, "Via1", "Metal1", "Metal2", x, y, lower_pad, upper_pad)


def via2(cell, x, y, lower_pad=False, upper_pad=False):
    _via(cell, "Via2", "Metal2", "Metal3", x, y, lower_pad, upper_pad)


def _via(cell, cut, lower, upper, x, y, lower_pad, upper_pad):
    square(cell, cut, x, y, VIA)
    for metal, wanted in ((lower, lower_pad), (upper, upper_pad)):
        if wanted:
            square(cell, metal, x, y, PAD)


def _snap(value):
    return value - value % GRID


def contacts(cell, left, bottom, right, top, pitch=400, margin=150):
    """A row or column of contacts centred in a box, kept `margin` from its ends."""
    width, height = right - left, top - bottom
    along_x = width >= height
    length = width if along_x else height
    count = max(1, (length - 2 * margin - CONTACT) // pitch + 1)
    span = (count - 1) * pitch
    start = (left if along_x else bottom) + (length - span) // 2
    start -= start % GRID
    for index in range(count):
        position = start + index * pitch
        if along_x:
            square(cell, "Cont", position, _snap((bottom + top) // 2), CONTACT)
        else:
            square(cell, "Cont", _snap((left + right) // 2), position, CONTACT)


def label(cell, metal, shape, text):
    """A port: a pin box on the metal's pin layer and its name on the pin layer and on TEXT."""
    pin = f"{metal}.pin"
    cell.shapes(tech.layer(cell.layout(), pin)).insert(shape)
    centre = shape.center()
    for layer_name in (pin, "TEXT"):
        cell.shapes(tech.layer(cell.layout(), layer_name)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def bbox_of(cell, *layer_names):
    result = db.Box()
    for name in layer_names:
        result += db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).bbox()
    return result
