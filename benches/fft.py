import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

POINTS_PER_SECOND = 1e6     # uniform resampling of the transient, well above the s_xfer corner
LEAKAGE = 1e-4              # share of a drive's AC power allowed outside its own bin
HARMONICS = 5               # THD sums the 2nd to the 5th


class FftError(ValueError):
    pass


def read_raw(path):
    """Every trace of an ngspice raw file, by lower-case name, with 'time' as the axis."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise FftError(f"no raw file {path}")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = {name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave()))
                  for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises plain Exceptions on a bad file
        raise FftError(f"cannot read raw file {path}: {error}") from None
    if "time" not in traces:
        raise FftError(f"raw file {path} has no time axis")
    return traces


def trace(traces, name):
    key = name.lower()
    if key not in traces:
        raise FftError(f"no trace {name} in the run")
    values = np.asarray(traces[key], dtype=float)
    if not np.all(np.isfinite(values)):
        raise FftError(f"trace {name} holds a value that is not finite")
    return values


def window_of(time, settle, window):
    """Start and end of the window, which must close the run exactly."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise FftError("the time axis is too short or not increasing")
    end = settle + window
    step = np.max(np.diff(time))
    if abs(time[-1] - end) > max(step, 1e-9):
        raise FftError(f"the run ends at {time[-1]:.6g} s, not at the settling interval plus the window, {end:.6g} s")
    if time[0] > settle:
        raise FftError(f"the run starts at {time[0]:.6g} s, after the window's start {settle:.6g} s")
    return settle, end


def samples(time, values, start, window):
    """The signal on a uniform grid of the window, from linear interpolation."""
    count = int(round(window * POINTS_PER_SECOND))
    grid = start + np.arange(count) * (window / count)
    return np.interp(grid, time, values)


def spectrum(signal):
    """Complex amplitude of each bin: a cosine of amplitude A on bin k reads A there."""
    values = np.fft.rfft(signal) / len(signal)
    values[1:] *= 2
    return values


def tone_bin(tone, window):
    cycles = tone * window
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise FftError(f"the tone at {tone:g} Hz is off its bin: the {window:g} s window holds {cycles:.6g} periods")
    return int(round(cycles))


def coherent(bins, index, name):
    """Refuses a drive whose AC power leaks out of its own bin."""
    power = np.abs(bins[1:]) ** 2
    total = power.sum()
    if total == 0:
        raise FftError(f"{name} does not move")
    outside = (total - power[index - 1]) / total
    if outside > LEAKAGE:
        raise FftError(f"{name} is off its bin: {outside * 100:.3g} % of its power lies outside bin {index}")


def _differential(traces, positive, negative):
    return trace(traces, positive) - trace(traces, negative)


def _bins(traces, start, window, positive, negative=None):
    time = trace(traces, "time")
    signal = trace(traces, positive) if negative is None else _differential(traces, positive, negative)
    return spectrum(samples(time, signal, start, window))


def tone_figures(traces, tone, window, settle, supply="i(vavdd)"):
    """Gains of both channels at the tone, their mismatch, channel 1's THD and the mean supply current."""
    start, end = window_of(trace(traces, "time"), settle, window)
    index = tone_bin(tone, window)
    if (HARMONICS + 1) * index >= window * POINTS_PER_SECOND / 2:
        raise FftError("the harmonics lie above the resampled band")
    figures = {}
    gains = {}
    for channel in (1, 2):
        drive = _bins(traces, start, window, f"v(in{channel}p)", f"v(in{channel}n)")
        coherent(drive, index, f"the input of channel {channel}")
        output = _bins(traces, start, window, f"v(lp{channel})")
        gains[channel] = abs(output[index]) / abs(drive[index])
        figures[f"gain_ch{channel}_db"] = 20 * math.log10(gains[channel])
        if channel == 1:
            harmonics = np.abs(output[[index * k for k in range(2, HARMONICS + 1)]])
            distortion = math.sqrt(float(np.sum(harmonics ** 2))) / abs(output[index])
            figures["thd_db"] = 20 * math.log10(max(distortion, 1e-12))
    figures["gain_diff_pct"] = (gains[1] - gains[2]) / gains[1] * 100
    figures["iavdd_ua"] = -mean(trace(traces, "time"), trace(traces, supply), start, end) * 1e6
    return figures


def xtalk_figures(traces, tone, window, settle):
    """Channel 2's output at channel 1's tone over channel 1's output, in dB."""
    start, _end = window_of(trace(traces, "time"), settle, window)
    index = tone_bin(tone, window)
    drive = _bins(traces, start, window, "v(in1p)", "v(in1n)")
    coherent(drive, index, "the input of channel 1")
    first = _bins(traces, start, window, "v(lp1)")
    second = _bins(traces, start, window, "v(lp2)")
    if abs(first[index]) == 0:
        raise FftError("channel 1's output has nothing at the tone")
    return {"ch1_to_ch2_db": 20 * math.log10(max(abs(second[index]), 1e-30) / abs(first[index]))}


def mean(time, values, start, end):
    """Time-weighted mean between start and end, on the simulator's own points."""
    chosen = (time >= start) & (time <= end)
    if chosen.sum() < 10:
        raise FftError("fewer than 10 points in the window")
    return float(np.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


BENCHES = {
    "tone": (tone_figures, "tone.raw"),
    "xtalk": (xtalk_figures, "xtalk.raw"),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Coherent FFT figures of a CCIA transient bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--tone", type=float, required=True, help="Hz")
    parser.add_argument("--window", type=float, required=True, help="s")
    parser.add_argument("--settle", type=float, required=True, help="s before the window")
    parser.add_argument("--raw", help="default: the bench's raw file in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    measure, name = BENCHES[options.bench]
    raw = options.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        figures = measure(read_raw(raw), options.tone, options.window, options.settle)
    except FftError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
