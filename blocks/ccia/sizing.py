import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from konlay.sizing import bridge, budgets, mos, passives, pseudo, spice

HERE = Path(__file__).resolve().parent
TABLE = HERE / "design_table.md"
GENERATOR = "python3 blocks/ccia/sizing.py"
CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass
class Device:
    width: float     # um, total
    length: float    # um
    fingers: int


@dataclass
class Design:
    # CAPACITORS, in 100 fF units
    unit: float = 100e-15
    cin_units: int = 10
    c1_units: int = 1
    c2_units: int = 1
    c3_units: int = 8
    mid_parasitic: float = 2e-15      # M to ground: C1 and C2 bottom plates face M, C3's faces VSS
    y_to_s: float = 0.2e-15           # the budget, with S shielded
    # OTA
    # The input pair is small enough for 1/beta <= 300 and large enough for the noise
    # budget. No area that meets 1/beta brings the flicker corner below f1.
    input_n: Device = field(default_factory=lambda: Device(176.0, 1.0, 32))
    input_p: Device = field(default_factory=lambda: Device(144.0, 1.0, 16))
    # The nmos cascode is long: its own gain divides the input pair's Cgd, which would
    # otherwise couple Y to S (0.3 fF at l = 2 um in the OTA bench).
    cascode_n: Device = field(default_factory=lambda: Device(128.0, 8.0, 16))
    cascode_p: Device = field(default_factory=lambda: Device(112.0, 2.0, 14))
    tail_length: float = 4.0
    tail_gm_id: float = 8.0
    branch_ratio: float = 14.0        # OTA branch current over the reference
    auxiliary_ratio: float = 9.0      # bias core 3, cascode bias 2, CMFB 4, in reference currents
    input_vds_margin: float = 0.1     # V over vdsat, set by the cascode bias
    pmos_well_on_avdd: bool = True    # the body effect lifts the pmos sources and gives the cascode room
    # BIAS: constant-gm, I = n UT ln(K) / R
    bias_ratio: float = 4.0
    reference: float = 0.5e-6         # A at tt, which sets R
    # LOADS, per side of Y
    pins: float = 2 * 0.2e-12         # OUT1 and OUT2 through the closed output choppers
    switches: float = 20e-15
    ota_output: float = 30e-15
    # CLOCK
    clock: float = 640e3
    f1: float = 10e3
    f2: float = 20e3
    # PSEUDO-RESISTOR
    pseudo_length: float = 4.0
    pseudo_per_side: int = 2          # Y to S and M to S
    # SIGNAL
    common_mode: float = 1.65
    swing: float = 0.2                # V per side of Y, own signal and cross term
    noise_frequency: float = 1e4


def _tables(corner):
    return (mos.Table.of("sg13_hv_nmos", corner), mos.Table.of("sg13_hv_pmos", corner))


def evaluate(design, corner, pseudo_rows=None, passive_rows=None):
    """Every budget figure of the design at one corner, by name."""
    pseudo_rows = pseudo_rows or pseudo.load()
    passive_rows = passive_rows or passives.load()
    conditions = spice.corners()[corner]
    nmos, pmos = _tables(corner)
    ut = budgets.thermal_voltage(conditions["temp"])
    figures = {}

    # BIAS
    n_factor = 1 / (ut * _peak_gm_id(nmos, design.tail_length))
    tt_ut = budgets.thermal_voltage(spice.corners()["tt"]["temp"])
    tt_n = 1 / (tt_ut * _peak_gm_id(mos.Table.of("sg13_hv_nmos", "tt"), design.tail_length))
    resistance_tt = tt_n * tt_ut * math.log(design.bias_ratio) / design.reference
    resistance = resistance_tt * passive_rows[corner]["rppd_ohm"] / passive_rows["tt"]["rppd_ohm"]
    reference = n_factor * ut * math.log(design.bias_ratio) / resistance
    branch = design.branch_ratio * reference
    figures["reference_ua"] = reference * 1e6
    figures["branch_ua"] = branch * 1e6
    figures["avdd_ua"] = (2 * branch + design.auxiliary_ratio * reference) * 1e6

    # INPUT PAIRS: both sources move with the body effect, so iterate on vsb
    vdd = conditions["vdd"]
    vsb_n = vsb_p = 0.0
    for _ in range(6):
        n_point = nmos.at_current(design.input_n.length, branch / design.input_n.width, vsb_n)
        p_point = pmos.at_current(design.input_p.length, branch / design.input_p.width, vsb_p)
        vsb_n = min(max(design.common_mode - n_point["vgs"], 0.0), 1.5)
        if design.pmos_well_on_avdd:
            vsb_p = min(max(vdd - design.common_mode - p_point["vgs"], 0.0), 1.5)
    figures["vsb_n"] = vsb_n
    figures["vsb_p"] = vsb_p
    gm_n = n_point["gm_id"] * branch
    gm_p = p_point["gm_id"] * branch
    gm = gm_n + gm_p
    figures.update(gm_id_n=n_point["gm_id"], gm_id_p=p_point["gm_id"], gm_us=gm * 1e6)
    figures["flicker_corner_n_khz"] = n_point["sfl_um"] / n_point["sid_um"] / 1e3
    figures["flicker_corner_p_khz"] = p_point["sfl_um"] / p_point["sid_um"] / 1e3

    # INPUT CAPACITANCE, with each input's drain on its cascode's source
    cascode_n = nmos.at_current(design.cascode_n.length, branch / design.cascode_n.width, 1.0)
    cascode_p = pmos.at_current(design.cascode_p.length, branch / design.cascode_p.width,
                                1.0 if design.pmos_well_on_avdd else 0.0)
    cp_n, quiet_n, figures["drain_gain_n"] = input_capacitance(n_point, cascode_n, design.input_n)
    cp_p, quiet_p, figures["drain_gain_p"] = input_capacitance(p_point, cascode_p, design.input_p)
    cp = cp_n + cp_p
    cp_noise = quiet_n + quiet_p
    figures["cp_ff"] = cp * 1e15
    figures["cp_noise_ff"] = cp_noise * 1e15

    # BRIDGE at this corner's MIM value
    unit = design.unit * passive_rows[corner]["cmim_f"] / passive_rows["tt"]["cmim_f"]
    cin, c1, c2, c3 = (count * unit for count in (design.cin_units, design.c1_units, design.c2_units, design.c3_units))
    cfb = bridge.cfb(c1, c2, c3, design.mid_parasitic)
    beta = bridge.beta(2 * cin, cp, c1, c2, c3, design.mid_parasitic, design.y_to_s)
    figures["cfb_ff"] = cfb * 1e15
    figures["beta_inverse"] = 1 / beta

    # SETTLING
    load = design.pins + design.switches + design.ota_output + c1 * (c2 + c3) / (c1 + c2 + c3)
    tau = load / (beta * gm)
    hold = 1 / design.clock
    figures["load_ff"] = load * 1e15
    figures["gbw_mhz"] = gm / (2 * math.pi * load) / 1e6
    figures["tau_ns"] = tau * 1e9
    figures["slew_ns"] = 2 * design.swing * load / branch * 1e9

    # LOOP GAIN
    rout_n = cascode_n["gm_gds"] * n_point["gm_gds"] / gm_n
    rout_p = cascode_p["gm_gds"] * p_point["gm_gds"] / gm_p
    rout = rout_n * rout_p / (rout_n + rout_p)
    dc_gain = gm * rout
    figures["a0_db"] = 20 * math.log10(dc_gain)
    for frequency in (2e4, 6e4):
        gain = dc_gain / complex(1, 2 * math.pi * frequency * rout * load)
        figures[f"loop_{frequency / 1e3:g}k"] = abs(gain * beta)
    loop = dc_gain / complex(1, 2 * math.pi * design.f2 * rout * load) * beta
    figures["loop_error_db"] = 20 * math.log10(abs(1 / (1 + 1 / loop)))

    # PSEUDO-RESISTOR
    row = pseudo_rows[(corner, design.pseudo_length)]
    figures["pseudo_gohm"] = row["r0_ohm"] / 1e9
    figures["pseudo_noise_fa"] = row["noise_a"] * 1e15
    figures["dc_settling_s"] = row["r0_ohm"] * (2 * cin + cp + c2)

    # GAIN AND SYSTEMATIC MISMATCH
    ideal = bridge.gain(cin, c1, c2, c3, design.mid_parasitic, design.y_to_s)
    static = abs(1 / (1 + 1 / (dc_gain * beta)))
    losses = {}
    for channel, frequency in (("ch1", design.f1), ("ch2", design.f2)):
        settle = budgets.settling_loss(tau, frequency, hold)
        leak = budgets.pseudo_resistor_loss(row["r0_ohm"], cfb + design.y_to_s, frequency)
        losses[channel] = 1 - (1 - settle) * (1 - leak)
        figures[f"settling_{channel}_pct"] = settle * 100
        figures[f"pseudo_loss_{channel}_pct"] = leak * 100
        figures[f"gain_{channel}_db"] = bridge.decibels(ideal * static * (1 - losses[channel]))
    figures["systematic_pct"] = budgets.systematic(losses["ch1"], losses["ch2"]) * 100
    figures["gain_ch2_high_db"] = bridge.decibels(bridge.gain(cin, c1, c2, c3, design.mid_parasitic, 0.0))
    figures["mid_node_db"] = bridge.decibels(bridge.gain(cin, c1, c2, c3, design.mid_parasitic) / bridge.gain(cin, c1, c2, c3))
    figures["y_to_s_db"] = bridge.decibels(bridge.gain(cin, c1, c2, c3, 0, design.y_to_s) / bridge.gain(cin, c1, c2, c3))

    # RANDOM MISMATCH, both sides of each channel
    side = math.sqrt(design.unit / 1.5e-15)  # um, the square unit at 1.5 fF/um2
    sigma = budgets.unit_sigma(side * side)
    figures["random_3sigma_pct"] = 3 * budgets.ratio_sigma(sigma, 2 * design.cin_units, 2 * design.cin_units) * 100

    # NOISE at 10 kHz, referred to one channel's input
    f = design.noise_frequency
    current_n = (n_point["sid_um"] + n_point["sfl_um"] / f) * design.input_n.width
    current_p = (p_point["sid_um"] + p_point["sfl_um"] / f) * design.input_p.width
    ota = math.sqrt(2 * (current_n + current_p)) / gm
    gain_noise = bridge.noise_gain(cin, 2 * cin, cp_noise, c1, c2, c3, design.mid_parasitic, design.y_to_s)
    resistors = math.sqrt(2 * design.pseudo_per_side) * row["noise_a"] / (2 * math.pi * f * cin)
    figures["ota_noise_nv"] = ota * 1e9
    figures["noise_gain"] = gain_noise
    figures["pseudo_noise_nv"] = resistors * 1e9
    figures["noise_nv"] = math.hypot(ota * gain_noise, resistors) * 1e9

    # HEADROOM, with Y at its swing limits
    tail_n = nmos.at_gm_id(design.tail_length, design.tail_gm_id, 0.0)
    tail_p = pmos.at_gm_id(design.tail_length, design.tail_gm_id, 0.0)
    source_n = design.common_mode - n_point["vgs"]
    source_p = design.common_mode + p_point["vgs"]
    drain_n = source_n + n_point["vdsat"] + design.input_vds_margin
    drain_p = source_p - p_point["vdsat"] - design.input_vds_margin
    stack = {
        "tail_p": (vdd - source_p, tail_p["vdsat"]),
        "input_p": (source_p - drain_p, p_point["vdsat"]),
        "cascode_p": (drain_p - (design.common_mode + design.swing), cascode_p["vdsat"]),
        "cascode_n": ((design.common_mode - design.swing) - drain_n, cascode_n["vdsat"]),
        "input_n": (drain_n - source_n, n_point["vdsat"]),
        "tail_n": (source_n, tail_n["vdsat"]),
    }
    for name, (vds, vdsat) in stack.items():
        figures[f"headroom_{name}_mv"] = (vds - vdsat) * 1e3
    return figures


def input_capacitance(point, cascode, device):
    """Capacitance of one input device on S, in F, for a signal and for its own noise, and the drain's gain.

    Source, bulk and Y are at AC ground. A signal on S moves the drain, which is the
    cascode's source, against S, so Cgd counts 1 + drain gain times. The device's own
    noise current leaves the branch current nearly still in the closed loop, so for
    the noise the drain stays put and Cgd counts once.
    """
    gm_id = point["gm_id"]
    drain_gain = gm_id / (cascode["gm_id"] * (1 + cascode["gmb_gm"] + 1 / cascode["gm_gds"]) + gm_id / point["gm_gds"])
    area = device.width * device.length
    finger = device.width / device.fingers
    gate = (point["cgg_um2"] * area + point["cgsol_um"] * device.width + point["cfr_um"] * finger
            + point["cgbov_um"] * device.length * device.fingers)
    drain = point["cgdol_um"] * device.width + point["cfrd_um"] * finger
    signal = gate + drain + (point["cgd_um2"] * area + drain) * drain_gain
    return signal * 1e-15, (gate + drain) * 1e-15, drain_gain


def _peak_gm_id(table, length):
    rows = table._rows(length, 0.0)
    return float(rows[:, 4].max())


# item, figure, unit, low limit, high limit, note
ROWS = [
    ("reference current", "reference_ua", "uA", None, None, "constant-gm, rppd"),
    ("OTA branch current", "branch_ua", "uA", None, None, "per side"),
    ("AVDD current", "avdd_ua", "uA", None, 30.0, "budget at ff_hot"),
    ("gm/ID of the nmos input", "gm_id_n", "1/V", None, None, ""),
    ("gm/ID of the pmos input", "gm_id_p", "1/V", None, None, ""),
    ("Gm per side", "gm_us", "uS", None, None, "gm_n + gm_p"),
    ("flicker corner of the nmos input", "flicker_corner_n_khz", "kHz", None, 2.0, "sfl/sid, a fifth of f1"),
    ("flicker corner of the pmos input", "flicker_corner_p_khz", "kHz", None, 2.0, "sfl/sid, a fifth of f1"),
    ("gain from S to the nmos input's drain", "drain_gain_n", "", None, None, "input gm over the cascode's gm + gmb + gds"),
    ("gain from S to the pmos input's drain", "drain_gain_p", "", None, None, "input gm over the cascode's gm + gmb + gds"),
    ("Cp, OTA input", "cp_ff", "fF", None, None, "both gates on S, overlaps, Cgd times 1 + drain gain"),
    ("Cp seen by the OTA's own noise", "cp_noise_ff", "fF", None, None, "Cgd once"),
    ("Cfb", "cfb_ff", "fF", None, None, "with the mid-node parasitic"),
    ("1/beta", "beta_inverse", "", 210.0, 300.0, "the plan's range"),
    ("load on each Y", "load_ff", "fF", None, None, ""),
    ("GBW", "gbw_mhz", "MHz", None, None, ""),
    ("closed-loop tau", "tau_ns", "ns", None, None, ""),
    ("slew time of 2x the swing", "slew_ns", "ns", None, 1562.5, "inside the hold window"),
    ("DC gain", "a0_db", "dB", None, None, "cascoded"),
    ("loop gain magnitude at 20 kHz", "loop_20k", "", None, None, ""),
    ("loop gain magnitude at 60 kHz", "loop_60k", "", None, None, ""),
    ("gain error of the 20 kHz fundamental from loop gain", "loop_error_db", "dB", -0.3, 0.3, ""),
    ("settling loss, channel 1", "settling_ch1_pct", "%", None, None, "after the hold"),
    ("settling loss, channel 2", "settling_ch2_pct", "%", None, None, "after the hold"),
    ("pseudo-resistor loss, channel 1", "pseudo_loss_ch1_pct", "%", None, None, ""),
    ("pseudo-resistor loss, channel 2", "pseudo_loss_ch2_pct", "%", None, None, ""),
    ("gain, channel 1", "gain_ch1_db", "dB", 39.5, 40.5, "gain_ch1 row"),
    ("gain, channel 2", "gain_ch2_db", "dB", 39.5, 40.33, "nominal budget"),
    ("gain, channel 2, no Y to S coupling", "gain_ch2_high_db", "dB", None, 40.33, "the highest it can be"),
    ("mid-node parasitic effect", "mid_node_db", "dB", None, None, ""),
    ("Y to S coupling effect", "y_to_s_db", "dB", None, None, "0.2 fF budget"),
    ("systematic (G1 - G2)/G1", "systematic_pct", "%", -0.3, 0.3, ""),
    ("random 3 sigma of (G1 - G2)/G1", "random_3sigma_pct", "%", None, 0.3, "cap_cmim, 20 units a channel"),
    ("pseudo-resistor", "pseudo_gohm", "GOhm", 32.0, None, "budget at ff_hot"),
    ("pseudo-resistor noise current", "pseudo_noise_fa", "fA/rtHz", None, None, ""),
    ("DC settling time constant of S", "dc_settling_s", "s", None, None, "R0 times the S capacitance; at ss_cold R0 sits on the simulator's floor, so at least this"),
    ("OTA input noise at 10 kHz", "ota_noise_nv", "nV/rtHz", None, None, "differential"),
    ("noise gain", "noise_gain", "", None, None, "(2 Cin + Cp for noise + C2 leg)/Cin"),
    ("pseudo-resistor noise, input-referred", "pseudo_noise_nv", "nV/rtHz", None, None, "two a side"),
    ("input noise at 10 kHz", "noise_nv", "nV/rtHz", None, 60.0, "noise rows"),
    ("headroom, pmos tail", "headroom_tail_p_mv", "mV", 0.0, None, "VDS - vdsat"),
    ("headroom, pmos input", "headroom_input_p_mv", "mV", 0.0, None, ""),
    ("headroom, pmos cascode", "headroom_cascode_p_mv", "mV", 0.0, None, "Y at 1.65 V + swing"),
    ("headroom, nmos cascode", "headroom_cascode_n_mv", "mV", 0.0, None, "Y at 1.65 V - swing"),
    ("headroom, nmos input", "headroom_input_n_mv", "mV", 0.0, None, ""),
    ("headroom, nmos tail", "headroom_tail_n_mv", "mV", 0.0, None, ""),
]


# Lines known to fail, and why; they are printed as listed misses and fail nothing
MISSES = {
    "flicker_corner_n_khz": "PSP puts the corner of these devices at 30 kHz or more at any size that keeps 1/beta <= 300; "
                            "2 kHz at 7 uA needs about 4000 um2 of gate, about 10 pF on S (doc/sizing.rst)",
    "flicker_corner_p_khz": "as for the nmos input",
}


def table(design):
    figures = {corner: evaluate(design, corner) for corner in CORNERS}
    lines = [f"<!-- generated by {GENERATOR}; do not edit -->", "",
             f"Made by `{GENERATOR}` from the tables in konlay/sizing/tables, which `python3 -m konlay.sizing.mos`, "
             "`python3 -m konlay.sizing.pseudo` and `python3 -m konlay.sizing.passives` write with ngspice and the "
             "kit's models. doc/sizing.rst gives the models behind each line.", "",
             "| item | " + " | ".join(CORNERS) + " | unit | limit | verdict | note |",
             "|---|" + "---|" * (len(CORNERS) + 4)]
    failures = []
    for item, name, unit, low, high, note in ROWS:
        values = [figures[corner][name] for corner in CORNERS]
        limit = _limit(low, high)
        verdict = ""
        if limit:
            verdict, failed = budgets.judge(item, CORNERS, values, low, high, name in MISSES)
            failures += failed
            if verdict.endswith("(listed miss)"):
                note = MISSES[name]
        lines.append(f"| {item} | " + " | ".join(_format(value) for value in values)
                     + f" | {unit} | {limit} | {verdict} | {note} |")
    return "\n".join(lines) + "\n", figures, failures


def _limit(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


def _format(value):
    if abs(value) >= 1e4 or (value != 0 and abs(value) < 1e-2):
        return f"{value:.3g}"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes the CCIA design table.")
    parser.add_argument("--out", default=str(TABLE))
    options = parser.parse_args(arguments)
    text, _figures, failures = table(Design())
    Path(options.out).write_text(text)
    print(text)
    for failure in failures:
        print(f"budget not met: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
