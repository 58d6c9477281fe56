"""The filter's poles and compensation frequencies swept by the model at the corner of the run.

A command bench of runs/extra.toml. Each point resizes the filter at its design values,
C = 1/(2 pi f R) at the drawn R and Cn = C/(1 + wk^2 L C) at the drawn segment L, with the
extraction's wiring and the corner's device shifts. It writes sweep.csv into its run
folder; runs/sweep_report.py gathers the corners.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad import model  # noqa: E402
from cauquad.blocks import BlockError, characterize, core_netlist, run_environment  # noqa: E402

POLE_1_STEPS = np.arange(-6.0, 6.01, 1.5) * 1e9
POLE_2_STEPS = np.arange(-12.0, 12.01, 3.0) * 1e9
# None compensates at the stage's own pole, the specification's choice
COMPENSATION_1 = (None, 55e9, 65e9, 75e9, 85e9)
COMPENSATION_2 = (None, 50e9, 60e9, 70e9)


def pole(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


def main():
    folder, header, netlist, corner = run_environment()
    parameters, _, _ = characterize(folder, header, netlist, core_netlist(netlist), corner)
    model.save(parameters, folder / "model_parameters.json")
    parameters = model.load(folder / "model_parameters.json")
    drawn = model.design_values(parameters)
    inductance = model.segment_inductance(parameters)
    poles = (pole(drawn["r1"], drawn["c1"]), pole(drawn["r2"], drawn["c2"]))
    as_drawn = float(np.min(model.irr_db(*model.solve(parameters))))

    rows = []
    for step_1 in POLE_1_STEPS:
        for step_2 in POLE_2_STEPS:
            f1, f2 = poles[0] + step_1, poles[1] + step_2
            c1, c2 = 1 / (2 * math.pi * f1 * drawn["r1"]), 1 / (2 * math.pi * f2 * drawn["r2"])
            for k1 in COMPENSATION_1:
                for k2 in COMPENSATION_2:
                    wk1, wk2 = 2 * math.pi * (k1 or f1), 2 * math.pi * (k2 or f2)
                    values = {"r1": drawn["r1"], "r2": drawn["r2"], "c1": c1, "c2": c2,
                              "cn1": model.compensated(c1, inductance[0], wk1), "cn2": model.compensated(c2, inductance[1], wk2)}
                    irr = model.irr_db(*model.solve(model.resized(parameters, values)))[0]
                    rows.append({"pole_1_ghz": f1 / 1e9, "pole_2_ghz": f2 / 1e9,
                                 "compensation_1_ghz": (k1 or f1) / 1e9, "compensation_2_ghz": (k2 or f2) / 1e9,
                                 "at_pole_1": int(k1 is None), "at_pole_2": int(k2 is None),
                                 "irr_min_db": float(irr.min()), "irr_57_db": float(irr[0]),
                                 "irr_60p5_db": float(irr[parameters.at(60.5e9)]), "irr_64_db": float(irr[-1])})
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    best = max(rows, key=lambda row: row["irr_min_db"])
    print(f"points = {len(rows)}")
    print(f"as_drawn_irr_min_db = {as_drawn:.6g}")
    print(f"drawn_pole_1_ghz = {poles[0] / 1e9:.6g}")
    print(f"drawn_pole_2_ghz = {poles[1] / 1e9:.6g}")
    print(f"best_irr_min_db = {best['irr_min_db']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BlockError) as error:
        print(f"error: sweep: {error}", file=sys.stderr)
        sys.exit(1)
