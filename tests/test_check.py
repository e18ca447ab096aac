import klayout.db as db
import pytest

from konlay import cells, check, devices, tech
from konlay.primitives import guard_ring


def ring_around_device(layout, kind="p"):
    top = layout.create_cell("top")
    device = devices.mos(layout, "nmos", "1u", "0.5u", 1)
    cells.place(top, device.cell)
    ring = guard_ring(layout, top.bbox().enlarged(600, 600), kind=kind)
    cells.place(top, ring)
    return top, ring


def cut(ring, layer_names, width=1):
    """Cuts the right side of a ring across its whole width."""
    layout = ring.layout()
    box = ring.bbox()
    slit = db.Region(db.Box(box.right - 1000, box.center().y, box.right + 500, box.center().y + width))
    for name in layer_names:
        index = tech.layer(layout, name)
        region = db.Region(ring.shapes(index)) - slit
        ring.shapes(index).clear()
        ring.shapes(index).insert(region)


def write(layout, tmp_path):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", ["p", "n"])
def test_closed_ring_passes(layout, tmp_path, kind):
    ring_around_device(layout, kind)
    problems, count = check.check_file(write(layout, tmp_path))
    assert problems == [] and count == 1


@pytest.mark.parametrize("layers", [("Activ", "pSD", "Metal1"), ("Metal1",), ("pSD",)])
def test_one_dbu_gap_is_not_closed(layout, tmp_path, layers):
    _top, ring = ring_around_device(layout)
    cut(ring, layers)
    problems, _count = check.check_file(write(layout, tmp_path))
    assert len(problems) == len(layers)
    assert all("not closed" in problem for problem in problems)
    assert all(any(f"({name}:" in problem for problem in problems) for name in layers)


def test_ring_around_nothing(layout, tmp_path):
    top = layout.create_cell("top")
    cells.place(top, guard_ring(layout, db.Box(0, 0, 5000, 5000)))
    problems, _count = check.check_file(write(layout, tmp_path))
    assert len(problems) == 1 and problems[0].endswith("encloses nothing")


def test_device_beside_the_ring_is_not_inside(layout, tmp_path):
    top = layout.create_cell("top")
    device = devices.mos(layout, "nmos", "1u", "0.5u", 1)
    cells.place(top, device.cell, 20000, 0)
    cells.place(top, guard_ring(layout, db.Box(0, 0, 5000, 5000)))
    problems, _count = check.check_file(write(layout, tmp_path))
    assert [problem.endswith("encloses nothing") for problem in problems] == [True]


def test_no_ring(layout, tmp_path):
    top = layout.create_cell("top")
    cells.place(top, devices.mos(layout, "nmos", "1u", "0.5u", 1).cell)
    problems, _count = check.check_file(write(layout, tmp_path))
    assert problems == [f"{tmp_path / 'case.gds'}: top: no guard ring"]


def test_missing_gds(tmp_path):
    problems, _count = check.check_file(tmp_path / "none.gds")
    assert problems == [f"{tmp_path / 'none.gds'}: no such file"]


def test_unreadable_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    problems, _count = check.check_file(path)
    assert len(problems) == 1 and "unreadable" in problems[0]


def test_main_exit_codes(layout, tmp_path, capsys):
    ring_around_device(layout)
    good = write(layout, tmp_path)
    assert check.main([str(good)]) == 0
    assert check.main([str(good), str(tmp_path / "none.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out.splitlines()[-1]
    assert check.main([]) == 1


def test_ring_with_a_bar_across_is_not_one_loop(layout, tmp_path):
    top, ring = ring_around_device(layout)
    box = ring.bbox()
    for name in ("Activ", "pSD", "Metal1"):
        ring.shapes(tech.layer(layout, name)).insert(db.Box(box.left, -1000, box.right, -900))
    problems, _count = check.check_file(write(layout, tmp_path))
    assert len(problems) == 3 and all("not one loop" in problem for problem in problems)
