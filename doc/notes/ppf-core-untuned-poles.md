# Untuned poles in the lighter core

The core was redrawn to cut the load of the filter nodes to ground, with the filter values of the earlier drawing (R1 = R2 = 100 ohm, poles at 44 and 80 GHz). Each step below was run as `signoff sim signoff/cauquad.toml quad60 --corner tt --samples 0 -j 2` after `make netlists`, on the extracted core with its segment inductors.

| Drawing | m0, m1 to ground | i_p, q_p to ground | I amplitude at tt | IRR at tt |
|---|---|---|---|---|
| before the plates were turned | 10.4, 14.0 fF | 6.4, 6.4 fF | 148.0 mV | 34.9 dB |
| inputs on the bottom plates of stage 1, outputs on the top plates of stage 2 | 10.1, 12.0 fF | 3.0, 3.2 fF | 154.0 mV | 36.3 dB |
| channel under the segment levels, outputs on the near resistor heads, strips in two gaps | 7.9, 12.3 fF | 1.4, 1.5 fF | 163.1 mV | 36.8 dB |
| track pitch 1.2 um, no gnd track under the inputs, 0.21 um strips | 6.3, 9.9 fF | 1.4, 1.5 fF | 165.9 mV | 36.7 dB |

The last drawing passed DRC and LVS, but the band edges lost IRR at the two outer corners, because less load raised every pole. The same runs of quad60 and quad at all three corners gave:

| Corner | IRR at 60.5 GHz | IRR at 57 GHz | IRR at 64 GHz | lowest IRR | I amplitude |
|---|---|---|---|---|---|
| tt | 36.7 dB | 37.3 dB | 37.2 dB | 36.7 dB | 166 mV |
| slow_cold | 31.7 dB | 28.3 dB | 36.1 dB | 28.3 dB | 96 mV |
| fast_hot | 33.8 dB | 39.5 dB | 29.8 dB | 29.8 dB | 256 mV |

The lowest IRR fell from 29.0 to 28.3 dB at slow_cold and from 30.2 to 29.8 dB at fast_hot. The resistor lengths were then swept in the inserted netlist of that extraction, with `signoff sim signoff/cauquad.toml quad --corner tt,slow_cold,fast_hot --samples 0 -j 2`. R is 7 ohm/sq over l/1.01 squares plus 8.1 ohm of heads.

| l of R1 | l of R2 | lowest IRR, tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 13.26 um | 13.26 um | 36.7 dB | 28.3 dB | 29.8 dB |
| 13.26 um | 14.0 um | 38.7 dB | 28.7 dB | 27.7 dB |
| 14.0 um | 13.26 um | 35.2 dB | 30.4 dB | 29.3 dB |
| 14.0 um | 12.5 um | 33.4 dB | 30.0 dB | 32.3 dB |
| 14.0 um | 12.0 um | 32.3 dB | 29.8 dB | 35.3 dB |
| 14.25 um | 12.25 um | 32.4 dB | 30.7 dB | 33.5 dB |
| 14.5 um | 12.0 um | 31.4 dB | 31.6 dB | 34.9 dB |
| 14.5 um | 12.25 um | 31.9 dB | 31.7 dB | 33.3 dB |
| 14.5 um | 12.5 um | 32.5 dB | 31.8 dB | 32.0 dB |
| 14.5 um | 13.0 um | 33.7 dB | 32.0 dB | 29.9 dB |
| 14.75 um | 12.5 um | 32.1 dB | 32.8 dB | 31.8 dB |
| 15.0 um | 12.0 um | 30.6 dB | 33.7 dB | 34.6 dB |
| 15.0 um | 12.5 um | 31.7 dB | 33.9 dB | 31.7 dB |
| 15.0 um | 13.0 um | 32.8 dB | 34.1 dB | 29.6 dB |

A longer R1 lifts slow_cold at 57 GHz and costs tt, and a shorter R2 lifts fast_hot at 64 GHz. The IRR at tt stays near 33 dB once the corners are balanced, close to the 33.4 dB that the schematic core of the earlier values gave at 60.5 GHz (quad60 with `--schematic`).

R1 of 14.5 um (108.6 ohm) and R2 of 12.5 um (94.7 ohm) put the poles at 40.5 and 84 GHz and, drawn, gave a lowest IRR of 31.8 dB over the band and the three corners, with 165 mV at the I output at tt. Stage 1 was then taken to 0.8 of that impedance at the same pole, with R1 of 11.36 um (86.8 ohm) and C1 of 45.3 fF, whose extra area goes into the length of the plate so that the segments keep their length. Drawn and run in the same way, that gave 170 mV at tt and a lowest IRR of 31.9 dB. Stage 1 at 0.67 of the impedance, tried in the inserted netlist only, gave 172 mV and 31.9 dB, too little more to pay for the taller row.

Fix: R1 of 86.8 ohm with C1 of 45.3 fF, and R2 of 94.7 ohm with C2 of 19.9 fF. The compensation frequencies stay at 75 and 60 GHz.

An earlier form of the same drawing put the TopVia1 of each input's bottom-plate tab 1.45 um inside the segment level, as the stage-2 tabs had been. Its TopMetal1 came within 0.6 um of the stack of the same capacitor and within 1.5 um of the top plate, against the 1.64 um of TM1.b. The tabs now carry Metal5 out to the segment and stand TopMetal1 only as a pad under the TopVia2, and the stacks of stage 1 sit 1.1 um outwards.
