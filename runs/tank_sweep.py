"""The product's tank against its coil and shunt: swing, lowest IRR and peak VCE at the corners, and
the worst IRR and phase sigma of the 30 fixed seeds at tt.

Each point writes a copy of lo_tank with the coil's inductance and a shunt of rppd, and runs
quad at the corners and quad60 over the seeds on signoff/cauquad.toml with that tank, the rest as
the configuration places it.

Usage: python3 runs/tank_sweep.py COIL,SHUNT [...], in pH and ohm, after make netlists.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))

from load_sweep import figure, seed_figures, tank_copy  # noqa: E402

OUTPUT = ROOT / "build" / "tank_sweep"
CONFIG = "signoff/cauquad.toml"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives,slow_hot"
SAMPLES = 30


def simulate(folder, bench, corners, samples, tank):
    jobs = os.environ.get("SWEEP_CORES", "4")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", str(samples), "-j", jobs,
                          "-D", f"tank={tank}", "--out", str(folder / bench)], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    return run.stdout


def main(points):
    if not points:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    print(f"{'coil (pH)':>9} {'shunt':>6} {'corner':>16} {'swing':>7} {'irr min':>7} {'vce':>5}")
    for point in points:
        coil_ph, shunt_ohm = (float(value) for value in point.split(","))
        folder = OUTPUT / f"{coil_ph:g}_{shunt_ohm:g}"
        folder.mkdir(parents=True, exist_ok=True)
        tank = folder / "lo_tank.spice"
        tank.write_text(tank_copy(coil_ph, shunt_ohm, "rppd"))
        quad = simulate(folder, "quad", CORNERS, 0, tank)
        for corner in CORNERS.split(","):
            line = re.search(rf"(?m)^quad {corner}: (.*)$", quad)
            if not line:
                raise SystemExit(f"{folder}: quad gave no figures at {corner}, see {folder / 'quad.log'}")
            values = [figure(line.group(1), rf"\b{name}=([-0-9.e+]+)", f"{folder} {corner}")
                      for name in ("swing_min_mvpp", "irr_min_db", "vce_peak_v")]
            print(f"{coil_ph:9g} {shunt_ohm:6g} {corner:>16} {values[0]:7.1f} {values[1]:7.2f} {values[2]:5.2f}")
        seeds = simulate(folder, "quad60", "tt", SAMPLES, tank)
        worst, sigma, _ = seed_figures(seeds, folder)
        power = figure(seeds, r"(?m)^quad60 tt: .*\bpower_mw=([-0-9.e+]+)", folder)
        print(f"{coil_ph:9g} {shunt_ohm:6g} {'tt, 30 seeds':>16} worst {worst:.2f} dB, phase sigma {sigma:.3f} deg, "
              f"{power:.1f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
