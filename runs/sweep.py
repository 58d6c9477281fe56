"""The filter's poles and compensation frequencies swept by the model at the corner of the run.

A command bench of runs/extra.toml, for a filter of any stage count; its one argument names
the top level (default ip/cauquad.spice). Each point resizes the filter at its design values,
C = 1/(2 pi f R) at the drawn R and Cn = C/(1 + wk^2 L C) at the drawn segment L (its excess
over the stage's inner branches), with the extraction's wiring and the corner's device shifts.
It writes sweep.csv into its run folder; runs/sweep_report.py gathers the corners.
"""

import csv
import itertools
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad import model  # noqa: E402
from cauquad.blocks import BlockError, characterize, core_netlist, filter_name, run_environment, top_path  # noqa: E402

# the two-stage filter's grid: steps about each drawn pole, and compensation frequencies, where
# None compensates at the stage's own pole, the specification's choice
POLE_STEPS = {2: (np.arange(-6.0, 6.01, 1.5) * 1e9, np.arange(-12.0, 12.01, 3.0) * 1e9)}
COMPENSATIONS = {2: ((None, 55e9, 65e9, 75e9, 85e9), (None, 50e9, 60e9, 70e9))}
# any other stage count: five steps about each pole and five compensation frequencies a stage
RELATIVE_STEPS = np.array([-0.1, -0.05, 0.0, 0.05, 0.1])
COMPENSATION = (None, 50e9, 60e9, 70e9, 80e9)


def pole(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


def grid(poles):
    """(pole steps, compensation frequencies) of each stage."""
    count = len(poles)
    steps = POLE_STEPS.get(count) or tuple(RELATIVE_STEPS * value for value in poles)
    return steps, COMPENSATIONS.get(count) or (COMPENSATION,) * count


def main(argv):
    top = top_path(argv)
    folder, header, netlist, corner = run_environment()
    parameters, _, _ = characterize(folder, header, netlist, core_netlist(netlist, filter_name(top)), corner, top)
    model.save(parameters, folder / "model_parameters.json")
    parameters = model.load(folder / "model_parameters.json")
    drawn = model.design_values(parameters)
    inductance = model.segment_inductance(parameters)
    stages = range(1, len(inductance) + 1)
    poles = [pole(drawn[f"r{k}"], drawn[f"c{k}"]) for k in stages]
    as_drawn = float(np.min(model.irr_db(*model.solve(parameters))))
    steps, compensations = grid(poles)

    rows = []
    for shift in itertools.product(*steps):
        placed = [value + step for value, step in zip(poles, shift)]
        capacitance = [1 / (2 * math.pi * f * drawn[f"r{k}"]) for k, f in zip(stages, placed)]
        for chosen in itertools.product(*compensations):
            values = {}
            for k, f, c, compensation, henry in zip(stages, placed, capacitance, chosen, inductance):
                values.update({f"r{k}": drawn[f"r{k}"], f"c{k}": c,
                               f"cn{k}": model.compensated(c, henry, 2 * math.pi * (compensation or f))})
            irr = model.irr_db(*model.solve(model.resized(parameters, values)))[0]
            row = {f"pole_{k}_ghz": f / 1e9 for k, f in zip(stages, placed)}
            row.update({f"compensation_{k}_ghz": (compensation or f) / 1e9 for k, f, compensation in zip(stages, placed, chosen)})
            row.update({f"at_pole_{k}": int(compensation is None) for k, compensation in zip(stages, chosen)})
            row.update({"irr_min_db": float(irr.min()), "irr_57_db": float(irr[0]),
                        "irr_60p5_db": float(irr[parameters.at(60.5e9)]), "irr_64_db": float(irr[-1])})
            rows.append(row)
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    best = max(rows, key=lambda row: row["irr_min_db"])
    print(f"points = {len(rows)}")
    print(f"as_drawn_irr_min_db = {as_drawn:.6g}")
    for k, value in zip(stages, poles):
        print(f"drawn_pole_{k}_ghz = {value / 1e9:.6g}")
    print(f"best_irr_min_db = {best['irr_min_db']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, OSError, ValueError, BlockError) as error:
        print(f"error: sweep: {error}", file=sys.stderr)
        sys.exit(1)
