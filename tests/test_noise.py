import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ccia"))
import noise  # noqa: E402

from konlay.sizing import spice  # noqa: E402

PHASE_ZERO = {"c1s": 3.3, "c1sb": 0.0, "c1x": 0.0, "c1xb": 3.3, "c2s": 3.3, "c2sb": 0.0, "c2x": 0.0, "c2xb": 3.3,
              "o1s": 3.3, "o1sb": 0.0, "o1x": 0.0, "o1xb": 3.3, "o2s": 3.3, "o2sb": 0.0, "o2x": 0.0, "o2xb": 3.3,
              **{f"i{channel}{half}": level for channel in (1, 2)
                 for half, level in (("sp", 3.3), ("spb", 0.0), ("sn", 3.3), ("snb", 0.0),
                                     ("xp", 0.0), ("xpb", 3.3), ("xn", 0.0), ("xnb", 3.3))}}


def write_run(folder, drives=None, ch1=45e-9, ch2=46e-9):
    drives = PHASE_ZERO if drives is None else drives
    (folder / "noise_drives.txt").write_text("".join(f"v(xdut.{name}) = {value:e}\n" for name, value in drives.items()))
    (folder / "noise_input.txt").write_text(f"noise1.noise1.inoise_spectrum = {ch1:e}\n"
                                            f"noise2.noise2.inoise_spectrum = {ch2:e}\n")
    return folder


def test_figures_of_a_clean_run(tmp_path):
    found = noise.figures(write_run(tmp_path), 3.3)
    assert found == {"ch1_nv": pytest.approx(45.0), "ch2_nv": pytest.approx(46.0)}


@pytest.mark.parametrize("level", [0.31, 1.6, 2.99])
def test_drive_between_the_rails_voids_the_run(tmp_path, level):
    with pytest.raises(noise.NoiseError, match="C1X sits at"):
        noise.figures(write_run(tmp_path, {**PHASE_ZERO, "c1x": level}), 3.3)


@pytest.mark.parametrize("level", [0.29, 3.01])
def test_drive_just_outside_the_band_is_read(tmp_path, level):
    name = "c1x" if level < 1 else "c1xb"
    assert noise.figures(write_run(tmp_path, {**PHASE_ZERO, name: level}), 3.3)["ch1_nv"] == pytest.approx(45.0)


def test_wrong_phase_voids_the_run(tmp_path):
    with pytest.raises(noise.NoiseError, match="O2S is at 0.000 V, but phase 0 needs it high"):
        noise.figures(write_run(tmp_path, {**PHASE_ZERO, "o2s": 0.0}), 3.3)
    with pytest.raises(noise.NoiseError, match="C2X is at 3.300 V, but phase 0 needs it low"):
        noise.figures(write_run(tmp_path, {**PHASE_ZERO, "c2x": 3.3}), 3.3)


@pytest.mark.parametrize("drive, level, side", [("i1sn", 0.0, "high"), ("i2xp", 3.3, "low"),
                                                ("i1spb", 3.3, "low"), ("i2xnb", 0.0, "high")])
def test_an_input_chopper_half_in_the_reset_state_voids_the_run(tmp_path, drive, level, side):
    with pytest.raises(noise.NoiseError, match=f"{drive.upper()} is at {level:.3f} V, but phase 0 needs it {side}"):
        noise.figures(write_run(tmp_path, {**PHASE_ZERO, drive: level}), 3.3)


def test_missing_garbled_and_impossible_outputs_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no file"):
        noise.figures(tmp_path, 3.3)
    write_run(tmp_path)
    missing = dict(PHASE_ZERO)
    del missing["o1xb"]
    with pytest.raises(noise.NoiseError, match="no v\\(xdut.o1xb\\)"):
        noise.figures(write_run(tmp_path, missing), 3.3)
    (tmp_path / "noise_drives.txt").write_text("v(xdut.c1s) 3.3\n")
    with pytest.raises(noise.NoiseError, match="cannot read the line"):
        noise.figures(tmp_path, 3.3)
    with pytest.raises(noise.NoiseError, match="is nan"):
        noise.figures(write_run(tmp_path, ch2=math.nan), 3.3)
    with pytest.raises(noise.NoiseError, match="not a positive density"):
        noise.figures(write_run(tmp_path, ch1=-1e-9), 3.3)


def test_main_prints_figures_and_fails_on_a_void_run(tmp_path, capsys):
    write_run(tmp_path)
    assert noise.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["ch1_nv = 45", "ch2_nv = 46"]
    write_run(tmp_path, {**PHASE_ZERO, "o1s": 1.6})
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# RUNS OF THE BENCH

TT_HEADER = spice.header("tt") + "\n.param vdd=3.3 vdvdd=3.3\n"


@pytest.fixture(scope="module")
def tt_nodes(tmp_path_factory):
    """The settling and approach runs of the noise bench at tt on the committed schematic, made once."""
    cells = (ROOT / "blocks" / "ccia" / "ccia.spice").read_text()
    return noise.dc_nodes(TT_HEADER, cells, tmp_path_factory.mktemp("noise_tt"))


def bench_run(tmp_path, nodes, extra=""):
    """The noise bench's final run at tt, as signoff runs its command."""
    cells = (ROOT / "blocks" / "ccia" / "ccia.spice").read_text()
    return noise.run_bench(TT_HEADER, cells, tmp_path / "run", extra=extra, nodes=nodes)


def test_settling_deck_ramps_the_supplies_and_drops_the_analyses():
    deck = (ROOT / "benches" / "ccia" / "noise.sp").read_text().partition("\n")[2]
    text = noise.settle_deck(deck)
    assert "Vavdd avdd 0 pwl(0 0 10u {vdd})" in text and "Vcm1 in1n 0 pwl(0 0 10u 1.65)" in text
    assert "Vrstn rstn 0 0" in text and ".tran 20n 0.00015 0.0001499 20n uic" in text
    assert "noise v(" not in text and ".nodeset" not in text


def test_node_set_takes_every_node_voltage_at_the_last_point():
    import numpy as np
    traces = {"time": np.array([0.0, 1e-6]), "xdut.sp": np.array([0.0, 1.65]), "i(vavdd)": np.array([0, 1e-6]),
              "steps": np.array([0.0, 0.0]),
              "xdut.xm1#dbody": np.array([0.0, 1.0])}
    assert noise.node_set(traces) == ".nodeset v(xdut.sp)=1.65"
    with pytest.raises(noise.NoiseError, match="no node voltage"):
        noise.node_set({"time": np.array([0.0])})


def test_approach_deck_keeps_the_circuit_and_prints_every_node():
    deck = (ROOT / "benches" / "ccia" / "noise.sp").read_text().partition("\n")[2]
    text = noise.approach_deck(deck, ".nodeset v(xdut.sp)=1.65")
    circuit = deck.split("\n.control")[0]
    assert text.startswith(circuit) and ".nodeset v(xdut.sp)=1.65\n.control\noptran 1 1 1 20n 0.0001 0\nop\n" in text
    assert "print all > approach_op.txt" in text and "noise v(" not in text


def test_node_set_from_an_operating_point_print():
    assert noise.node_set({"xdut.yp": 1.6512, "vavdd#branch": -2e-5}) == ".nodeset v(xdut.yp)=1.6512"


def test_the_approach_may_use_the_fallback_and_the_final_run_may_not(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "Note: Transient op started\nNote: Transient op finished successfully\n", ""
    monkeypatch.setattr(noise.subprocess, "run", lambda *arguments, **options: Done())
    assert "Transient op" in noise.ngspice("* t\n.end\n", tmp_path, "approach", 1, fallback=True)
    with pytest.raises(noise.NoiseError, match="transient fallback"):
        noise.ngspice("* t\n.end\n", tmp_path, "noise", 1)


def test_an_operating_point_by_the_transient_fallback_is_refused(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "Note: Transient op started\nNote: Transient op finished successfully\n", ""
    monkeypatch.setattr(noise.subprocess, "run", lambda *arguments, **options: Done())
    with pytest.raises(noise.NoiseError, match="transient fallback"):
        noise.ngspice("* t\n.end\n", tmp_path, "noise", 1)


def table_value(path, label, column=0):
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells and cells[0] == label:
            return float(cells[1 + column])
    raise AssertionError(f"no row {label!r} in {path}")


def test_noise_at_tt_against_the_ota_noise_and_the_noise_gain(tmp_path, tt_nodes):
    # hand calculation: the OTA's own input noise (OTA bench) times (2 Cin + Cp + C2 leg)/Cin,
    # with the pseudo-resistors' input-referred noise added in power (design table)
    ota = table_value(ROOT / "doc" / "ota_table.md", "OTA input noise at 10 kHz")
    gain = table_value(ROOT / "blocks" / "ccia" / "design_table.md", "noise gain")
    pseudo = table_value(ROOT / "blocks" / "ccia" / "design_table.md", "pseudo-resistor noise, input-referred")
    expected = math.hypot(ota * gain, pseudo)
    found = noise.figures(bench_run(tmp_path, tt_nodes), 3.3)
    assert found["ch1_nv"] == pytest.approx(expected, rel=0.15)
    assert found["ch2_nv"] == pytest.approx(expected, rel=0.15)


def test_bench_run_with_a_switch_gate_at_1v6_is_void(tmp_path, tt_nodes):
    folder = bench_run(tmp_path, tt_nodes, "Vforce xdut.c1x 0 1.6")
    with pytest.raises(noise.NoiseError, match="C1X sits at 1.600 V"):
        noise.figures(folder, 3.3)
