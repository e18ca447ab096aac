import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fft  # noqa: E402

INTEGRATORS = ("v(xdut.xservo1.oa)", "v(xdut.xservo1.ob)", "v(xdut.xservo2.oa)", "v(xdut.xservo2.ob)")
BIAS = ("v(xdut.vcml)", "v(xdut.rg)", "v(xdut.xservobias.pb)", "v(xdut.xservobias.nb)")
WINDOW = "v(xdut.fast)"
RAIL_MARGIN = 0.3         # V, an integrator output nearer a rail than this when the window opens voids the run
BIAS_SHARE = 0.05         # of a bias node's DC level, at the window's opening
STEADY_SHARE = 0.01       # of a bias node's DC level, its drift over the run's last STEADY_SPAN
STEADY_SPAN = 1e-3        # s
WINDOW_GAIN = 10.0        # Cin over C1, the gain while M sits on S
F1_DRIVE = "v(xdut.c1s)"


class ServoStateError(ValueError):
    pass


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        if bool(above[k + 1]) != rising:
            continue
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        found.append(time[k] + fraction * (time[k + 1] - time[k]))
    return found


def window_edges(traces, supply):
    """The fast-settling window's opening and closing, from the fast resistor's gate."""
    time = fft.trace(traces, "time")
    gate = fft.trace(traces, WINDOW)
    opening = crossings(time, gate, supply / 2, True)
    if not opening:
        raise ServoStateError("the fast-settling window never opens (FAST never rises)")
    closing = [moment for moment in crossings(time, gate, supply / 2, False) if moment > opening[0]]
    return opening[0], (closing[0] if closing else None)


def guard(traces, supply, bias=BIAS, integrators=INTEGRATORS):
    """Voids a run whose servos are not at work when the window opens.

    Every integrator output must lie at least RAIL_MARGIN from both rails, and every bias node within
    BIAS_SHARE of its DC level, which is its level at the run's end. A bias node that still drifts
    over the run's last STEADY_SPAN has no DC level to be judged against, and voids the run too.
    Returns the opening's time."""
    time = fft.trace(traces, "time")
    opening, _closing = window_edges(traces, supply)
    for name in integrators:
        level = float(np.interp(opening, time, fft.trace(traces, name)))
        if not RAIL_MARGIN <= level <= supply - RAIL_MARGIN:
            raise ServoStateError(f"{name} sits at {level:.3f} V when the window opens at {opening * 1e6:.1f} us, "
                                  f"within {RAIL_MARGIN} V of a rail: the run is void")
    if time[-1] - time[0] < STEADY_SPAN:
        raise ServoStateError(f"the run is shorter than {STEADY_SPAN * 1e3:g} ms, so no bias node has a DC level")
    for name in bias:
        values = fft.trace(traces, name)
        final = float(values[-1])
        earlier = float(np.interp(time[-1] - STEADY_SPAN, time, values))
        if final <= 0 or abs(final - earlier) > STEADY_SHARE * final:
            raise ServoStateError(f"{name} moves from {earlier:.4f} V to {final:.4f} V over the run's last "
                                  f"{STEADY_SPAN * 1e3:g} ms, so it has no DC level: the run is void")
        level = float(np.interp(opening, time, values))
        if abs(level - final) > BIAS_SHARE * final:
            raise ServoStateError(f"{name} sits at {level:.4f} V when the window opens, more than "
                                  f"{BIAS_SHARE:.0%} from its DC level of {final:.4f} V: the run is void")
    return opening


def residual(traces, supply, positive, negative):
    """The input offset that the window leaves, in V: the mean differential output over the last whole
    f1 period before the window closes, over the window's gain. The other channel's cross term sums to
    zero over every f1 period."""
    time = fft.trace(traces, "time")
    _opening, closing = window_edges(traces, supply)
    if closing is None:
        raise ServoStateError("the fast-settling window never closes (FAST never falls)")
    rises = [moment for moment in crossings(time, fft.trace(traces, F1_DRIVE), supply / 2, True) if moment < closing]
    if len(rises) < 2:
        raise ServoStateError("fewer than two f1 periods before the window closes")
    start, end = closing - (rises[-1] - rises[-2]), closing
    values = fft.trace(traces, positive) - fft.trace(traces, negative)
    chosen = (time >= start) & (time <= end)
    if chosen.sum() < 2:
        raise ServoStateError("fewer than two points in the last f1 period of the window")
    grid = np.linspace(start, end, 4001)
    return float(np.mean(np.interp(grid, time, values))) / WINDOW_GAIN


def excursion(traces, name, level, start, end=None):
    """Largest distance of a trace from a level between two moments (to the run's end without one)."""
    time = fft.trace(traces, "time")
    values = fft.trace(traces, name)
    chosen = (time >= start) & (time <= (time[-1] if end is None else end))
    if chosen.sum() < 2:
        raise ServoStateError(f"fewer than two points of {name} in the span")
    return float(np.max(np.abs(values[chosen] - level)))
