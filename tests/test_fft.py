import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402

SETTLE, WINDOW, TONE = 1e-3, 5e-3, 200.0
AMPLITUDE = 2e-3          # V, 4 mVpp differential


def write_raw(path, traces):
    """An ngspice binary raw file of real traces, time first."""
    names = ["time"] + [name for name in traces if name != "time"]
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(traces['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("I(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([traces[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data)
    return path


def tone_run(gain1_db=40.0, gain2_db=40.0, harmonic_db=-70.0, tone=TONE, end=SETTLE + WINDOW, current=20e-6,
             leak_db=None, leak_tone=None):
    """Traces of a tone bench: sine on channel 1, cosine on channel 2, outputs after the low-pass."""
    time = np.linspace(0, end, int(round(end / 1e-6)) + 1)
    phase = 2 * math.pi * tone * time
    first, second = AMPLITUDE * np.sin(phase), AMPLITUDE * np.cos(phase)
    gain1, gain2 = 10 ** (gain1_db / 20), 10 ** (gain2_db / 20)
    harmonic = 10 ** (harmonic_db / 20) * gain1 * AMPLITUDE
    out1 = gain1 * first + harmonic * np.sin(2 * phase + 0.3) + harmonic * np.sin(3 * phase)
    out2 = gain2 * second
    if leak_db is not None:
        leak_phase = 2 * math.pi * (leak_tone or tone) * time
        out2 = 10 ** (leak_db / 20) * gain1 * AMPLITUDE * np.sin(leak_phase + 0.7)
    return {"time": time, "V(in1p)": 1.65 + first / 2, "V(in1n)": 1.65 - first / 2,
            "V(in2p)": 1.65 + second / 2, "V(in2n)": 1.65 - second / 2, "V(lp1)": out1, "V(lp2)": out2,
            "I(vavdd)": -current * (1 + 0.05 * np.sign(np.sin(2 * math.pi * 1e4 * time)))}


def figures(tmp_path, **values):
    path = write_raw(tmp_path / "tone.raw", tone_run(**values))
    return fft.tone_figures(fft.read_raw(path), TONE, WINDOW, SETTLE)


# TONE BENCH

def test_gains_thd_and_current_of_known_tones(tmp_path):
    found = figures(tmp_path, gain1_db=40.0, gain2_db=39.9, harmonic_db=-66.0, current=21e-6)
    assert found["gain_ch1_db"] == pytest.approx(40.0, abs=0.001)
    assert found["gain_ch2_db"] == pytest.approx(39.9, abs=0.001)
    # two harmonics at -66 dB each add to -63 dB
    assert found["thd_db"] == pytest.approx(-66.0 + 10 * math.log10(2), abs=0.5)
    assert found["iavdd_ua"] == pytest.approx(21.0, rel=0.002)


def test_gain_difference_in_both_orders(tmp_path):
    low, high = 10 ** (39.9 / 20), 10 ** (40.0 / 20)
    forward = figures(tmp_path, gain1_db=40.0, gain2_db=39.9)["gain_diff_pct"]
    backward = figures(tmp_path, gain1_db=39.9, gain2_db=40.0)["gain_diff_pct"]
    assert forward == pytest.approx((high - low) / high * 100, rel=1e-3)
    assert backward == pytest.approx((low - high) / low * 100, rel=1e-3)
    assert forward > 0 > backward


@pytest.mark.parametrize("key, value, limit, sense", [
    ("gain_ch1_db", {"gain1_db": 40.501}, 40.5, "above"),
    ("gain_ch1_db", {"gain1_db": 39.499}, 39.5, "below"),
    ("gain_ch2_db", {"gain2_db": 40.501}, 40.5, "above"),
    ("gain_ch2_db", {"gain2_db": 39.499}, 39.5, "below"),
    ("thd_db", {"harmonic_db": -62.95}, -60.0, "above"),
    ("iavdd_ua", {"current": 30.01e-6}, 30.0, "above"),
])
def test_figures_just_past_each_limit(tmp_path, key, value, limit, sense):
    found = figures(tmp_path, **value)[key]
    assert found > limit if sense == "above" else found < limit


def test_gain_difference_just_past_its_limit(tmp_path):
    # (G1 - G2)/G1 of 1.51 %: G2 = 0.9849 G1
    found = figures(tmp_path, gain1_db=40.0, gain2_db=40.0 + 20 * math.log10(0.9849))["gain_diff_pct"]
    assert found == pytest.approx(1.51, abs=0.001) and found > 1.5


def test_tone_off_its_bin_is_refused(tmp_path):
    path = write_raw(tmp_path / "tone.raw", tone_run(tone=210.0))
    with pytest.raises(fft.FftError, match="off its bin"):
        fft.tone_figures(fft.read_raw(path), TONE, WINDOW, SETTLE)
    with pytest.raises(fft.FftError, match="off its bin: the 0.005 s window holds 1.05 periods"):
        fft.tone_figures(fft.read_raw(path), 210.0, WINDOW, SETTLE)


def test_window_of_the_wrong_length_is_refused(tmp_path):
    path = write_raw(tmp_path / "tone.raw", tone_run(end=SETTLE + 4e-3))
    with pytest.raises(fft.FftError, match="not at the settling interval plus the window"):
        fft.tone_figures(fft.read_raw(path), TONE, WINDOW, SETTLE)


def test_missing_garbled_and_incomplete_raw_fail(tmp_path):
    with pytest.raises(fft.FftError, match="no raw file"):
        fft.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: tone\nPlotname: Transient\n\x00\x13garbage")
    with pytest.raises(fft.FftError, match="cannot read raw file|no time axis"):
        fft.read_raw(garbled)
    traces = tone_run()
    del traces["V(lp2)"]
    path = write_raw(tmp_path / "short.raw", traces)
    with pytest.raises(fft.FftError, match="no trace v\\(lp2\\) in the run"):
        fft.tone_figures(fft.read_raw(path), TONE, WINDOW, SETTLE)


def test_main_prints_figures_and_fails_on_a_bad_run(tmp_path, capsys):
    path = write_raw(tmp_path / "tone.raw", tone_run(gain1_db=40.1))
    assert fft.main(["tone", "--tone", "200", "--window", "5e-3", "--settle", "1e-3", "--raw", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gain_ch1_db = 40.1" in printed and "iavdd_ua = " in printed
    assert fft.main(["tone", "--tone", "200", "--window", "5e-3", "--settle", "1e-3",
                     "--raw", str(tmp_path / "none.raw")]) == 1
    assert "gain_ch1_db" not in capsys.readouterr().out


# CROSSTALK

def leak_figure(tmp_path, leak_db, leak_tone=None):
    traces = tone_run(tone=500.0, end=1e-3 + 2e-3, leak_db=leak_db, leak_tone=leak_tone)
    for name in ("V(in2p)", "V(in2n)"):
        traces[name] = np.full_like(traces["time"], 1.65)
    path = write_raw(tmp_path / "xtalk.raw", traces)
    return fft.xtalk_figures(fft.read_raw(path), 500.0, 2e-3, 1e-3)["ch1_to_ch2_db"]


def test_crosstalk_just_inside_and_just_past_the_row(tmp_path):
    assert leak_figure(tmp_path, -60.1) == pytest.approx(-60.1, abs=0.01)
    assert leak_figure(tmp_path, -59.9) == pytest.approx(-59.9, abs=0.01)


def test_leak_on_another_bin_is_not_crosstalk(tmp_path):
    assert leak_figure(tmp_path, -40.0, leak_tone=1000.0) < -200


def test_crosstalk_of_a_missing_raw_fails(tmp_path):
    with pytest.raises(fft.FftError, match="no raw file"):
        fft.xtalk_figures(fft.read_raw(tmp_path / "none.raw"), 500.0, 2e-3, 1e-3)


def test_crosstalk_of_a_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "xtalk.raw"
    garbled.write_bytes(b"Title: xtalk\nNo. Variables: 3\n\x00\x17 not a raw file")
    with pytest.raises(fft.FftError):
        fft.xtalk_figures(fft.read_raw(garbled), 500.0, 2e-3, 1e-3)
