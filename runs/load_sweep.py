"""The product's loads against slow transistors at 85 C: the tank's coil and shunt and the input
stage's shunt peaking, with swing, lowest IRR and peak VCE at the corners, the least follower
current and the supply sidebands with no mismatch, and the worst IRR and sidebands of the 30
fixed seeds at tt.

Each point writes a copy of lo_tank with the coil's inductance from vcc and a shunt of rppd or
rsil, and a copy of lo_input with a peaking coil in series with each collector load (none at
0 pH), and runs signoff/cauquad.toml's benches with those copies, the rest as the configuration
places it.

Usage: python3 runs/load_sweep.py COIL,SHUNT,MATERIAL,PEAK[,LOAD] [...], in pH, ohm, rppd or rsil,
pH and ohm (the collector load, 86 unless given), after make netlists.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "load_sweep"
CONFIG = "runs/crossings.toml"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives,slow_hot,fast_coldpassives"
FOLLOWER_CORNERS = "tt,fast_hot,fast_coldpassives"
PSR_CORNERS = "tt,slow_cold,fast_hot"
SAMPLES = 30
GRID = 0.005
# sheet resistance, one head's resistance at w = 1 um, width of the shunt in um, and the width offset
RESISTORS = {"rppd": (260.0, 35.0, 6.0, 0.006), "rsil": (7.0, 4.5, 1.0, 0.01)}
LOAD_WIDTH = 6.0


def length(material, resistance, width):
    sheet, head, _, offset = RESISTORS[material]
    return round((resistance - 2 * head / width) * (width + offset) / sheet / GRID) * GRID


def tank_copy(coil_ph, shunt_ohm, material):
    width = RESISTORS[material][2]
    # the coil lands on vcc, with no resistor in series
    text = re.sub(r"(?m)^xseries .*\n", "", (ROOT / "ip" / "lo_tank.spice").read_text())
    text, coils = re.subn(r"(?m)^xcoil \S+ (\S+) coil l=\S+", lambda match: f"xcoil vcc {match.group(1)} coil l={coil_ph:g}p",
                          text)
    text, shunts = re.subn(r"(?m)^(xshunt \S+ \S+ gnd) \S+ w=\S+ l=\S+",
                           lambda match: f"{match.group(1)} {material} w={width:g}u "
                                         f"l={length(material, shunt_ohm, width):.3f}u", text)
    if coils != 1 or shunts != 1:
        raise SystemExit("ip/lo_tank.spice: expected one xcoil and one xshunt line")
    return text


def input_copy(peak_ph, load_ohm):
    text = (ROOT / "ip" / "lo_input.spice").read_text()
    text, loads = re.subn(r"(?m)^(xload_[pn] \S+ \S+ gnd rppd w=\S+ l=)\S+",
                          lambda match: f"{match.group(1)}{length('rppd', load_ohm, LOAD_WIDTH):.4f}u", text)
    if peak_ph:
        text, peaks = re.subn(r"(?m)^(xpeak_[pn] \S+ \S+ coil l=)\S+", lambda match: f"{match.group(1)}{peak_ph:g}p", text)
    else:
        # no peaking: each load lands on its collector
        text, peaks = re.subn(r"(?m)^xpeak_[pn] \S+ \S+ coil l=\S+\n", "", text)
        text = re.sub(r"(?m)^(xload_([pn]) \S+) load_[pn] ", r"\1 collector_\2 ", text)
    if loads != 2 or peaks != 2:
        raise SystemExit("ip/lo_input.spice: expected two xload and two xpeak lines")
    return text


def simulate(folder, bench, corners, samples, tank, block):
    jobs = os.environ.get("SWEEP_CORES", "4")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", str(samples), "-j", jobs,
                          "-D", f"tank={tank}", "-D", f"input={block}", "--out", str(folder / f"{bench}_{samples}")],
                         cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}_{samples}.log").write_text(run.stdout + run.stderr)
    return run.stdout


def figure(text, pattern, where):
    found = re.search(pattern, text)
    if not found:
        raise SystemExit(f"{where}: no figure matches {pattern}")
    return float(found.group(1))


def seed_figures(text, where):
    """Worst IRR, phase sigma and amplitude-ratio sigma of quad60's seeds at tt."""
    return [figure(text, rf"(?m)^quad60 tt mismatch: .*\b{pattern}", where)
            for pattern in (r"irr_extracted_db=([-0-9.e+]+)\.\.", r"phase_error_deg=\S+\(sigma ([0-9.e+-]+)\)",
                            r"amplitude_ratio=\S+\(sigma ([0-9.e+-]+)\)")]


def thirty_seeds(folder, tank, block, psr_corner):
    """quad60 over the 30 seeds at tt and psr over the same seeds at psr_corner: quad60's output, and its
    worst IRR, phase sigma and amplitude-ratio sigma with the worst psr."""
    mismatch = simulate(folder, "quad60", "tt", SAMPLES, tank, block)
    sidebands = simulate(folder, "psr", psr_corner, SAMPLES, tank, block)
    rejection = figure(sidebands, rf"(?m)^psr {psr_corner} mismatch: .*\bpsr_min_db=([-0-9.e+]+)\.\.", folder)
    return mismatch, (*seed_figures(mismatch, folder), rejection)


def per_corner(text, bench, corners, names, where):
    values = {}
    for corner in corners.split(","):
        line = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
        if not line:
            raise SystemExit(f"{where}: {bench} gave no figures at {corner}")
        values[corner] = [figure(line.group(1), rf"\b{name}=([-0-9.e+]+)", f"{where} {corner}") for name in names]
    return values


def main(points):
    if not points:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    for point in points:
        fields = point.split(",")
        if len(fields) not in (4, 5) or fields[2] not in RESISTORS:
            raise SystemExit(f"{point}: expected COIL,SHUNT,MATERIAL,PEAK[,LOAD]")
        coil_ph, shunt_ohm, material, peak_ph = float(fields[0]), float(fields[1]), fields[2], float(fields[3])
        load_ohm = float(fields[4]) if len(fields) == 5 else 86.0
        folder = OUTPUT / f"{coil_ph:g}_{shunt_ohm:g}_{material}_{peak_ph:g}_{load_ohm:g}"
        folder.mkdir(parents=True, exist_ok=True)
        tank, block = folder / "lo_tank.spice", folder / "lo_input.spice"
        tank.write_text(tank_copy(coil_ph, shunt_ohm, material))
        block.write_text(input_copy(peak_ph, load_ohm))
        name = f"tank {coil_ph:g} pH, {shunt_ohm:g} ohm {material}; peaking {peak_ph:g} pH, loads {load_ohm:g} ohm"
        print(f"== {name}")

        quad = per_corner(simulate(folder, "quad", CORNERS, 0, tank, block), "quad", CORNERS,
                          ("swing_min_mvpp", "irr_min_db", "vce_peak_v"), folder)
        follower = per_corner(simulate(folder, "quad60", FOLLOWER_CORNERS, 0, tank, block), "quad60",
                              FOLLOWER_CORNERS, ("follower_min_ma", "power_mw"), folder)
        psr = per_corner(simulate(folder, "psr", PSR_CORNERS, 0, tank, block), "psr", PSR_CORNERS,
                         ("psr_min_db",), folder)
        print(f"{'corner':>18} {'swing':>7} {'irr min':>7} {'vce':>5} {'follower':>8} {'psr':>6}")
        for corner, (swing, irr, vce) in quad.items():
            least = f"{follower[corner][0]:8.2f}" if corner in follower else f"{'':8}"
            rejection = f"{psr[corner][0]:6.2f}" if corner in psr else ""
            print(f"{corner:>18} {swing:7.1f} {irr:7.2f} {vce:5.2f} {least} {rejection}")

        _, (worst, sigma, ratio, rejection) = thirty_seeds(folder, tank, block, "tt")
        print(f"{'tt, 30 seeds':>18} worst IRR {worst:.2f} dB, phase sigma {sigma:.2f} deg, amplitude sigma "
              f"{100 * ratio:.2f} %, worst psr {rejection:.2f} dB, {follower['tt'][1]:.1f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
