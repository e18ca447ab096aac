import math
import re
from pathlib import Path

import numpy as np
import pytest

from konlay import netlist

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "blocks" / "ccia" / "ccia.spice"


# DC PATHS

def test_ccia_has_no_floating_net():
    assert netlist.floating_nets(netlist.read_all(NETLIST), "ccia") == []


@pytest.mark.xfail(strict=True, reason="listed miss: the power-on reset's M to S switch counts as a DC path in "
                   "the netlist check, so a missing pseudo-resistor from M to S is no longer flagged, although the "
                   "switch is open outside the reset")
def test_mid_node_floats_without_its_pseudo_resistor(tmp_path):
    text = NETLIST.read_text()
    cut = re.sub(r"^XPMSP .*\n", "", text, flags=re.M)
    assert cut != text
    changed = tmp_path / "ccia.spice"
    changed.write_text(cut)
    assert netlist.floating_nets(netlist.read_all(changed), "ccia") == ["MP"]


def test_mid_node_floats_without_its_pseudo_resistor_and_reset_switch(tmp_path):
    text = NETLIST.read_text()
    cut = re.sub(r"^XPMSP .*\n|^XSMP .*\n", "", text, flags=re.M)
    assert cut.count("\n") == text.count("\n") - 2
    changed = tmp_path / "ccia.spice"
    changed.write_text(cut)
    assert netlist.floating_nets(netlist.read_all(changed), "ccia") == ["MP"]


# CAPACITORS

def units(circuit, plus, minus):
    return sum(1 for item in circuit.instances if item.model == "cap_cmim" and item.nodes == [plus, minus])


def test_capacitors_are_repeated_units():
    circuit = netlist.read_all(NETLIST)["ccia"]
    for item in circuit.instances:
        assert item.params.get("m", "1") == "1", item.name
        if item.model == "cap_cmim":
            assert (item.params["w"], item.params["l"]) == ("8.11u", "8.11u"), item.name
    for channel in (1, 2):
        assert units(circuit, "SP", f"C{channel}P") == units(circuit, "SN", f"C{channel}N") == 10
    assert units(circuit, "YN", "MP") == units(circuit, "YP", "MN") == 1
    assert units(circuit, "SP", "MP") == units(circuit, "SN", "MN") == 1
    assert units(circuit, "MP", "VSS") == units(circuit, "MN", "VSS") == 8


# GAIN BY A SECOND METHOD

RUNS = ROOT / "build" / "signoff"


def bench_traces(bench):
    """The tt run of a bench that make signoff left, or a fresh one when it is missing or older than the netlist."""
    import subprocess
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import fft
    raw = RUNS / "ccia" / "spec" / bench / "tt" / "analog" / f"{bench}.raw"
    if not raw.exists() or raw.stat().st_mtime < NETLIST.stat().st_mtime:
        subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True)
        result = subprocess.run(["signoff", "sim", "signoff/ccia.toml", bench, "--corner", "tt", "--schematic",
                                 "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        raw = RUNS / f"ccia.sim.{bench}" / "spec" / bench / "tt" / "analog" / f"{bench}.raw"
        assert raw.exists(), result.stdout
    return fft, fft.read_raw(raw)


@pytest.fixture(scope="module")
def tone_traces():
    return bench_traces("tone")


@pytest.fixture(scope="module")
def xtalk_traces():
    return bench_traces("xtalk")


def sine_fit(time, signal, tone, start=None, window=None):
    """Amplitude of a sine at the tone, with an offset, fitted by least squares on a 1 us grid."""
    if start is not None:
        grid = np.arange(start, start + window, 1e-6)
        time, signal = grid, np.interp(grid, time, signal)
    basis = np.column_stack([np.sin(2 * math.pi * tone * time), np.cos(2 * math.pi * tone * time),
                             np.ones_like(time)])
    (a, b, _c), *_rest = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(a, b)


def sine_fit_gain(fft, traces, start, window, tone):
    time = fft.trace(traces, "time")
    drive = fft.trace(traces, "v(in1p)") - fft.trace(traces, "v(in1n)")
    output = fft.trace(traces, "v(lp1)")
    return 20 * math.log10(sine_fit(time, output, tone, start, window) / sine_fit(time, drive, tone, start, window))


def test_sine_fit_reads_a_known_sine():
    time = np.linspace(0, 2e-3, 4001)
    signal = 3e-4 * np.sin(2 * math.pi * 500 * time + 0.7) + 0.2
    assert sine_fit(time, signal, 500) == pytest.approx(3e-4, rel=1e-6)


def test_gain_by_fft_against_a_sine_fit_and_the_bridge(tone_traces):
    fft, traces = tone_traces
    # the window of signoff/ccia.toml's tone bench: 5 ms after 2 ms of settling
    figures = fft.tone_figures(traces, 200.0, 5e-3, 2e-3)
    assert sine_fit_gain(fft, traces, 2e-3, 5e-3, 200.0) == pytest.approx(figures["gain_ch1_db"], abs=0.02)
    # Cin/Cfb from the unit counts: ten units over 1 * 1 / (1 + 1 + 8), 40 dB, less the loop and Y to S losses
    assert figures["gain_ch1_db"] == pytest.approx(20 * math.log10(10 / (1 * 1 / 10)), abs=0.5)
    assert figures["gain_ch2_db"] == pytest.approx(40.0, abs=0.5)


def test_crosstalk_by_fft_against_a_sine_fit(xtalk_traces):
    """Channel 2's 500 Hz content over channel 1's, by a sine fit of each low-passed output over the window."""
    fft, traces = xtalk_traces
    figure = fft.xtalk_figures(traces, 500.0, 2e-3, 2e-3)["ch1_to_ch2_db"]
    time = fft.trace(traces, "time")
    leak = sine_fit(time, fft.trace(traces, "v(lp2)"), 500.0, 2e-3, 2e-3)
    wanted = sine_fit(time, fft.trace(traces, "v(lp1)"), 500.0, 2e-3, 2e-3)
    assert 20 * math.log10(leak / wanted) == pytest.approx(figure, abs=1.0)


# RUN-TIME TABLE

def write_log(path, seconds, points=1000, iterations=3000, finished=True):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["No. of Data Rows : 10"]
    if finished:
        lines += [f"Transient iterations = {iterations}", f"Transient timepoints = {points}",
                  f"Transient analysis time = {seconds}"]
    path.write_text("\n".join(lines) + "\n")


def load_runtimes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("runtimes", ROOT / "benches" / "ccia" / "runtimes.py")
    runtimes = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runtimes)
    return runtimes


def test_run_time_table_of_corners_samples_and_parts(tmp_path):
    runtimes = load_runtimes()
    write_log(tmp_path / "tone" / "tt" / "analog" / "tone.log", 120.5, 90000, 300000)
    write_log(tmp_path / "tone" / "tt" / "divider" / "divider.log", 85.2)
    for order, seconds in enumerate((140.0, 110.0, 130.0)):
        write_log(tmp_path / "tone" / f"tt_sample_{order + 1}" / "analog" / "tone.log", seconds)
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("Total analysis time (seconds) = 4.41\n")
    write_log(tmp_path / "tone" / "tt" / "por" / "por.log", 240.4)
    for case, seconds in (("ch1_plus", 120.0), ("both_minus", 130.0)):
        write_log(tmp_path / "offset" / "tt" / case / "offset.log", seconds, 20000, 70000)
    text = runtimes.table(runtimes.collect(tmp_path), "here")
    assert "| tone | tt | 120 | 90000 | 300000 | 85 | 240 |" in text
    assert "| tone | 3 mismatch samples | 380 in all, 110 to 140 each | | |  | |" in text
    assert "| noise | tt | 4.4 |  |  |  |  |" in text
    assert "| offset | tt | 250 | 40000 | 140000 |  |  |" in text


def test_noise_run_is_timed_from_its_settling_deck_to_its_final_log(tmp_path):
    import os
    runtimes = load_runtimes()
    folder = tmp_path / "noise" / "ss_cold"
    (folder / "settle").mkdir(parents=True)
    (folder / "settle" / "settle.sp").write_text("* settle\n")
    (folder / "noise.log").write_text("Total analysis time (seconds) = 2.6\n")
    os.utime(folder / "settle" / "settle.sp", (1000.0, 1000.0))
    os.utime(folder / "noise.log", (1171.5, 1171.5))
    assert "| noise | ss_cold | 172 |  |  |  |  |" in runtimes.table(runtimes.collect(tmp_path), "here")
    os.utime(folder / "noise.log", (999.0, 999.0))
    with pytest.raises(runtimes.LogError, match="older than"):
        runtimes.collect(tmp_path)
    (folder / "noise.log").write_text("Note: Transient op started\n")
    with pytest.raises(runtimes.LogError, match="no total analysis time"):
        runtimes.collect(tmp_path)


def test_run_time_table_fails_on_an_unfinished_or_missing_run(tmp_path):
    runtimes = load_runtimes()
    write_log(tmp_path / "tone" / "ff_hot" / "analog" / "tone.log", 1.0, finished=False)
    with pytest.raises(runtimes.LogError, match="ff_hot/analog/tone.log has no transient time"):
        runtimes.collect(tmp_path)
    (tmp_path / "b" / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "b" / "noise" / "tt" / "run.log").write_text("No. of Data Rows : 1\n")
    with pytest.raises(runtimes.LogError, match="no total analysis time"):
        runtimes.collect(tmp_path / "b")
    (tmp_path / "c" / "xtalk" / "tt").mkdir(parents=True)
    with pytest.raises(runtimes.LogError, match="neither analog/xtalk.log nor run.log"):
        runtimes.collect(tmp_path / "c")
    with pytest.raises(runtimes.LogError, match="no run under"):
        runtimes.collect(tmp_path / "none")


# IDEAL DIVIDER FOR DESIGN RUNS

def load_ideal():
    import importlib.util
    spec = importlib.util.spec_from_file_location("ideal_divider", ROOT / "benches" / "ccia" / "ideal_divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ideal_divider_takes_the_place_of_the_drawn_one():
    ideal = load_ideal()
    text = ideal.netlist(NETLIST.read_text())
    assert text.count(".subckt divider ") == 1
    assert "Vhold hold 0 pulse" in text and "XMPCA" not in text
    assert "XDIV CLK RSTN" in text


def test_ideal_divider_refuses_a_netlist_without_one_divider():
    ideal = load_ideal()
    with pytest.raises(ideal.BenchError, match="holds 0 divider subcircuits"):
        ideal.netlist(".subckt ccia A B\n.ends\n")
    twice = NETLIST.read_text() + "\n.subckt divider A\n.ends\n"
    with pytest.raises(ideal.BenchError, match="holds 2 divider subcircuits"):
        ideal.netlist(twice)


def test_design_run_saves_what_the_bench_writes():
    deck = load_ideal().deck("tt", Path("/nowhere/ccia.spice"))
    assert ".control" not in deck and ".save v(in1p) v(in1n) v(in2p) v(in2n) v(lp1) v(lp2) i(vavdd)" in deck
    assert ".include /nowhere/ccia.spice" in deck and ".lib cornerMOShv.lib mos_tt" in deck


# CORNER CROSSINGS TABLE

def load_crossings():
    import importlib.util
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "ccia" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossing_verdicts_just_inside_and_just_past_a_row():
    crossings = load_crossings()
    assert crossings.verdict(-60.1, None, -60) == "-60.1"
    assert crossings.verdict(-59.9, None, -60) == "**-59.9**"
    assert crossings.verdict(39.49, 39.5, 40.5) == "**39.49**"
    assert crossings.verdict(40.51, 39.5, 40.5) == "**40.51**"
    assert crossings.verdict(None, 39.5, 40.5) == "no figure"


def test_crossing_table_marks_a_failed_run():
    crossings = load_crossings()
    results = {name: {bench: (bench, {}, "", 1.0) for bench in crossings.BENCHES} for name in crossings.CROSSINGS}
    results["sf_cold"]["noise"] = ("noise", {}, "noise.py: a drive sits at 1.6 V", 1.0)
    text = crossings.table(results, "here")
    assert "- sf_cold, noise: noise.py: a drive sits at 1.6 V" in text
    row = next(line for line in text.splitlines() if line.startswith("| noise_ch1"))
    assert row.split("|")[6].strip() == "failed"
    assert "no figure" in row
