"""The product's tank against its coil and shunt: swing, lowest IRR and peak VCE at the corners, and
the worst IRR and phase sigma of the 30 fixed seeds at tt.

Each point writes a copy of lo_tank with the coil's inductance and the shunt's resistance, and runs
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
OUTPUT = ROOT / "build" / "tank_sweep"
CONFIG = "signoff/cauquad.toml"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives"
SAMPLES = 30
# rppd at 260 ohm/sq with two 5.8 ohm heads at w = 6 um
SHEET, HEADS, WIDTH = 260.0, 11.6, 6.0
GRID = 0.005


def shunt_length(resistance):
    return round((resistance - HEADS) * WIDTH / SHEET / GRID) * GRID


def tank_copy(coil_ph, shunt_ohm):
    text = (ROOT / "ip" / "lo_tank.spice").read_text()
    text, coils = re.subn(r"(?m)^(xcoil \S+ \S+ coil l=)\S+", lambda match: f"{match.group(1)}{coil_ph:g}p", text)
    text, shunts = re.subn(r"(?m)^(xshunt \S+ \S+ gnd rppd w=\S+ l=)\S+",
                           lambda match: f"{match.group(1)}{shunt_length(shunt_ohm):.3f}u", text)
    if coils != 1 or shunts != 1:
        raise SystemExit("ip/lo_tank.spice: expected one xcoil and one xshunt line")
    return text


def simulate(folder, bench, corners, samples, tank):
    jobs = os.environ.get("SWEEP_CORES", "4")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", str(samples), "-j", jobs,
                          "-D", f"tank={tank}", "--out", str(folder / bench)], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    return run.stdout


def figure(text, pattern, where):
    found = re.search(pattern, text)
    if not found:
        raise SystemExit(f"{where}: no figure matches {pattern}")
    return float(found.group(1))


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
        tank.write_text(tank_copy(coil_ph, shunt_ohm))
        quad = simulate(folder, "quad", CORNERS, 0, tank)
        for corner in CORNERS.split(","):
            line = re.search(rf"(?m)^quad {corner}: (.*)$", quad)
            if not line:
                raise SystemExit(f"{folder}: quad gave no figures at {corner}, see {folder / 'quad.log'}")
            values = [figure(line.group(1), rf"\b{name}=([-0-9.e+]+)", f"{folder} {corner}")
                      for name in ("swing_min_mvpp", "irr_min_db", "vce_peak_v")]
            print(f"{coil_ph:9g} {shunt_ohm:6g} {corner:>16} {values[0]:7.1f} {values[1]:7.2f} {values[2]:5.2f}")
        seeds = simulate(folder, "quad60", "tt", SAMPLES, tank)
        worst = figure(seeds, r"(?m)^quad60 tt mismatch: .*\birr_extracted_db=([-0-9.e+]+)\.\.", folder)
        sigma = figure(seeds, r"(?m)^quad60 tt mismatch: .*\bphase_error_deg=\S+\(sigma ([0-9.e+-]+)\)", folder)
        power = figure(seeds, r"(?m)^quad60 tt: .*\bpower_mw=([-0-9.e+]+)", folder)
        print(f"{coil_ph:9g} {shunt_ohm:6g} {'tt, 30 seeds':>16} worst {worst:.2f} dB, phase sigma {sigma:.3f} deg, "
              f"{power:.1f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
