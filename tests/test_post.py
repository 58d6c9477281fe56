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


def psr_files(folder, direct="psr_direct_i_db = 6.5e+01\npsr_direct_q_db = 7.0e+01\n"):
    # slow ripple: 10 mV on vcc moves I by 1 mV, so each sideband is 0.05 V/V, 26.02 dB below the ripple
    write(folder / "psr_lo_low.txt", [sine(0.100), sine(0.100, 90), sine(0, offset=1.50)])
    write(folder / "psr_lo_high.txt", [sine(0.101), sine(0.100, 90), sine(0, offset=1.51)])
    # tones: 5 mV at 100 MHz puts 0.5 mV at lo + 100 MHz on Q, 20 dB below the ripple
    omega = 2 * np.pi * FREQUENCY
    supply = lambda time: 1.5 + 5e-3 * np.sin(2 * np.pi * 100e6 * time) + 5e-3 * np.sin(2 * np.pi * 200e6 * time)
    q_wave = lambda time: 0.1 * np.sin(omega * time) + 0.5e-3 * np.cos(omega * time + 2 * np.pi * 100e6 * time)
    write(folder / "psr_lo_tones.txt", [sine(0.100), q_wave, supply], stop=12e-9, points=240000)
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
    assert figures["psr_tone_100mhz_q_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["psr_tone_200mhz_q_db"] > 60
    assert figures["psr_lo_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["psr_min_db"] == pytest.approx(20.0, abs=0.1)


def test_psr_without_the_direct_figure_fails(tmp_path):
    psr_files(tmp_path, direct="psr_direct_i_db = 6.5e+01\n")
    with pytest.raises(WaveformError, match="psr_direct_q_db"):
        post.psr(tmp_path, 1.5)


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
    columns = [sine(0.2), sine(0.21, 90), sine(0, offset=0.02), sine(0, offset=0.45), sine(0, offset=1.2), sine(0, offset=1.1)]
    table = np.column_stack([value for column in columns for value in (time, column(time))])
    np.savetxt(tmp_path / "ramp.txt", table)
    post.ramp(tmp_path, 1.5)
    figures = figures_of(capsys)
    # alpha = 1.05 alone: 20 log10(2.05/0.05) = 32.26 dB
    assert figures["irr_db"] == pytest.approx(32.26, abs=0.05)
    assert figures["amplitude_q_mv"] == pytest.approx(210, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-3)
    assert figures["vtail_v"] == pytest.approx(0.45, rel=1e-4)


def test_ramp_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        post.ramp(tmp_path, 1.5)
