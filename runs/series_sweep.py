"""The tank with part of its loss in series with the coil: swing, lowest IRR and peak VCE at the
corners and crossings, and the supply sidebands with no mismatch at tt, fast_hot and fast_cold;
with --seeds, also the worst IRR and the I/Q sigmas of the 30 fixed seeds at tt and the worst
supply rejection of the 30 seeds at fast_hot.

Each point writes a copy of lo_tank with the coil's inductance, a resistor of rppd, rhigh or rsil
between vcc and the coil (none at 0 ohm), and a shunt of rsil from vcc to the output (none at
0 ohm), and runs runs/crossings.toml's benches with that copy, the rest as the configuration
places it.

Usage: python3 runs/series_sweep.py [--seeds] COIL,SERIES,MATERIAL,SHUNT[,SHUNT_WIDTH] [...], in pH,
ohm, rppd, rhigh or rsil, ohm and um (1 unless given), after make netlists.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))

from load_sweep import figure, per_corner, simulate, thirty_seeds  # noqa: E402

OUTPUT = ROOT / "build" / "series_sweep"
CORNERS = "tt,slow_cold,fast_hot,slow_hotpassives,slow_hot,fast_cold,fast_coldpassives,slow_hot_high"
PSR_CORNERS = "tt,fast_hot,fast_cold"
GRID = 0.005
# sheet resistance, one head's resistance at w = 1 um, width of the resistor in um, width offset
SERIES = {"rppd": (260.0, 35.0, 20.0, 0.006), "rhigh": (1360.0, 80.0, 100.0, -0.04), "rsil": (7.0, 4.5, 4.0, 0.01)}
SHUNT_WIDTH = 1.0


def length(material, resistance, width):
    sheet, head, _, offset = SERIES[material]
    body = resistance - 2 * head / width
    if body <= 0:
        raise SystemExit(f"{resistance:g} ohm of {material} at w = {width:g} um is less than its heads")
    return round(body * (width + offset) / sheet / GRID) * GRID


def tank_copy(coil_ph, series_ohm, material, shunt_ohm, shunt_width=SHUNT_WIDTH):
    text = re.sub(r"(?m)^xseries .*\n", "", (ROOT / "ip" / "lo_tank.spice").read_text())
    coil = f"coil l={coil_ph:g}p"
    if series_ohm:
        width = SERIES[material][2]
        coil_line = (f"xseries vcc feed gnd {material} w={width:g}u l={length(material, series_ohm, width):.3f}u\n"
                     f"xcoil feed out {coil}")
    else:
        coil_line = f"xcoil vcc out {coil}"
    text, coils = re.subn(r"(?m)^xcoil \S+ \S+ coil l=\S+", coil_line, text)
    if shunt_ohm:
        shunt = f"xshunt vcc out gnd rsil w={shunt_width:g}u l={length('rsil', shunt_ohm, shunt_width):.3f}u"
        text, shunts = re.subn(r"(?m)^xshunt \S+ \S+ gnd \S+ w=\S+ l=\S+", shunt, text)
    else:
        text, shunts = re.subn(r"(?m)^xshunt \S+ \S+ gnd \S+ w=\S+ l=\S+\n", "", text)
    if coils != 1 or shunts != 1:
        raise SystemExit("ip/lo_tank.spice: expected one xcoil and one xshunt line")
    return text


def main(arguments):
    seeds = "--seeds" in arguments
    points = [argument for argument in arguments if argument != "--seeds"]
    if not points:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    block = ROOT / "ip" / "lo_input.spice"
    for point in points:
        fields = point.split(",")
        if len(fields) not in (4, 5) or fields[2] not in SERIES:
            raise SystemExit(f"{point}: expected COIL,SERIES,MATERIAL,SHUNT[,SHUNT_WIDTH]")
        coil_ph, series_ohm, material, shunt_ohm = float(fields[0]), float(fields[1]), fields[2], float(fields[3])
        shunt_width = float(fields[4]) if len(fields) == 5 else SHUNT_WIDTH
        folder = OUTPUT / f"{coil_ph:g}_{series_ohm:g}_{material}_{shunt_ohm:g}_{shunt_width:g}"
        folder.mkdir(parents=True, exist_ok=True)
        tank = folder / "lo_tank.spice"
        tank.write_text(tank_copy(coil_ph, series_ohm, material, shunt_ohm, shunt_width))
        print(f"== tank {coil_ph:g} pH, {series_ohm:g} ohm {material} in series, {shunt_ohm:g} ohm rsil shunt "
              f"at w = {shunt_width:g} um")

        quad = per_corner(simulate(folder, "quad", CORNERS, 0, tank, block), "quad", CORNERS,
                          ("swing_min_mvpp", "irr_min_db", "vce_peak_v"), folder)
        psr = per_corner(simulate(folder, "psr", PSR_CORNERS, 0, tank, block), "psr", PSR_CORNERS,
                         ("psr_min_db",), folder)
        print(f"{'corner':>18} {'swing':>7} {'irr min':>7} {'vce':>6} {'psr':>6}")
        for corner, (swing, irr, vce) in quad.items():
            rejection = f"{psr[corner][0]:6.2f}" if corner in psr else ""
            print(f"{corner:>18} {swing:7.1f} {irr:7.2f} {vce:6.3f} {rejection}")
        if not seeds:
            continue
        mismatch, (worst, sigma, ratio, rejection) = thirty_seeds(folder, tank, block, "fast_hot")
        power = figure(mismatch, r"(?m)^quad60 tt: .*\bpower_mw=([-0-9.e+]+)", folder)
        print(f"{'30 seeds':>18} tt: worst IRR {worst:.2f} dB, phase sigma {sigma:.2f} deg, amplitude sigma "
              f"{100 * ratio:.2f} %, {power:.2f} mW; fast_hot: worst psr {rejection:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
