import math
import sys
from pathlib import Path

import numpy as np
import pytest

from konlay import netlist
from konlay.sizing import budgets, mos, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ota"))
import measure  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "netlists"


# MEASUREMENTS ON SYNTHETIC RESPONSES

def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def test_gain_phase_of_a_known_pole():
    frequency = np.logspace(0, 9, 181)
    response = single_pole(frequency, 1e5, 1e3)
    magnitude, phase = measure.gain_phase(frequency, response, 1e3)
    assert magnitude == pytest.approx(100 - 3.0103, abs=0.01)
    assert phase == pytest.approx(-45.0, abs=0.2)


def test_gain_phase_bad_input():
    frequency = np.logspace(0, 6, 61)
    response = single_pole(frequency, 1e3, 1e2)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.gain_phase(frequency, response, 1e7)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.gain_phase(frequency, np.where(frequency > 1e3, np.nan, response), 1e2)
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.gain_phase(frequency, response[:-1], 1e2)


def test_crossing_of_one_pole_and_of_two():
    frequency = np.logspace(0, 9, 901)
    crossover, margin = measure.crossing(frequency, single_pole(frequency, 1e5, 1e3), 1e-2)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.1)
    two = single_pole(frequency, 1e5, 1e3) / (1 + 1j * frequency / 1e6)
    crossover, margin = measure.crossing(frequency, two, 1e-2)
    # |A beta| = 1 where f^2 (1 + f^2/1e12) = 1e12, so f = 786 kHz, and the margin is 90 - atan(0.786)
    assert crossover == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.3)


def test_crossing_that_cannot_be_found():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(measure.MeasureError, match="below 1 at the first"):
        measure.crossing(frequency, single_pole(frequency, 0.5, 1e2))
    with pytest.raises(measure.MeasureError, match="never falls through 1"):
        measure.crossing(frequency, single_pole(frequency, 1e9, 1e3))


def test_settling_tau_of_a_known_step():
    time = np.linspace(0, 6e-6, 3001)
    value = np.where(time < 1e-6, 0.0, 0.2 * (1 - np.exp(-(time - 1e-6) / 500e-9)))
    assert measure.settling_tau(time, value, 1e-6) == pytest.approx(500e-9, rel=0.01)
    assert measure.settling_tau(time, -value, 1e-6) == pytest.approx(500e-9, rel=0.01)


def test_settling_tau_bad_input():
    time = np.linspace(0, 6e-6, 3001)
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.settling_tau(time, np.zeros_like(time), 1e-6)
    with pytest.raises(measure.MeasureError, match="fewer than 10 points"):
        measure.settling_tau(time, time, 7e-6)
    stuck = np.where(time < 1e-6, 0.0, 0.1)
    with pytest.raises(measure.MeasureError, match="does not settle"):
        measure.settling_tau(time, stuck, 1e-6, final=1.0)


def test_overshoot_of_a_known_second_order_step():
    time = np.linspace(0, 20e-6, 20001)
    zeta, omega = 0.456, 2 * math.pi * 1e6   # 20 % overshoot
    damped = omega * math.sqrt(1 - zeta ** 2)
    after = time - 1e-6
    step = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    value = np.where(time < 1e-6, 0.0, step)
    assert measure.overshoot(time, value, 1e-6) == pytest.approx(0.20, abs=0.005)
    monotone = np.where(time < 1e-6, 0.0, 1 - np.exp(-after / 1e-7))
    assert measure.overshoot(time, monotone, 1e-6) == 0.0


def test_headroom_and_rise_time():
    assert measure.headroom({"a": 0.5, "b": -0.3}, {"a": 0.1, "b": -0.1}) == pytest.approx({"a": 0.4, "b": 0.2})
    with pytest.raises(measure.MeasureError, match="devices differ"):
        measure.headroom({"a": 0.5}, {"b": 0.1})
    time = np.linspace(0, 10, 101)
    assert measure.rise_time(time, 1 - np.exp(-time)) == pytest.approx(2.35, abs=0.06)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.rise_time(time, -time)


def test_step_gain_of_a_known_step():
    output = np.concatenate([np.full(10, -0.4), np.linspace(-0.4, 0.4, 50), np.full(10, 0.4)])
    assert measure.step_gain_db(output, 8e-3) == pytest.approx(40.0, abs=1e-9)
    assert measure.step_gain_db(-output, 8e-3) == pytest.approx(40.0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.step_gain_db(np.zeros(10), 8e-3)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.step_gain_db(output, 0.0)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.step_gain_db(np.append(output, np.nan), 8e-3)


def test_farthest_level_in_both_orders():
    assert measure.farthest([1.62, 1.56], 1.65) == 1.56
    assert measure.farthest([1.56, 1.62], 1.65) == 1.56
    assert measure.farthest([1.70, 1.62], 1.65) == 1.70
    with pytest.raises(measure.MeasureError, match="no points"):
        measure.farthest([], 1.65)


def test_tail_mean_of_a_ringing_current():
    time = np.linspace(0, 200e-6, 4001)
    ringing = 18.7e-6 + 0.3e-6 * (-1) ** np.arange(len(time))
    assert measure.tail_mean(time, ringing, 20e-6) == pytest.approx(18.7e-6, rel=0.002)
    assert ringing[-1] != pytest.approx(18.7e-6, rel=0.01)
    with pytest.raises(measure.MeasureError, match="fewer than 10 points"):
        measure.tail_mean(time, ringing, 1e-7)
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.tail_mean(time, ringing[:-1], 20e-6)


def stack(margins):
    """An operating point whose devices have the given VDS - vdsat, in V."""
    return {device: {"vds": 0.5 + margins.get(device, 0.3), "vdss": 0.5} for device in run.STACK}


def test_least_headroom_over_both_swings_in_both_orders():
    high = stack({"xmpc2": 0.05, "xmnc1": 0.2})
    low = stack({"xmpc1": 0.1, "xmnc2": 0.01})
    for order in ((high, low), (low, high)):
        least = run.least_headroom(order)
        assert least["cascode_p"] == pytest.approx(0.05)
        assert least["cascode_n"] == pytest.approx(0.01)
        assert least["tail_p"] == pytest.approx(0.3)


def test_operating_point_off_the_held_swing_is_refused():
    run.check_held(1.85, 1.45, 0.2)
    run.check_held(1.4505, 1.85, -0.2)
    with pytest.raises(measure.MeasureError, match="Y sits 380.0 mV apart, not the 400 mV"):
        run.check_held(1.84, 1.46, 0.2)


def test_least_headroom_of_a_missing_device_fails():
    broken = stack({})
    del broken["xmnc2"]
    with pytest.raises(measure.MeasureError, match="no operating point of xmnc2"):
        run.least_headroom([stack({}), broken])
    with pytest.raises(measure.MeasureError, match="no operating point"):
        run.least_headroom([])


def test_missing_trace_fails():
    with pytest.raises(measure.MeasureError, match="no trace xota.xmpt.vdss in the run"):
        run._point({"xota.xmpt.vds": np.array([0.5])})


def test_input_capacitance_against_a_hand_sum():
    devices = {name: {"gm": 1e-4, "gmb": 0.0, "cgg": 300e-15, "cgd": 0.0, "cgsol": 50e-15, "cgdol": 40e-15}
               for name in ("xmp1", "xmn1", "xmpc1", "xmnc1")}
    devices["xmnc1"]["gm"] = 2e-4
    # each input: cgg + overlaps + cgdol times its drain gain, 1 for the pmos and 0.5 for the nmos
    assert run.input_capacitance(devices) == pytest.approx((300 + 90 + 40 * 1.0 + 300 + 90 + 40 * 0.5) * 1e-15)


def test_missing_and_garbled_raw(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read raw file"):
        spice.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nPlotname: none\nFlags: real\nNo. Variables: x\n")
    with pytest.raises(spice.SpiceError, match="cannot read raw file|holds no trace"):
        spice.read_raw(garbled)


# THE TABLE'S VERDICTS

def fake_results(changes=None):
    keys = {key for _item, key, *_rest in run.ROWS}
    results = {corner: {key: 1.0 for key in keys} for corner in run.CORNERS}
    for corner in run.CORNERS:
        results[corner].update(phase_margin_deg=80.0, closed_gain_db=40.0, full_gain_db=40.0, output_cm_v=1.65,
                               swing_cm_v=1.65, cm_error_mv=0.0, full_gain_error_db=0.0, loop_error_db=0.0,
                               systematic_pct=0.0, startup_error_pct=0.0, offset_step_v=4.0)
    for (corner, key), value in (changes or {}).items():
        results[corner][key] = value
    return results


def fake_sizing():
    keys = {sizing for _item, _key, sizing, *_rest in run.ROWS if sizing}
    return {corner: {key: 1.0 for key in keys} for corner in run.CORNERS}


def test_table_flags_just_past_each_limit():
    times = {corner: {bench: 0.0 for bench in run.BENCHES} for corner in run.CORNERS}
    _text, failures = run.table(fake_results({("ff_hot", "avdd_ua"): 30.0}), fake_sizing(), times)
    assert failures == []
    _text, failures = run.table(fake_results({("ff_hot", "avdd_ua"): 30.01,
                                               ("ss_cold", "phase_margin_deg"): 59.9}), fake_sizing(), times)
    assert failures == ["AVDD current at ff_hot", "phase margin at ss_cold"]


@pytest.mark.parametrize("key, inside, outside, item", [
    ("swing_cm_v", 1.55, 1.5499, "output common mode with Y held at the swing"),
    ("swing_cm_v", 1.75, 1.7501, "output common mode with Y held at the swing"),
    ("cm_error_mv", -20.0, -20.01, "quiet output common mode against VCM"),
    ("cm_error_mv", 20.0, 20.01, "quiet output common mode against VCM"),
    ("full_gain_error_db", -0.03, -0.0301, "full-step gain against the small step"),
    ("full_gain_error_db", 0.03, 0.0301, "full-step gain against the small step"),
    ("headroom_cascode_n_mv", 0.0, -0.01, "headroom at the swing, nmos cascode"),
    ("full_gain_db", 40.33, 40.331, "closed-loop gain, channel 1, 8 mV step across the swing"),
])
def test_swing_rows_just_past_their_limits(key, inside, outside, item):
    times = {corner: {bench: 0.0 for bench in run.BENCHES} for corner in run.CORNERS}
    _text, failures = run.table(fake_results({("ss_cold", key): inside}), fake_sizing(), times)
    assert failures == []
    _text, failures = run.table(fake_results({("ss_cold", key): outside}), fake_sizing(), times)
    assert failures == [f"{item} at ss_cold"]


def test_table_picks_the_largest_difference_in_both_orders():
    times = {corner: {bench: 0.0 for bench in run.BENCHES} for corner in run.CORNERS}
    for first, last in ((1.5, 1.1), (1.1, 1.5)):
        results = fake_results({("tt", "gm_us"): first, ("ff_hot", "gm_us"): last})
        text, _failures = run.table(results, fake_sizing(), times)
        row = next(line for line in text.splitlines() if line.startswith("| Gm per side"))
        assert "| 50 % |" in row and "no reason found yet" in row


# THE OTA ITSELF, at tt

@pytest.fixture(scope="module")
def tt_figures(tmp_path_factory):
    return run.characterise("tt", tmp_path_factory.mktemp("ota"))


def test_gbw_against_gm_over_load(tt_figures):
    design = run.design_figures()["tt"]
    assert tt_figures["gbw_20k_mhz"] == pytest.approx(design["gbw_mhz"], rel=0.2)


def test_tau_against_beta_and_gbw(tt_figures):
    expected = tt_figures["beta_inverse"] / (2 * math.pi * tt_figures["gbw_20k_mhz"] * 1e6)
    assert tt_figures["tau_ns"] * 1e-9 == pytest.approx(expected, rel=0.05)


def test_cp_with_overlaps_against_an_ac_run(tt_figures):
    assert tt_figures["cp_ff"] == pytest.approx(tt_figures["cp_ac_ff"], rel=0.05)


def test_reference_against_the_bias_equation(tmp_path):
    deck = run.deck("op", "tt").replace(".save v(yp)", ".save v(xota.rb) @n.xota.xmb3.nsg13_hv_pmos[ids] v(yp)")
    traces = spice.run(deck, tmp_path / "bias", "bias")
    current = abs(float(np.real(traces["xota.xmb3.ids"][0])))
    resistor = netlist.read(run.NETLIST, "ota").instance("XRB").params
    squares = float(resistor["l"].rstrip("u")) / float(resistor["w"].rstrip("u"))
    ohms = 260.0 * squares  # rppd at tt, 260 Ohm a square
    ut = budgets.thermal_voltage(27)
    rows = mos.Table.of("sg13_hv_nmos", "tt")._rows(2.0, 0.0)
    n = 1 / (ut * rows[:, 4].max())
    assert float(np.real(traces["xota.rb"][0])) / current == pytest.approx(ohms, rel=0.05)
    assert current == pytest.approx(n * ut * math.log(4) / ohms, rel=0.15)


def test_committed_table_matches_tt(tt_figures):
    text = (ROOT / "doc" / "ota_table.md").read_text()
    for item, key, *_rest in run.ROWS:
        row = next(line for line in text.splitlines() if line.startswith(f"| {item} |"))
        committed = float(row.split("|")[2])
        assert tt_figures[key] == pytest.approx(committed, rel=0.02, abs=0.05), item


# NETLIST

def test_ota_has_no_floating_net():
    assert netlist.floating_nets(netlist.read_all(run.NETLIST), "ota") == []


def test_capacitor_only_net_is_flagged():
    assert netlist.floating_nets(netlist.read_all(CASES / "bridge_floating.spice"), "bridge") == ["M"]


def test_pseudo_resistor_gives_the_dc_path():
    assert netlist.floating_nets(netlist.read_all(CASES / "bridge_pseudo.spice"), "bridge") == []


def test_unknown_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="cannot tell the DC paths of nosuchcell"):
        netlist.floating_nets(netlist.read_all(CASES / "bridge_unknown.spice"), "bridge")



def test_listed_miss_is_printed_but_fails_nothing():
    times = {corner: {bench: 0.0 for bench in run.BENCHES} for corner in run.CORNERS}
    results = fake_results({(corner, "offset_step_v"): 0.8 for corner in run.CORNERS})
    text, failures = run.table(results, fake_sizing(), times)
    row = next(line for line in text.splitlines() if line.startswith("| Y step for a 20 mV"))
    assert failures == [] and "(listed miss)" in row and "case C1" in row
