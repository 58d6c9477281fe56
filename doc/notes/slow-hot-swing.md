# Swing with slow transistors hot

The slow_cold process set moved to 85 C (ss, HBT wcs, rsil, rppd and cmim bcs), the corner slow_hot, gave a least swing of 229.2 mVpp at 1.43 V and 232.9 mVpp at 1.58 V, both at 64 GHz, against the 300 mVpp of the swing row (`signoff sim signoff/cauquad.toml quad --corner slow_hot`, with the tank of 172 pH and 135 ohm of rppd). IRR held there (33.1 dB). No run had judged the swing with slow transistors hot and low or typical passives: the locked corners pair the low passives with cold, and the crossing slow_hotpassives, where the tank shunt had been sized, has rppd at its highest. slow_hot is now a corner of `signoff/cauquad.toml` and `signoff/lo_buffer.toml` (`signoff/corners/slow_hot.toml`), and its 1.58 V case, slow_hot_high, a crossing of `make crossings`.

## Cause

The loads that set the gain were rppd, whose value hardly moves with temperature (+170 ppm/K) and which is 10 % low at its bcs corner, while the transconductance of the hot, slow pairs falls as 1/T and their tails, long-channel sinks mirrored from a short reference, carry less current hot than at tt. Raising the gain alone does not serve: the supply sidebands of the psr bench grow with the output level at tt, where the 30-seed row stood only 1.07 dB above its 30 dB, and the I/Q phase spread grows with the tank's loaded Q.

## Attempts

`make load-sweep` (runs/load_sweep.py) runs each point on copies of lo_tank and lo_input in the whole circuit with both buffers and the core drawn and extracted: quad at the corners, quad60 (least follower current) and psr with no mismatch, and quad60 and psr over the 30 fixed seeds at tt. Swing is the least over 57 to 64 GHz in mVpp; psr is at tt, slow_cold and fast_hot.

| Point | Swing tt / slow_cold / fast_hot / slow_hotpassives / slow_hot / fast_coldpassives | Lowest IRR at fast_hot, fast_coldpassives | psr (dB) | Least follower current tt / fast_hot / fast_coldpassives (mA) | 30 seeds: worst IRR, phase sigma, amplitude sigma, worst psr |
|---|---|---|---|---|---|
| before: 172 pH, 135 ohm rppd | 481.4 / 364.3 / 552.2 / 306.9 / 229.2 / 693.9 | 32.87, 29.81 | 31.76 / 33.25 / 29.34 | 0.70 / 0.32 / 0.19 | 24.95 dB, 1.37 deg, 0.71 %, 31.07 dB |
| 1: the same shunt in rsil | 477.4 / 309.3 / 633.6 / 349.1 / 248.2 / 584.1 | 32.98, 29.84 | 31.85 / 34.67 / 27.30 | 0.70 / 0.32 / 0.19 | 25.03 dB, 1.35 deg, 0.65 %, 31.20 dB |
| 2: 165 ohm rppd | 557.3 / 420.5 / 639.3 / 352.1 / 264.7 / 807.9 | 32.99, 29.77 | 30.28 / 32.01 / 27.16 | 0.70 / 0.32 / 0.19 | 24.33 dB, 1.53 deg, 0.59 %, 29.59 dB |
| 3: 215 pH, 486 ohm rsil | 573.9 / 460.4 / 597.1 / 349.9 / 307.0 / 854.0 | 33.19, 29.71 | 36.21 / 33.28 / 29.95 | 0.70 / 0.32 / 0.19 | 27.94 dB, 0.50 deg, 1.87 %, 34.68 dB |
| 4: 250 pH, 324 ohm rsil; 60 ohm loads with 90 pH | 620.8 / 522.0 / 621.6 / 381.9 / 355.9 / 862.3 | 29.84, 26.66 | 31.66 / 30.52 / 32.48 | -0.09 / -0.24 / -0.44 | 30.46 dB, 0.44 deg, 1.29 %, 30.68 dB |
| 5: 225 pH, 445 ohm rsil; 60 pH | 630.9 / 522.2 / 640.2 / 379.6 / 348.5 / 925.7 | 32.66, 29.77 | 32.86 / 30.37 / 30.86 | 0.15 / -0.09 / -0.32 | 28.44 dB, 0.47 deg, 1.71 %, 31.63 dB |
| product: 225 pH, 445 ohm rsil; 30 pH | 586.3 / 476.7 / 603.5 / 355.6 / 318.1 / 867.7 | 32.94, 29.67 | 34.65 / 32.14 / 31.28 | 0.43 / 0.12 / -0.07 | 28.32 dB, 0.46 deg, 1.67 %, 33.26 dB |

- Attempt 1, rsil in place of rppd at the same value, keeps tt and lifts slow_hot by 0.7 dB, since rsil's +3100 ppm/K follows the 1/T of the transconductance, but takes 1.4 dB from slow_cold, where rsil is 27 % low. Short.
- Attempt 2, a larger shunt at resonance, raises every corner alike: the 30-seed supply rejection misses 30 dB (29.59 dB) with slow_hot still at 264.7 mVpp, and the worst seed falls to 24.33 dB.
- Attempt 3 tunes the tank below the band (near 53 GHz). The phase sigma falls to a third, the worst seed passes 27 dB, and the supply sidebands at 60.5 GHz fall at tt, but the swing at slow_hot keeps only 2 % of margin and the peak VCE at fast_coldpassives reaches 1.58 V, because the 57 GHz end carries the gain.
- Attempt 4 adds shunt peaking at the input stage's collectors with lower loads. It lifts 64 GHz, but the drive's source impedance moves with the loads and the lowest IRR falls to 29.84 dB at fast_hot, and the followers cut off at every fast corner.

## Fix

The tank keeps its place in the top level with a 225 pH coil and a 445 ohm rsil shunt, tuned near 53 GHz, and the input stage keeps its 86 ohm loads with a 30 pH coil in series with each (`ip/lo_tank.spice`, `ip/lo_input.spice`). The peaking takes up the collector pole that sets most of the drive's fall from 57 to 64 GHz, so the 64 GHz end rises where the low tank has let it fall; 60 pH (point 5) runs the followers into cut-off at fast_hot and leaves slow_cold's supply rejection at 30.37 dB. The drawn buffer, the filter core, the bias and the power (39.4 mW at tt) are unchanged.

After the change the swing row holds at every corner with 318.1 mVpp at slow_hot and 320.6 mVpp at slow_hot_high, the least; irr_mismatch passes (28.32 dB worst of 30 seeds, seed 24), the I/Q phase sigma falls from 1.37 to 0.46 degrees, and supply rejection holds at tt (33.26 dB worst of 30 seeds) and without mismatch at fast_hot (31.28 dB), where it had missed. The costs are an amplitude sigma of 1.67 % against the architecture's 1.5 %, a systematic phase error of +2.52 degrees without mismatch (+2.62 the seeds' mean) against its 2.5 degrees, less follower current at the fast corners, a peak VCE of 1.50 V at fast_hot and 1.57 V at fast_coldpassives, and a lowest IRR of 29.67 dB at fast_coldpassives, 0.14 dB under the 29.81 dB before.

The tank later took 10 ohm of rppd in series with its coil and a 1300 ohm shunt, which holds the peak VCE with fast transistors cold (the note on breakdown with fast transistors cold).
