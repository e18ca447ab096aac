import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ccia"))
sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402
import offset  # noqa: E402
import partition  # noqa: E402
import servo_state  # noqa: E402

NAMES = [name for name, _first, _second in offset.CASES]


def results(gains_ch1, gains_ch2=None):
    gains_ch2 = gains_ch2 or [40.0] * len(gains_ch1)
    return {name: {"gain_ch1_db": first, "gain_ch2_db": second}
            for name, first, second in zip(NAMES, gains_ch1, gains_ch2)}


def test_worst_case_is_the_one_nearest_a_bound_in_either_order():
    low = [40.0, 40.0, 39.6, 40.0, 40.0, 40.0]
    assert offset.worst(results(low))["gain_ch1_db"] == ("ch2_plus", 39.6, True)
    assert offset.worst(results(low[::-1]))["gain_ch1_db"] == ("ch2_minus", 39.6, True)
    high_and_low = [39.62, 40.0, 40.0, 40.0, 40.0, 40.45]
    assert offset.worst(results(high_and_low))["gain_ch1_db"][:2] == ("both_minus", 40.45)
    assert offset.worst(results(high_and_low[::-1]))["gain_ch1_db"][:2] == ("ch1_plus", 40.45)
    second = offset.worst(results([40.0] * 6, [40.0, 39.7, 40.0, 40.0, 39.9, 40.0]))
    assert second["gain_ch2_db"] == ("ch1_minus", 39.7, True)


def test_a_case_just_past_either_bound_is_outside():
    assert offset.worst(results([39.49] + [40.0] * 5))["gain_ch1_db"][2] is False
    assert offset.worst(results([40.0] * 5 + [40.51]))["gain_ch1_db"][2] is False
    assert offset.worst(results([39.51] + [40.49] * 5))["gain_ch1_db"][2] is True


def test_five_cases_are_a_failure():
    five = results([40.0] * 6)
    del five["both_minus"]
    with pytest.raises(offset.OffsetError, match="both_minus"):
        offset.worst(five)


def test_excursion_on_a_known_wave_from_the_window_on():
    time = np.linspace(0, 6.5e-3, 65001)
    wave = 1.65 + 0.12 * np.sin(2 * math.pi * 200 * time)
    wave[time < 1.5e-3] += 0.5
    assert offset.excursion(time, wave, 1.65, 1.5e-3) == pytest.approx(0.12, rel=1e-6)
    assert offset.excursion(time, wave, 1.60, 1.5e-3) == pytest.approx(0.17, rel=1e-6)
    wave[-1] = np.nan
    with pytest.raises(offset.OffsetError, match="not finite"):
        offset.excursion(time, wave, 1.65, 1.5e-3)
    with pytest.raises(offset.OffsetError, match="fewer than two"):
        offset.excursion(time, wave, 1.65, 7e-3)


def test_case_deck_sets_each_offset_once():
    deck = "* offset\n.param off1=0 off2=0\nVin1p in1p 0 sin({1.65+off1/2} 1m 200 0.5m)\n"
    assert ".param off1=0.05 off2=-0.05" in offset.case_deck(deck, 0.05, -0.05)
    with pytest.raises(offset.OffsetError, match="0 '.param"):
        offset.case_deck(deck.replace(".param off1=0 off2=0", ""), 0.05, 0)
    with pytest.raises(offset.OffsetError, match="2 '.param"):
        offset.case_deck(deck + ".param off1=0 off2=0\n", 0.05, 0)


def test_the_bench_deck_has_its_parameter_line():
    deck = (ROOT / "benches" / "ccia" / "offset.sp").read_text()
    for name, first, second in offset.CASES:
        text = offset.case_deck(deck, first, second)
        assert f".param off1={first:.6g} off2={second:.6g}" in text


def tone_traces(gain_db=40.0, swing=0.12, settle=1.5e-3, window=5e-3):
    time = np.linspace(0, settle + window, int((settle + window) * 1e6) + 1)
    phase = 2 * math.pi * 200 * time
    gain = 10 ** (gain_db / 20)
    traces = {"time": time, "i(vavdd)": np.full_like(time, -20e-6),
              "v(in1p)": 1.65 + 1e-3 * np.sin(phase), "v(in1n)": 1.65 - 1e-3 * np.sin(phase),
              "v(in2p)": 1.65 + 1e-3 * np.cos(phase), "v(in2n)": 1.65 - 1e-3 * np.cos(phase),
              "v(lp1)": gain * 2e-3 * np.sin(phase), "v(lp2)": gain * 2e-3 * np.cos(phase),
              "v(xdut.yp)": 1.65 + swing * np.sin(phase), "v(xdut.yn)": 1.65 - swing * np.sin(phase)}
    # the servos at work: the window open from 115 us to 815 us, integrators and bias at their levels
    traces["v(xdut.fast)"] = np.where((time > 115e-6) & (time < 815e-6), 3.3, 0.0)
    traces["v(xdut.c1s)"] = np.where(np.sin(2 * math.pi * 10e3 * (time - 15e-6)) >= 0, 3.3, 0.0)
    for name in servo_state.INTEGRATORS + servo_state.BIAS:
        traces[name] = np.full_like(time, 1.65)
    for name in ("v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"):
        traces[name] = np.full_like(time, 1.65)
    traces["v(out1p)"] = traces["v(out1p)"] + np.where(time < 815e-6, 10 * 10e-6, 0.0)
    return traces


def test_figures_read_both_gains_and_both_sides():
    found = offset.figures(tone_traces(39.8, 0.15), 200, 5e-3, 1.5e-3, 1.65, 3.3)
    assert found["gain_ch1_db"] == pytest.approx(39.8, abs=1e-3)
    assert found["gain_ch2_db"] == pytest.approx(39.8, abs=1e-3)
    assert found["yp_excursion_v"] == pytest.approx(0.15, rel=1e-3)
    assert found["yn_window_excursion_v"] == pytest.approx(0.15 * abs(math.sin(2 * math.pi * 200 * 815e-6)), rel=1e-2)
    assert found["residual_ch1_uv"] == pytest.approx(10.0, rel=5e-3)
    assert found["residual_ch2_uv"] == pytest.approx(0.0, abs=1e-6)
    missing = tone_traces()
    del missing["v(xdut.yn)"]
    with pytest.raises(fft.FftError, match="xdut.yn"):
        offset.figures(missing, 200, 5e-3, 1.5e-3, 1.65, 3.3)
    railed = tone_traces()
    railed["v(xdut.xservo2.oa)"] = np.full_like(railed["time"], 3.1)
    with pytest.raises(servo_state.ServoStateError, match="xservo2.oa"):
        offset.figures(railed, 200, 5e-3, 1.5e-3, 1.65, 3.3)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "offset.raw"
    raw.write_bytes(b"Title: offset\nNo. Variables: 3\ngarbled\x00\x01")
    with pytest.raises(fft.FftError):
        fft.read_raw(raw)


def run_main(monkeypatch, capsys, failing=None):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(partition, "header_text", lambda: "* header")
    monkeypatch.setattr(partition, "cells_text", lambda: "* cells")
    monkeypatch.setattr(partition, "cached_record", lambda *arguments: "* divider")
    monkeypatch.setattr(partition, "cached_por", lambda *arguments: "* reset")

    def run_case(_header, _cells, _deck, _replays, _folder, _seed, case):
        if case[0] == failing:
            raise partition.PartitionError(f"ngspice failed on case {case[0]}")
        return tone_traces()

    monkeypatch.setattr(offset, "run_case", run_case)
    code = offset.main(["--tone", "200", "--window", "5e-3", "--settle", "1.5e-3"])
    return code, capsys.readouterr()


def test_main_prints_every_case(monkeypatch, capsys):
    code, output = run_main(monkeypatch, capsys)
    assert code == 0
    assert output.out.count("gain_ch1_db = ") == 6 and output.out.count("gain_ch2_db = ") == 6
    assert output.out.count("yp_excursion_v = ") == 6


def test_main_fails_when_one_case_does_not_run(monkeypatch, capsys):
    code, output = run_main(monkeypatch, capsys, failing="ch2_minus")
    assert code == 1
    assert "gain_ch1_db" not in output.out
    assert "ch2_minus" in output.err
