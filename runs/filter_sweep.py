"""Stage capacitors and compensation frequencies of the filter, swept on the drawn core's parasitics.

Each point re-sizes the capacitors of the extracted core with its segment inductors
(build/netlists/ppf_core_lc.spice): the inner capacitors of each stage to C1 and C2, and
the outer Cn from the drawn L at each compensation frequency. Each plate keeps its width
and takes the change in its length. The resistors, the wiring capacitance and the segments
stay as drawn, so a chosen point still has to be drawn and extracted.

Usage: python3 runs/filter_sweep.py C1,C2,F1,F2 [...], in fF and GHz, after make netlists.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.interconnect import SEGMENT_PREFIX, cmim_coefficients, read_subcircuit, size_in_metres  # noqa: E402

CORE = ROOT / "build" / "netlists" / "ppf_core_lc.spice"
SCHEMATIC = ROOT / "ip" / "ppf_core.spice"
OUTPUT = ROOT / "build" / "sweep"
CORNERS = "tt,slow_cold,fast_hot"
GRID = 5e-9
# capacitors of each stage: inner ones at C, outer ones at Cn
STAGES = {1: (["xc1b", "xc1d"], ["xc1a", "xc1c"]), 2: (["xc2b", "xc2d"], ["xc2a", "xc2c"])}


def plate_length(capacitance, width, coefficients):
    area, edge = coefficients
    return round((capacitance - 2 * edge * width) / (area * width + 2 * edge) / GRID) * GRID


def extracted_names(schematic, core):
    """Each capacitor of the schematic against its instance in the extracted core."""
    found = {}
    for name, (nodes, model, _) in schematic.items():
        if model != "cap_cmim" or "gnd" in nodes:
            continue
        nodes = [node.lower() for node in nodes]
        wanted = [nodes, [f"segment_{name}", nodes[1]], [nodes[0], f"segment_{name}"]]
        matches = [other for other, (others, kind, _) in core.items()
                   if kind == "cap_cmim" and [node.lower() for node in others] in wanted]
        if len(matches) != 1:
            raise SystemExit(f"{CORE}: {len(matches)} capacitors match {name} of the schematic")
        found[name] = matches[0]
    return found


def variant(text, names, lengths):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        for schematic_name, instance in names.items():
            if words and words[0].lower() == instance and schematic_name in lengths:
                length = f"{lengths[schematic_name] * 1e6:.3f}u"
                words = [re.sub(r"(?i)^l=.*", f"l={length}", word) for word in words]
                lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def lengths_for(point, widths, inductance, coefficients):
    capacitances, compensation = point[:2], point[2:]
    lengths = {}
    for stage, (inner, outer) in STAGES.items():
        capacitance = capacitances[stage - 1] * 1e-15
        omega = 2 * math.pi * compensation[stage - 1] * 1e9
        for name in inner:
            lengths[name] = plate_length(capacitance, widths[name], coefficients)
        for name in outer:
            compensated = capacitance / (1 + omega ** 2 * inductance[name] * capacitance)
            lengths[name] = plate_length(compensated, widths[name], coefficients)
    return lengths


def main(argv):
    points = [tuple(float(value) for value in word.split(",")) for word in argv[1:]]
    if not points or any(len(point) != 4 for point in points):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    text = CORE.read_text()
    inductance = {name: float(value) for name, value in
                  re.findall(rf"(?im)^{SEGMENT_PREFIX}(\w+)\s+\S+\s+\S+\s+(\S+)", text)}
    schematic = read_subcircuit(SCHEMATIC, "ppf_core")
    names = extracted_names(schematic, read_subcircuit(CORE, "ppf_core"))
    widths = {name: size_in_metres(params["w"]) for name, (_, _, params) in schematic.items() if "w" in params}
    coefficients = cmim_coefficients()
    print(f"{'C1, C2 (fF)':>12} {'comp. (GHz)':>12} {'tt':>6} {'slow_cold':>9} {'fast_hot':>8} {'lowest':>7} {'tt 60.5':>8}")
    for point in points:
        tag = "_".join(f"{value:g}" for value in point)
        folder = OUTPUT / tag
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "ppf_core_lc.spice"
        netlist.write_text(variant(text, names, lengths_for(point, widths, inductance, coefficients)))
        run = subprocess.run(["signoff", "sim", "signoff/cauquad.toml", "quad", "--corner", CORNERS, "--samples", "0",
                              "-j", os.environ.get("SWEEP_CORES", "3"), "-D", f"core={netlist.relative_to(ROOT)}",
                              "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
        lowest = dict(re.findall(r"(?m)^quad (\w+): .*\birr_min_db=([-0-9.e+]+)", run.stdout))
        if sorted(lowest) != sorted(CORNERS.split(",")):
            print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
            raise SystemExit(f"point {tag}: quad gave no irr_min_db at every corner")
        figures = [float(lowest[corner]) for corner in CORNERS.split(",")]
        centre = re.search(r"(?m)^quad tt: .*\birr_60p5_db=([-0-9.e+]+)", run.stdout)
        print(f"{point[0]:>5g}, {point[1]:<5g} {point[2]:>5g}, {point[3]:<5g} "
              f"{figures[0]:>6.1f} {figures[1]:>9.1f} {figures[2]:>8.1f} {min(figures):>7.1f} {float(centre.group(1)):>8.1f}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
