"""Sidebands below the ripple, and the ripple and modulation at inner nodes, of a tone-only diagnostic run.
usage: python3 ana.py NAME (a folder made by mkdeck.py or variant.py and run by run.sh)"""
import sys, math
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import numpy as np
from cauquad.irr import read_wrdata, phasor
d = Path(sys.argv[1])
names = (d / "names.txt").read_text().split()
t, w = read_wrdata(d / "tones.txt", names)
F = 60.5e9; TS = 2e-9
res = {}
lvl = {f: abs(phasor(t, w["vcc"], f, TS, min_periods=1)) for f in (100e6, 200e6)}
worst = 99
line = []
for o in ("i", "q"):
    for f in (100e6, 200e6):
        sb = max(abs(phasor(t, w[o], F + s * f, TS)) for s in (-1, 1))
        r = -20 * math.log10(sb / lvl[f]); worst = min(worst, r)
        line.append(f"{o}{f/1e6:.0f}={r:.2f}")
print(f"{d.name}: psr_tones_min={worst:.2f}  " + " ".join(line))
# relative sidebands (AM and PM) at differential RF nodes, in %/V of ripple
for n in ("drive", "coll", "ppfi", "i"):
    c = phasor(t, w[n], F, TS)
    out = []
    for f in (100e6, 200e6):
        up = phasor(t, w[n], F + f, TS); lo = phasor(t, w[n], F - f, TS)
        # x(t) = Re{(c + up e^{jwt} + lo e^{-jwt}) e^{jWt}}; AM and PM of the ripple phasor
        am = (up / c + np.conj(lo / c))  # complex AM ratio (relative amplitude modulation phasor)
        pm = (up / c - np.conj(lo / c)) / 1j
        ripple = phasor(t, w["vcc"], f, TS, min_periods=1)
        out.append(f"{f/1e6:.0f}M AM={abs(am/ripple):.3f}/V PM={abs(pm/ripple):.3f}rad/V")
    print(f"  {n:6s} carrier {abs(c)*1e3:6.1f} mV  " + "  ".join(out))
for n in names:
    if n in ("i", "q", "drive", "ppfi", "coll"): continue
    out = []
    for f in (100e6, 200e6):
        ripple = phasor(t, w["vcc"], f, TS, min_periods=1)
        g = phasor(t, w[n], f, TS, min_periods=1) / ripple
        out.append(f"{f/1e6:.0f}M {abs(g):.4f} {math.degrees(np.angle(g)):6.1f}deg")
    print(f"  {n:9s} ripple gain  " + "  ".join(out) + f"   dc {np.mean(w[n][t>TS]):.4f} min {np.min(w[n][t>TS]):.4f}")
