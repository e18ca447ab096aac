import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "ccia"))

import startup  # noqa: E402

TIME = np.linspace(0, 400e-6, 40001)


def settling(level, tau, start=10e-6, first=0.0):
    return np.where(TIME < start, first, level + (first - level) * np.exp(-(TIME - start) / tau))


def test_a_first_order_settling_enters_its_band_at_the_hand_time():
    values = settling(2.0, 10e-6)
    # within 5 % of 2 V once exp(-t/tau) * 2 V < 0.1 V, so at tau * ln(20) after the start
    assert startup.settled_at(TIME, values, 2.0) == pytest.approx(10e-6 + 10e-6 * np.log(20), abs=0.02e-6)


def test_a_node_that_leaves_its_band_again_counts_from_its_last_return():
    values = settling(2.0, 5e-6)
    values = np.where((TIME > 100e-6) & (TIME < 120e-6), 2.2, values)
    assert startup.settled_at(TIME, values, 2.0) == pytest.approx(120e-6, abs=0.02e-6)


def test_just_inside_and_just_outside_the_band_at_the_end():
    assert startup.settled_at(TIME, np.full_like(TIME, 2.099), 2.0) == 0.0
    with pytest.raises(startup.StartupError, match="outside 5%"):
        startup.settled_at(TIME, np.full_like(TIME, 2.101), 2.0)
    with pytest.raises(startup.StartupError, match="outside 5%"):
        startup.settled_at(TIME, np.full_like(TIME, 1.899), 2.0)


def test_no_band_without_a_positive_level():
    with pytest.raises(startup.StartupError, match="no band"):
        startup.settled_at(TIME, np.zeros_like(TIME), 0.0)


def test_release_is_the_last_fall_and_a_reset_that_holds_fails():
    por = np.where(TIME < 52e-6, 3.3, 0.0)
    assert startup.release(TIME, por, 3.3) == pytest.approx(52e-6, abs=0.02e-6)
    glitch = np.where((TIME > 2e-6) & (TIME < 3e-6), 0.0, por)
    assert startup.release(TIME, glitch, 3.3) == pytest.approx(52e-6, abs=0.02e-6)
    with pytest.raises(startup.StartupError, match="never releases"):
        startup.release(TIME, np.full_like(TIME, 3.3), 3.3)


def test_operating_point_lines_are_read_and_a_missing_node_fails():
    text = "".join(f"v({node}) = 1.650000e+00\n" for node in startup.NODES + startup.HELD)
    found = startup.operating_point("Circuit: x\n" + text)
    assert found["v(rg)"] == 1.65
    with pytest.raises(startup.StartupError, match=r"v\(rg\)"):
        startup.operating_point(text.replace("v(rg) =", "v(rh) ="))


def test_the_operating_point_deck_has_its_supplies_up_and_no_transient():
    deck = (ROOT / "benches" / "ccia" / "startup.sp").read_text()
    text = startup.op_deck(deck.partition("\n")[2])
    assert "Vavdd avdd 0 {vdd}" in text and "Vrstn rstn 0 {vdvdd}" in text
    assert ".tran" not in text and "\nop\n" in text and "pwl" not in text


def test_figures_give_the_margin_against_one_f1_period_after_the_release():
    traces = {"time": TIME, f"v({startup.RELEASE})": np.where(TIME < 52e-6, 3.3, 0.0)}
    levels = {}
    for k, node in enumerate(startup.NODES + startup.HELD):
        traces[f"v({node})"] = settling(1.0 + 0.1 * k, 5e-6 if node != "rg" else 20e-6)
        levels[f"v({node})"] = 1.0 + 0.1 * k
    found = startup.figures(traces, levels, 3.3)
    assert found["por_release_us"] == pytest.approx(52.0, abs=0.05)
    assert found["startup_rg_us"] == pytest.approx(10 + 20 * np.log(20), abs=0.05)
    assert found["bias_margin_us"] == pytest.approx(52 + 100 - found["startup_rg_us"], abs=0.05)
