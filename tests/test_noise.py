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
              "o1s": 3.3, "o1sb": 0.0, "o1x": 0.0, "o1xb": 3.3, "o2s": 3.3, "o2sb": 0.0, "o2x": 0.0, "o2xb": 3.3}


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

def bench_run(tmp_path, extra=""):
    """benches/ccia/noise.sp at tt on the committed schematic, laid out as signoff lays out a deck."""
    deck = (ROOT / "benches" / "ccia" / "noise.sp").read_text()
    title, _newline, body = deck.partition("\n")
    netlist = ROOT / "blocks" / "ccia" / "ccia.spice"
    body = body.replace("\n.control", f"\n{extra}\n.control") if extra else body
    text = "\n".join([title, spice.header("tt"), ".param vdd=3.3 vdvdd=3.3", f".include {netlist}", body])
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice._spiceinit(1))
    (folder / "noise.sp").write_text(text)
    import subprocess
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    problems = spice.problems(done.stdout + done.stderr)
    assert done.returncode == 0 and not problems, problems
    return folder


def table_value(path, label, column=0):
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells and cells[0] == label:
            return float(cells[1 + column])
    raise AssertionError(f"no row {label!r} in {path}")


def test_noise_at_tt_against_the_ota_noise_and_the_noise_gain(tmp_path):
    # hand calculation: the OTA's own input noise (OTA bench) times (2 Cin + Cp + C2 leg)/Cin,
    # with the pseudo-resistors' input-referred noise added in power (design table)
    ota = table_value(ROOT / "doc" / "ota_table.md", "OTA input noise at 10 kHz")
    gain = table_value(ROOT / "blocks" / "ccia" / "design_table.md", "noise gain")
    pseudo = table_value(ROOT / "blocks" / "ccia" / "design_table.md", "pseudo-resistor noise, input-referred")
    expected = math.hypot(ota * gain, pseudo)
    found = noise.figures(bench_run(tmp_path), 3.3)
    assert found["ch1_nv"] == pytest.approx(expected, rel=0.15)
    assert found["ch2_nv"] == pytest.approx(expected, rel=0.15)


def test_bench_run_with_a_switch_gate_at_1v6_is_void(tmp_path):
    folder = bench_run(tmp_path, "Vforce xdut.c1x 0 1.6")
    with pytest.raises(noise.NoiseError, match="C1X sits at 1.600 V"):
        noise.figures(folder, 3.3)
