import math

import pytest

from cauquad.interconnect import bar_inductance, compensated_capacitance


def test_bar_inductance_known_value():
    # 100 um x 2 um x 3 um: 2e-7 * 1e-4 * (ln 40 + 0.50049 + 5/300) = 84.12 pH
    assert bar_inductance(100e-6, 2e-6, 3e-6) == pytest.approx(84.12e-12, rel=2e-3)


def test_bar_inductance_grows_faster_than_length():
    assert bar_inductance(24e-6, 2e-6, 3e-6) > 2 * bar_inductance(12e-6, 2e-6, 3e-6)


def test_bar_inductance_refuses_nonsense():
    with pytest.raises(ValueError):
        bar_inductance(0, 2e-6, 3e-6)


def test_compensated_capacitor_is_smaller():
    # 37 fF, 5 pH, 55 GHz: 37/(1 + 0.0221) = 36.20 fF; the opposite sign would give 37.84 fF
    value = compensated_capacitance(37e-15, 5e-12, 2 * math.pi * 55e9)
    assert value == pytest.approx(36.20e-15, rel=1e-3)


def test_compensated_branch_matches_plain_capacitor():
    capacitance, inductance, omega = 19.4e-15, 8e-12, 2 * math.pi * 60e9
    small = compensated_capacitance(capacitance, inductance, omega)
    reactance = -1 / (omega * small) + omega * inductance
    assert reactance == pytest.approx(-1 / (omega * capacitance), rel=1e-9)
