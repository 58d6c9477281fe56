"""The three-stage variant's swing against its filter impedance and poles and the power of the shared blocks.

Each point writes a schematic three-stage filter of one impedance (R of every stage)
and pole scale (the poles at nominal RC are 41, 59.5 and 88 GHz times the scale), with
Cn = C since the schematic carries no wire L, and copies of lo_input and lo_buffer
whose follower sinks and buffer tails are scaled in width. It then runs quad at the
corners and quad60 at tt on the three-stage top level (runs/size3.toml).

Usage: python3 runs/size3.py IMPEDANCE,POLES,TAIL,FOLLOWERS[,SHUNT] [...], in ohm and
factors (1 for each factor is the block as it stands; SHUNT scales the tank shunts).
"""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "size3"
CONFIG = "runs/size3.toml"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives"
POLES = (41e9, 59.5e9, 88e9)
# rsil at 7 ohm/sq with 8.1 ohm of heads at w = 1 um; cap_cmim at 1.5 fF/um2 and 40 aF/um of edge
SHEET, HEADS, WIDTH = 7.0, 8.1, 1.01
AREA, EDGE = 1.5, 0.04
GRID = 0.005
STAGE_NETS = [("in_p", "in_p", "in_n", "in_n"), ("m0", "m1", "m2", "m3"), ("n0", "n1", "n2", "n3"),
              ("i_p", "q_p", "i_n", "q_n")]


def snap(value):
    return round(value / GRID) * GRID


def resistor_length(resistance):
    return snap((resistance - HEADS) * WIDTH / SHEET)


def capacitor_side(capacitance):
    return snap((-4 * EDGE + math.sqrt(16 * EDGE ** 2 + 4 * AREA * capacitance * 1e15)) / (2 * AREA))


def filter_netlist(impedance, pole_scale):
    lines = [f"* three-stage filter at {impedance:g} ohm, poles {pole_scale:g} times 41, 59.5 and 88 GHz, written by runs/size3.py",
             ".subckt ppf3_core in_p in_n i_p i_n q_p q_n gnd"]
    for stage in range(3):
        source, output = STAGE_NETS[stage], STAGE_NETS[stage + 1]
        side = capacitor_side(1 / (2 * math.pi * POLES[stage] * pole_scale * impedance))
        length = resistor_length(impedance)
        number = stage + 1
        for phase, letter in enumerate("abcd"):
            lines.append(f"xr{number}{letter} {output[phase]} {source[phase]} gnd rsil w=1u l={length:.3f}u")
        # output k takes its capacitor from input k - 1
        for phase, letter in enumerate("abcd"):
            lines.append(f"xc{number}{letter} {output[phase]} {source[phase - 1]} cap_cmim w={side:.3f}u l={side:.3f}u")
    lines.append(".ends ppf3_core")
    return "\n".join(lines) + "\n"


def scaled(path, instances, factor):
    """A copy of a block with the width-like sizes of some instances scaled by factor."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in instances and factor != 1:
            fingers = None

            def scale(match):
                nonlocal fingers
                key, number, unit = match.group(1), float(match.group(2)), match.group(3)
                if key == "ng":
                    fingers = max(1, round(number * factor))
                    return f"ng={fingers}"
                if key == "l":
                    return match.group(0)
                return f"{key}={number * factor:.4g}{unit}"

            line = re.sub(r"\b(w|l|ng|ad|as|pd|ps)=([0-9.]+)([pu]?)", scale, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def shunt_copy(text, factor):
    """The tank's shunt at factor times its rppd length, which scales the body resistance."""
    if factor == 1:
        return text
    return re.sub(r"(?m)^(xshunt \S+ \S+ gnd rppd w=\S+ l=)([0-9.]+)u",
                  lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.3f}u", text)


def main(points):
    if not points:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    for point in points:
        values = [float(value) for value in point.split(",")]
        impedance, pole_scale, tail, followers = values[:4]
        shunt = values[4] if len(values) > 4 else 1.0
        tag = "_".join(f"{value:g}" for value in values)
        folder = OUTPUT / tag
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ppf3_core.spice").write_text(filter_netlist(impedance, pole_scale))
        (folder / "lo_input.spice").write_text(scaled(ROOT / "ip" / "lo_input.spice", ("xsink_p", "xsink_n"), followers))
        (folder / "lo_buffer.spice").write_text(scaled(ROOT / "ip" / "lo_buffer.spice", ("xtail",), tail))
        (folder / "lo_tank.spice").write_text(shunt_copy((ROOT / "ip" / "lo_tank.spice").read_text(), shunt))
        defines = ["-D", f"core3={folder / 'ppf3_core.spice'}", "-D", f"input={folder / 'lo_input.spice'}",
                   "-D", f"buffer={folder / 'lo_buffer.spice'}", "-D", f"tank={folder / 'lo_tank.spice'}"]
        for bench, corners in (("quad", CORNERS), ("quad60", "tt")):
            run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0", "-j", "2",
                                  "--out", str(folder / bench)] + defines, cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
            figures = [line for line in run.stdout.splitlines() if line.startswith(f"{bench} ")]
            if not figures:
                print(f"{tag}: {bench} gave no figures, see {folder / (bench + '.log')}", file=sys.stderr)
                return 1
            for line in figures:
                print(f"{tag} {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
