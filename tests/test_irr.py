import math

import numpy as np
import pytest

from cauquad.irr import (WaveformError, extremes, irr_db, irr_from_errors, mean, phasor, quadrature_error, read_wrdata,
                         sidebands, tones, worst)

FREQUENCY = 60.5e9


def outputs(alpha, theta_degrees, settle=0.5e-9, stop=1.5e-9):
    """I and Q on an uneven time grid, with a decaying start-up offset before settle."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.05e-12, 0.3e-12, size=20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    omega = 2 * np.pi * FREQUENCY
    start_up = 0.3 * np.exp(-time / 50e-12)
    i_wave = 0.2 * np.cos(omega * time + 0.4) + start_up
    q_wave = alpha * 0.2 * np.cos(omega * time + 0.4 + np.radians(90 + theta_degrees)) + start_up
    return time, i_wave, q_wave, settle


def measured(alpha, theta_degrees):
    time, i_wave, q_wave, settle = outputs(alpha, theta_degrees)
    return irr_db(phasor(time, i_wave, FREQUENCY, settle), phasor(time, q_wave, FREQUENCY, settle))


def test_known_phase_error():
    # 2 degrees alone: IRR = 20 log10(cot(1 degree)) = 35.16 dB, and 4 degrees gives 29.14 dB
    assert measured(1.0, 2.0) == pytest.approx(35.16, abs=0.05)
    assert measured(1.0, -2.0) == pytest.approx(35.16, abs=0.05)
    assert measured(1.0, 4.0) == pytest.approx(29.14, abs=0.05)


def test_known_amplitude_error():
    # alpha = 1.05 alone: 20 log10(2.05/0.05) = 32.26 dB
    assert measured(1.05, 0.0) == pytest.approx(32.26, abs=0.05)
    assert irr_from_errors(1.05, 0.0) == pytest.approx(32.26, abs=0.01)


def test_swapped_outputs_give_negative_irr():
    time, i_wave, q_wave, settle = outputs(1.0, 2.0)
    swapped = irr_db(phasor(time, q_wave, FREQUENCY, settle), phasor(time, i_wave, FREQUENCY, settle))
    assert swapped == pytest.approx(-35.16, abs=0.05)


def test_phasor_amplitude_and_phase():
    time, i_wave, _, settle = outputs(1.0, 0.0)
    value = phasor(time, i_wave, FREQUENCY, settle)
    assert abs(value) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-3)


def test_quadrature_error():
    i_value = 1.0 + 0j
    q_value = 1.02 * np.exp(1j * (np.pi / 2 + 0.01))
    assert quadrature_error(i_value, q_value) == pytest.approx(math.hypot(0.02, 0.01), rel=1e-6)


def test_worst_of_in_both_orders():
    assert worst({"57": 31.0, "64": 29.5}) == ("64", 29.5)
    assert worst({"64": 29.5, "57": 31.0}) == ("64", 29.5)
    assert worst({"i": 1.2, "q": 1.5}, lowest=False) == ("q", 1.5)
    assert worst({"q": 1.5, "i": 1.2}, lowest=False) == ("q", 1.5)


def test_worst_of_refuses_missing_values():
    with pytest.raises(WaveformError):
        worst({"57": 31.0, "64": float("nan")})
    with pytest.raises(ValueError):
        worst({})


def test_missing_waveform(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", ["i", "q"])


def test_garbled_waveform(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 nonsense\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(path, ["i", "q"])
    path.write_text("0 0.1 0 0.2\n1e-12 0.1\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, ["i", "q"])
    path.write_text("0 0.1 0 0.2\n0 0.1 0 0.2\n")
    with pytest.raises(WaveformError, match="increase"):
        read_wrdata(path, ["i", "q"])


def test_truncated_waveform(tmp_path):
    time, i_wave, q_wave, settle = outputs(1.0, 2.0, stop=0.55e-9)
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([time, i_wave, time, q_wave]))
    time, waves = read_wrdata(path, ["i", "q"])
    with pytest.raises(WaveformError, match="whole periods"):
        phasor(time, waves["i"], FREQUENCY, settle)


def test_mean_and_extremes_over_whole_periods():
    time, i_wave, _, settle = outputs(1.0, 0.0)
    assert mean(time, i_wave + 1.0, FREQUENCY, settle) == pytest.approx(1.0, abs=1e-3)
    least, greatest = extremes(time, i_wave, FREQUENCY, settle)
    assert least == pytest.approx(-0.2, abs=2e-3)
    assert greatest == pytest.approx(0.2, abs=2e-3)


def modulated(stop=2.3e-9):
    """A 0.25 V carrier at 60.5 GHz with 1 mV at -100 MHz, 0.5 mV at +100 MHz and 0.2 mV at +200 MHz."""
    time = np.linspace(0, stop, 40000)
    omega, spacing = 2 * np.pi * FREQUENCY, 2 * np.pi * 100e6
    value = (0.25 * np.cos(omega * time) + 1e-3 * np.cos((omega - spacing) * time + 0.7)
             + 0.5e-3 * np.cos((omega + spacing) * time - 2.0) + 0.2e-3 * np.sin((omega + 2 * spacing) * time)
             + 0.03 * np.cos(3 * omega * time))
    return time, value


def test_sidebands_apart_in_a_short_window():
    time, value = modulated()
    found = sidebands(time, value, FREQUENCY, 100e6, (-2, -1, 0, 1, 2), 0.3e-9)
    assert abs(found[0]) == pytest.approx(0.25, rel=1e-4)
    # the interpolation of the large carrier leaves a few uV beside the sidebands
    assert abs(found[-1]) == pytest.approx(1e-3, rel=1e-2)
    assert np.angle(found[-1]) == pytest.approx(0.7, abs=1e-2)
    assert abs(found[1]) == pytest.approx(0.5e-3, rel=1e-2)
    assert np.angle(found[1]) == pytest.approx(-2.0, abs=1e-2)
    assert abs(found[2]) == pytest.approx(0.2e-3, rel=2e-2)
    assert np.angle(found[2]) == pytest.approx(-np.pi / 2, abs=2e-2)
    assert abs(found[-2]) < 5e-6


def test_sidebands_refuse_a_window_too_short_or_outside_the_run():
    time, value = modulated()
    with pytest.raises(WaveformError, match="too short"):
        sidebands(time, value, FREQUENCY, 100e6, (-2, -1, 0, 1, 2), 1.5e-9)
    with pytest.raises(WaveformError, match="before the window"):
        sidebands(time, value, FREQUENCY, 100e6, (-1, 0, 1), 0.3e-9, stop=3e-9)


def test_tones_amplitude_and_phase():
    time = np.linspace(0, 2.3e-9, 20000)
    value = 1.5 + 5e-3 * np.cos(2 * np.pi * 100e6 * time) - 5e-3 * np.cos(2 * np.pi * 200e6 * time + 0.4)
    found = tones(time, value, (100e6, 200e6), 0.3e-9, 2.3e-9)
    assert found[0].real == pytest.approx(1.5, abs=1e-6)
    assert found[100e6] == pytest.approx(5e-3, abs=1e-7)
    assert found[200e6] == pytest.approx(-5e-3 * np.exp(0.4j), abs=1e-7)
    with pytest.raises(WaveformError, match="does not hold"):
        tones(time, value, (100e6,), 0.3e-9, 3e-9)
