from pathlib import Path

import pytest

from konlay import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "netlists"


def test_ota_input_stage():
    circuit = netlist.read(ROOT / "blocks/ota_input_stage/ota_input_stage.spice", "ota_input_stage")
    assert circuit.ports[:2] == ["VINP_N", "VINN_N"] and circuit.ports[-1] == "VSS"
    assert [item.name for item in circuit.instances] == ["XMN1", "XMN2", "XMP1", "XMP2"]
    assert circuit.instance("xmp1").params == {"w": "200u", "l": "1u", "ng": "32"}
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
