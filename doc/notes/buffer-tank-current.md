# Buffer tank load and current against the I/Q spread

The first-cut buffers (3 mA tails, about 150 ohm a side, 30 fF coupling) gave a phase sigma of 2.28 degrees and an amplitude sigma of 1.65 % over the 30 seeds of quad60 at tt, with a mean phase error of +2.94 degrees and a worst IRR of 24.1 dB. The mismatch split (see the note on the mismatch split) put almost all of it in the buffers' npn13G2 and the mixer quads' MOS. A fixed 1 fF at chosen nodes, with no mismatch, shows where it enters (`make sensitivity`, changes from the run with nothing added):

| 1 fF added at | First cut | Buffer at 5 mA |
|---|---|---|
| both I buffer outputs | +3.28 deg, Q/I +0.30 % | +1.89 deg, Q/I +0.13 % |
| both I filter outputs | +0.75 deg, Q/I +1.77 % | +0.70 deg, Q/I +1.75 % |
| all four filter outputs | -0.02 deg | -0.01 deg |

The output node is the sensitive one. The tank's phase moves by w R dC, which is 3.3 degrees per fF at 150 ohm, and the draw of the pair's collector and substrate capacitance and of the mixer gates lands there. A common shift of every buffer's input capacitance hardly moves the I/Q phase.

At 60.5 GHz the pair runs at about a fifth of its ft, so the buffer acts roughly as a current amplifier. Its gain goes about as ft/f times w Cc times R, and hardly with the tail current once the devices are near the peak of ft. A lower R must be bought back with a larger coupling capacitor Cc, which passes more of the base capacitance draw to the filter output (as k squared, with k = Cc/(Cc + Cbase)). For a given gain the sum of the two terms is least when the input term is about 0.7 of the output term, which is about where the 5 mA buffer stands. With the block's input capacitance sigma of 0.7 to 0.9 fF a node, the input term is near 0.6 degrees between I and Q, and the output term, from the buffers' and the mixer quads' draw, near 0.9 degrees.

## Attempts

Each attempt changed ip/lo_buffer.spice alone. The 30-seed figures are from `signoff sim signoff/cauquad.toml quad60 --corner tt --samples 30 -j 2`, the swings from `signoff sim signoff/cauquad.toml quad --corner tt,slow_cold,fast_hot --samples 0 -j 2`, and the block outputs from `signoff sim mismatch/buffer.toml buffer --corner tt,slow_cold,fast_hot --samples 0 --at lo_amp=0.0625 -j 2` (250 mVpp open circuit from 2 x 50 ohm into a mixer quad), all on the schematic.

| Buffer | Phase sigma | Amplitude sigma | Mean phase error | Worst IRR | quad swing tt / slow_cold | Block output slow_cold | Power at tt |
|---|---|---|---|---|---|---|---|
| first cut: 3 mA, 201 ohm shunt, 30 fF | 2.28 deg | 1.65 % | +2.94 deg | 24.1 dB | 348 / 203 mVpp | 418 mVpp | 32.0 mW |
| 1: 4.5 mA, 10 ohm isolation, 122 ohm shunt, 30 fF | 1.58 deg | 0.63 % | +2.75 deg | 26.2 dB | 281 / 160 mVpp | | 36.1 mW |
| 2: 5 mA, 9 ohm isolation, 101 ohm shunt, 40 fF | 1.48 deg | 0.79 % | +2.71 deg | 26.6 dB | 268 / 154 mVpp | 324 mVpp | 37.4 mW |
| 3: as 2 with 2 kohm base resistors and 8 ohm isolation (kept) | 1.53 deg | 0.79 % | +2.71 deg | 26.4 dB | 269 / 154 mVpp | 324 mVpp | 37.5 mW |

Two more changes to attempt 2 were tried in the block mismatch run (`make buffer-mismatch`, lo_buffer alone over seeds 1 to 30). Neutralization of 4.0 fF and 5.0 fF in place of 4.5 fF gave a phase sigma of 0.92 and 0.95 degrees against 0.94, and 322 and 327 mVpp at slow_cold against 324, so the neutralization is not a lever on the spread. A 170 pH coil in place of 182 pH left the tilt of the swing over the band unchanged (the I output's amplitude in the quad waveforms was 168, 162 and 154 mVpp at 57, 60.5 and 64 GHz at slow_cold, against 171, 164 and 154), because at a loaded Q near 1.2 the tilt comes from the filter and the drive, so the coil stays at 182 pH.

Attempt 3 is kept. Going from 3 to 5 mA took the phase sigma from 2.28 to 1.53 degrees and the amplitude sigma from 1.65 to 0.79 %, and the systematic error from +2.94 to +2.71 degrees. The buffer keeps 324 mVpp at slow_cold from the 250 mVpp drive (418 before). The whole-circuit swing fell from 348 to 269 mVpp at tt and from 203 to 154 mVpp at slow_cold, because lo_input's drive has not changed, so the swing row now misses at tt as well. At the slow_hotpassives crossing it gives 198.6 mVpp, and the tail sink keeps only 0.214 V there (see the note on buffer tail headroom).

## Afterwards

The drive was raised in lo_input instead (see the note on drive corner tracking), and the buffer took 50 fF of coupling and a 113 ohm shunt. On the extracted core the 30 seeds of quad60 at tt (`make mismatch`) give a phase sigma of 1.37 degrees, an amplitude sigma of 0.74 %, a systematic error of +2.24 degrees and a worst IRR of 27.4 dB, so irr_mismatch is met. The phase sigma is still over the budget of 1.2 degrees and stays listed.
