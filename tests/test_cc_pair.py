import re
from pathlib import Path

import klayout.db as db
import pytest

from konlay import devices, netlist, tech
from konlay.primitives import cc_pair, pattern
from konlay.primitives.cc_pair import from_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "netlists"

SHAPES = [
    ("nmos", "4u", "0.5u", 4, 2, 1),
    ("nmos", "32u", "1u", 8, 4, 1),
    ("pmos", "20u", "2u", 4, 2, 2),
    ("pmos", "64u", "1u", 16, 4, 2),
]


@pytest.fixture(params=SHAPES, ids=lambda shape: f"{shape[0]}-{shape[1]}-{shape[5]}row")
def pair(request, layout):
    kind, w, l, ng, units, rows = request.param
    return cc_pair(layout, kind, w, l, ng, units, rows)


def test_centroids_coincide(pair):
    ax, ay = pair.centroid("A")
    bx, by = pair.centroid("B")
    assert abs(ax - bx) <= 1 and abs(ay - by) <= 1


def test_units_are_where_the_layout_draws_them(pair):
    layout = pair.cell.layout()
    drawn = db.Region(pair.cell.begin_shapes_rec(tech.layer(layout, "Activ"))).merged()
    # A pmos pair's n+ tap ring is Activ with a hole; every unit is a plain rectangle.
    rectangles = sorted(str(polygon.bbox()) for polygon in drawn.each() if polygon.is_box())
    assert rectangles == sorted(str(unit.active) for unit in pair.units)


def test_dummies_at_both_ends_of_every_row(pair):
    rows = sorted({unit.row for unit in pair.units})
    for row in rows:
        order = [unit.device for unit in sorted((unit for unit in pair.units if unit.row == row),
                                                key=lambda unit: unit.active.left)]
        assert order[0] == order[-1] == "dummy"
        assert "dummy" not in order[1:-1]


def test_equal_gate_counts(pair):
    assert pair.gate_count("A") == pair.gate_count("B") > 0


def test_pattern():
    assert pattern(2, 1) == [list("ABBA")]
    assert pattern(4, 1) == [list("ABBAABBA")]
    assert pattern(4, 2) == [list("ABAB"), list("BABA")]


@pytest.mark.parametrize("units, rows, message", [(3, 1, "even number of units"), (2, 3, "1 or 2 rows")])
def test_bad_pattern(units, rows, message):
    with pytest.raises(devices.DeviceError, match=message):
        pattern(units, rows)


@pytest.mark.parametrize("kind, w, l, ng, units, message", [
    ("nmos", "4u", "0.4u", 4, 2, "outside the PCell's range"),
    ("nmos", "84u", "1u", 8, 2, "finger width 10.500 um"),
    ("nmos", "3.6u", "1u", 4, 2, "below the pair's 1.0 um"),
    ("nmos", "12u", "1u", 6, 4, "does not split into 4 equal units"),
])
def test_pair_size_out_of_range(layout, kind, w, l, ng, units, message):
    with pytest.raises(devices.DeviceError, match=message):
        cc_pair(layout, kind, w, l, ng, units)


def test_unequal_devices_fail(layout):
    circuit = netlist.read(CASES / "unequal_pair.spice")
    with pytest.raises(devices.DeviceError, match="differ in w"):
        from_netlist(layout, circuit, "sg13_hv_nmos")


def test_layout_follows_the_schematic(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "blocks/ota_input_stage/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = (ROOT / "blocks/ota_input_stage/ota_input_stage.spice").read_text()
    changed = tmp_path / "ota_input_stage.spice"
    changed.write_text(text.replace("w=176u l=1u ng=32", "w=64u l=2u ng=8"))
    layout, top = module.build(changed)
    lengths = set()
    for cell in layout.each_cell():
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == "nmosHV":
            lengths.add(cell.pcell_parameters_by_name()["l"])
    assert lengths == {"2.000u"}


# SCHEMATICS THAT MUST BE REFUSED

PAIRS = Path(__file__).resolve().parent / "cases" / "pairs"
REFUSED = [
    ("ng_zero", "XMA (line 3) and XMB (line 4): ng=0 is fewer fingers than the 2 units"),
    ("ng_below_units", "XMA (line 3) and XMB (line 4): ng=1 is fewer fingers than the 2 units"),
    ("no_w", "XMA (line 3) gives no w, and konlay takes no default"),
    ("no_l", "XMB (line 4) gives no l, and konlay takes no default"),
    ("three_nodes", "three_nodes.spice:3: XMA gives 3 nodes, a sg13_hv_nmos has 4"),
    ("five_nodes", "five_nodes.spice:3: XMA gives 5 nodes, a sg13_hv_nmos has 4"),
    ("shared_gate", "XMA (line 3) and XMB (line 4): they share the gate net GA"),
    ("shared_drain", "XMA (line 3) and XMB (line 4): they share the drain net DA"),
    ("parameter_twice", "parameter_twice.spice:4: XMB gives w twice (w=8u and w=4u)"),
    ("unknown_suffix", "w '4x' is not a number: konlay reads a plain number, or one with one of ngspice's scale factors"),
    ("not_text", "not_text.spice is not a text netlist"),
    ("finger_off_grid", "finger width 1.1250 um (w=4.5u, ng=4) is not a multiple of 10 nm"),
]


def build_pair(path):
    layout = tech.new_layout()
    circuit = netlist.read(path, "pair")
    return from_netlist(layout, circuit, "sg13_hv_nmos")


@pytest.mark.parametrize("name, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_bad_schematic_is_refused(name, message):
    with pytest.raises((netlist.NetlistError, devices.DeviceError), match=re.escape(message)):
        build_pair(PAIRS / f"{name}.spice")


@pytest.mark.parametrize("name", [case[0] for case in REFUSED])
def test_corrected_schematic_builds(name):
    pair, nets = build_pair(PAIRS / f"{name}_fixed.spice")
    assert pair.gate_count("A") == pair.gate_count("B") > 0
    assert len({nets[key] for key in ("GA", "GB", "DA", "DB", "S")}) == 5


def test_suffixes_read_as_ngspice_reads_them():
    pair, _nets = build_pair(PAIRS / "unknown_suffix_fixed.spice")
    assert pair.gate_count("A") == 4
    assert devices.parse_value("4U") == devices.parse_value("4um") == pytest.approx(4e-6)
    assert devices.parse_value("2Meg") == pytest.approx(2e6)
    assert devices.parse_value("2M") == pytest.approx(2e-3)
    assert devices.parse_value("1mil") == pytest.approx(25.4e-6)


@pytest.mark.parametrize("ng, units, message", [
    (4.7, 2, "ng 4.7 is not a whole number"),
    ("4.7", 2, "ng '4.7' is not a whole number"),
    (4, 4.7, "units per device 4.7 is not a whole number"),
    (True, 2, "ng True is not a whole number"),
])
def test_counts_are_never_truncated(layout, ng, units, message):
    with pytest.raises(devices.DeviceError, match=message):
        cc_pair(layout, "nmos", "4u", "0.5u", ng, units)


def test_whole_counts_of_another_type_are_taken(layout):
    assert cc_pair(layout, "nmos", "4u", "0.5u", 4.0, 2.0).gate_count("A") == 4
