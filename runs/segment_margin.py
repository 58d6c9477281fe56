"""The whole circuit with more inductance in the outer branches than the drawn paths give.

The inserted netlist (build/netlists/ppf_core_lc.spice) carries the L of each outer branch's
drawn path, bar, legs and vias. Each point adds a fixed L to the outer branches of stage 1
and of stage 2, with every Cn left as drawn, and runs quad at the corners of
signoff/cauquad.toml, printing the lowest IRR over the band at each.

Usage: python3 runs/segment_margin.py EXTRA1,EXTRA2 [...], in pH, after make netlists.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "netlists" / "ppf_core_lc.spice"
OUTPUT = ROOT / "build" / "segment_margin"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives"
LINE = re.compile(r"(?im)^(lsegment_xc([12])\w*\s+\S+\s+\S+\s+)(\S+)\s*$")


def variant(text, extra):
    def widen(match):
        value = float(match.group(3)) + extra[int(match.group(2)) - 1] * 1e-12
        return f"{match.group(1)}{value:.5g}"
    result, count = LINE.subn(widen, text)
    if count != 4:
        raise SystemExit(f"{CORE}: {count} segment inductors found, 4 expected")
    return result


def main(argv):
    points = [tuple(float(value) for value in word.split(",")) for word in argv[1:]]
    if not points or any(len(point) != 2 for point in points):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    text = CORE.read_text()
    corners = CORNERS.split(",")
    print(f"{'extra L (pH)':>12} " + " ".join(f"{corner:>16}" for corner in corners))
    for point in points:
        tag = "_".join(f"{value:g}" for value in point)
        folder = OUTPUT / tag
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "ppf_core_lc.spice"
        netlist.write_text(variant(text, point))
        run = subprocess.run(["signoff", "sim", "signoff/cauquad.toml", "quad", "--corner", CORNERS, "--samples", "0",
                              "-j", os.environ.get("SWEEP_CORES", "2"), "-D", f"core={netlist.relative_to(ROOT)}",
                              "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
        lowest = dict(re.findall(r"(?m)^quad (\w+): .*\birr_min_db=([-0-9.e+]+)", run.stdout))
        if sorted(lowest) != sorted(corners):
            print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
            raise SystemExit(f"point {tag}: quad gave no irr_min_db at every corner")
        print(f"{point[0]:>5g}, {point[1]:<6g} " + " ".join(f"{float(lowest[corner]):>16.2f}" for corner in corners),
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
