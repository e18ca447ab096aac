import math


def cfb(c1, c2, c3, cm=0.0):
    """Effective feedback capacitance of the T-bridge Y-C1-M-C2-S with C3 and the parasitic cm from M to ground."""
    _check(c1=c1, c2=c2, c3=c3, cm=cm)
    return c1 * c2 / (c1 + c2 + c3 + cm)


def c2_leg(c1, c2, c3, cm=0.0):
    """Capacitance the bridge adds at S with Y at AC ground: C2 in series with C1, C3 and cm in parallel."""
    _check(c1=c1, c2=c2, c3=c3, cm=cm)
    return c2 * (c1 + c3 + cm) / (c1 + c2 + c3 + cm)


def beta(cin_total, cp, c1, c2, c3, cm=0.0, cys=0.0):
    """Feedback factor from Y to S. cin_total holds every input capacitor on S (both channels)."""
    _check(cin_total=cin_total, cp=cp, cys=cys)
    return (cfb(c1, c2, c3, cm) + cys) / (cin_total + cp + c2_leg(c1, c2, c3, cm) + cys)


def gain(cin, c1, c2, c3, cm=0.0, cys=0.0):
    """Closed-loop gain of one channel with an ideal OTA: Cin over the feedback capacitance and the Y to S coupling."""
    _check(cin=cin, cys=cys)
    return cin / (cfb(c1, c2, c3, cm) + cys)


def decibels(ratio):
    return 20 * math.log10(ratio)


def noise_gain(cin, cin_total, cp, c1, c2, c3, cm=0.0, cys=0.0):
    """What the OTA's input noise is multiplied by, referred to one channel's input."""
    return (cin_total + cp + c2_leg(c1, c2, c3, cm) + cys) / cin


def _check(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value!r} must be a capacitance of 0 F or more")
