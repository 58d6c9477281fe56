"""Stage capacitors and compensation frequencies of the filter, swept on the drawn core's parasitics.

Each point re-sizes the capacitors of the extracted core with its segment inductors
(build/netlists/CELL_lc.spice): the inner capacitors of each stage to its C, and the outer
Cn from the drawn L, its excess over the stage's inner branches, at each compensation
frequency. Each plate keeps its width and takes the change in its length. The resistors,
the wiring capacitance and the segments stay as drawn, so a chosen point still has to be
drawn and extracted. A point gives each stage's C, then each stage's compensation frequency.

Usage: python3 runs/filter_sweep.py [--cell ppf3_core --config FILE] C1,...,CN,F1,...,FN [...], in fF and GHz, after make netlists.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.interconnect import SEGMENT_PREFIX, cmim_coefficients, read_subcircuit, size_in_metres  # noqa: E402
from cauquad.model import ModelError, outer_branches, ring  # noqa: E402

OUTPUT = ROOT / "build" / "sweep"
CORNERS = "tt,slow_cold,fast_hot"
GRID = 5e-9


def plate_length(capacitance, width, coefficients):
    area, edge = coefficients
    return round((capacitance - 2 * edge * width) / (area * width + 2 * edge) / GRID) * GRID


def stages(schematic, inductance):
    """{stage: (inner capacitors, outer capacitors)} of the schematic, each stage by its distance from
    the inputs through the resistors, and the outer capacitors those with the most segment L."""
    live = {name: entry for name, entry in schematic.items() if not all(node.lower() == "gnd" for node in entry[0])}
    try:
        place = ring([(name, ends[0].lower(), ends[1].lower()) for name, (ends, model, _) in live.items() if model == "rsil"])
    except ModelError as error:
        raise SystemExit(f"the schematic is no type-a filter: {error}")
    found = {}
    for name, (ends, model, _) in live.items():
        if model == "cap_cmim":
            stage = max(place.get(node.lower(), (0, None))[0] for node in ends[:2])
            found.setdefault(stage, {})[name] = inductance.get(name, 0.0)
    result = {}
    for stage, henries in sorted(found.items()):
        outer = outer_branches(henries)
        if not outer:
            raise SystemExit(f"stage {stage} has no capacitor behind a segment inductor")
        result[stage] = (sorted(set(henries) - outer), sorted(outer), henries)
    return result


def extracted_names(schematic, core, where):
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
            raise SystemExit(f"{where}: {len(matches)} capacitors match {name} of the schematic")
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


def lengths_for(point, layout, widths, inductance, coefficients):
    count = len(layout)
    capacitances, compensation = point[:count], point[count:]
    lengths = {}
    for stage, (inner, outer, _) in layout.items():
        capacitance = capacitances[stage - 1] * 1e-15
        omega = 2 * math.pi * compensation[stage - 1] * 1e9
        inner_henry = sum(inductance.get(name, 0.0) for name in inner) / len(inner) if inner else 0.0
        for name in inner:
            lengths[name] = plate_length(capacitance, widths[name], coefficients)
        for name in outer:
            compensated = capacitance / (1 + omega ** 2 * (inductance[name] - inner_henry) * capacitance)
            lengths[name] = plate_length(compensated, widths[name], coefficients)
    return lengths


def columns(values):
    return ", ".join(f"{value:g}" for value in values)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--cell", default="ppf_core", help="the filter subcircuit, ip/CELL.spice and build/netlists/CELL_lc.spice")
    parser.add_argument("--config", default="signoff/cauquad.toml", help="the configuration whose $core netlist is the filter's")
    parser.add_argument("points", nargs="+", metavar="C1,...,CN,F1,...,FN")
    arguments = parser.parse_args(argv[1:])
    core_path = ROOT / "build" / "netlists" / f"{arguments.cell}_lc.spice"
    schematic_path = ROOT / "ip" / f"{arguments.cell}.spice"
    text = core_path.read_text()
    inductance = {name: float(value) for name, value in
                  re.findall(rf"(?im)^{SEGMENT_PREFIX}(\w+)\s+\S+\s+\S+\s+(\S+)", text)}
    schematic = read_subcircuit(schematic_path, arguments.cell)
    layout = stages(schematic, inductance)
    points = [tuple(float(value) for value in word.split(",")) for word in arguments.points]
    if any(len(point) != 2 * len(layout) for point in points):
        parser.error(f"each point takes {2 * len(layout)} values for the {len(layout)} stages of {arguments.cell}")
    names = extracted_names(schematic, read_subcircuit(core_path, arguments.cell), core_path)
    widths = {name: size_in_metres(params["w"]) for name, (_, _, params) in schematic.items() if "w" in params}
    coefficients = cmim_coefficients()
    width = max(12, 7 * len(layout))
    print(f"{'C (fF)':>{width}} {'comp. (GHz)':>{width}} {'tt':>6} {'slow_cold':>9} {'fast_hot':>8} {'lowest':>7} {'tt 60.5':>8}")
    for point in points:
        tag = "_".join(f"{value:g}" for value in point)
        folder = OUTPUT / arguments.cell / tag
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / core_path.name
        netlist.write_text(variant(text, names, lengths_for(point, layout, widths, inductance, coefficients)))
        run = subprocess.run(["signoff", "sim", arguments.config, "quad", "--corner", CORNERS, "--samples", "0",
                              "-j", os.environ.get("SWEEP_CORES", "3"), "-D", f"core={netlist.relative_to(ROOT)}",
                              "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
        lowest = dict(re.findall(r"(?m)^quad (\w+): .*\birr_min_db=([-0-9.e+]+)", run.stdout))
        if sorted(lowest) != sorted(CORNERS.split(",")):
            print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
            raise SystemExit(f"point {tag}: quad gave no irr_min_db at every corner")
        figures = [float(lowest[corner]) for corner in CORNERS.split(",")]
        centre = re.search(r"(?m)^quad tt: .*\birr_60p5_db=([-0-9.e+]+)", run.stdout)
        count = len(layout)
        print(f"{columns(point[:count]):>{width}} {columns(point[count:]):>{width}} "
              f"{figures[0]:>6.1f} {figures[1]:>9.1f} {figures[2]:>8.1f} {min(figures):>7.1f} {float(centre.group(1)):>8.1f}",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
