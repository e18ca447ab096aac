from pathlib import Path

import pytest

from konlay import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "netlists"


def test_ota_input_stage():
    circuit = netlist.read(ROOT / "blocks/ota_input_stage/ota_input_stage.spice", "ota_input_stage")
    assert circuit.ports[:2] == ["VINP_N", "VINN_N"] and circuit.ports[-1] == "VSS"
    assert [item.name for item in circuit.instances] == ["XMN1", "XMN2", "XMP1", "XMP2"]
    assert circuit.instance("xmp1").params == {"w": "144u", "l": "1u", "ng": "16"}
    assert circuit.instance("XMN1").nodes == ["DN_N", "VINP_N", "TAILN", "VSS"]


def test_continuation_and_comment():
    circuit = netlist.read(CASES / "continued.spice")
    assert circuit.ports == ["GA", "GB", "DA", "DB", "S", "VSS"]
    assert circuit.instance("XMA").params == {"w": "4u", "l": "0.5u", "ng": "4"}


@pytest.mark.parametrize("name, message", [
    ("garbled_parameter", "parameter 'w=' of XM1 is garbled"),
    ("no_ends", "has no .ends"),
    ("no_subckt", "no .subckt found"),
    ("unknown_element", "element V1 of a kind konlay does not read"),
])
def test_bad_netlist(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / f"{name}.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read netlist"):
        netlist.read(tmp_path / "none.spice")


def test_missing_cell():
    with pytest.raises(netlist.NetlistError, match="has no .subckt ccia"):
        netlist.read(CASES / "continued.spice", "ccia")


# DC PATHS

def floating(name, cell):
    return netlist.floating_nets(netlist.read_all(CASES / f"{name}.spice"), cell)


def test_island_tied_by_a_resistor_floats():
    assert floating("island", "island") == ["N", "Q"]


def test_island_with_a_resistor_to_a_port_passes():
    assert floating("island_to_port", "island") == []


def test_inner_net_of_a_call_is_named_by_its_instance():
    assert floating("island_inside", "top") == ["XT1.M"]
    assert floating("island_inside", "tee") == ["M"]


def test_floating_check_of_a_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit ccia"):
        floating("island", "ccia")
