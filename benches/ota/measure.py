import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{name}: no points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def gain_phase(frequency, response, at):
    """Gain in dB and phase in degrees of a complex response at one frequency of the sweep's span."""
    frequency = np.real(_finite("frequency", frequency))
    response = _finite("response", response)
    if len(frequency) != len(response):
        raise MeasureError("frequency and response differ in length")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    logf = np.log10(frequency)
    magnitude = np.interp(math.log10(at), logf, 20 * np.log10(np.abs(response)))
    phase = np.interp(math.log10(at), logf, np.unwrap(np.angle(response)))
    return float(magnitude), float(math.degrees(phase))


def crossing(frequency, response, factor=1.0):
    """Frequency where |factor * response| falls through 1, and the phase margin there, in degrees.

    The phase margin is 180 degrees plus the phase of the loop, for a loop whose
    low-frequency phase is 0 (the inversion already taken out).
    """
    frequency = np.real(_finite("frequency", frequency))
    loop = factor * _finite("response", response)
    magnitude = 20 * np.log10(np.abs(loop))
    above = magnitude >= 0
    if not above[0]:
        raise MeasureError("the loop gain is below 1 at the first frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
    phase = np.unwrap(np.angle(loop))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return float(10 ** logf), float(180 + math.degrees(at))


def settling_tau(time, value, start, final=None):
    """First-order time constant of a step that begins at `start`, from the log of the error between 60 % and 2 %."""
    time = np.real(_finite("time", time))
    value = np.real(_finite("value", value))
    after = time >= start
    if after.sum() < 10:
        raise MeasureError("fewer than 10 points after the step")
    time, value = time[after], value[after]
    initial = value[0]
    final = value[-1] if final is None else final
    step = final - initial
    if step == 0:
        raise MeasureError("the output does not move")
    error = (final - value) / step
    chosen = (error < 0.6) & (error > 0.02)
    if chosen.sum() < 5:
        raise MeasureError("the step does not settle through 60 % to 2 % of its size")
    slope, _intercept = np.polyfit(time[chosen] - start, np.log(error[chosen]), 1)
    if slope >= 0:
        raise MeasureError("the error grows instead of settling")
    return float(-1 / slope)


def overshoot(time, value, start):
    """Overshoot beyond the final value after `start`, as a fraction of the step."""
    time = np.real(_finite("time", time))
    value = np.real(_finite("value", value))
    after = value[time >= start]
    if len(after) < 10:
        raise MeasureError("fewer than 10 points after the step")
    step = after[-1] - after[0]
    if step == 0:
        raise MeasureError("the output does not move")
    beyond = (after - after[-1]) / step
    return float(max(0.0, beyond.max()))


def headroom(vds, vdsat):
    """|VDS| - |vdsat| of each device, by name."""
    if set(vds) != set(vdsat):
        raise MeasureError(f"devices differ: {sorted(set(vds) ^ set(vdsat))}")
    return {name: abs(vds[name]) - abs(vdsat[name]) for name in vds}


def rise_time(time, value, fraction=0.9):
    """First time the value reaches `fraction` of its final value."""
    time = np.real(_finite("time", time))
    value = np.real(_finite("value", value))
    final = value[-1]
    if final <= 0:
        raise MeasureError("the final value is not positive")
    reached = np.nonzero(value >= fraction * final)[0]
    return float(time[reached[0]])


def step_gain_db(output, step):
    """Closed-loop gain of a step, from the output's first and last samples."""
    output = np.real(_finite("output", output))
    if len(output) < 2:
        raise MeasureError("fewer than 2 points in the step")
    if not step > 0:
        raise MeasureError(f"input step {step!r} V is not positive")
    moved = abs(output[-1] - output[0])
    if moved == 0:
        raise MeasureError("the output does not move")
    return float(20 * math.log10(moved / step))


def farthest(values, target):
    """The value farthest from `target`."""
    values = [float(value) for value in _finite("values", values)]
    return max(values, key=lambda value: abs(value - target))


def tail_mean(time, value, span):
    """Time-weighted mean of the last `span` seconds."""
    time = np.real(_finite("time", time))
    value = np.real(_finite("value", value))
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    chosen = time >= time[-1] - span
    if chosen.sum() < 10:
        raise MeasureError(f"fewer than 10 points in the last {span:g} s")
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))
