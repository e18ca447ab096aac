import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ccia"))
import partition  # noqa: E402

CLOCK = 1.5625e-6
RELEASE = 2.005e-6
CASES = ROOT / "tests" / "cases" / "partition"


def cells(extra=""):
    return (CASES / "cells.spice").read_text() + extra


def square(time, first, half, high=3.3, rise=2e-9):
    """A square wave starting high, falling first at 'first', then every 'half'."""
    phase = np.clip((time - first) / half, 0, None)
    count = np.floor(phase)
    level = np.where(time < first, high, np.where(count % 2 == 0, 0.0, high))
    # finite edges so that the crossings interpolate
    into = (time - first) - count * half
    ramp = (into < rise) & (time >= first)
    before = np.where(count % 2 == 0, high, 0.0)
    return np.where(ramp, before + (level - before) * into / rise, level)


def drives(period_cycles=64, end_cycles=200):
    """A divider's record: C1S at the period, C2S at twice its rate, both from the first f2 edge."""
    time = np.arange(0, RELEASE + end_cycles * CLOCK, 2.5e-9)
    half = period_cycles * CLOCK / 2
    first = RELEASE + 16 * CLOCK
    values = {"dvdd": np.full_like(time, 3.3), "c1s": square(time, first, half),
              "c2s": square(time, first, half / 2)}
    return time, values


# NETLIST

def test_divider_part_loads_the_divider_with_every_chopper():
    part, nodes, outputs = partition.divider_part(cells())
    assert nodes[:2] == ["CLK", "RSTN"]
    assert outputs == ["C1S", "C1SB", "C1X", "C1XB", "O1S", "O1SB", "O1X", "O1XB"]
    assert "XDIV CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS divider" in part
    assert "XCHI1 CM CM CM CM C1S C1SB C1X C1XB DVDD VSS chopper" in part
    assert "XCHO1 CM CM CM CM O1S O1SB O1X O1XB DVDD VSS chopper" in part


def test_clock_reaching_the_analog_path_is_refused():
    text = cells().replace("XCIN1 SP C1P cap_cmim", "XCIN1 SP CLK cap_cmim")
    with pytest.raises(partition.PartitionError, match="CLK of ccia reaches"):
        partition.divider_part(text)


def test_netlist_without_one_divider_is_refused():
    text = cells().replace("XDIV CLK RSTN", "XDIV2 CLK RSTN")
    text = text.replace(" divider\n", " divider\nXDIV3 CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS divider\n", 1)
    with pytest.raises(partition.PartitionError, match="expected one"):
        partition.divider_part(text)
    with pytest.raises(partition.PartitionError, match="no subcircuit chopper"):
        partition.divider_part(cells().replace(".subckt chopper", ".subckt switch"))


def test_replay_takes_the_dividers_place():
    text = partition.replace_divider(cells(), ".subckt divider A B\n.ends\n")
    assert text.count(".subckt divider ") == 1
    assert ".subckt divider A B" in text
    with pytest.raises(partition.PartitionError, match="0 divider subcircuits"):
        partition.replace_divider(text.replace(".subckt divider A B", ".subckt other A B"), "")


# DECK

def test_clock_period_and_release_are_read_from_the_deck():
    deck = (ROOT / "benches" / "ccia" / "tone.sp").read_text()
    assert partition.clock_period(partition.source(deck, "Vclk")) == pytest.approx(CLOCK)
    assert partition.release_time(partition.source(deck, "Vrstn")) == pytest.approx(15.005e-6)
    with pytest.raises(partition.PartitionError, match="pulse with seven values"):
        partition.clock_period("Vclk clk 0 pulse(0 3.3 0 1n 1n 1u)")
    with pytest.raises(partition.PartitionError, match="expected one"):
        partition.source(deck + "Vclk clk2 0 0\n", "Vclk")
    with pytest.raises(partition.PartitionError, match="not a number"):
        partition.clock_period("Vclk clk 0 pulse(0 3.3 0 1n 1n 1u 1.5x)")


def test_analog_deck_holds_the_clock_still():
    deck = (ROOT / "benches" / "ccia" / "tone.sp").read_text()
    text = partition.analog_deck("* header", cells(), deck, ".subckt divider A B\n.ends\n")
    assert "\nVclk clk 0 0\n" in text
    assert "pulse" not in text.split("Vclk clk 0 0")[1].split("\n")[0]
    assert text.splitlines()[0] == deck.splitlines()[0]


# DIVIDER RECORD

def test_period_is_read_from_two_like_edges_of_c1s():
    time, values = drives()
    assert partition.period(time, values, CLOCK, RELEASE) == pytest.approx(64 * CLOCK)


def test_period_of_a_divide_by_three_and_a_run_too_short():
    time, values = drives(period_cycles=96, end_cycles=104)
    assert partition.period(time, values, CLOCK, RELEASE) is None
    time, values = drives(period_cycles=96, end_cycles=208)
    assert partition.period(time, values, CLOCK, RELEASE) == pytest.approx(96 * CLOCK)


def test_period_off_the_clock_grid_is_refused():
    time, values = drives()
    shifted = values["c1s"].copy()
    late = time > RELEASE + 70 * CLOCK
    shifted[late] = np.interp(time[late] - 20e-9, time, values["c1s"])
    values["c1s"] = shifted
    with pytest.raises(partition.PartitionError, match="not a whole number of CLK periods"):
        partition.period(time, values, CLOCK, RELEASE)


def test_splice_lies_in_the_first_long_gap_after_the_first_edge():
    # f2 edges every 16 CLK from 16 CLK after the release: the gap before the first edge is left out
    time, values = drives()
    start = partition.splice(time, values, ["c1s", "c2s"], CLOCK, RELEASE, 64 * CLOCK)
    first = RELEASE + 16 * CLOCK
    assert first < start < first + 16 * CLOCK
    assert start == pytest.approx(first + 8 * CLOCK, abs=0.01 * CLOCK)
    # the last gap, cut by the end of the first period, is a little longer and is not taken
    values["c2s"] = np.where(time > first + 40 * CLOCK, values["c1s"], values["c2s"])
    assert partition.splice(time, values, ["c1s", "c2s"], CLOCK, RELEASE, 64 * CLOCK) == pytest.approx(start)


def test_splice_without_an_edge_fails():
    time, values = drives()
    flat = {"dvdd": values["dvdd"], "c1s": np.full_like(time, 3.3)}
    with pytest.raises(partition.PartitionError, match="no output of the divider moves"):
        partition.splice(time, flat, ["c1s"], CLOCK, RELEASE, 64 * CLOCK)


def test_repeats_are_checked_both_ways():
    time, values = drives()
    start = partition.splice(time, values, ["c1s", "c2s"], CLOCK, RELEASE, 64 * CLOCK)
    partition.check_repeats(time, values, ["c1s", "c2s"], start, 64 * CLOCK)
    moved = values["c2s"].copy()
    late = time > start + 64 * CLOCK
    moved[late] = np.interp(time[late] - 30e-9, time, values["c2s"])
    with pytest.raises(partition.PartitionError, match="C2S"):
        partition.check_repeats(time, {**values, "c2s": moved}, ["c1s", "c2s"], start, 64 * CLOCK)
    early = values["c2s"].copy()
    first = (time > start) & (time < start + 20 * CLOCK)
    early[first] = np.interp(time[first] - 30e-9, time, values["c2s"])
    with pytest.raises(partition.PartitionError, match="C2S"):
        partition.check_repeats(time, {**values, "c2s": early}, ["c1s", "c2s"], start, 64 * CLOCK)
    extra = values["c2s"].copy()
    glitch = (time > time[-1] - 10 * CLOCK) & (time < time[-1] - 9 * CLOCK)
    extra[glitch] = 3.3 - extra[glitch]
    with pytest.raises(partition.PartitionError, match="C2S.*has no match"):
        partition.check_repeats(time, {**values, "c2s": extra}, ["c1s", "c2s"], start, 64 * CLOCK)


def away_from_edges(moments, crossings, gap=5e-9):
    distance = np.min(np.abs(moments[:, None] - np.array(crossings)[None, :]), axis=1)
    return distance > gap


def test_replay_keeps_levels_and_edge_times():
    time, values = drives()
    start = partition.splice(time, values, ["c1s", "c2s"], CLOCK, RELEASE, 64 * CLOCK)
    points, levels = partition.pwl(time, values["c2s"], start, 64 * CLOCK, 3.3)
    assert len(points) < 200
    assert points[0] == 0 and start in points
    recorded = [edge for edge, _sense in partition.edges(time, values["c2s"], 1.65) if edge < start + 64 * CLOCK]
    replayed = [edge for edge, _sense in partition.edges(points, levels * 3.3, 1.65)]
    assert len(replayed) == len(recorded)
    assert np.max(np.abs(np.array(replayed) - recorded)) <= partition.GRID
    inside = time < start + 64 * CLOCK
    quiet = away_from_edges(time[inside], recorded)
    error = np.abs(np.interp(time[inside], points, levels * 3.3) - values["c2s"][inside])[quiet]
    assert error.max() <= partition.LEVEL_ERROR


def test_replay_refuses_a_level_that_does_not_close():
    time, values = drives()
    values["c1s"] = np.where(time > RELEASE + 60 * CLOCK, 1.0, values["c1s"])
    with pytest.raises(partition.PartitionError, match="at the repeat's start"):
        partition.pwl(time, values["c1s"], RELEASE + CLOCK, 64 * CLOCK, 3.3)


def test_replay_repeats_in_ngspice(tmp_path):
    # a second simulation: ngspice's own pwl repeat against the recorded wave folded onto one period in numpy
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    time, values = drives()
    start = partition.splice(time, values, ["c2s"], CLOCK, RELEASE, 64 * CLOCK)
    text, _found = partition.replay(["A", "C2S", "DVDD", "VSS"], ["C2S"], time, values, start, 64 * CLOCK)
    deck = "\n".join(["* replay", text, "Vd dvdd 0 3.3", "X1 0 c2s dvdd 0 divider",
                      f".tran 10n {start + 3 * 64 * CLOCK:.9g} 0 100n",
                      ".control", "run", "wrdata replay.txt v(c2s)", ".endc", ".end"])
    (tmp_path / "replay.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "replay.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    data = np.loadtxt(tmp_path / "replay.txt")
    later = data[:, 0] > start + 64 * CLOCK
    moments, simulated = data[later, 0], data[later, 1]
    folded = start + np.mod(moments - start, 64 * CLOCK)
    recorded = [edge for edge, _sense in partition.edges(time, values["c2s"], 1.65)]
    quiet = away_from_edges(folded, recorded)
    assert np.max(np.abs(simulated[quiet] - np.interp(folded, time, values["c2s"])[quiet])) < 0.01
    crossings = [edge for edge, _sense in partition.edges(moments, simulated, 1.65)]
    assert len(crossings) >= 8
    for edge in crossings:
        folded_edge = start + np.mod(edge - start, 64 * CLOCK)
        assert min(abs(folded_edge - other) for other in recorded) < 2 * partition.GRID


def test_missing_signoff_files_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(partition.PartitionError, match="SIGNOFF_HEADER"):
        partition.header_text()
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/cells.spice")
    with pytest.raises(partition.PartitionError, match="SIGNOFF_NETLIST"):
        partition.cells_text()


def test_main_fails_without_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert partition.main(["tone", "--tone", "200", "--window", "5e-3", "--settle", "1e-3"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# POWER-ON RESET PART

def por_cells():
    return (CASES / "cells_por.spice").read_text()


def test_pininfo_reads_continuation_lines_and_refuses_garbled_entries():
    kinds = partition.pininfo(por_cells(), "ota")
    assert kinds["VBP"] == "O" and kinds["INP"] == "I" and kinds["AVDD"] == "B"
    with pytest.raises(partition.PartitionError, match="garbled"):
        partition.pininfo(por_cells().replace("VBP:O", "VBP:Q"), "ota")
    with pytest.raises(partition.PartitionError, match="no \\*.PININFO"):
        partition.pininfo(cells(), "chopper")


def test_por_part_holds_the_reset_its_bias_and_the_divider():
    part, (name, _nodes, cell), outputs = partition.por_part(por_cells())
    assert (name, cell) == ("XPOR", "por")
    assert outputs == [("POR", "POR"), ("RST", "RST"), ("FSB", "FSB")]
    assert "XOTA CM CM XOTA_OUTP XOTA_OUTN AVDD VSS VBP ota" in part
    assert "XDIV CLK RSTN C1S" in part and "XCHI1" not in part and "XSUP" not in part


def test_por_part_refuses_an_input_that_nothing_drives():
    text = por_cells().replace("XOTA SP SN YP YN AVDD VSS VBP ota", "XOTA SP SN YP YN AVDD VSS VBX ota")
    with pytest.raises(partition.PartitionError, match="drives VBP"):
        partition.por_part(text)


def test_a_top_without_a_reset_has_no_por_part():
    assert partition.por_instance(cells()) is None
    with pytest.raises(partition.PartitionError, match="2 instances of por"):
        partition.por_instance(por_cells().replace("XSUP", "XPOR2 AVDD DVDD VSS VBP RSTN C1S POR RST FSB por\nXSUP"))


def test_ic_terms_are_renamed_into_the_part_and_stripped_from_the_analog_deck():
    deck = "* t\n.ic v(xdut.rp)=1.65 v(xdut.xpor.p)=0\n.tran 1u 1m\n"
    assert partition.instance_terms(deck.splitlines()[1], "XPOR", "xpart") == ["v(xpart.xpor.p)=0"]
    stripped = partition.strip_instance_terms(deck, "XPOR")
    assert ".ic v(xdut.rp)=1.65" in stripped and "xpor" not in stripped
    assert ".ic" not in partition.strip_instance_terms("* t\n.ic v(xdut.xpor.p)=0\n", "XPOR")


def pulses(time, starts, width, high=3.3, rise=2e-9):
    values = np.zeros_like(time)
    for start in starts:
        values = np.where((time >= start) & (time < start + width), high, values)
    return values


def test_reset_replay_keeps_its_edges_and_holds_its_last_level():
    time = np.arange(0, 1e-3, 5e-9)
    fast = pulses(time, [100e-6, 125e-6, 150e-6], 1.5625e-6)
    points, levels = partition.pwl_once(time, fast, 3.3, 0.6e-3)
    replayed = [edge for edge, _sense in partition.edges(points, levels * 3.3, 1.65)]
    recorded = [edge for edge, _sense in partition.edges(time, fast, 1.65)]
    assert len(replayed) == len(recorded) == 6
    assert np.max(np.abs(np.array(replayed) - recorded)) <= partition.GRID
    assert levels[-1] == 0 and points[-1] == pytest.approx(time[-1], abs=partition.GRID)
    held = 3.3 - pulses(time, [0.0], 66e-6)
    points, levels = partition.pwl_once(time, held, 3.3, 0.6e-3)
    assert levels[0] == 0 and levels[-1] == 1


def test_reset_replay_refuses_an_output_that_still_moves():
    time = np.arange(0, 1e-3, 5e-9)
    late = pulses(time, [100e-6, 700e-6], 1.5625e-6)
    with pytest.raises(partition.PartitionError, match="still moves at 700"):
        partition.pwl_once(time, late, 3.3, 0.6e-3)


def test_analog_deck_replaces_the_reset_by_its_replay():
    deck = ("* t\nVclk clk 0 pulse(0 3.3 0.78125u 5n 5n 0.77625u 1.5625u)\n"
            ".ic v(xdut.xpor.p)=0 v(xdut.rp)=1.65\n.tran 1u 1m\n")
    text = partition.analog_deck("* header", por_cells(), deck, ".subckt divider A\n.ends\n",
                                 ".subckt por A\nVreplay_POR POR VSS 0\n.ends\n")
    assert text.count(".subckt por ") == 1 and "Vreplay_POR" in text
    assert "xpor" not in text.split(".subckt")[0] + text.split(".ends")[-1]
    assert "Vclk clk 0 0" in text


def test_pininfo_falls_back_to_the_cells_own_netlist():
    stripped = "\n".join(line for line in por_cells().splitlines() if not line.startswith("*"))
    with pytest.raises(partition.PartitionError, match="no \\*.PININFO"):
        partition.pininfo(stripped, "por")
    kinds = partition.pininfo(stripped, "por", [por_cells()])
    assert kinds["FSB"] == "O" and kinds["VBP"] == "I"
    assert partition.pininfo(stripped, "por", partition.cell_views("por"))["RST"] == "O"


# THE RESET'S REPLAY OF THE INPUT CHOPPERS' DRIVES

def test_subcircuit_header_and_pininfo_read_continuation_lines():
    text = (".subckt por A B\n+ C D\n*.PININFO A:I B:O\n*+ C:O D:B\nX1 A B C D cell\n.ends\n")
    assert partition.subcircuits(text)["por"][0] == ["A", "B", "C", "D"]
    assert partition.subcircuits(text)["por"][1] == ["X1 A B C D cell"]
    assert partition.pininfo(text, "por") == {"A": "I", "B": "O", "C": "O", "D": "B"}


def test_replay_timing_is_read_from_the_divider_replay():
    text = (".subckt divider A B\nVreplay_A replay_A VSS pwl(\n+ 0 0 5e-05 0 0.00015 1 ) r=5e-05\n"
            "Vreplay_B replay_B VSS pwl(\n+ 0 1 5e-05 1\n+ 0.00015 0 ) r=5e-05\n.ends\n")
    assert partition.replay_timing(text) == pytest.approx((5e-5, 1e-4))
    with pytest.raises(partition.PartitionError, match="different spans"):
        partition.replay_timing(text.replace("+ 0.00015 0 ) r=5e-05", "+ 0.0002 0 ) r=5e-05"))
    with pytest.raises(partition.PartitionError, match="no repeating"):
        partition.replay_timing(".subckt divider A\nVreplay_A replay_A VSS pwl(0 0 1 1)\n.ends\n")


def test_an_output_that_follows_the_divider_repeats_its_last_period():
    time = np.arange(0, 1.3e-3, 5e-9)
    drive = pulses(time, [115.001e-6 + 100e-6 * k for k in range(12)], 50e-6)
    points, levels, tail = partition.reset_replay(time, drive, 3.3, 1.1e-3 + 40e-6, 100e-6, 1.04e-3, "I1SP")
    assert tail == f" r={1.14e-3:.12g}"
    assert points[-1] == pytest.approx(1.24e-3)
    # every point lies on the divider's grid
    offsets = np.round((points / partition.GRID) % 1, 6)
    assert set(offsets) <= {0.0, 1.0}
    held = 3.3 - pulses(time, [0.0], 115e-6)
    points, levels, tail = partition.reset_replay(time, held, 3.3, 1.14e-3, 100e-6, 1.04e-3, "RS")
    assert tail == "" and levels[-1] == 1


def test_an_output_that_moves_late_without_repeating_is_refused():
    time = np.arange(0, 1.3e-3, 5e-9)
    drive = pulses(time, [115.001e-6 + 100e-6 * k for k in range(12)], 50e-6)
    drive = np.where((time > 1.16e-3) & (time < 1.17e-3), 0.0, drive)
    with pytest.raises(partition.PartitionError, match="I1SP's edge"):
        partition.reset_replay(time, drive, 3.3, 1.14e-3, 100e-6, 1.04e-3, "I1SP")


PORTS = ["AP", "AN", "SP", "SPB", "SN", "SNB", "XP", "XPB", "XN", "XNB", "BP", "BN", "DVDD", "VSS"]
CHOPPER = [("XCHI1", ["IN1P", "IN1N"] + [f"I1{port}" for port in PORTS[2:10]] + ["C1P", "C1N", "DVDD", "VSS"],
            "input_chopper")]


def gate_replays(**levels):
    """Constant drives by port, with the reset state's: both P-half switches on, the N half off."""
    state = {"SP": 3.3, "SPB": 0.0, "XP": 3.3, "XPB": 0.0, "SN": 0.0, "SNB": 3.3, "XN": 0.0, "XNB": 3.3}
    state.update(levels)
    times = np.array([0.0, 1e-3])
    return {f"I1{port}": (times, np.full(2, level)) for port, level in state.items()}


def test_the_reset_state_joins_no_inputs():
    partition.gate_conflicts(gate_replays(), CHOPPER, PORTS, 1.65)


@pytest.mark.parametrize("levels, names", [({"SN": 3.3}, "SN and XP"), ({"XN": 3.3}, "SP and XN"),
                                           ({"SNB": 0.0}, "SNB and XPB"), ({"XNB": 0.0}, "SPB and XNB")])
def test_a_straight_switch_with_the_other_halfs_crossed_one_is_refused(levels, names):
    with pytest.raises(partition.PartitionError, match=f"{names} of XCHI1 conduct together"):
        partition.gate_conflicts(gate_replays(**levels), CHOPPER, PORTS, 1.65)


def test_a_conflict_before_the_supply_is_up_is_not_counted():
    replays = gate_replays(SN=3.3)
    replays["I1SN"] = (np.array([0.0, 5e-6, 5.005e-6, 1e-3]), np.array([3.3, 3.3, 0.0, 0.0]))
    partition.gate_conflicts(replays, CHOPPER, PORTS, 1.65, since=10e-6)
    with pytest.raises(partition.PartitionError, match="SN and XP"):
        partition.gate_conflicts(replays, CHOPPER, PORTS, 1.65)


# THE MISMATCH SAMPLE'S SHORT FORM

SAMPLE_HEADER = """.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerCAP.lib cap_typ_mismatch
.option seed=10001
"""
CORNER_HEADER = """.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerCAP.lib cap_typ
* mos_tt_mismatch in a comment counts for nothing
.option seed=1
"""


def test_a_sample_is_told_by_its_statistical_models():
    assert partition.is_sample(SAMPLE_HEADER)
    assert not partition.is_sample(CORNER_HEADER)
    assert not partition.is_sample("")


def test_short_form_raises_the_one_reltol_and_nothing_else():
    deck = (ROOT / "benches" / "ccia" / "tone.sp").read_text()
    short = partition.short_form(deck)
    assert ".options gmin=1e-18 abstol=1e-12 reltol=1e-2 method=gear" in short
    assert short.replace("reltol=1e-2", "reltol=5e-3") == deck


def test_short_form_refuses_a_deck_without_the_setting_or_with_two():
    with pytest.raises(partition.PartitionError, match="found 0"):
        partition.short_form(".options gmin=1e-18\n.tran 1u 7m\n")
    with pytest.raises(partition.PartitionError, match="found 2"):
        partition.short_form(".options reltol=5e-3\n.option reltol=5e-3 gmin=1e-18\n")


# THE REPLAYS WRITTEN OUT

DIVIDER_REPLAY = """.subckt divider A B DVDD VSS
Vreplay_A replay_A VSS pwl(
+ 0 1 5e-05 1 6.5e-05 1 6.5005e-05 0 0.000115 0 0.000115005 1
+ 0.00015 1 ) r=5e-05
Bdrive_A A VSS V = v(DVDD, VSS) * v(replay_A)
.ends
"""
RESET_REPLAY = """.subckt por I1 RS DVDD VSS
Vreplay_RS replay_RS VSS pwl(
+ 0 1 0.00021 1 0.000210005 0 ) 
Vreplay_I1 replay_I1 VSS pwl(
+ 0 0 0.00035 0 0.000365 0 0.000365005 1 0.000415 1 0.000415005 0 0.00045 0 ) r=0.00035
.ends
"""


def moments(text, name):
    body = text.split(f"Vreplay_{name} ")[1].split(")")[0].split("pwl(")[1]
    values = body.replace("+", " ").split()
    return [float(values[k]) for k in range(0, len(values), 2)], [float(values[k]) for k in range(1, len(values), 2)]


def test_unrolled_replays_spell_one_moment_alike_in_every_source():
    divider = partition.unrolled(DIVIDER_REPLAY, 1e-3)
    reset = partition.unrolled(RESET_REPLAY, 1e-3)
    assert "r=" not in divider and "r=" not in reset
    first, levels = moments(divider, "A")
    second, _levels = moments(reset, "I1")
    assert first[-1] >= 1e-3 and second[-1] >= 1e-3
    # a divider edge at 65 us + 400 us and the reset's edge at 365 us + 100 us: one float in both
    assert 465e-6 in set(first) & set(second)
    assert 965.005e-6 in set(first) & set(second)
    # the period repeats with its levels: 0 from 65.005 us to 115 us, and again 100 us on
    assert levels[first.index(165.005e-6)] == 0 and levels[first.index(215.005e-6)] == 1
    assert "0.00021 1 0.000210005 0" in reset.replace("\n+ ", " ")


def test_unrolled_keeps_every_moment_on_the_grid():
    for moment in moments(partition.unrolled(DIVIDER_REPLAY, 7e-3), "A")[0]:
        assert abs(moment / partition.GRID - round(moment / partition.GRID)) < 1e-6


def test_unrolled_refuses_a_period_that_does_not_close_or_a_repeat_off_its_points():
    with pytest.raises(partition.PartitionError, match="does not repeat"):
        partition.unrolled(DIVIDER_REPLAY.replace("+ 0.00015 1 )", "+ 0.00015 0 )"), 1e-3)
    with pytest.raises(partition.PartitionError, match="no point at its repeat"):
        partition.unrolled(DIVIDER_REPLAY.replace("r=5e-05", "r=5.2e-05"), 1e-3)


def test_stop_time_is_read_from_the_one_tran_line():
    assert partition.stop_time(".options reltol=5e-3\n.tran 1u 7m 0 1u uic\n") == pytest.approx(7e-3)
    with pytest.raises(partition.PartitionError, match="one .tran line"):
        partition.stop_time(".tran 1u 7m\n.tran 1u 4m\n")
    with pytest.raises(partition.PartitionError, match="one .tran line"):
        partition.stop_time(".tran 1u {stop}\n")


def test_whole_deck_keeps_uic_and_saves_only_what_the_deck_writes():
    deck = (ROOT / "benches" / "ccia" / "tone.sp").read_text()
    text = partition.whole_deck("* header", ".subckt ccia A\n.ends\n", deck)
    assert ".tran 1u 7m 0 2e-08 uic" in text
    assert "\n.save v(in1p) v(in1n) " in text and text.index(".save") < text.index(".control")
    with pytest.raises(partition.PartitionError, match="one write line"):
        partition.whole_deck("* header", "", deck.replace("write tone.raw", "wrdata tone.txt"))
    with pytest.raises(partition.PartitionError, match="one .tran line"):
        partition.whole_deck("* header", "", deck.replace(" uic\n", " 0\n"))
