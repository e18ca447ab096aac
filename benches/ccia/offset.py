import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import fft  # noqa: E402
import partition  # noqa: E402
import servo_state  # noqa: E402
from konlay.sizing import spice  # noqa: E402

# name, offset on channel 1, offset on channel 2 (V, differential)
CASES = [
    ("ch1_plus", 50e-3, 0.0),
    ("ch1_minus", -50e-3, 0.0),
    ("ch2_plus", 0.0, 50e-3),
    ("ch2_minus", 0.0, -50e-3),
    ("both_plus", 50e-3, 50e-3),
    ("both_minus", -50e-3, -50e-3),
]
LOW, HIGH = 39.5, 40.5      # dB, the gain rows' bounds
SWING = 0.2                 # V, Y's allowed excursion from its quiet level on each side


class OffsetError(RuntimeError):
    pass


def case_deck(deck, first, second):
    """The bench deck with one case's offsets in place of its .param line."""
    text, count = re.subn(r"^\.param\s+off1=\S+\s+off2=\S+\s*$", f".param off1={first:.6g} off2={second:.6g}",
                          deck, flags=re.M | re.I)
    if count != 1:
        raise OffsetError(f"the offset deck holds {count} '.param off1= off2=' lines, expected one")
    return text


def excursion(time, values, level, start):
    """Largest distance of a trace from its quiet level, from start to the end of the run."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    chosen = time >= start
    if chosen.sum() < 2:
        raise OffsetError("fewer than two points after the window's start")
    if not np.all(np.isfinite(values[chosen])):
        raise OffsetError("a trace holds a value that is not finite")
    return float(np.max(np.abs(values[chosen] - level)))


def margin(value):
    return min(value - LOW, HIGH - value)


def worst(results):
    """The case of each channel whose gain lies nearest a bound or furthest past it.

    Every case must be present, because a case that did not run is not a pass."""
    missing = [name for name, _first, _second in CASES if name not in results]
    if missing:
        raise OffsetError(f"no result for case {', '.join(missing)}")
    found = {}
    for key in ("gain_ch1_db", "gain_ch2_db"):
        name = min((case for case, _first, _second in CASES), key=lambda case: margin(results[case][key]))
        found[key] = (name, results[name][key], margin(results[name][key]) >= 0)
    return found


def figures(traces, tone, window, settle, quiet, supply):
    """Both gains, Y's excursions per side in the window and after it, and the offset that the window leaves."""
    opening = servo_state.guard(traces, supply)
    _opening, closing = servo_state.window_edges(traces, supply)
    if closing is None:
        raise OffsetError("the fast-settling window never closes")
    values = fft.tone_figures(traces, tone, window, settle)
    time = fft.trace(traces, "time")
    found = {"gain_ch1_db": values["gain_ch1_db"], "gain_ch2_db": values["gain_ch2_db"]}
    for side in ("yp", "yn"):
        found[f"{side}_excursion_v"] = excursion(time, fft.trace(traces, f"v(xdut.{side})"), quiet, closing)
        found[f"{side}_window_excursion_v"] = servo_state.excursion(traces, f"v(xdut.{side})", quiet, opening, closing)
    for channel in (1, 2):
        found[f"residual_ch{channel}_uv"] = 1e6 * servo_state.residual(traces, supply, f"v(out{channel}p)",
                                                                       f"v(out{channel}n)")
    return found


def run_case(header, cells, deck, replays, folder, seed, case):
    name, first, second = case
    analog = folder / name
    if analog.exists():
        shutil.rmtree(analog)
    text = partition.analog_deck(header, cells, case_deck(deck, first, second), *replays)
    seconds = partition.ngspice(text, analog, "offset", seed)
    print(f"offset.py: case {name} {seconds:.0f} s", file=sys.stderr)
    return fft.read_raw(analog / "offset.raw")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the CCIA tone bench with electrode offsets, six cases.")
    parser.add_argument("--tone", type=float, required=True, help="Hz")
    parser.add_argument("--window", type=float, required=True, help="s")
    parser.add_argument("--settle", type=float, required=True, help="s before the window")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    results = {}
    try:
        header, cells = partition.header_text(), partition.cells_text()
        deck = (HERE / "offset.sp").read_text()
        quiet = float(os.environ.get("SIGNOFF_VDD") or "nan") / 2
        if not np.isfinite(quiet):
            raise OffsetError("SIGNOFF_VDD is not set")
        # The divider's record depends on CLK and RSTN alone, which the tone bench shares.
        replay_text = partition.cached_record(header, cells, deck, folder / "divider", seed, False)
        por_text = partition.cached_por(header, cells, deck, replay_text, folder / "por", seed, False)
        for case in CASES:
            traces = run_case(header, cells, deck, (replay_text, por_text), folder, seed, case)
            results[case[0]] = figures(traces, options.tone, options.window, options.settle, quiet, 2 * quiet)
        verdict = worst(results)
    except (OffsetError, servo_state.ServoStateError, partition.PartitionError, fft.FftError, spice.SpiceError, OSError) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    for name, _first, _second in CASES:
        values = results[name]
        print(f"offset.py: {name}: " + ", ".join(f"{key} {value:.4f}" for key, value in values.items()),
              file=sys.stderr)
        for key in ("gain_ch1_db", "gain_ch2_db", "yp_excursion_v", "yn_excursion_v", "yp_window_excursion_v",
                    "yn_window_excursion_v", "residual_ch1_uv", "residual_ch2_uv"):
            print(f"{key} = {values[key]:.6g}")
    for key, (name, value, inside) in verdict.items():
        print(f"offset.py: worst {key} is {value:.4f} in case {name}, {'inside' if inside else 'outside'} "
              f"{LOW} to {HIGH} dB", file=sys.stderr)
    print(f"y_excursion_v = {max(max(v['yp_excursion_v'], v['yn_excursion_v']) for v in results.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
