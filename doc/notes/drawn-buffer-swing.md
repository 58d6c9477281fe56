# Swing with the drawn buffer

With lo_buffer drawn and extracted, and the tank that the schematic buffer had (182 pH, 113 ohm), the least swing fell from 306.4 to 263.9 mVpp at slow_hotpassives, from 355.8 to 314.6 mVpp at slow_cold and from 470.4 to 412.2 mVpp at tt. The first figures are those of the schematic buffer in the landing before (`signoff run signoff/cauquad.toml`), the second from `make tank-sweep` at the point 182,113. The row `swing` and the buffer's own `buffer_swing` missed 300 mVpp at slow_hotpassives.

## Cause

The extraction puts about 3.4 fF to ground on each base, against the 1 fF that the schematic estimated, and 1.0 to 1.3 fF between each base and collector and the common tail strip (`make buffer-capacitance`, table in the reference manual, section Output buffer). The base sits behind the 52 fF coupling capacitor, which divides the drive with the base capacitance. How the loss divides among the nets was not measured by a kept run. Each collector carries about 2.6 fF to ground and 1.0 to 1.3 fF to the tail, against 2 fF estimated, which also moves the tank's centre down.

## Fix

The product's tank, the lever that the architecture names first, now lives in the top level (`ip/lo_tank.spice`), so the drawn cell is unchanged. `make tank-sweep` runs quad at the four corners and quad60 over the 30 fixed seeds at tt for each coil and shunt, with the drawn buffer:

| Coil (pH) | Shunt (ohm) | Swing tt | Swing slow_cold | Swing fast_hot | Swing slow_hotpassives (mVpp) | Peak VCE (V) | Worst of 30 seeds (dB) | Phase sigma (deg) |
|---|---|---|---|---|---|---|---|---|
| 182 | 113 | 412.2 | 314.6 | 468.9 | 263.9 | 1.36 | 25.80 | 1.17 |
| 172 | 113 | 418.4 | 317.9 | 479.0 | 268.5 | 1.36 | 25.43 | 1.24 |
| 172 | 125 | 453.1 | 343.4 | 519.5 | 289.8 | 1.37 | 25.17 | 1.31 |
| 172 | 135 | 481.4 | 364.3 | 552.2 | 306.9 | 1.38 | 24.95 | 1.37 |
| 172 | 145 | 507.9 | 383.8 | 582.8 | 322.8 | 1.39 | 24.74 | 1.43 |
| 165 | 135 | 487.2 | 367.2 | 562.2 | 311.2 | 1.38 | 24.65 | 1.43 |

172 pH centres the tank on the extracted collector capacitance (it gives 4.6 mVpp more than 182 pH at slow_hotpassives with the 113 ohm shunt). 135 ohm is the least shunt that keeps 300 mVpp at slow_hotpassives, so it is the product's tank: 306.9 mVpp there, 1.38 V of peak VCE at fast_hot. The 30-seed row `irr_mismatch` misses 27 dB at every point of the sweep, including the lowest shunt (see the note on mismatch with the drawn buffer), so the shunt was chosen by the swing. The supply rejection rows hold with it: 31.07 dB worst of 30 seeds at tt (`signoff sim signoff/cauquad.toml psr --corner tt --samples 30`).

## Afterwards

The 135 ohm shunt was sized at slow_hotpassives, where rppd is at its highest; with slow transistors hot and low passives (slow_hot) it left 229.2 mVpp. The tank is now 225 pH and 445 ohm of rsil below the band, with 30 pH peaking in the input stage (the note on swing with slow transistors hot).
