import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "ccia"))

import fft  # noqa: E402
import servo_state  # noqa: E402

SUPPLY = 3.3
OPENING, CLOSING = 115e-6, 815e-6
F1 = 10e3


def run(integrator=1.65, bias_share=0.0, residual=0.0, drift=0.0, gain=servo_state.WINDOW_GAIN):
    """A recorded run: the window opens and closes as the reset holds it, the integrators sit at a
    level when it opens, each bias node sits bias_share off its final level until the window closes, and the
    output carries a residual input offset times the window's gain, with a cross term of the other
    channel at f2 whose mean over every f1 period is zero."""
    time = np.linspace(0.0, 3e-3, 30001)
    fast = np.where((time > OPENING) & (time < CLOSING), SUPPLY, 0.0)
    drive = np.where(np.sin(2 * np.pi * F1 * (time - 15e-6)) >= 0, SUPPLY, 0.0)
    cross = 2e-3 * np.sign(np.sin(2 * np.pi * F1 * (time - 15e-6))) * np.sign(np.sin(4 * np.pi * F1 * (time - 15e-6)))
    output = residual * gain + cross
    traces = {"time": time, "v(xdut.fast)": fast, "v(xdut.c1s)": drive,
              "v(out1p)": 1.65 + output / 2, "v(out1n)": 1.65 - output / 2}
    for name in servo_state.INTEGRATORS:
        traces[name.lower()] = np.full_like(time, integrator)
    for name, final in zip(servo_state.BIAS, (1.65, 2.25, 2.9, 0.5)):
        level = np.where(time <= CLOSING, final * (1 + bias_share), final)
        traces[name.lower()] = level + drift * final * time / time[-1]
    return traces


def test_servos_at_work_pass_and_the_opening_is_returned():
    assert servo_state.guard(run(), SUPPLY) == pytest.approx(OPENING, abs=1e-6)


@pytest.mark.parametrize("level", [3.01, 0.29])
def test_integrator_near_a_rail_voids_the_run_and_names_the_node(level):
    with pytest.raises(servo_state.ServoStateError, match=r"xservo1\.oa.*within 0.3 V of a rail"):
        servo_state.guard(run(integrator=level), SUPPLY)


@pytest.mark.parametrize("level", [2.99, 0.31])
def test_integrator_just_inside_the_margin_passes(level):
    servo_state.guard(run(integrator=level), SUPPLY)


def test_bias_node_six_percent_off_voids_the_run_and_four_percent_passes():
    with pytest.raises(servo_state.ServoStateError, match=r"vcml.*more than 5%"):
        servo_state.guard(run(bias_share=0.06), SUPPLY)
    with pytest.raises(servo_state.ServoStateError, match=r"vcml.*more than 5%"):
        servo_state.guard(run(bias_share=-0.06), SUPPLY)
    servo_state.guard(run(bias_share=0.04), SUPPLY)
    servo_state.guard(run(bias_share=-0.04), SUPPLY)


def test_bias_node_still_drifting_at_the_end_voids_the_run():
    with pytest.raises(servo_state.ServoStateError, match="no DC level"):
        servo_state.guard(run(drift=0.1), SUPPLY)


def test_missing_node_and_a_window_that_never_opens_fail():
    traces = run()
    del traces["v(xdut.xservo2.ob)"]
    with pytest.raises(fft.FftError, match=r"xservo2\.ob"):
        servo_state.guard(traces, SUPPLY)
    traces = run()
    del traces["v(xdut.rg)"]
    with pytest.raises(fft.FftError, match=r"xdut\.rg"):
        servo_state.guard(traces, SUPPLY)
    traces = run()
    traces["v(xdut.fast)"] = np.zeros_like(traces["time"])
    with pytest.raises(servo_state.ServoStateError, match="never opens"):
        servo_state.guard(traces, SUPPLY)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(fft.FftError, match="no raw file"):
        fft.read_raw(tmp_path / "offset.raw")


@pytest.mark.parametrize("offset", [37e-6, -0.1e-3])
def test_residual_reads_a_known_offset_through_the_cross_term(offset):
    assert servo_state.residual(run(residual=offset), SUPPLY, "v(out1p)", "v(out1n)") == pytest.approx(offset, rel=0.02)


def test_residual_just_past_a_tenth_of_a_millivolt_reads_past_it():
    found = servo_state.residual(run(residual=0.105e-3), SUPPLY, "v(out1p)", "v(out1n)")
    assert abs(found) > 0.1e-3
    found = servo_state.residual(run(residual=0.095e-3), SUPPLY, "v(out1p)", "v(out1n)")
    assert abs(found) < 0.1e-3


def test_residual_fails_without_a_closing_or_an_f1_drive():
    traces = run()
    traces["v(xdut.fast)"] = np.where(traces["time"] > OPENING, SUPPLY, 0.0)
    with pytest.raises(servo_state.ServoStateError, match="never closes"):
        servo_state.residual(traces, SUPPLY, "v(out1p)", "v(out1n)")
    traces = run()
    del traces["v(xdut.c1s)"]
    with pytest.raises(fft.FftError, match="c1s"):
        servo_state.residual(traces, SUPPLY, "v(out1p)", "v(out1n)")


def test_excursion_picks_the_larger_side_in_either_order():
    traces = run()
    time = traces["time"]
    traces["v(xdut.yp)"] = 1.65 + np.where(time < 0.5e-3, 0.25, -0.1)
    assert servo_state.excursion(traces, "v(xdut.yp)", 1.65, OPENING, CLOSING) == pytest.approx(0.25)
    traces["v(xdut.yp)"] = 1.65 + np.where(time < 0.5e-3, -0.1, 0.25)
    assert servo_state.excursion(traces, "v(xdut.yp)", 1.65, OPENING, CLOSING) == pytest.approx(0.25)
