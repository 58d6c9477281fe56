import subprocess
import sys

import pytest

from test_interconnect import ROOT

SCRIPT = ROOT / "tests" / "faults" / "q_copy.py"
BUFFER = ROOT / "ip" / "lo_buffer.spice"


def q_copy(source, target, share):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), str(share)],
                          capture_output=True, text=True)


def test_the_copy_differs_from_the_buffer_only_in_its_name_and_tail(tmp_path):
    assert q_copy(BUFFER, tmp_path / "half.spice", 0.5).returncode == 0
    original = BUFFER.read_text().splitlines()
    copy = (tmp_path / "half.spice").read_text().splitlines()[1:]
    changed = [(a, b) for a, b in zip(original, copy) if a != b]
    assert len(copy) == len(original) and len(changed) == 3
    assert changed[0][1].startswith(".subckt lo_buffer_q vcc gnd in_p in_n vb_buf vtail out_p out_n")
    assert changed[1][1] == ("xtail sink vtail gnd gnd sg13_lv_nmos w=281.9u l=1u ng=28 "
                             "ad=47.925p as=49.235p pd=291.55u ps=299.05u")
    assert changed[2][1] == ".ends lo_buffer_q"
    assert q_copy(BUFFER, tmp_path / "full.spice", 1).returncode == 0
    full = (tmp_path / "full.spice").read_text().splitlines()[1:]
    assert [a for a, b in zip(original, full) if a != b] == [original[0], original[-1]]


def test_a_buffer_without_its_tail_fails(tmp_path):
    source = tmp_path / "lo_buffer.spice"
    source.write_text("\n".join(line for line in BUFFER.read_text().splitlines() if not line.startswith("xtail ")))
    run = q_copy(source, tmp_path / "half.spice", 0.5)
    assert run.returncode != 0 and "0 MOS gated by the port vtail" in run.stderr
    assert not (tmp_path / "half.spice").exists()


@pytest.mark.parametrize("share", ["0.3", "0"])
def test_a_share_that_leaves_no_whole_fingers_fails(tmp_path, share):
    run = q_copy(BUFFER, tmp_path / "copy.spice", share)
    assert run.returncode != 0 and not (tmp_path / "copy.spice").exists()
