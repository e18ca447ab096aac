import klayout.db as db

from .. import draw, tech

WIDTH = 460
PSD_MARGIN = 100  # pSD.c1 asks 0.03 um


def guard_ring(layout, inner, kind="p", width=WIDTH):
    """A closed tap ring around the box `inner`: p+ on the substrate or n+ in an n-well.

    The ring is its own cell (guard_ring_p or guard_ring_n), placed at the origin of the
    cell that holds it, so the layout check can find every ring by name.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind {kind!r}: use 'p' or 'n'")
    if inner.width() < 2 * width or inner.height() < 2 * width:
        raise ValueError(f"guard ring around {inner} is too small for a {width} dbu ring")
    cell = layout.create_cell(layout.unique_cell_name(f"guard_ring_{kind}"))
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top

    # SEGMENTS
    segments = [
        db.Box(left - width, bottom - width, right + width, bottom),  # bottom
        db.Box(left - width, top, right + width, top + width),        # top
        db.Box(left - width, bottom, left, top),                      # left
        db.Box(right, bottom, right + width, top),                    # right
    ]
    for segment in segments:
        draw.box(cell, "Activ", segment.left, segment.bottom, segment.right, segment.top)
        draw.box(cell, "Metal1", segment.left, segment.bottom, segment.right, segment.top)
        if kind == "p":
            grown = segment.enlarged(PSD_MARGIN, PSD_MARGIN)
            draw.box(cell, "pSD", grown.left, grown.bottom, grown.right, grown.top)

    # CONTACTS
    for segment in segments[:2]:
        draw.contacts(cell, segment.left, segment.bottom, segment.right, segment.top)
    for segment in segments[2:]:
        draw.contacts(cell, segment.left, segment.bottom + 150, segment.right, segment.top - 150)
    return cell


def outer(inner, width=WIDTH):
    return inner.enlarged(width, width)
