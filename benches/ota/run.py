import argparse
import math
import string
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from konlay.sizing import bridge, spice  # noqa: E402
import measure  # noqa: E402

NETLIST = ROOT / "blocks" / "ota" / "ota.spice"
CORNERS = ("tt", "ss_cold", "ff_hot")
STACK = {  # device: model
    "xmpt": "sg13_hv_pmos", "xmp1": "sg13_hv_pmos", "xmpc1": "sg13_hv_pmos",
    "xmnc1": "sg13_hv_nmos", "xmn1": "sg13_hv_nmos", "xmnt": "sg13_hv_nmos",
}
CASCODES = ("xmpc1", "xmnc1")
SWING = 0.2           # V per side of Y, taken off the cascodes' headroom
UNIT = 100e-15
STEP = 2e-3           # V, differential input step
FEEDBACK = 1e12       # Ohm, the bench's stand-in for the pseudo-resistors


def deck(name, corner, netlist=NETLIST):
    saves = []
    for device, model in STACK.items():
        saves += [f"@n.xota.{device}.n{model}[{parameter}]" for parameter in ("vds", "vdss", "gm", "cgg", "ids")]
    text = (HERE / f"{name}.sp").read_text()
    return string.Template(text).substitute(header=spice.header(corner), ota=str(netlist), bench=str(HERE),
                                            saves=" ".join(saves))


def simulate(name, corner, work, netlist=NETLIST):
    return spice.run(deck(name, corner, netlist), Path(work) / corner / name, name)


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
        figures[f"headroom_{device}_mv"] = (margin - (SWING if device in CASCODES else 0.0)) * 1e3
    gm = _value(point, "xota.xmp1.gm") + _value(point, "xota.xmn1.gm")
    cp = _value(point, "xota.xmp1.cgg") + _value(point, "xota.xmn1.cgg")
    figures["branch_ua"] = abs(_value(point, "xota.xmp1.ids")) * 1e6
    figures["gm_us"] = gm * 1e6
    figures["cp_ff"] = cp * 1e15
    beta = bridge.beta(2 * 10 * UNIT, cp, UNIT, UNIT, 8 * UNIT)
    figures["beta_inverse"] = 1 / beta

    # OPEN LOOP
    loop = simulate("loop", corner, work, netlist)
    frequency = np.real(loop["frequency"])
    gain = loop["yp"] - loop["yn"]
    figures["a0_db"], _phase = measure.gain_phase(frequency, gain, frequency[0])
    for at in (10e3, 20e3, 60e3):
        figures[f"a_{at / 1e3:g}k_db"], figures[f"phase_{at / 1e3:g}k_deg"] = measure.gain_phase(frequency, gain, at)
    figures["gbw_mhz"] = measure.crossing(frequency, gain)[0] / 1e6
    crossover, margin = measure.crossing(frequency, gain, beta)
    figures["loop_crossover_khz"] = crossover / 1e3
    figures["phase_margin_deg"] = margin
    for at in (20e3, 60e3):
        figures[f"loop_{at / 1e3:g}k"] = 10 ** (measure.gain_phase(frequency, gain, at)[0] / 20) * beta

    # CLOSED-LOOP STEP
    step = simulate("step", corner, work, netlist)
    time = np.real(step["time"])
    output = np.real(step["yp"] - step["yn"])
    figures["tau_ns"] = measure.settling_tau(time, output, 1e-6 + 2e-9) * 1e9
    figures["closed_gain_db"] = 20 * math.log10(abs(output[-1] - output[0]) / STEP)

    # NOISE
    for name, key in (("noise", "noise"), ("otanoise", "ota_noise")):
        spectrum = simulate(name, corner, work, netlist)
        frequency = np.real(spectrum["frequency"])
        density = np.abs(spectrum["inoise_spectrum"]) * 1e9
        for at in (1e3, 1e4):
            figures[f"{key}_{at / 1e3:g}k_nv"] = float(np.interp(math.log10(at), np.log10(frequency), density))

    # COMMON-MODE LOOP
    common = simulate("cmfb", corner, work, netlist)
    time = np.real(common["time"])
    level = np.real(common["yp"] + common["yn"]) / 2
    figures["cm_push_mv"] = (level.max() - level[0]) * 1e3
    figures["cm_overshoot_pct"] = measure.overshoot(time, level, 3e-6 + 2e-9) * 100
    figures["cm_tau_ns"] = measure.settling_tau(time, level, 3e-6 + 2e-9) * 1e9

    # START-UP
    start = simulate("startup", corner, work, netlist)
    time = np.real(start["time"])
    current = -np.real(start["i(vdd)"])
    figures["startup_ua"] = current[-1] * 1e6
    figures["startup_us"] = measure.rise_time(time, current) * 1e6
    figures["startup_cm_v"] = float(np.real(start["yp"][-1] + start["yn"][-1]) / 2)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterises the OTA at every corner.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--work", default="build/benches/ota")
    options = parser.parse_args(arguments)
    for corner in CORNERS:
        figures = characterise(corner, options.work, options.netlist)
        print(corner, " ".join(f"{key}={value:.4g}" for key, value in figures.items()))


if __name__ == "__main__":
    main()
