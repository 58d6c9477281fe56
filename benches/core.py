import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.interconnect import SEGMENT_PREFIX, LayoutError, insert_segments, read_segments  # noqa: E402
from cauquad.irr import WaveformError, irr_db, phasor, read_wrdata  # noqa: E402

LAYOUT = ROOT / "build" / "gds" / "ppf_core.gds"
DECK = ROOT / "benches" / "core.spice"
BLOCKS = ["lo_input", "lo_bias", "lo_buffer", "coil"]
FREQUENCY = 60.5e9
SETTLE = 1.2e-9


def deck(folder, header, core):
    title, *body = DECK.read_text().splitlines()
    includes = [f".include {header}", f".include {core}"]
    includes += [f".include {ROOT / 'ip' / f'{block}.spice'}" for block in BLOCKS]
    # the harness includes the top level relative to itself
    body = [f".include {ROOT / 'benches' / 'harness.spice'}" if line.strip() == ".include harness.spice" else line
            for line in body]
    text = "\n".join([title] + includes + body + [".end"]) + "\n"
    path = folder / "core.sp"
    path.write_text(text)
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    segments = read_segments(LAYOUT)
    core = folder / "ppf_core_lc.spice"
    core.write_text(insert_segments(netlist, segments, ROOT / "ip" / "ppf_core.spice", "benches/core.py"))
    if core.read_text().count(f"\n{SEGMENT_PREFIX}") != len(segments):
        raise LayoutError(f"{core}: the segment inductors were not all inserted")
    for name, segment in sorted(segments.items()):
        print(f"segment_{name}_ph = {segment.inductance * 1e12:.4g}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(deck(folder, header, core))], cwd=folder,
                         capture_output=True, text=True, env=environment)
    (folder / "core.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted", run.stdout + run.stderr):
        raise WaveformError(f"ngspice failed (exit {run.returncode}), see {folder / 'core.log'}")

    time, wave = read_wrdata(folder / "core.txt", ["i", "q"])
    value = irr_db(phasor(time, wave["i"], FREQUENCY, SETTLE), phasor(time, wave["q"], FREQUENCY, SETTLE))
    print(f"irr_db = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, LayoutError, WaveformError) as error:
        print(f"error: core: {error}", file=sys.stderr)
        sys.exit(1)
