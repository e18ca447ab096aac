import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def settling_loss(tau, frequency, hold=0.0):
    """Fractional gain lost by a chopped channel whose Y settles with time constant tau.

    After every edge of its own chopper, Y is 2A away from its final value and decays as
    exp(-t/tau). The output is held for `hold` after the edge, so only the tail beyond it
    is lost: 2*A*tau*exp(-hold/tau) in each half period 1/(2f).
    """
    if tau < 0 or frequency <= 0 or hold < 0:
        raise ValueError("tau and hold must be 0 or more and the frequency positive")
    return 4 * tau * frequency * math.exp(-hold / tau) if tau > 0 else 0.0


def pseudo_resistor_loss(resistance, cfb, frequency, harmonics=199):
    """Fractional gain lost by a chopped square wave when R shunts Cfb.

    Y/Vin = -(Cin/Cfb) / (1 - j/(w R Cfb)); the demodulated gain sums the odd harmonics
    k of the square wave with weight 8/(pi k)^2 and the real part 1/(1 + a^2), a = 1/(k w R Cfb).
    """
    if resistance <= 0 or cfb <= 0 or frequency <= 0:
        raise ValueError("resistance, cfb and frequency must be positive")
    kept = 0.0
    for k in range(1, 2 * harmonics, 2):
        a = 1 / (2 * math.pi * k * frequency * resistance * cfb)
        kept += 8 / (math.pi * k) ** 2 / (1 + a * a)
    total = sum(8 / (math.pi * k) ** 2 for k in range(1, 2 * harmonics, 2))
    return 1 - kept / total


def systematic(loss1, loss2):
    """(G1 - G2)/G1 from the fractional losses of both channels."""
    return ((1 - loss1) - (1 - loss2)) / (1 - loss1)


def unit_sigma(area_um2, sigma_one=0.01):
    """Relative sigma of one cap_cmim unit, from the kit's 1 % over the square root of the area in um2."""
    if area_um2 <= 0:
        raise ValueError("area must be positive")
    return sigma_one / math.sqrt(area_um2)


def ratio_sigma(unit, units1, units2):
    """Relative sigma of the ratio of two sums of independent equal units."""
    return unit * math.sqrt(1 / units1 + 1 / units2)


def resistor_noise(resistance, celsius):
    """Noise current density of a resistance at equilibrium, A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) / resistance)


def worst(values, sense):
    """The corner whose value is worst: 'max' when large is bad, 'min' when small is bad."""
    if not values:
        raise ValueError("no values to pick a worst from")
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} must be 'max' or 'min'")
    pick = max if sense == "max" else min
    return pick(sorted(values), key=lambda corner: values[corner])


def verdict(value, low=None, high=None):
    """'meets' or 'FAILS' against optional limits; a value exactly on a limit meets it."""
    if value is None or not math.isfinite(value):
        return "FAILS (no value)"
    if low is not None and value < low:
        return "FAILS"
    if high is not None and value > high:
        return "FAILS"
    return "meets"


def judge(item, corners, values, low=None, high=None, listed=False):
    """Verdict over corners and the failures it adds; a listed miss is printed and adds none."""
    failed = [corner for corner, value in zip(corners, values) if verdict(value, low, high) != "meets"]
    text = "meets" if not failed else "FAILS at " + ", ".join(failed)
    if failed and listed:
        return text + " (listed miss)", []
    return text, [f"{item} at {corner}" for corner in failed]
