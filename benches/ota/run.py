import argparse
import importlib.util
import math
import string
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from konlay.sizing import bridge, budgets, spice  # noqa: E402
import measure  # noqa: E402

NETLIST = ROOT / "blocks" / "ota" / "ota.spice"
TABLE = ROOT / "doc" / "ota_table.md"
GENERATOR = "python3 benches/ota/run.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
STACK = {  # device: model
    "xmpt": "sg13_hv_pmos", "xmp1": "sg13_hv_pmos", "xmpc1": "sg13_hv_pmos",
    "xmnc1": "sg13_hv_nmos", "xmn1": "sg13_hv_nmos", "xmnt": "sg13_hv_nmos",
}
CASCODES = ("xmpc1", "xmnc1")


def _sizing():
    spec = importlib.util.spec_from_file_location("ccia_sizing", ROOT / "blocks" / "ccia" / "sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SIZING = _sizing()
DESIGN = SIZING.Design()

STEP = 2e-3           # V, differential input step
FEEDBACK = 1e12       # Ohm, the bench's stand-in for the pseudo-resistors


def deck(name, corner, netlist=NETLIST, half=STEP / 2):
    saves = []
    for device, model in STACK.items():
        saves += [f"@n.xota.{device}.n{model}[{parameter}]" for parameter in ("vds", "vdss", "gm", "cgg", "ids")]
    text = (HERE / f"{name}.sp").read_text()
    return string.Template(text).substitute(header=spice.header(corner), ota=str(netlist), bench=str(HERE),
                                            saves=" ".join(saves), half=f"{half:g}")


BENCHES = ("op", "loop", "step", "offset", "noise", "otanoise", "cmfb", "startup")
OFFSET = 20e-3        # V of electrode offset on channel 1, which the input chopper turns into a step
TIMES = {}


def simulate(name, corner, work, netlist=NETLIST, bench=None, **values):
    started = time.perf_counter()
    traces = spice.run(deck(bench or name, corner, netlist, **values), Path(work) / corner / name, name)
    TIMES.setdefault(corner, {})[name] = time.perf_counter() - started
    return traces


def _value(traces, key):
    if key not in traces:
        raise measure.MeasureError(f"no trace {key} in the run")
    return float(np.real(traces[key][0]))


def characterise(corner, work, netlist=NETLIST):
    figures = {}

    # OPERATING POINT
    point = simulate("op", corner, work, netlist)
    figures["avdd_ua"] = -_value(point, "i(vdd)") * 1e6
    figures["output_cm_v"] = _value(point, "yp")
    vds = {device: _value(point, f"xota.{device}.vds") for device in STACK}
    vdsat = {device: _value(point, f"xota.{device}.vdss") for device in STACK}
    for device, margin in measure.headroom(vds, vdsat).items():
        figures[f"headroom_{device}_mv"] = (margin - (DESIGN.swing if device in CASCODES else 0.0)) * 1e3
    gm = _value(point, "xota.xmp1.gm") + _value(point, "xota.xmn1.gm")
    cp = _value(point, "xota.xmp1.cgg") + _value(point, "xota.xmn1.cgg")
    figures["branch_ua"] = abs(_value(point, "xota.xmp1.ids")) * 1e6
    figures["gm_us"] = gm * 1e6
    figures["cp_ff"] = cp * 1e15
    cin, c1, c2, c3 = (count * DESIGN.unit for count in (DESIGN.cin_units, DESIGN.c1_units,
                                                           DESIGN.c2_units, DESIGN.c3_units))
    beta = bridge.beta(2 * cin, cp, c1, c2, c3)
    figures["beta_inverse"] = 1 / beta

    # OPEN LOOP
    loop = simulate("loop", corner, work, netlist)
    frequency = np.real(loop["frequency"])
    gain = loop["yp"] - loop["yn"]
    figures["a0_db"], _phase = measure.gain_phase(frequency, gain, frequency[0])
    for at in (10e3, 20e3, 60e3):
        figures[f"a_{at / 1e3:g}k_db"], figures[f"phase_{at / 1e3:g}k_deg"] = measure.gain_phase(frequency, gain, at)
    figures["gbw_mhz"] = measure.crossing(frequency, gain)[0] / 1e6
    figures["gbw_20k_mhz"] = 10 ** (measure.gain_phase(frequency, gain, 20e3)[0] / 20) * 20e3 / 1e6
    crossover, margin = measure.crossing(frequency, gain, beta)
    figures["loop_crossover_khz"] = crossover / 1e3
    figures["phase_margin_deg"] = margin
    for at in (20e3, 60e3):
        figures[f"loop_{at / 1e3:g}k"] = 10 ** (measure.gain_phase(frequency, gain, at)[0] / 20) * beta
    magnitude, phase = measure.gain_phase(frequency, gain, 20e3)
    loop20 = 10 ** (magnitude / 20) * beta * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
    figures["loop_error_db"] = 20 * math.log10(abs(1 / (1 + 1 / loop20)))

    # CLOSED-LOOP STEP
    step = simulate("step", corner, work, netlist)
    seconds = np.real(step["time"])
    output = np.real(step["yp"] - step["yn"])
    figures["tau_ns"] = measure.settling_tau(seconds, output, 1e-6 + 2e-9) * 1e9
    tau = figures["tau_ns"] * 1e-9
    losses = [budgets.settling_loss(tau, frequency, 1 / DESIGN.clock) for frequency in (DESIGN.f1, DESIGN.f2)]
    figures["systematic_pct"] = budgets.systematic(*losses) * 100
    figures["closed_gain_db"] = 20 * math.log10(abs(output[-1] - output[0]) / STEP)

    # ELECTRODE OFFSET: each chopper edge steps channel 1's input by twice the offset
    offset = simulate("offset", corner, work, netlist, bench="step", half=OFFSET)
    output = np.real(offset["yp"] - offset["yn"])
    figures["offset_step_v"] = abs(output[-1] - output[0])

    # NOISE
    for name, key in (("noise", "noise"), ("otanoise", "ota_noise")):
        spectrum = simulate(name, corner, work, netlist)
        frequency = np.real(spectrum["frequency"])
        density = np.abs(spectrum["inoise_spectrum"]) * 1e9
        for at in (1e3, 1e4):
            figures[f"{key}_{at / 1e3:g}k_nv"] = float(np.interp(math.log10(at), np.log10(frequency), density))

    # COMMON-MODE LOOP
    common = simulate("cmfb", corner, work, netlist)
    seconds = np.real(common["time"])
    level = np.real(common["yp"] + common["yn"]) / 2
    figures["cm_push_mv"] = (level.max() - level[0]) * 1e3
    figures["cm_overshoot_pct"] = measure.overshoot(seconds, level, 3e-6 + 2e-9) * 100
    figures["cm_tau_ns"] = measure.settling_tau(seconds, level, 3e-6 + 2e-9) * 1e9

    # START-UP
    start = simulate("startup", corner, work, netlist)
    seconds = np.real(start["time"])
    current = -np.real(start["i(vdd)"])
    figures["startup_ua"] = current[-1] * 1e6
    figures["startup_us"] = measure.rise_time(seconds, current) * 1e6
    figures["startup_cm_v"] = float(np.real(start["yp"][-1] + start["yn"][-1]) / 2)
    figures["startup_error_pct"] = (figures["startup_ua"] / figures["avdd_ua"] - 1) * 100
    return figures


# item, measured figure, sizing figure, unit, low, high
ROWS = [
    ("AVDD current", "avdd_ua", "avdd_ua", "uA", None, 30.0),
    ("branch current", "branch_ua", "branch_ua", "uA", None, None),
    ("Gm per side", "gm_us", "gm_us", "uS", None, None),
    ("Cp, OTA input", "cp_ff", "cp_ff", "fF", None, None),
    ("1/beta", "beta_inverse", "beta_inverse", "", None, 300.0),
    ("DC gain", "a0_db", "a0_db", "dB", None, None),
    ("gain at 10 kHz", "a_10k_db", None, "dB", None, None),
    ("phase at 10 kHz", "phase_10k_deg", None, "deg", None, None),
    ("gain at 20 kHz", "a_20k_db", None, "dB", None, None),
    ("phase at 20 kHz", "phase_20k_deg", None, "deg", None, None),
    ("gain at 60 kHz", "a_60k_db", None, "dB", None, None),
    ("phase at 60 kHz", "phase_60k_deg", None, "deg", None, None),
    ("GBW from the gain at 20 kHz", "gbw_20k_mhz", "gbw_mhz", "MHz", None, None),
    ("unity-gain frequency", "gbw_mhz", "gbw_mhz", "MHz", None, None),
    ("loop crossover in the CCIA's beta", "loop_crossover_khz", None, "kHz", None, None),
    ("phase margin", "phase_margin_deg", None, "deg", 60.0, None),
    ("loop gain magnitude at 20 kHz", "loop_20k", "loop_20k", "", None, None),
    ("loop gain magnitude at 60 kHz", "loop_60k", "loop_60k", "", None, None),
    ("gain error of the 20 kHz fundamental", "loop_error_db", "loop_error_db", "dB", -0.3, 0.3),
    ("closed-loop tau", "tau_ns", "tau_ns", "ns", None, None),
    ("systematic (G1 - G2)/G1 from tau", "systematic_pct", "systematic_pct", "%", -0.3, 0.3),
    ("closed-loop gain, channel 1", "closed_gain_db", None, "dB", 39.5, 40.33),
    ("Y step for a 20 mV electrode offset on channel 1 (ideal 4 V)", "offset_step_v", None, "V", 3.96, None),
    ("OTA input noise at 1 kHz", "ota_noise_1k_nv", None, "nV/rtHz", None, None),
    ("OTA input noise at 10 kHz", "ota_noise_10k_nv", "ota_noise_nv", "nV/rtHz", None, None),
    ("channel 1 input noise at 1 kHz", "noise_1k_nv", None, "nV/rtHz", None, None),
    ("channel 1 input noise at 10 kHz", "noise_10k_nv", "ota_referred_nv", "nV/rtHz", None, 60.0),
    ("output common mode", "output_cm_v", None, "V", 1.55, 1.75),
    ("common-mode push, 1 uA a side", "cm_push_mv", None, "mV", None, None),
    ("common-mode overshoot", "cm_overshoot_pct", None, "%", None, 25.0),
    ("common-mode settling tau", "cm_tau_ns", None, "ns", None, None),
    ("headroom, pmos tail", "headroom_xmpt_mv", "headroom_tail_p_mv", "mV", 0.0, None),
    ("headroom, pmos input", "headroom_xmp1_mv", "headroom_input_p_mv", "mV", 0.0, None),
    ("headroom, pmos cascode at Y + 0.2 V", "headroom_xmpc1_mv", "headroom_cascode_p_mv", "mV", 0.0, None),
    ("headroom, nmos cascode at Y - 0.2 V", "headroom_xmnc1_mv", "headroom_cascode_n_mv", "mV", 0.0, None),
    ("headroom, nmos input", "headroom_xmn1_mv", "headroom_input_n_mv", "mV", 0.0, None),
    ("headroom, nmos tail", "headroom_xmnt_mv", "headroom_tail_n_mv", "mV", 0.0, None),
    ("start-up time to 90 % of the current", "startup_us", None, "us", None, None),
    ("current after start-up against the operating point", "startup_error_pct", None, "%", -2.0, 2.0),
]

# Rows known to fail, and why; they are printed as listed misses and fail nothing
MISSES = {
    "offset_step_v": "case C1 of doc/design_review.rst: the chopped offset swings Y by twice the gain times the "
                     "offset, and the OTA has 0.2 V of swing a side; it needs the DC servo loop of doc/ccia.rst, "
                     "which is not built yet",
}

# Why a measured figure differs from the sizing by more than 20 %
REASONS = {
    "gbw_mhz": "the nmos cascode's 1024 um2 of gate puts a pole near 10 MHz on its source, so above it only the "
               "pmos half of Gm drives Y; the loop crosses over near 0.33 MHz, far below that pole",
    "tau_ns": "the loop crosses over about 12 % below the sizing's beta times GBW, and the second pole at the "
              "nmos cascode's source slows the step by another 8 %",
    "loop_error_db": "both are a few hundredths of a dB, and the loop gain at 20 kHz is 13 % below the sizing's",
    "systematic_pct": "exponential in tau/T_hold, so a 20 % slower tau more than doubles it; still well inside 0.3 %",
    "headroom_xmp1_mv": "the sizing assumed the cascode bias holds each input 0.1 V over vdsat; the pmos diode "
                        "that sets VCP gives more",
    "headroom_xmn1_mv": "as for the pmos input; the nmos diode gives less at ss_cold and more at ff_hot",
    "headroom_xmpc1_mv": "takes what the pmos input leaves",
    "headroom_xmnc1_mv": "takes what the nmos input leaves",
}


def table(results, design_figures, times):
    lines = [f"<!-- generated by {GENERATOR}; do not edit -->", "",
             f"Made by `{GENERATOR}` on blocks/ota/ota.spice, which xschem writes from blocks/ota/ota.sch. "
             "Beside each measured figure stands the sizing's (blocks/ccia/design_table.md) at the same corner.", "",
             "| item | " + " | ".join(CORNERS) + " | sizing " + " | sizing ".join(CORNERS)
             + " | largest difference | unit | limit | verdict | reason |",
             "|---|" + "---|" * (2 * len(CORNERS) + 5)]
    failures = []
    for item, key, sizing_key, unit, low, high in ROWS:
        measured = [results[corner][key] for corner in CORNERS]
        sized = [design_figures[corner][sizing_key] for corner in CORNERS] if sizing_key else None
        difference = ""
        reason = ""
        if sized:
            worst = max((abs(m / s - 1) for m, s in zip(measured, sized) if s), default=0.0)
            difference = f"{worst * 100:.0f} %"
            if worst > 0.2:
                reason = REASONS.get(key, "") or "no reason found yet"
        verdict = ""
        if low is not None or high is not None:
            failed = [corner for corner, value in zip(CORNERS, measured)
                      if budgets.verdict(value, low, high) != "meets"]
            verdict = "meets" if not failed else "FAILS at " + ", ".join(failed)
            if failed and key in MISSES:
                verdict += " (listed miss)"
                reason = MISSES[key]
            else:
                failures += [f"{item} at {corner}" for corner in failed]
        limit = ("" if low is None and high is None else f"{low:g} to {high:g}" if low is not None and high is not None
                 else f">= {low:g}" if low is not None else f"<= {high:g}")
        cells = [_format(value) for value in measured] + ([_format(value) for value in sized] if sized else [""] * len(CORNERS))
        lines.append(f"| {item} | " + " | ".join(cells) + f" | {difference} | {unit} | {limit} | {verdict} | {reason} |")
    lines += ["", "Run time of each bench, in seconds, on one thread:", "",
              "| bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench in BENCHES:
        lines.append(f"| {bench} | " + " | ".join(f"{times[corner][bench]:.1f}" for corner in CORNERS) + " |")
    return "\n".join(lines) + "\n", failures


def _format(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def design_figures():
    figures = {corner: SIZING.evaluate(DESIGN, corner) for corner in CORNERS}
    for values in figures.values():
        values["ota_referred_nv"] = values["ota_noise_nv"] * values["noise_gain"]
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterises the OTA at every corner and writes its table.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--work", default="build/benches/ota")
    parser.add_argument("--out", default=str(TABLE))
    options = parser.parse_args(arguments)
    results = {corner: characterise(corner, options.work, options.netlist) for corner in CORNERS}
    text, failures = table(results, design_figures(), TIMES)
    Path(options.out).write_text(text)
    print(text)
    for key, why in MISSES.items():
        print(f"listed miss: {key}: {why}")
    for failure in failures:
        print(f"not met: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
