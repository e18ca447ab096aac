import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit


class KitError(RuntimeError):
    pass


# GDS layer and datatype, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
    "TEXT": (63, 0),
}

# Rules the generators use, in um, with the section of "SG13G2 Layout Rules"
RULES = {
    "NW.c": (0.31, "5.1"),    # NWell enclosure of P+Activ
    "NW.c1": (0.62, "5.1"),   # the same inside ThickGateOx
    "NW.e": (0.24, "5.1"),    # NWell enclosure of N+Activ
    "NW.d1": (0.62, "5.1"),   # NWell space to N+Activ inside ThickGateOx
    "NW.f1": (0.62, "5.1"),   # NWell space to a substrate tie inside ThickGateOx
    "Act.a": (0.15, "5.5"),
    "Act.b": (0.21, "5.5"),
    "TGO.a": (0.27, "5.7"),   # ThickGateOx extension over Activ
    "TGO.b": (0.27, "5.7"),   # ThickGateOx space to Activ outside it
    "TGO.c": (0.34, "5.7"),   # ThickGateOx extension over GatPoly
    "TGO.f": (0.86, "5.7"),
    "Gat.b": (0.18, "5.8"),
    "Gat.c": (0.18, "5.8"),   # GatPoly extension over Activ
    "Gat.d": (0.07, "5.8"),   # GatPoly space to Activ
    "pSD.c1": (0.03, "5.10"),  # pSD enclosure of P+Activ in PWell
    "pSD.b": (0.31, "5.10"),
    "pSD.d": (0.18, "5.10"),  # pSD space to N+Activ in PWell
    "Cnt.a": (0.16, "5.14"),
    "Cnt.b": (0.18, "5.14"),
    "Cnt.c": (0.07, "5.14"),  # Activ enclosure of Cont
    "Cnt.d": (0.07, "5.14"),  # GatPoly enclosure of Cont
    "Cnt.e": (0.14, "5.14"),  # Cont on GatPoly space to Activ
    "M1.a": (0.16, "5.16"),
    "M1.b": (0.18, "5.16"),
    "M1.c1": (0.05, "5.16"),  # Metal1 endcap enclosure of Cont
    "M1.d": (0.09, "5.16"),   # minimum area, um2
    "M2.a": (0.20, "5.17"),
    "M2.b": (0.21, "5.17"),
    "M2.c1": (0.05, "5.17"),  # Metal2 endcap enclosure of Via1
    "M3.a": (0.20, "5.17"),
    "M3.b": (0.21, "5.17"),
    "M3.c1": (0.05, "5.17"),  # Metal3 endcap enclosure of Via2
    "V1.a": (0.19, "5.19"),
    "V1.b": (0.22, "5.19"),
    "V1.c1": (0.05, "5.19"),  # Metal1 endcap enclosure of Via1
    "V2.a": (0.19, "5.20"),
    "V2.b": (0.22, "5.20"),
}


def rule(name):
    """A rule's value in database units (in um2 for areas)."""
    try:
        value, _section = RULES[name]
    except KeyError:
        raise KitError(f"no rule named {name!r} in konlay.tech.RULES") from None
    return value if name == "M1.d" else round(value / DBU)


def um(value):
    return round(value / DBU)


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: konlay draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: point it at the folder that holds {KIT}")
    path = Path(root) / kit
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"{path} has no libs.tech/klayout: is PDK_ROOT right for {kit}?")
    return path


_loaded = {}


def load_pcells(kit=KIT):
    """Registers the kit's SG13_dev PCell library with KLayout, once."""
    klayout_dir = kit_root(kit) / "libs.tech" / "klayout"
    if kit in _loaded:
        return _loaded[kit]
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        path = str(klayout_dir / sub)
        if path not in sys.path:
            sys.path.insert(0, path)

    # The library writes preprocessed modules under fixed names in the temp folder,
    # so two processes importing it at once can read each other's half-written files.
    # Give this process a folder of its own for the import.
    saved = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="konlay-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"the kit's SG13_dev PCell library did not register from {klayout_dir}")
    _loaded[kit] = library
    return library


def new_layout(kit=KIT):
    load_pcells(kit)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    try:
        number, datatype = LAYERS[name]
    except KeyError:
        raise KitError(f"no layer named {name!r} in konlay.tech.LAYERS") from None
    return layout.layer(number, datatype)
