"""Interconnect inductance of the filter's outer branches, and the compensated capacitor."""

import math

MU0_OVER_2PI = 2e-7


def bar_inductance(length, width, thickness):
    """Self-inductance in henry of a straight rectangular bar, lengths in metres.

    Grover's formula for a bar far from its return path (F. W. Grover,
    "Inductance Calculations", 1946, the chapter on straight conductors):
    L = mu0/(2 pi) l [ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)].
    """
    if min(length, width, thickness) <= 0:
        raise ValueError(f"length {length}, width {width} and thickness {thickness} must be positive")
    girth = width + thickness
    return MU0_OVER_2PI * length * (math.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def compensated_capacitance(capacitance, inductance, omega):
    """Outer-branch capacitor Cn whose series L leaves the branch at C at omega.

    1/(j w Cn) + j w L = 1/(j w C) solves to Cn = C/(1 + w^2 L C).
    """
    if capacitance <= 0 or inductance < 0 or omega <= 0:
        raise ValueError("capacitance and omega must be positive and inductance not negative")
    return capacitance / (1 + omega ** 2 * inductance * capacitance)
