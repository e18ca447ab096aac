import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from . import tech


class DeviceError(ValueError):
    pass


# konlay name: (PCell, SPICE model, per-finger width range um, length range um)
MOS = {
    "nmos": ("nmosHV", "sg13_hv_nmos", (0.30, 10.0), (0.45, 10.0)),
    "pmos": ("pmosHV", "sg13_hv_pmos", (0.30, 10.0), (0.40, 10.0)),
}
MAX_FINGERS = 100
OTHERS = {"cmim": "cap_cmim", "rppd": "rppd", "ptap": None, "ntap": None}

# ngspice's scale factors, longest first so that meg and mil are not read as m
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
# ngspice ignores letters after a scale factor; konlay takes only these units there
UNITS = ("", "m", "f", "h", "ohm", "v", "a", "s", "hz")
_NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)\s*$")
ACCEPTED = ("a plain number, or one with one of ngspice's scale factors T, G, Meg, K, mil, m, u, n, p, f "
            "or a (either case), which may be followed by a unit m, F, H, Ohm, V, A, s or Hz")


def parse_value(value, what="value"):
    """A SPICE number ('4u', '4U', '4um', '0.5e-6', 2e-6) as ngspice reads it, as a float."""
    if isinstance(value, bool):
        raise DeviceError(f"{what} {value!r} is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = _NUMBER.match(str(value))
        if not match:
            raise DeviceError(f"{what} {value!r} is not a number: konlay reads {ACCEPTED}")
        number = float(match.group(1)) * _scale(match.group(2), value, what)
    if not math.isfinite(number):
        raise DeviceError(f"{what} {value!r} is not a finite number")
    return number


def _scale(suffix, value, what):
    suffix = suffix.lower()
    factor, unit = 1.0, suffix
    for name, scale in SCALES:
        if suffix.startswith(name):
            factor, unit = scale, suffix[len(name):]
            break
    if unit not in UNITS or (factor == 1.0 and unit):
        raise DeviceError(f"{what} {value!r} is not a number: konlay reads {ACCEPTED}")
    return factor


def whole(value, what="value"):
    """A count given as 4, 4.0 or '4'; 4.7 and '4u' are refused, never truncated."""
    try:
        number = parse_value(value, what)
    except DeviceError:
        number = None
    if number is None or not number.is_integer():
        raise DeviceError(f"{what} {value!r} is not a whole number")
    return int(number)


def _on_grid(value_um, step_um):
    return abs(value_um / step_um - round(value_um / step_um)) < 1e-6


@dataclass
class Device:
    kind: str
    model: str
    cell: db.Cell
    params: dict
    terminals: dict = field(default_factory=dict)  # name: list of (layer name, db.Box)


def _pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise DeviceError(f"the kit has no PCell {name!r} in SG13_dev")
    return cell


def _boxes(layout, cell, layer_name):
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, layer_name)))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))


def mos(layout, kind, w, l, ng=1):
    """A 3.3 V MOSFET from the kit's PCell; w is the total width in metres."""
    if kind not in MOS:
        raise DeviceError(f"unknown MOS kind {kind!r}: use one of {sorted(MOS)}")
    pcell, model, (wmin, wmax), (lmin, lmax) = MOS[kind]
    w_um = parse_value(w, "w") * 1e6
    l_um = parse_value(l, "l") * 1e6
    try:
        fingers = whole(ng, "ng")
    except DeviceError:
        raise DeviceError(f"ng {ng!r} is not a whole number") from None
    if not 1 <= fingers <= MAX_FINGERS:
        raise DeviceError(f"ng {ng!r} must be a whole number from 1 to {MAX_FINGERS}")

    finger = w_um / fingers
    if not wmin - 1e-9 <= finger <= wmax + 1e-9:
        raise DeviceError(
            f"{model}: finger width {finger:.3f} um (w={w_um:.3f} um, ng={fingers}) "
            f"is outside the PCell's range {wmin} to {wmax} um")
    if not lmin - 1e-9 <= l_um <= lmax + 1e-9:
        raise DeviceError(f"{model}: l {l_um:.3f} um is outside the PCell's range {lmin} to {lmax} um")
    # Off-grid fingers come out of the PCell without contacts.
    if not _on_grid(finger, 0.01) or not _on_grid(l_um, 0.01):
        raise DeviceError(f"{model}: finger width {finger:.4f} um and l {l_um:.4f} um must be multiples of 10 nm")

    params = {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "ng": str(fingers)}
    cell = _pcell(layout, pcell, params)

    strips = [box for box in _boxes(layout, cell, "Metal1")]
    gates = [box for box in _boxes(layout, cell, "GatPoly")]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise DeviceError(f"{pcell} with {params} came out with {len(strips)} contact strips and "
                          f"{len(gates)} gates, expected {fingers + 1} and {fingers}")
    terminals = {
        "S": [("Metal1", box) for box in strips[0::2]],
        "D": [("Metal1", box) for box in strips[1::2]],
        "G": [("GatPoly", box) for box in gates],
    }
    return Device(kind, model, cell, {"w": w_um, "l": l_um, "ng": fingers}, terminals)


def cmim(layout, w, l):
    w_um = parse_value(w, "w") * 1e6
    l_um = parse_value(l, "l") * 1e6
    for name, value in (("w", w_um), ("l", l_um)):
        if not 1.14 - 1e-9 <= value <= 1000:
            raise DeviceError(f"cap_cmim: {name} {value:.3f} um is outside the PCell's range 1.14 to 1000 um")
    cell = _pcell(layout, "cmim", {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u"})
    terminals = {
        "PLUS": [("TopMetal1", box) for box in _boxes(layout, cell, "TopMetal1")],
        "MINUS": [("Metal5", box) for box in _boxes(layout, cell, "Metal5")],
    }
    return Device("cmim", "cap_cmim", cell, {"w": w_um, "l": l_um}, terminals)


def rppd(layout, w, l, b=0):
    w_um = parse_value(w, "w") * 1e6
    l_um = parse_value(l, "l") * 1e6
    for name, value in (("w", w_um), ("l", l_um)):
        if not 0.5 - 1e-9 <= value <= 1000:
            raise DeviceError(f"rppd: {name} {value:.3f} um is outside the PCell's range 0.5 to 1000 um")
    cell = _pcell(layout, "rppd", {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u", "b": str(int(b))})
    ends = _boxes(layout, cell, "Metal1")
    if len(ends) != 2:
        raise DeviceError(f"rppd came out with {len(ends)} Metal1 ends, expected 2")
    return Device("rppd", "rppd", cell, {"w": w_um, "l": l_um, "b": int(b)},
                  {"1": [("Metal1", ends[0])], "2": [("Metal1", ends[1])]})


def _tap(layout, kind, w, l):
    w_um = parse_value(w, "w") * 1e6
    l_um = parse_value(l, "l") * 1e6
    for name, value in (("w", w_um), ("l", l_um)):
        if value < 0.78 - 1e-9:
            raise DeviceError(f"{kind}1: {name} {value:.3f} um is below the PCell's minimum of 0.78 um")
    cell = _pcell(layout, f"{kind}1", {"w": f"{w_um:.3f}u", "l": f"{l_um:.3f}u"})
    return Device(kind, None, cell, {"w": w_um, "l": l_um},
                  {"TIE": [("Metal1", box) for box in _boxes(layout, cell, "Metal1")]})


def ptap(layout, w, l):
    return _tap(layout, "ptap", w, l)


def ntap(layout, w, l):
    return _tap(layout, "ntap", w, l)


def device(layout, name, **params):
    """Any konlay device by name: nmos, pmos, cmim, rppd, ptap, ntap."""
    makers = {"nmos": lambda: mos(layout, "nmos", **params), "pmos": lambda: mos(layout, "pmos", **params),
              "cmim": lambda: cmim(layout, **params), "rppd": lambda: rppd(layout, **params),
              "ptap": lambda: ptap(layout, **params), "ntap": lambda: ntap(layout, **params)}
    if name not in makers:
        raise DeviceError(f"unknown device {name!r}: konlay knows {sorted(makers)}")
    try:
        return makers[name]()
    except TypeError as error:
        raise DeviceError(f"{name}: {error}") from None
