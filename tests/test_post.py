import numpy as np
import pytest

from cauquad import post
from cauquad.irr import WaveformError

FREQUENCY = 60.5e9


def write(path, columns, stop=2e-9, points=24000):
    time = np.linspace(0, stop, points)
    table = np.column_stack([value for column in columns for value in (time, column(time))])
    np.savetxt(path, table)


def sine(amplitude, degrees=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + np.radians(degrees))


def psr_files(folder, direct="psr_direct_i_db = 6.5e+01\npsr_direct_q_db = 7.0e+01\n", minus_sign=-1):
    omega = 2 * np.pi * FREQUENCY
    tone = 2 * np.pi * 100e6

    # tones as cosines at 100 MHz less 200 MHz, 5 mV each, with each sign
    def supply(sign):
        return lambda time: 1.5 + sign * 5e-3 * (np.cos(tone * time) - np.cos(2 * tone * time))

    # A drift after the lo onset and an even-order product at lo + 200 MHz are alike in both runs,
    # so only half their difference holds the tones: 0.5 mV at lo - 100 MHz on Q is 20 dB below the
    # ripple, and 0.25 mV at lo + 200 MHz on I is 26.02 dB below.
    def q_wave(sign):
        return lambda time: (0.1 * (1 + 2e-3 * np.exp(-time / 8e-9)) * np.sin(omega * time)
                             + sign * 0.5e-3 * np.cos((omega - tone) * time + 0.3)
                             + 0.4e-3 * np.cos((omega + 2 * tone) * time))

    def i_wave(sign):
        return lambda time: (0.1 * (1 + 2e-3 * np.exp(-time / 8e-9)) * np.cos(omega * time)
                             + sign * 0.25e-3 * np.cos((omega + 2 * tone) * time - 1.1))

    write(folder / "psr_lo_plus.txt", [i_wave(1), q_wave(1), supply(1)], stop=3.5e-9, points=42000)
    write(folder / "psr_lo_minus.txt", [i_wave(minus_sign), q_wave(minus_sign), supply(minus_sign)], stop=3.5e-9, points=42000)
    # slow ripple: 10 mV on vcc moves I by 1 mV against the tone runs, so each sideband is 0.05 V/V,
    # 26.02 dB below the ripple
    def high(amplitude, degrees):
        return lambda time: (0.1 * (1 + 2e-3 * np.exp(-time / 8e-9)) + amplitude) * np.cos(omega * time + np.radians(degrees))

    write(folder / "psr_lo_high.txt", [high(1e-3, 0), high(0, -90), sine(0, offset=1.51)], stop=0.5e-9, points=8000)
    (folder / "run.log").write_text(direct)


SCHEMATIC_CORE = """.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd
xc1a in_n m0 cap_cmim w=4.74u l=4.745u
.ends ppf_core
"""


def extracted_core(segments=("xc1a", "xc1c", "xc2a", "xc2c")):
    lines = [f"lsegment_{name} node_{name} segment_{name} 6e-12" for name in segments]
    return ".subckt ppf_core in_p in_n i_p i_n q_p q_n gnd\nCw0 gnd m0 1e-14\n" + "\n".join(lines) + "\n.ends ppf_core\n"


def figures_of(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_psr_sidebands(tmp_path, capsys):
    psr_files(tmp_path)
    post.psr(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["psr_slow_i_db"] == pytest.approx(26.02, abs=0.05)
    assert figures["psr_tone_100mhz_q_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["psr_tone_200mhz_i_db"] == pytest.approx(26.02, abs=0.05)
    assert figures["psr_tone_100mhz_i_db"] > 60
    assert figures["psr_tone_200mhz_q_db"] > 60
    assert figures["psr_lo_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["psr_min_db"] == pytest.approx(20.0, abs=0.05)


def test_psr_without_the_direct_figure_fails(tmp_path):
    psr_files(tmp_path, direct="psr_direct_i_db = 6.5e+01\n")
    with pytest.raises(WaveformError, match="psr_direct_q_db"):
        post.psr(tmp_path, 1.5)


def test_psr_tone_runs_with_the_same_sign_fail(tmp_path):
    psr_files(tmp_path, minus_sign=1)
    with pytest.raises(WaveformError, match="tone runs"):
        post.psr(tmp_path, 1.5)


def test_psr_missing_or_short_run_fails(tmp_path):
    psr_files(tmp_path)
    (tmp_path / "psr_lo_minus.txt").unlink()
    with pytest.raises(WaveformError, match="no such"):
        post.psr(tmp_path, 1.5)
    psr_files(tmp_path)
    write(tmp_path / "psr_lo_high.txt", [sine(0.101), sine(0.100, 90), sine(0, offset=1.51)], stop=0.35e-9, points=8000)
    with pytest.raises(WaveformError, match="whole periods"):
        post.psr(tmp_path, 1.5)


def test_psr_windows_from_the_deck(tmp_path, capsys):
    # a tone window that starts at 3 ns leaves too little of the 3.5 ns runs to separate the sidebands
    psr_files(tmp_path)
    (tmp_path / "run.sp").write_text(".param t_step=0.2p t_settle=0.3n t_tone=1n\n.param t_tone=3n\n")
    with pytest.raises(WaveformError, match="too short"):
        post.psr(tmp_path, 1.5)
    (tmp_path / "run.sp").write_text(".param t_step=0.2p t_settle=0.3n t_tone=1n\n.param t_tone=0.8n\n")
    post.psr(tmp_path, 1.5)
    assert figures_of(capsys)["psr_tone_100mhz_q_db"] == pytest.approx(20.0, abs=0.05)


def test_settle_time_takes_the_last_value(tmp_path):
    assert post.settle_time(tmp_path, 1.2e-9) == 1.2e-9
    (tmp_path / "run.sp").write_text("* bench\n.param t_step=0.25p t_settle=0.4n t_stop=0.8n\n.param t_settle=6e-10\n")
    assert post.settle_time(tmp_path, 1.2e-9) == pytest.approx(6e-10)
    assert post.settle_time(tmp_path, 1e-9, "t_stop") == pytest.approx(0.8e-9)
    (tmp_path / "run.sp").write_text(".param t_settle=0.4ns\n.param t_settle=half\n")
    with pytest.raises(WaveformError, match="not a number"):
        post.settle_time(tmp_path, 1.2e-9)


def test_quad60_power_and_follower_current(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    write(tmp_path / "quad60.txt", [sine(0.2), sine(0.2, 92), sine(0, offset=0.02), sine(4e-3, offset=5e-3), sine(3e-3, offset=5e-3)])
    post.quad60(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["irr_db"] == pytest.approx(35.16, abs=0.05)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-3)
    assert figures["follower_min_ma"] == pytest.approx(1.0, abs=0.01)
    assert "irr_extracted_db" not in figures


def test_quad60_on_the_extracted_core(tmp_path, capsys):
    (tmp_path / "core.spice").write_text(extracted_core())
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "core.spice"}"\n* lo_bias\n')
    write(tmp_path / "quad60.txt", [sine(0.2), sine(0.2, 92), sine(0, offset=0.02), sine(4e-3, offset=5e-3), sine(3e-3, offset=5e-3)])
    post.quad60(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["irr_extracted_db"] == pytest.approx(35.16, abs=0.05)


def test_core_is_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    assert not post.core_is_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text(extracted_core())
    assert post.core_is_extracted(tmp_path)
    # a core with a segment missing is not the drawn core with its inductance
    (tmp_path / "cells.spice").write_text(extracted_core(("xc1a", "xc1c", "xc2a")))
    assert not post.core_is_extracted(tmp_path)


def test_core_netlist_missing_or_absent(tmp_path):
    with pytest.raises(WaveformError, match="no such netlist"):
        post.core_is_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text('.include "core_lc.spice"\n')
    with pytest.raises(WaveformError, match="does not exist"):
        post.core_is_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text("* lo_bias\n")
    with pytest.raises(WaveformError, match="no subcircuit ppf_core"):
        post.core_is_extracted(tmp_path)


def test_quad_missing_frequency_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        post.quad(tmp_path, 1.5)


def test_ramp_end_figures(tmp_path, capsys):
    start = 1.518e-6
    time = np.linspace(start, start + 2e-9, 24000)
    columns = [sine(0.2), sine(0.21, 90), sine(0, offset=0.02), sine(0, offset=0.45), sine(0, offset=1.2), sine(0, offset=1.1), sine(0, offset=0.39)]
    table = np.column_stack([value for column in columns for value in (time, column(time))])
    np.savetxt(tmp_path / "ramp.txt", table)
    post.ramp(tmp_path, 1.5)
    figures = figures_of(capsys)
    # alpha = 1.05 alone: 20 log10(2.05/0.05) = 32.26 dB
    assert figures["irr_db"] == pytest.approx(32.26, abs=0.05)
    assert figures["amplitude_q_mv"] == pytest.approx(210, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-3)
    assert figures["vtail_v"] == pytest.approx(0.45, rel=1e-4)
    assert figures["sink_gate_v"] == pytest.approx(0.39, rel=1e-4)


def test_ramp_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        post.ramp(tmp_path, 1.5)


def test_quad60_phase_error_and_amplitude_ratio(tmp_path, capsys):
    # Q 3 degrees late and 2 % high; sine() takes cosine phase, so Q leading by 90 degrees is +90
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    write(tmp_path / "quad60.txt", [sine(0.2), sine(0.204, 87), sine(0, offset=0.02), sine(4e-3, offset=5e-3), sine(3e-3, offset=5e-3)])
    post.quad60(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["phase_error_deg"] == pytest.approx(-3.0, abs=0.01)
    assert figures["amplitude_ratio"] == pytest.approx(1.02, abs=1e-4)
    assert figures["amplitude_q_mv"] / figures["amplitude_i_mv"] == pytest.approx(1.02, abs=1e-4)


def test_phase_error_sign_and_swapped_outputs():
    i_value = 1.0 + 0j
    assert post.phase_error_deg(i_value, 1j * np.exp(1j * np.radians(2.5))) == pytest.approx(2.5, abs=1e-9)
    assert post.phase_error_deg(1j * np.exp(1j * np.radians(2.5)), i_value) == pytest.approx(177.5, abs=1e-9)
    with pytest.raises(WaveformError):
        post.phase_error_deg(0j, i_value)


def ringing(amplitude, tau, offset=0.3):
    # a tone at 60.5 GHz that starts at the end of the kick and decays with time constant tau
    return lambda time: offset + np.where(time > 54e-12, amplitude * np.exp(-(time - 54e-12) / tau) * np.sin(2 * np.pi * FREQUENCY * time), 0)


def test_kick_decay(tmp_path, capsys):
    # I decays by 1 Np in 100 ps, so from the first 100 ps to the last, 1.846 ns later, it falls
    # by about 18.46 Np = 160.3 dB and lands on the floor: 0.4 V against 10 nV is 152 dB at most.
    # Q decays by 1 Np in 400 ps, 40.1 dB, and sets the figure.
    write(tmp_path / "kick.txt", [ringing(0.2, 100e-12), ringing(0.2, 400e-12)], points=40000)
    post.kick(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["ring_decay_db"] == pytest.approx(20 * np.log10(np.e) * 1.846e-9 / 400e-12, abs=0.3)
    assert 370 < figures["kick_i_mvpp"] < 400


def test_kick_on_the_floor_gives_a_finite_figure(tmp_path, capsys):
    write(tmp_path / "kick.txt", [ringing(0.2, 5e-12), ringing(0.2, 5e-12)], points=40000)
    post.kick(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert np.isfinite(figures["ring_decay_db"])
    assert figures["ring_decay_db"] == pytest.approx(20 * np.log10(figures["kick_i_mvpp"] / 1e3 / 1e-8), abs=0.01)


def test_kick_late_window_just_above_the_floor(tmp_path, capsys):
    # I dies away by 1 Np in 50 ps, and a 30 nVpp tail from 1.6 ns on stays above the 10 nV floor
    def tail(time):
        return np.where(time > 54e-12, (0.2 * np.exp(-(time - 54e-12) / 50e-12)
                                        + 15e-9 * (time > 1.6e-9)) * np.sin(2 * np.pi * FREQUENCY * time), 0)
    write(tmp_path / "kick.txt", [tail, ringing(0.2, 5e-12)], points=40000)
    post.kick(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["ring_decay_db"] == pytest.approx(20 * np.log10(figures["kick_i_mvpp"] / 1e3 / 30e-9), abs=0.2)


def test_kick_growing_ringing_gives_a_negative_decay(tmp_path, capsys):
    write(tmp_path / "kick.txt", [ringing(0.2, -2e-9), ringing(0.2, 100e-12)], points=40000)
    post.kick(tmp_path, 1.5)
    assert figures_of(capsys)["ring_decay_db"] < 0


def test_kick_that_missed_fails(tmp_path):
    write(tmp_path / "kick.txt", [ringing(0, 100e-12), ringing(0.2, 100e-12)], points=40000)
    with pytest.raises(WaveformError, match="kick moved"):
        post.kick(tmp_path, 1.5)
    with pytest.raises(WaveformError, match="no such"):
        post.kick(tmp_path / "absent", 1.5)


def test_buffer_at_another_frequency(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_F_LO", "64e9")
    at_64 = lambda amplitude, degrees: lambda time: amplitude * np.cos(2 * np.pi * 64e9 * time + np.radians(degrees))
    write(tmp_path / "buffer.txt", [at_64(0.125, 0), at_64(0.2, 30)])
    post.buffer(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["gain"] == pytest.approx(1.6, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(30.0, abs=0.01)


def test_buffer_gain_and_phase(tmp_path, capsys):
    write(tmp_path / "buffer.txt", [sine(0.125), sine(0.25, -100)])
    post.buffer(tmp_path, 1.5)
    figures = figures_of(capsys)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(-100.0, abs=0.01)
    assert figures["output_mvpp"] == pytest.approx(500.0, rel=1e-3)
