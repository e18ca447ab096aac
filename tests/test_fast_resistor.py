import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ccia"))
import fast_resistor  # noqa: E402
from konlay.sizing import spice  # noqa: E402

SERVO = ROOT / "blocks" / "servo" / "servo.spice"
COUNT, WIDTH, LENGTH = 10, "0.3u", "10u"


def chain(count=COUNT, width=WIDTH, length=LENGTH):
    lines = []
    for index in range(1, count + 1):
        left = "OUTP" if index == 1 else f"XFP_{index - 1}"
        right = "VGP" if index == count else f"XFP_{index}"
        lines.append(f"XFP{index} {left} FG {right} VSS sg13_hv_nmos w={width} l={length} ng=1 m=1")
    return "\n".join(lines)


def servo_netlist(tmp_path, fast):
    """The committed servo with its XFP lines replaced, whatever their number."""
    text = re.sub(r"(?im)^xfp\S*\s.*\n", "", SERVO.read_text())
    text = re.sub(r"(?im)^(\.subckt servo .*\n)", lambda match: match.group(1) + (fast + "\n" if fast else ""), text)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_reader_returns_the_chain_in_order(tmp_path):
    shuffled = "\n".join(reversed(chain(3).splitlines()))
    found = fast_resistor.devices(servo_netlist(tmp_path, shuffled))
    assert [item.name for item in found] == ["XFP1", "XFP2", "XFP3"]
    assert fast_resistor.line(found[0]) == "XFP1 OUTP FG XFP_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1"


def test_reader_refuses_a_netlist_without_the_servo(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "blocks" / "pseudo_resistor" / "pseudo_resistor.spice").read_text())
    with pytest.raises(fast_resistor.FastResistorError, match="no .subckt servo"):
        fast_resistor.devices(path)


def test_reader_refuses_a_servo_without_xfp(tmp_path):
    with pytest.raises(fast_resistor.FastResistorError, match="no device XFP"):
        fast_resistor.devices(servo_netlist(tmp_path, ""))


@pytest.mark.parametrize("fast, message", [
    ("XFP OUTP FG VGP sg13_hv_nmos w=0.3u l=10u", "3 nodes"),
    ("XFP OUTP FG VGP VSS sg13_hv_nmos w=0.3u l=", "garbled"),
    ("XFP OUTP FG VGP VSS sg13_hv_nmos w=0.3q l=10u", "not a number"),
    ("XFP OUTP FG VGP VSS sg13_hv_nmos w=0.3u", "no l"),
    ("XFP OUTP FG VGP VSS sg13_hv_pmos w=0.3u l=10u", "not a sg13_hv_nmos"),
    ("XFP OUTP VSS VGP VSS sg13_hv_nmos w=0.3u l=10u", "gate on VSS"),
    ("XFP1 OUTP FG A VSS sg13_hv_nmos w=0.3u l=10u\nXFP2 B FG VGP VSS sg13_hv_nmos w=0.3u l=10u", "0 of them meet A"),
    ("XFP1 OUTP FG VGP VSS sg13_hv_nmos w=0.3u l=10u\nXFP2 OUTP FG VGP VSS sg13_hv_nmos w=0.3u l=10u",
     "2 of them meet OUTP"),
    ("XFP1 OUTP FG VGN VSS sg13_hv_nmos w=0.3u l=10u\nXFP2 VGN FG VGP VSS sg13_hv_nmos w=0.3u l=10u", "also joins"),
])
def test_reader_refuses_a_garbled_xfp(tmp_path, fast, message):
    with pytest.raises(fast_resistor.FastResistorError, match=message):
        fast_resistor.devices(servo_netlist(tmp_path, fast))


def test_a_run_without_output_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(fast_resistor.FastResistorError, match="wrote no"):
        fast_resistor.simulate("* no analysis\nR1 a 0 1k\nV1 a 0 1\n.end\n", tmp_path / "empty")
    with pytest.raises(fast_resistor.FastResistorError, match="no trace i\\(vacross\\)"):
        fast_resistor.figures({"v-sweep": [-0.25, 0.0, 0.25]})
    with pytest.raises(fast_resistor.FastResistorError, match="no point at \\+0.25"):
        fast_resistor.figures({"v-sweep": [-0.25, -0.001, 0.0, 0.001], "i(vacross)": [1e-7, 1e-9, 0.0, -1e-9]})


def test_main_fails_without_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fast_resistor.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_hand_figure_against_the_simulated_one_at_tt(monkeypatch, tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = servo_netlist(tmp_path, chain())
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt") + "\n.param vdd=3.3\n.param vdvdd=3.3\n")
    for key, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_VDD": 3.3, "SIGNOFF_VDVDD": 3.3, "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(key, str(value))
    assert fast_resistor.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, flags=re.M))
    simulated = float(printed["fast_r0_mohm"]) * 1e6
    assert float(printed["fast_rminus_mohm"]) < float(printed["fast_r0_mohm"]) < float(printed["fast_rplus_mohm"])
    hand = fast_resistor.hand_resistance(fast_resistor.devices(netlist), "tt", 1.65, 3.3)
    # 1.05 when written; the table's sweep ends below this bias, so the hand figure is extrapolated
    assert hand / simulated == pytest.approx(1.0, abs=0.3)
