import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ccia"))
sys.path.insert(0, str(ROOT / "benches"))
import servo  # noqa: E402
from konlay.sizing import spice  # noqa: E402


def test_hand_noise_at_the_budget_is_half_a_microvolt():
    # 34 pF*s per side: sqrt(2 * 4kT / 34e-12) / (2 pi 10 Hz) at 300 K
    assert servo.hand_noise(17.0, 2e-12, 300.0) == pytest.approx(4.97e-7, rel=1e-2)
    assert servo.hand_noise(34.0, 2e-12, 300.0) == pytest.approx(4.97e-7 / math.sqrt(2), rel=1e-2)
    with pytest.raises(servo.ServoError):
        servo.hand_noise(0.0, 2e-12, 300.0)


def test_printed_values_must_be_there_once_and_be_numbers():
    log = "servo_tau_s = 18.9\nservo_cint_pf = 4.0\n"
    assert servo.printed(log, "servo_tau_s") == 18.9
    with pytest.raises(servo.ServoError, match="0 times"):
        servo.printed(log, "servo_noise_resistor_uv")
    with pytest.raises(servo.ServoError, match="2 times"):
        servo.printed(log + "servo_tau_s = 19\n", "servo_tau_s")
    with pytest.raises(servo.ServoError, match="not a number"):
        servo.printed("servo_tau_s = nanx\n", "servo_tau_s")


def test_noise_figures_compare_the_resistors_with_the_hand_value():
    hand = servo.hand_noise(18.0, 4e-12, 300.15) * 1e6
    log = f"servo_tau_s = 18\nservo_cint_pf = 4\nservo_noise_resistor_uv = {1.1 * hand}\n"
    figures = servo.noise_figures(log, 27.0)
    assert figures["servo_noise_hand_uv"] == pytest.approx(hand, rel=1e-9)
    assert figures["servo_noise_ratio"] == pytest.approx(1.1, rel=1e-9)


def ripple_traces(output, drift=0.0):
    time = np.linspace(0, 5e-3, 50001)
    wave = np.sin(2 * math.pi * 1e3 * time + 0.3)
    return {"time": time, "v(avdd)": 3.3 + 10e-3 * wave,
            "v(x1.oa)": 2.65 + output / 2 * wave + drift * time, "v(x1.ob)": 0.65 - output / 2 * wave}


def test_rejection_of_a_known_ripple_with_a_drift():
    assert servo.rejection(ripple_traces(10e-6)) == pytest.approx(60.0, abs=0.01)
    assert servo.rejection(ripple_traces(10e-6, drift=1.0)) == pytest.approx(60.0, abs=0.05)
    assert servo.rejection(ripple_traces(20e-6)) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)
    with pytest.raises(servo.ServoError, match="nothing"):
        servo.rejection(ripple_traces(0.0))


def run_deck(tmp_path, name):
    deck = (ROOT / "benches" / "ccia" / name).read_text()
    title, _newline, body = deck.partition("\n")
    netlist = ROOT / "blocks" / "ccia" / "ccia.spice"
    text = "\n".join([title, spice.header("tt"), ".param vdd=3.3 vdvdd=3.3", f".include {netlist}", body])
    folder = tmp_path / name.replace(".sp", "")
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice._spiceinit(1))
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    problems = spice.problems(done.stdout + done.stderr)
    assert done.returncode == 0 and not problems, problems
    return folder, done.stdout


def test_servo_bench_at_tt_against_the_hand_noise_and_a_transient(tmp_path):
    _folder, log = run_deck(tmp_path, "servo.sp")
    figures = servo.noise_figures(log, 27.0)
    assert figures["servo_noise_ratio"] == pytest.approx(1.0, abs=0.2)
    assert servo.printed(log, "servo_tau_s") >= 17.0
    # the supply rejection by .ac against a second simulation, a transient with 10 mV of ripple
    folder, _log = run_deck(tmp_path, "servo_psrr.sp")
    transient = servo.rejection(servo.fft.read_raw(folder / "psrr.raw"))
    assert transient == pytest.approx(servo.printed(log, "servo_psrr_db"), abs=3.0)
