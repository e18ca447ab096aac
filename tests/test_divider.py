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
