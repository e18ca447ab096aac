import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import fft  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY = 10.0            # Hz, of the noise figure
RIPPLE = (1e3, 10e-3)       # Hz and V, of the AVDD ripple in servo_psrr.sp
WINDOW = 3e-3               # s, the last part of the run that the supply rejection is taken over


class ServoError(ValueError):
    pass


def printed(log, name):
    """The one value that the deck printed under a name."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise ServoError(f"the run printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ServoError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ServoError(f"{name} is not finite")
    return value


def hand_noise(tau, capacitance, kelvin, frequency=FREQUENCY):
    """sqrt(4kT/(tau*C))/(2*pi*f) on each side, sqrt(2) times that between the outputs, in V/rtHz."""
    if tau <= 0 or capacitance <= 0 or kelvin <= 0:
        raise ServoError("tau, C_int and the temperature must be positive")
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin / (tau * capacitance)) / (2 * math.pi * frequency)


def noise_figures(log, celsius):
    tau = printed(log, "servo_tau_s")
    capacitance = printed(log, "servo_cint_pf") * 1e-12
    resistors = printed(log, "servo_noise_resistor_uv")
    hand = hand_noise(tau, capacitance, celsius + 273.15) * 1e6
    return {"servo_noise_hand_uv": hand, "servo_noise_ratio": resistors / hand}


def amplitude(time, values, frequency):
    """Amplitude at one frequency from a least-squares fit of an offset, a ramp and the sine.

    The integrator still drifts after its capture, and the ramp keeps that drift out of the sine."""
    time = np.asarray(time, dtype=float)
    basis = np.column_stack([np.ones_like(time), time - time.mean(),
                             np.sin(2 * math.pi * frequency * time), np.cos(2 * math.pi * frequency * time)])
    fit, *_rest = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return math.hypot(fit[2], fit[3])


def rejection(traces, ripple=RIPPLE, window=WINDOW):
    """Supply rejection in dB: the ripple on AVDD over the servo's differential output at its frequency."""
    frequency, _amplitude = ripple
    time = fft.trace(traces, "time")
    start = time[-1] - window
    if start < 0:
        raise ServoError("the run is shorter than the window")
    fft.tone_bin(frequency, window)
    grid = start + np.arange(int(round(window * fft.POINTS_PER_SECOND))) / fft.POINTS_PER_SECOND
    supply = amplitude(grid, np.interp(grid, time, fft.trace(traces, "v(avdd)")), frequency)
    output = amplitude(grid, np.interp(grid, time, fft.trace(traces, "v(x1.oa)") - fft.trace(traces, "v(x1.ob)")),
                       frequency)
    if supply == 0:
        raise ServoError("AVDD does not move at the ripple's frequency")
    if output < supply * 1e-9:
        raise ServoError("the servo's output has nothing at the ripple's frequency, 180 dB or more below AVDD's")
    return 20 * math.log10(supply / output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the CCIA servo benches.")
    parser.add_argument("bench", choices=["noise", "psrr"])
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if options.bench == "noise":
            celsius = os.environ.get("SIGNOFF_TEMP")
            if celsius is None:
                raise ServoError("SIGNOFF_TEMP is not set")
            log = folder / "run.log"
            if not log.is_file():
                raise ServoError(f"no run log {log}")
            figures = noise_figures(log.read_text(), float(celsius))
        else:
            figures = {"servo_psrr_db": rejection(fft.read_raw(folder / "psrr.raw"))}
    except (ServoError, fft.FftError, ValueError) as error:
        print(f"servo.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
