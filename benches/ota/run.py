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

from konlay.sizing import bridge, budgets, cp as capacitance, passives, spice  # noqa: E402
import measure  # noqa: E402

NETLIST = ROOT / "blocks" / "ota" / "ota.spice"
TABLE = ROOT / "doc" / "ota_table.md"
GENERATOR = "python3 benches/ota/run.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
STACK = {  # device: model, both sides of the stack
    "xmpt": "sg13_hv_pmos", "xmp1": "sg13_hv_pmos", "xmp2": "sg13_hv_pmos", "xmpc1": "sg13_hv_pmos",
    "xmpc2": "sg13_hv_pmos", "xmnc1": "sg13_hv_nmos", "xmnc2": "sg13_hv_nmos", "xmn1": "sg13_hv_nmos",
    "xmn2": "sg13_hv_nmos", "xmnt": "sg13_hv_nmos",
}
HEADROOM = {  # figure: devices whose least headroom it reports
    "tail_p": ("xmpt",), "input_p": ("xmp1", "xmp2"), "cascode_p": ("xmpc1", "xmpc2"),
    "cascode_n": ("xmnc1", "xmnc2"), "input_n": ("xmn1", "xmn2"), "tail_n": ("xmnt",),
}
# input device: its cascode, whose source is the input's drain
CASCODE_OF = {"xmp1": "xmpc1", "xmn1": "xmnc1"}
SAVED = ("vds", "vdss", "gm", "gmb", "cgg", "cgd", "cgsol", "cgdol", "ids")


def _sizing():
    spec = importlib.util.spec_from_file_location("ccia_sizing", ROOT / "blocks" / "ccia" / "sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SIZING = _sizing()
DESIGN = SIZING.Design()

STEP = 2e-3           # V, differential input step
FULL_STEP = 8e-3      # V, the edge that takes Y from one end of its swing to the other
FEEDBACK = 1e12       # Ohm, the bench's stand-in for the pseudo-resistors


def cmim_scale(corner):
    rows = passives.load()
    return rows[corner]["cmim_f"] / rows["tt"]["cmim_f"]


def deck(name, corner, netlist=NETLIST, half=STEP / 2, shift=0.0):
    saves = [f"@n.xota.{device}.n{model}[{parameter}]" for device, model in STACK.items() for parameter in SAVED]
    header = f"{spice.header(corner)}\n.param cmim={cmim_scale(corner):.6g} shift={shift:g}"
    text = (HERE / f"{name}.sp").read_text()
    return string.Template(text).substitute(header=header, ota=str(netlist), bench=str(HERE),
                                            saves=" ".join(saves), half=f"{half:g}")


BENCHES = ("op", "cp", "swing_high", "swing_low", "loop", "loop_high", "loop_low", "step", "full_step",
           "offset", "noise", "otanoise", "cmfb", "startup")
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


def _point(traces):
    """Each saved device parameter of an operating point, by device."""
    return {device: {parameter: _value(traces, f"xota.{device}.{parameter}") for parameter in SAVED}
            for device in STACK}


def input_capacitance(devices):
    """Capacitance on one S: both input gates with their overlaps, and Cgd times (1 + the drain's gain)."""
    total = 0.0
    for name, cascode in CASCODE_OF.items():
        device = devices[name]
        drain_gain = device["gm"] / (devices[cascode]["gm"] + devices[cascode]["gmb"])
        total += (device["cgg"] + device["cgsol"] + device["cgdol"]
                  + (device["cgd"] + device["cgdol"]) * drain_gain)
    return total


def check_held(yp, yn, shift, tolerance=1e-3):
    """Refuses an operating point whose Y is not where the returns hold it.

    ngspice's fallbacks after a failed Newton can end on another solution of the circuit.
    """
    if abs((yp - yn) - 2 * shift) > tolerance:
        raise measure.MeasureError(f"Y sits {(yp - yn) * 1e3:.1f} mV apart, not the {2 * shift * 1e3:.0f} mV "
                                   "the returns hold it at")


def least_headroom(stacks):
    """The least VDS - vdsat of each group of HEADROOM over every operating point given."""
    margins = {}
    for stack in stacks:
        missing = [device for members in HEADROOM.values() for device in members if device not in stack]
        if missing:
            raise measure.MeasureError(f"no operating point of {', '.join(missing)}")
        found = measure.headroom({device: stack[device]["vds"] for device in stack},
                                 {device: stack[device]["vdss"] for device in stack})
        for device, margin in found.items():
            margins.setdefault(device, []).append(margin)
    if not margins:
        raise measure.MeasureError("no operating point to take the headroom from")
    return {group: min(min(margins[device]) for device in members) for group, members in HEADROOM.items()}


def characterise(corner, work, netlist=NETLIST):
    figures = {}
    swing = DESIGN.swing

    # QUIET OPERATING POINT
    point = simulate("op", corner, work, netlist)
    devices = _point(point)
    figures["avdd_ua"] = -_value(point, "i(vdd)") * 1e6
    figures["output_cm_v"] = (_value(point, "yp") + _value(point, "yn")) / 2
    figures["cm_error_mv"] = (figures["output_cm_v"] - _value(point, "xota.vcm")) * 1e3
    gm = devices["xmp1"]["gm"] + devices["xmn1"]["gm"]
    cp = input_capacitance(devices)
    figures["branch_ua"] = abs(devices["xmp1"]["ids"]) * 1e6
    figures["gm_us"] = gm * 1e6
    figures["cp_ff"] = cp * 1e15
    sides = capacitance.capacitance(simulate("cp", corner, work, netlist))
    figures["cp_ac_ff"] = (sides["sp"] + sides["sn"]) / 2 * 1e15
    unit = DESIGN.unit * cmim_scale(corner)
    cin, c1, c2, c3 = (count * unit for count in (DESIGN.cin_units, DESIGN.c1_units, DESIGN.c2_units, DESIGN.c3_units))
    beta = bridge.beta(2 * cin, cp, c1, c2, c3)
    figures["beta_inverse"] = 1 / beta

    # Y HELD AT THE SWING, both ways round
    stacks, levels = [], []
    for name, shift in (("swing_high", swing), ("swing_low", -swing)):
        held = simulate(name, corner, work, netlist, bench="op", shift=shift)
        check_held(_value(held, "yp"), _value(held, "yn"), shift)
        levels.append((_value(held, "yp") + _value(held, "yn")) / 2)
        stacks.append(_point(held))
    for group, margin in least_headroom(stacks).items():
        figures[f"headroom_{group}_mv"] = margin * 1e3
    figures["swing_cm_v"] = measure.farthest(levels, DESIGN.common_mode)

    # OPEN LOOP, quiet and at the swing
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
    held_dc, held_20k = [], []
    for name, shift in (("loop_high", swing), ("loop_low", -swing)):
        held = simulate(name, corner, work, netlist, bench="loop", shift=shift)
        held_frequency = np.real(held["frequency"])
        held_gain = held["yp"] - held["yn"]
        held_dc.append(measure.gain_phase(held_frequency, held_gain, held_frequency[0])[0])
        held_20k.append(measure.gain_phase(held_frequency, held_gain, 20e3)[0])
    figures["swing_a0_db"] = min(held_dc)
    figures["swing_a_20k_db"] = min(held_20k)

    # CLOSED-LOOP STEPS: a small one from the quiet point, and the full edge across the swing
    step = simulate("step", corner, work, netlist)
    seconds = np.real(step["time"])
    output = np.real(step["yp"] - step["yn"])
    figures["tau_ns"] = measure.settling_tau(seconds, output, 1e-6 + 2e-9) * 1e9
    tau = figures["tau_ns"] * 1e-9
    losses = [budgets.settling_loss(tau, frequency, 1 / DESIGN.clock) for frequency in (DESIGN.f1, DESIGN.f2)]
    figures["systematic_pct"] = budgets.systematic(*losses) * 100
    figures["closed_gain_db"] = measure.step_gain_db(output, STEP)
    full = simulate("full_step", corner, work, netlist, bench="step", half=FULL_STEP / 2, shift=-swing)
    figures["full_gain_db"] = measure.step_gain_db(np.real(full["yp"] - full["yn"]), FULL_STEP)
    figures["full_gain_error_db"] = figures["full_gain_db"] - figures["closed_gain_db"]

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

    # START-UP: the mean over the last 20 us, because trapezoidal ringing alternates sample to sample
    start = simulate("startup", corner, work, netlist)
    seconds = np.real(start["time"])
    current = -np.real(start["i(vdd)"])
    figures["startup_ua"] = measure.tail_mean(seconds, current, 20e-6) * 1e6
    figures["startup_us"] = measure.rise_time(seconds, current) * 1e6
    figures["startup_error_pct"] = (figures["startup_ua"] / figures["avdd_ua"] - 1) * 100
    return figures


# item, measured figure, sizing figure, unit, low, high
ROWS = [
    ("AVDD current", "avdd_ua", "avdd_ua", "uA", None, 30.0),
    ("branch current", "branch_ua", "branch_ua", "uA", None, None),
    ("Gm per side", "gm_us", "gm_us", "uS", None, None),
    ("Cp, OTA input, with overlaps and the Miller factor of Cgd", "cp_ff", "cp_ff", "fF", None, None),
    ("Cp from an .ac run, S driven, Y at AC ground", "cp_ac_ff", "cp_ff", "fF", None, None),
    ("1/beta", "beta_inverse", "beta_inverse", "", None, 300.0),
    ("DC gain", "a0_db", "a0_db", "dB", None, None),
    ("DC gain with Y held at the swing", "swing_a0_db", None, "dB", None, None),
    ("gain at 10 kHz", "a_10k_db", None, "dB", None, None),
    ("phase at 10 kHz", "phase_10k_deg", None, "deg", None, None),
    ("gain at 20 kHz", "a_20k_db", None, "dB", None, None),
    ("gain at 20 kHz with Y held at the swing", "swing_a_20k_db", None, "dB", None, None),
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
    ("closed-loop gain, channel 1, 2 mV step", "closed_gain_db", None, "dB", 39.5, 40.33),
    ("closed-loop gain, channel 1, 8 mV step across the swing", "full_gain_db", None, "dB", 39.5, 40.33),
    ("full-step gain against the small step", "full_gain_error_db", None, "dB", -0.03, 0.03),
    ("Y step for a 20 mV electrode offset on channel 1 (ideal 4 V)", "offset_step_v", None, "V", 3.96, None),
    ("OTA input noise at 1 kHz", "ota_noise_1k_nv", None, "nV/rtHz", None, None),
    ("OTA input noise at 10 kHz", "ota_noise_10k_nv", "ota_noise_nv", "nV/rtHz", None, None),
    ("channel 1 input noise at 1 kHz", "noise_1k_nv", None, "nV/rtHz", None, None),
    ("channel 1 input noise at 10 kHz", "noise_10k_nv", "ota_referred_nv", "nV/rtHz", None, 60.0),
    ("output common mode, quiet", "output_cm_v", None, "V", 1.55, 1.75),
    ("quiet output common mode against VCM", "cm_error_mv", None, "mV", -20.0, 20.0),
    ("output common mode with Y held at the swing", "swing_cm_v", None, "V", 1.55, 1.75),
    ("common-mode push, 0.1 uA a side", "cm_push_mv", None, "mV", None, None),
    ("common-mode overshoot", "cm_overshoot_pct", None, "%", None, 25.0),
    ("common-mode settling tau", "cm_tau_ns", None, "ns", None, None),
    ("headroom at the swing, pmos tail", "headroom_tail_p_mv", "headroom_tail_p_mv", "mV", 0.0, None),
    ("headroom at the swing, pmos input", "headroom_input_p_mv", "headroom_input_p_mv", "mV", 0.0, None),
    ("headroom at the swing, pmos cascode", "headroom_cascode_p_mv", "headroom_cascode_p_mv", "mV", 0.0, None),
    ("headroom at the swing, nmos cascode", "headroom_cascode_n_mv", "headroom_cascode_n_mv", "mV", 0.0, None),
    ("headroom at the swing, nmos input", "headroom_input_n_mv", "headroom_input_n_mv", "mV", 0.0, None),
    ("headroom at the swing, nmos tail", "headroom_tail_n_mv", "headroom_tail_n_mv", "mV", 0.0, None),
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
    "loop_error_db": "both are a few hundredths of a dB; the loop gain at 20 kHz falls short of the sizing's with the GBW "
                     "measured from it",
    "systematic_pct": "exponential in tau/T_hold, so a 20 % slower tau more than doubles it; still well inside 0.3 %",
    "headroom_input_p_mv": "the sizing assumed the cascode bias holds each input 0.1 V over vdsat; the pmos diode "
                        "that sets VCP gives more",
    "headroom_input_n_mv": "as for the pmos input; the nmos diode gives less at ss_cold and more at ff_hot",
    "headroom_cascode_p_mv": "takes what the pmos input leaves",
    "headroom_cascode_n_mv": "takes what the nmos input leaves",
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
            verdict, failed = budgets.judge(item, CORNERS, measured, low, high, key in MISSES)
            failures += failed
            if verdict.endswith("(listed miss)"):
                reason = MISSES[key]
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
