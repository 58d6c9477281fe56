# Mismatch with the drawn buffer (open)

With both buffers drawn and extracted, the worst IRR of the 30 fixed seeds at tt and 60.5 GHz fell from 28.1 dB to 24.95 dB, against the 27 dB of `irr_mismatch` (`make mismatch`, the product's tank of 172 pH and 135 ohm). The row is listed in `signoff/pending` with its best figure.

## What the seeds show

| | Schematic buffer, landing before | Drawn buffer |
|---|---|---|
| systematic phase error at tt | +2.40 deg | +2.49 deg |
| phase sigma | 1.32 deg | 1.37 deg |
| amplitude sigma | 0.81 % | 0.71 % |
| worst seed | 28.1 dB | 24.95 dB (seed 2, +6.47 deg) |
| second worst | | 28.53 dB (seed 30, +4.28 deg) |

The spread itself hardly moved, and 29 of the 30 seeds stay at 28.5 dB or more. The row was already lost before the buffer was drawn: with the schematic buffer stripped of its own wire loads, the tanks and the 1 fF route loads already in the top level and the 182 pH and 113 ohm tank, `signoff run signoff/cauquad.toml` gave 26.16 dB (seed 24, two seeds under 27 dB) and 309.0 mVpp at slow_hotpassives. One seed, seed 2, sits 2.9 sigma above the systematic error; it was the worst seed of the first cut too (+7.06 deg). The kit draws each npn13G2 instance's area on its own, and the extracted buffer lists its devices in another order than the schematic; whether the same seed therefore puts other draws on the pair has not been checked. With equal amplitudes a seed misses 27 dB once its phase error passes 5.1 deg, 1.9 sigma above the systematic +2.49 deg, and a set of 30 normal draws holds such a seed about half the time (1 - 0.973^30); the review's estimate for this spread put the median worst of 30 at 27.1 dB (design review, finding on the variant's mismatch row). The row was met before by the draw of the seeds, with no margin to speak of.

## Attempts

Each is a point of `make tank-sweep` (the note on swing with the drawn buffer), since the tank's resistance scales the output node's share of the phase spread:

1. 182 pH and 113 ohm, the schematic buffer's tank: 25.80 dB, phase sigma 1.17 deg, and 263.9 mVpp at slow_hotpassives.
2. 172 pH and 113 ohm, the tank centred on the drawn buffer: 25.43 dB, phase sigma 1.24 deg; the swing then misses 300 mVpp (268.5 at slow_hotpassives).
3. 172 pH and 125 ohm: 25.17 dB, 1.31 deg.
4. 165 pH and 135 ohm, the tank moved up against the band's top: 24.65 dB, 1.43 deg.

No point of the sweep brings the worst seed within 27 dB; the schematic buffer's tank gains 0.85 dB and loses the swing row. What remains is the systematic +2.49 deg of the filter's ripple at tt and 60.5 GHz, and the buffers' npn13G2 draws, which four instances a side would halve at a cost in swing that the drawn buffer no longer has (design review, finding on the buffers' mismatch). Both belong with the filter's compensation and the variant's sizing, which are open.

## Afterwards

The tank was later tuned below the band (225 pH, 445 ohm of rsil) for the swing with slow transistors hot, which brought the phase sigma to 0.46 deg and the worst seed to 28.32 dB (seed 24), so `irr_mismatch` now holds; the amplitude sigma rose to 1.67 % (the note on swing with slow transistors hot, `make load-sweep`).
