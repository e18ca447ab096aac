import pytest

from konlay import devices, tech


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.new_layout()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="has no libs.tech/klayout"):
        tech.new_layout()


def test_other_kit():
    with pytest.raises(tech.KitError, match="kit 'nokit' is not supported"):
        tech.new_layout(kit="nokit")


def test_unknown_layer_and_rule(layout):
    with pytest.raises(tech.KitError, match="no layer named 'Metal9'"):
        tech.layer(layout, "Metal9")
    with pytest.raises(tech.KitError, match="no rule named 'M9.a'"):
        tech.rule("M9.a")


def test_rule_in_dbu():
    assert tech.rule("M1.b") == 180
    assert tech.rule("TGO.c") == 340


def test_unknown_device(layout):
    with pytest.raises(devices.DeviceError, match="unknown device 'nfet'"):
        devices.device(layout, "nfet", w="1u", l="1u")


@pytest.mark.parametrize("params, message", [
    ({"w": "4uu", "l": "1u"}, "w '4uu' is not a number"),
    ({"w": "4u", "l": "one"}, "l 'one' is not a number"),
    ({"w": "4u", "l": "1u", "ng": "two"}, "ng 'two' is not a whole number"),
    ({"w": "4u", "l": "1u", "ng": 0}, "ng 0 must be a whole number from 1"),
    ({"w": "4u", "length": "1u"}, "unexpected keyword"),
])
def test_garbled_parameter(layout, params, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.device(layout, "nmos", **params)


@pytest.mark.parametrize("kind, w, l, ng, message", [
    ("nmos", "4u", "0.44u", 2, "l 0.440 um is outside"),
    ("pmos", "4u", "0.39u", 2, "l 0.390 um is outside"),
    ("nmos", "4u", "10.01u", 2, "l 10.010 um is outside"),
    ("nmos", "0.58u", "1u", 2, "finger width 0.290 um"),
    ("nmos", "20.02u", "1u", 2, "finger width 10.010 um"),
    ("nmos", "4.005u", "1u", 1, "multiples of 10 nm"),
])
def test_size_out_of_range(layout, kind, w, l, ng, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.mos(layout, kind, w, l, ng)


def test_sizes_at_the_limits(layout):
    devices.mos(layout, "nmos", "0.3u", "0.45u", 1)
    devices.mos(layout, "pmos", "10u", "0.4u", 1)


def test_terminals(layout):
    device = devices.mos(layout, "nmos", "4u", "1u", 4)
    assert [len(device.terminals[name]) for name in ("S", "D", "G")] == [3, 2, 4]
    sources = [box.left for _layer, box in device.terminals["S"]]
    drains = [box.left for _layer, box in device.terminals["D"]]
    assert sources[0] < drains[0] < sources[1] < drains[1] < sources[2]


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.5e-6", 0.5e-6), ("100f", 1e-13), (2, 2.0)])
def test_parse_value(text, value):
    assert devices.parse_value(text) == pytest.approx(value)
