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
