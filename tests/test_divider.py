import re
from pathlib import Path

import numpy as np
import pytest

from konlay.sizing import spice

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "tests" / "cases" / "divider" / "toggle_stage.spice"


def deck(stop, step):
    return "\n".join([
        "* one toggle stage at 640 kHz", spice.header("tt"), f".include {STAGE}",
        "Vdd dvdd 0 3.3", "Vclk clk 0 pulse(0 3.3 0 1n 1n 780.25n 1.5625u)",
        "Vrstn rstn 0 pwl(0 0 2u 0 2.001u 3.3)", "X1 clk rstn q0 qb0 dvdd 0 stage",
        "C1 q0 0 20f", "C2 qb0 0 20f", ".save v(clk) v(q0)", f".tran 0.1u {stop} 0 {step}", ".end"]) + "\n"


def test_stage_toggles_on_every_rising_clock_edge_with_a_fine_step(tmp_path):
    traces = spice.run(deck("12u", "1n"), tmp_path / "fine", "stage")
    time, clock, q = (np.real(traces[key]) for key in ("time", "clk", "q0"))
    rising = [t for t0, t1, t in zip(clock[:-1] > 1.65, clock[1:] > 1.65, time[1:]) if t1 and not t0 and t > 2.5e-6]
    levels = [q[np.searchsorted(time, edge + 0.5e-6)] > 1.65 for edge in rising]
    assert len(levels) >= 5
    assert all(a != b for a, b in zip(levels, levels[1:]))


# A listed miss: with the step that a 6 ms CCIA run can afford, ngspice stops at a clock edge
# with "Timestep too small" (doc/ccia.rst).
@pytest.mark.xfail(reason="ngspice with the kit's PSP103 stops at a clock edge of a regenerative latch",
                   raises=spice.SpiceError, strict=False)
def test_stage_runs_with_the_benches_step(tmp_path):
    spice.run(deck("60u", "1u"), tmp_path / "coarse", "stage")


def test_same_stage_with_a_builtin_model_runs_with_the_benches_step(tmp_path):
    # ngspice's own BSIM4 with default parameters, to tell the model from the circuit
    text = STAGE.read_text()
    for kind in ("nmos", "pmos"):
        text = re.sub(rf"^X(M\S+ \S+ \S+ \S+ \S+) sg13_hv_{kind} (w=\S+ l=\S+) ng=1 m=1", rf"\1 b{kind} \2",
                      text, flags=re.M)
    text += ("\n.model bnmos nmos level=54 version=4.8 toxe=7.5n vth0=0.6"
             "\n.model bpmos pmos level=54 version=4.8 toxe=7.5n vth0=-0.6\n")
    assert "sg13_hv" not in text
    stage = tmp_path / "stage_bsim4.spice"
    stage.write_text(text)
    traces = spice.run(deck("60u", "1u").replace(str(STAGE), str(stage)), tmp_path / "bsim4", "stage")
    q = np.real(traces["q0"]) > 1.65
    assert int(np.sum(q[1:] != q[:-1])) >= 30


def test_same_stage_with_long_devices_runs_with_the_benches_step(tmp_path):
    # l = 2 um on every device: the direction a divider that the benches can afford must take
    text = re.sub(r"(sg13_hv_(?:nmos|pmos) w=\S+) l=\S+", r"\1 l=2u", STAGE.read_text())
    stage = tmp_path / "stage_long.spice"
    stage.write_text(text)
    traces = spice.run(deck("60u", "1u").replace(str(STAGE), str(stage)), tmp_path / "long", "stage")
    q = np.real(traces["q0"]) > 1.65
    assert int(np.sum(q[1:] != q[:-1])) >= 30


# THE DRAWN DIVIDER

def test_divider_devices_are_long_channel():
    text = (ROOT / "blocks" / "divider" / "divider.spice").read_text()
    lengths = re.findall(r"^XM\S+ .* sg13_hv_[np]mos .*\bl=(\S+)", text, flags=re.M)
    assert len(lengths) == 228
    assert set(lengths) == {"2u"}


# THE f2_is_3f1 FAULT

def test_f2_is_3f1_patch_is_what_its_generator_writes():
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "tests/faults/f2_is_3f1.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_f2_is_3f1_patch_applies_to_a_copy_and_reclocks_stage_6(tmp_path):
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / "f2_is_3f1.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "blocks" / "divider"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "blocks" / "divider" / "divider.sch", copy)
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (copy / "divider.sch").read_text()
    stage6 = text[text.index("T {TOGGLE 6}"):text.index("T {F2 DELAYED BY ONE CLK}")]
    assert "lab=Q5}" not in stage6 and stage6.count("lab=CA}") == 4 and stage6.count("lab=CAB}") == 4
    names = re.findall(r"\{name=(M\w+) ", text)
    assert len(names) == len(set(names)) == 228 + 2 * 20 + 4
    labels = re.findall(r"\{name=(l\d+) ", text)
    assert len(labels) == len(set(labels))
