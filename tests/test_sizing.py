import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from konlay import netlist
from konlay.sizing import bridge, budgets, cp, mos, passives, pseudo, spice

ROOT = Path(__file__).resolve().parents[1]
FF = 1e-15


def load_sizing():
    spec = importlib.util.spec_from_file_location("ccia_sizing", ROOT / "blocks/ccia/sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# GM/ID TABLES

@pytest.mark.parametrize("model", mos.MODELS)
def test_gm_id_in_weak_inversion_against_n_ut(model):
    table = mos.Table.of(model, "tt")
    rows = table._rows(2.0, 0.0)
    low, high = (table.at_vgs(2.0, vgs) for vgs in (0.20, 0.30))
    slope = math.log(high["id_um"] / low["id_um"]) / 0.10
    middle = table.at_vgs(2.0, 0.25)
    ut = budgets.thermal_voltage(27)
    n = 1 / (slope * ut)
    assert 1.1 < n < 1.8
    assert middle["gm_id"] == pytest.approx(1 / (n * ut), rel=0.03)
    assert rows[:, 4].max() == pytest.approx(1 / (n * ut), rel=0.05)


@pytest.mark.parametrize("model", mos.MODELS)
def test_gm_id_follows_temperature(model):
    cold = mos.Table.of(model, "ss_cold")._rows(2.0, 0.0)[:, 4].max()
    hot = mos.Table.of(model, "ff_hot")._rows(2.0, 0.0)[:, 4].max()
    assert cold / hot == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=0.15)


def test_device_noise_against_noise_analysis(tmp_path):
    table = mos.Table.of("sg13_hv_nmos", "tt")
    point = table.at_vgs(2.0, 0.55)
    # A noiseless 1 Ohm drain load keeps every other source out of the input-referred figure.
    deck = "\n".join([
        "* one device's input noise", spice.header("tt"),
        f"XM1 d g 0 0 sg13_hv_nmos w={mos.WIDTH}u l=2u ng=1",
        "Vg g 0 dc 0.55 ac 1", f"R1 d dd 1 noisy=0", f"Vd dd 0 {mos.VDS}",
        ".noise v(d) Vg dec 1 1k 10k", ".end"]) + "\n"
    traces = spice.run(deck, tmp_path / "noise", "noise")
    frequency = np.real(traces["frequency"])
    density = np.abs(traces["inoise_spectrum"]) * 1e9
    low, high = (np.interp(at, frequency, density) for at in (1e3, 1e4))
    assert low == pytest.approx(point["vn1k_nv"], rel=0.05)
    assert high == pytest.approx(point["vn10k_nv"], rel=0.05)
    # Two points of a + b/f give the flicker corner b/a.
    ratio = (low / high) ** 2
    assert (ratio - 1) / (1e-3 - ratio * 1e-4) == pytest.approx(point["sfl_um"] / point["sid_um"], rel=0.1)


def test_gate_capacitance_against_ac_analysis(tmp_path):
    table = mos.Table.of("sg13_hv_nmos", "tt")
    width, length, fingers = 256.0, 1.0, 32
    point = table.at_vgs(length, 0.55)
    deck = "\n".join([
        "* gate capacitance of one fingered device, drain, source and bulk at AC ground", spice.header("tt"),
        f"XM1 d g 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng={fingers}",
        "Vg g 0 dc 0.55 ac 1", f"Vd d 0 {mos.VDS}", ".ac lin 1 10k 10k", ".end"]) + "\n"
    traces = spice.run(deck, tmp_path / "gate", "gate")
    measured = -np.imag(traces["i(vg)"][0]) / (2 * math.pi * 1e4) / FF
    finger = width / fingers
    sized = (point["cgg_um2"] * width * length + (point["cgsol_um"] + point["cgdol_um"]) * width
             + (point["cfr_um"] + point["cfrd_um"]) * finger + point["cgbov_um"] * length * fingers)
    assert sized == pytest.approx(measured, rel=0.01)
    # The overlaps alone, about 0.28 fF/um a side, are nearly a third of the gate here.
    assert 0.2 < point["cgsol_um"] < 0.4 and 0.2 < point["cgdol_um"] < 0.4


@pytest.mark.parametrize("model", mos.MODELS)
def test_body_transconductance_in_weak_inversion(model):
    # gmb/gm is n - 1 in weak inversion, with n from the table's own gm/ID.
    point = mos.Table.of(model, "tt").at_vgs(2.0, 0.25)
    n = 1 / (point["gm_id"] * budgets.thermal_voltage(27))
    assert point["gmb_gm"] == pytest.approx(n - 1, rel=0.03)


def test_table_lookups_out_of_range():
    table = mos.Table.of("sg13_hv_pmos", "tt")
    with pytest.raises(mos.TableError, match="gm/ID 100 at l=2.0 um"):
        table.at_gm_id(2.0, 100)
    with pytest.raises(mos.TableError, match="length 3.0 um is not in the table"):
        table.at_gm_id(3.0, 15)
    with pytest.raises(mos.TableError, match="vsb 2.0 V is outside"):
        table.at_current(2.0, 1e-8, 2.0)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(mos.TableError, match="cannot read gm/ID table"):
        mos.Table(tmp_path / "none.csv")
    good = (mos.TABLES / "sg13_hv_nmos_tt.csv").read_text().splitlines()
    ones = ["1"] * len(mos.COLUMNS)
    for index, word in ((4, "abc"), (len(mos.COLUMNS) - 1, "nan"), (mos.COLUMNS.index("cgdol_um"), "")):
        row = ones[:index] + [word] + ones[index + 1:]
        garbled = tmp_path / f"garbled{index}.csv"
        garbled.write_text("\n".join(good[:5] + [",".join(row)] + good[5:]) + "\n")
        with pytest.raises(mos.TableError, match="is garbled"):
            mos.Table(garbled)
    for row in (ones[:-1], ones + ["1"]):
        short = tmp_path / "short.csv"
        short.write_text("\n".join(good[:5] + [",".join(row)]) + "\n")
        with pytest.raises(mos.TableError, match="is garbled"):
            mos.Table(short)
    old = tmp_path / "old.csv"
    old.write_text("vsb,l_um,vgs,id_um,gm_id,gm_gds,cgg_um2,vth,vdsat,sid_um,sfl_um,vn1k_nv,vn10k_nv\n"
                   "0,2,0.5,1e-9,20,1,1,1,1,1,1,1,1\n")
    with pytest.raises(mos.TableError, match="the header is not"):
        mos.Table(old)
    header = tmp_path / "header.csv"
    header.write_text("vgs,id\n0.5,1e-9\n")
    with pytest.raises(mos.TableError, match="the header is not"):
        mos.Table(header)
    with pytest.raises(mos.TableError, match="cannot read pseudo-resistor table"):
        pseudo.load(tmp_path / "none.csv")
    bad = tmp_path / "passives.csv"
    bad.write_text("corner,rppd_ohm,cmim_f\ntt,-5218,1e-13\n")
    with pytest.raises(mos.TableError, match="is garbled"):
        passives.load(bad)


# CORNERS AND NGSPICE

def test_corners_come_from_the_specification():
    table = spice.corners()
    assert set(table) == {"tt", "ss_cold", "ff_hot"}
    assert table["ss_cold"]["temp"] == -40 and table["ff_hot"]["cap"] == "bcs"
    assert "mos_ss" in spice.header("ss_cold") and ".temp 85" in spice.header("ff_hot")
    with pytest.raises(spice.SpiceError, match="no corner 'slow'"):
        spice.header("slow")


def test_missing_limits(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the corners"):
        spice.corners(tmp_path / "none.toml")


def test_failed_simulation(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nXM1 d g 0 0 no_such_model w=1u l=1u\nVd d 0 1\n.op\n.end\n", tmp_path / "broken")


# T-BRIDGE

def test_bridge_hand_numbers():
    assert bridge.cfb(100 * FF, 100 * FF, 800 * FF) == pytest.approx(10 * FF)
    assert bridge.decibels(bridge.gain(1000 * FF, 100 * FF, 100 * FF, 800 * FF)) == pytest.approx(40.0)
    # c3_halved: 35.6 dB; two bridges in parallel: 34 dB
    assert bridge.decibels(bridge.gain(1000 * FF, 100 * FF, 100 * FF, 400 * FF)) == pytest.approx(35.56, abs=0.01)
    assert bridge.decibels(1000 / 20) == pytest.approx(33.98, abs=0.01)
    # 10 % of C3 on M raises the gain by 0.7 dB; 0.6 fF from Y to S costs 0.5 dB
    mid = bridge.gain(1000 * FF, 100 * FF, 100 * FF, 800 * FF, cm=80 * FF) / bridge.gain(1000 * FF, 100 * FF, 100 * FF, 800 * FF)
    assert bridge.decibels(mid) == pytest.approx(0.67, abs=0.02)
    coupled = bridge.gain(1000 * FF, 100 * FF, 100 * FF, 800 * FF, cys=0.6 * FF) / bridge.gain(1000 * FF, 100 * FF, 100 * FF, 800 * FF)
    assert bridge.decibels(coupled) == pytest.approx(-0.51, abs=0.02)


def test_bridge_against_ac_analysis(tmp_path):
    c1, c2, c3, cm, cin_total, cp = 100 * FF, 100 * FF, 800 * FF, 20 * FF, 2000 * FF, 700 * FF
    deck = "\n".join([
        "* T-bridge alone",
        "Vy y 0 dc 0 ac 1",
        f"C1 y m {c1}", f"C3 m 0 {c3}", f"Cm m 0 {cm}", f"C2 m s {c2}",
        "Vs s 0 dc 0",  # S held at ground: the current into it gives Cfb
        f"C1b y mb {c1}", f"C3b mb 0 {c3}", f"Cmb mb 0 {cm}", f"C2b mb sb {c2}",
        f"Cs sb 0 {cin_total + cp}",  # S left free: its voltage over Y's is beta
        "Rs sb 0 1e15", "Rm m 0 1e15", "Rmb mb 0 1e15",
        ".ac lin 1 10k 10k", ".end"]) + "\n"
    traces = spice.run(deck, tmp_path / "bridge", "bridge")
    measured_cfb = abs(np.imag(traces["i(vs)"][0])) / (2 * math.pi * 1e4)
    assert measured_cfb == pytest.approx(bridge.cfb(c1, c2, c3, cm), rel=1e-3)
    measured_beta = abs(traces["sb"][0])
    assert measured_beta == pytest.approx(bridge.beta(cin_total, cp, c1, c2, c3, cm), rel=1e-3)


def test_bridge_rejects_negative_capacitance():
    with pytest.raises(ValueError, match="c3 = -1e-13"):
        bridge.cfb(100 * FF, 100 * FF, -100 * FF)


# SETTLING AND PSEUDO-RESISTOR LOSS

def first_order_transient(tau, frequency, hold, clock_edge_rate, periods=3, steps=40000):
    """Y follows A*m(t) through one pole; the output m*Y is held for `hold` after every f2 edge."""
    period = 1 / frequency
    dt = period / steps
    decay = math.exp(-dt / tau)
    y = -1.0
    edge_spacing = 1 / (2 * clock_edge_rate)
    outputs = []
    held = None
    for index in range(periods * steps):
        time = index * dt
        sign = 1.0 if (time % period) < period / 2 else -1.0
        y = sign + (y - sign) * decay
        since_edge = time % edge_spacing
        if since_edge < hold:
            value = held if held is not None else sign * y
        else:
            value = sign * y
            held = value
        if index >= (periods - 1) * steps:
            outputs.append(value)
    return 1 - float(np.mean(outputs))


def test_settling_without_hold_against_transient():
    assert budgets.settling_loss(250e-9, 10e3) == pytest.approx(0.01)
    simulated = first_order_transient(250e-9, 10e3, 0.0, 20e3)
    assert simulated == pytest.approx(0.01, rel=0.03)


@pytest.mark.parametrize("frequency", [10e3, 20e3])
def test_settling_with_hold_against_transient(frequency):
    tau, hold = 500e-9, 1 / 640e3
    simulated = first_order_transient(tau, frequency, hold, 20e3)
    assert simulated == pytest.approx(budgets.settling_loss(tau, frequency, hold), rel=0.05)


def test_slower_channel_loses_more():
    loss1 = budgets.settling_loss(400e-9, 10e3, 1 / 640e3)
    loss2 = budgets.settling_loss(400e-9, 20e3, 1 / 640e3)
    assert budgets.systematic(loss1, loss2) > 0
    assert budgets.systematic(loss2, loss1) == pytest.approx(-budgets.systematic(loss1, loss2), rel=0.01)


def test_pseudo_resistor_loss_hand_numbers():
    # 8 GOhm on 10 fF: channel 1 loses 3.2 %, channel 2 0.8 %
    assert budgets.pseudo_resistor_loss(8e9, 10 * FF, 10e3) == pytest.approx(0.032, abs=0.001)
    assert budgets.pseudo_resistor_loss(8e9, 10 * FF, 20e3) == pytest.approx(0.008, abs=0.0005)


def test_pseudo_resistor_noise_is_thermal():
    rows = pseudo.load()
    # At ss_cold the resistance sits on a numerical floor, so only tt and ff_hot are compared.
    for corner in ("tt", "ff_hot"):
        for length in pseudo.LENGTHS:
            row = rows[(corner, length)]
            assert row["noise_a"] == pytest.approx(row["thermal_a"], rel=0.05)


# MISMATCH

def test_cap_sigma_against_kit_model(tmp_path):
    side = 8.11
    count = 300
    lines = ["* cap_cmim mismatch", ".lib cornerCAP.lib cap_typ_mismatch"]
    for index in range(count):
        lines += [f"XC{index} a{index} 0 cap_cmim w={side}u l={side}u", f"V{index} a{index} 0 dc 0 ac 1"]
    lines += [".ac lin 1 1meg 1meg", ".end"]
    traces = spice.run("\n".join(lines) + "\n", tmp_path / "mismatch", "mismatch", seed=11)
    values = np.array([abs(np.imag(traces[f"i(v{index})"][0])) for index in range(count)])
    assert values.std() / values.mean() == pytest.approx(budgets.unit_sigma(side * side), rel=0.12)


def test_ratio_sigma_hand_number():
    unit = budgets.unit_sigma(65.8)
    assert unit == pytest.approx(0.00123, rel=0.01)
    assert 3 * budgets.ratio_sigma(unit, 10, 10) == pytest.approx(0.00166, rel=0.02)


# PICKS AND VERDICTS

def test_worst_in_both_orders():
    assert budgets.worst({"tt": 1.0, "ff_hot": 3.0}, "max") == budgets.worst({"ff_hot": 3.0, "tt": 1.0}, "max") == "ff_hot"
    assert budgets.worst({"tt": 1.0, "ss_cold": 0.5}, "min") == budgets.worst({"ss_cold": 0.5, "tt": 1.0}, "min") == "ss_cold"
    with pytest.raises(ValueError):
        budgets.worst({}, "max")
    with pytest.raises(ValueError):
        budgets.worst({"tt": 1.0}, "largest")


def test_verdict_just_past_each_limit():
    assert budgets.verdict(30.0, high=30.0) == "meets"
    assert budgets.verdict(30.001, high=30.0) == "FAILS"
    assert budgets.verdict(32.0, low=32.0) == "meets"
    assert budgets.verdict(31.999, low=32.0) == "FAILS"
    assert budgets.verdict(float("nan"), high=1.0).startswith("FAILS")


# DESIGN TABLE

def test_design_table_flags_a_budget_past_its_limit():
    sizing = load_sizing()
    _text, figures, failures = sizing.table(sizing.Design(branch_ratio=20.0))
    assert figures["ff_hot"]["avdd_ua"] > 30 >= figures["tt"]["avdd_ua"]
    assert "AVDD current at ff_hot" in failures and "AVDD current at tt" not in failures


def test_design_meets_every_budget():
    sizing = load_sizing()
    _text, _figures, failures = sizing.table(sizing.Design())
    assert failures == []


def test_listed_miss_is_printed_but_a_new_failure_fails():
    sizing = load_sizing()
    text, _figures, failures = sizing.table(sizing.Design())
    row = next(line for line in text.splitlines() if line.startswith("| flicker corner of the nmos input"))
    assert "(listed miss)" in row and failures == []
    _text, _figures, failures = sizing.table(sizing.Design(branch_ratio=20.0))
    assert "AVDD current at ff_hot" in failures


def test_input_stage_schematic_follows_the_design():
    design = load_sizing().Design()
    circuit = netlist.read(ROOT / "blocks/ota_input_stage/ota_input_stage.spice", "ota_input_stage")
    for name, device in (("XMN1", design.input_n), ("XMN2", design.input_n), ("XMP1", design.input_p), ("XMP2", design.input_p)):
        params = circuit.instance(name).params
        assert float(params["w"].rstrip("u")) == device.width
        assert float(params["l"].rstrip("u")) == device.length
        assert int(params["ng"]) == device.fingers


# INPUT CAPACITANCE

def test_input_capacitance_against_ota_bench(tmp_path):
    sizing = load_sizing()
    design = sizing.Design()
    circuit = netlist.read(cp.NETLIST, "ota")
    for name, device in (("XMNC1", design.cascode_n), ("XMPC1", design.cascode_p)):
        params = circuit.instance(name).params
        assert (float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))) == (device.width, device.length)
    # The bench runs the OTA with its input pair at the design's sizes, which the schematic may not have yet.
    resized = tmp_path / "ota.spice"
    resized.write_text(cp.with_inputs(cp.NETLIST.read_text(), design))
    measured = cp.measure("tt", tmp_path / "cp", resized)
    assert measured["sp"] == pytest.approx(measured["sn"], rel=1e-3)
    assert sizing.evaluate(design, "tt")["cp_ff"] * FF == pytest.approx(measured["sp"], rel=0.05)


def test_input_capacitance_reader_refuses_bad_runs():
    good = {"frequency": np.array([1e4 + 0j]), "sp": np.array([0.5 + 0j]), "sn": np.array([-0.5 + 0j]),
            "i(vip)": np.array([3e-8j]), "i(vin)": np.array([-3e-8j])}
    assert cp.capacitance(good)["sp"] == pytest.approx(3e-8 / 0.5 / (2 * math.pi * 1e4))
    cases = [
        ({"i(vin)": None}, "no trace i\\(vin\\)"),
        ({"frequency": np.array([1e3])}, "not one point at 10000 Hz"),
        ({"frequency": np.array([1e4, 2e4])}, "not one point"),
        ({"i(vip)": np.array([complex("nan")])}, "not one finite point"),
        ({"sp": np.array([0j])}, "sp is not driven"),
        ({"i(vin)": np.array([3e-8j])}, "on sn is .* not positive"),
    ]
    for change, message in cases:
        traces = {key: value for key, value in {**good, **change}.items() if value is not None}
        with pytest.raises(cp.CapacitanceError, match=message):
            cp.capacitance(traces)


def test_input_pair_resized_in_a_copy_only():
    design = load_sizing().Design()
    text = cp.with_inputs(cp.NETLIST.read_text(), design)
    changed = [(old, new) for old, new in zip(cp.NETLIST.read_text().splitlines(), text.splitlines()) if old != new]
    assert all(new.split()[0] in cp.INPUTS for _old, new in changed)
    assert f"w={design.input_n.width:g}u l={design.input_n.length:g}u ng={design.input_n.fingers}" in text
    with pytest.raises(cp.CapacitanceError, match="has no XMP2"):
        cp.with_inputs("\n".join(line for line in text.splitlines() if not line.startswith("XMP2")), design)


def test_ngspice_log_problems():
    rescued = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert spice.problems("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n") == []
    assert spice.problems(rescued) == []
    assert spice.problems("Warning: source stepping failed\nNote: Transient op started\nWarning: Transient op failed\n") != []
    assert spice.problems("Warning: singular matrix:  check node mp\n") == ["Warning: singular matrix:  check node mp"]
    assert spice.problems("Error: unknown subckt: xota\n") != []


def test_judge_names_every_failing_corner_and_spares_a_listed_miss():
    corners = ("tt", "ss_cold", "ff_hot")
    assert budgets.judge("noise", corners, [50.0, 60.0, 60.01], high=60.0) == ("FAILS at ff_hot", ["noise at ff_hot"])
    assert budgets.judge("noise", corners, [60.01, 60.0, 50.0], high=60.0) == ("FAILS at tt", ["noise at tt"])
    assert budgets.judge("noise", corners, [61.0, 60.0, 62.0], high=60.0, listed=True) == (
        "FAILS at tt, ff_hot (listed miss)", [])
    assert budgets.judge("gain", corners, [39.5, 40.5, 40.0], 39.5, 40.5) == ("meets", [])
