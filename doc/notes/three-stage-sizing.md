# Three-stage sizing

With its first drawn core the three-stage variant gives 182.4 mVpp of least swing at slow_hotpassives, 217.2 mVpp at slow_cold and 285.4 mVpp at tt, against 300 mVpp, and its lowest IRR is 31.5 dB at fast_hot against the project's 40 dB (`make variant3`). The same filter on its schematic, with no wire L, gives 260 mVpp at slow_hotpassives and 40.8 dB at fast_hot, so most of both losses come from the drawn core. Its outer branches carry 21 to 25 pH (the note on three-stage branch inductance), and the drawn I and Q differ by 4 % in amplitude, where the schematic gives 0.2 %.

The swing was first searched on schematics with `make size3` (runs/size3.py). Each point writes a three-stage filter of one impedance and pole scale with Cn = C, since a schematic carries no wire L, and copies of lo_input and lo_buffer whose follower sinks, buffer tails or tank shunts are scaled, and runs quad at the four corners and quad60 at tt on the three-stage top level. The poles at scale 1 are 41, 59.5 and 88 GHz at nominal RC.

| Impedance | Poles | Buffer tail | Follower sinks | Tank shunts | Least swing, slow_hotpassives (mVpp) | Lowest IRR (dB) | Power at tt (mW) |
|---|---|---|---|---|---|---|---|
| 100 ohm | 1 | 1 | 1 | 1 | 260.4 | 40.8 (fast_hot) | 39.3 |
| 80 ohm | 1 | 1 | 1 | 1 | 254.6 | 41.3 (fast_hot) | 39.3 |
| 130 ohm | 1 | 1 | 1 | 1 | 254.0 | 40.7 (fast_hot) | 39.3 |
| 160 ohm | 1 | 1 | 1 | 1 | 237.8 | 41.4 (fast_hot) | 39.3 |
| 100 ohm | 0.9 | 1 | 1 | 1 | 260.9 | 36.3 (fast_hot) | 39.3 |
| 100 ohm | 1.1 | 1 | 1 | 1 | 260.0 | 41.1 (slow_cold) | 39.3 |
| 100 ohm | 1 | 1 | 0.76 | 1 | 241.3 | 45.0 (fast_hot) | 35.2 |
| 100 ohm | 1 | 1.3 | 1 | 1 | 280.5 | 42.7 (fast_hot) | 43.3 |
| 100 ohm | 1 | 1 | 1 | 1.15 | 287.3 | 40.7 (fast_hot) | 39.3 |
| 100 ohm | 1 | 1 | 1 | 1.3 | 312.4 | 40.6 (fast_hot) | 39.3 |
| 100 ohm | 1 | 1.3 | 1 | 1.3 | 336.6 | 42.5 (fast_hot) | 43.3 |

The impedance, from 80 to 130 ohm, and the poles move the swing by less than 7 mVpp, and the third stage costs about 1.4 dB against the two-stage product (306.4 mVpp, signoff run) at each of them. Follower sinks at 0.76 times lose 19 mVpp, and a buffer tail 1.3 times wider gains only 20 mVpp for 4 mW.

The tank shunts are the only lever found so far that adds swing without power. A shunt of 1.3 times the present rppd length (about 143 ohm against 113) brings the schematic three-stage variant to 312 mVpp, short of the architecture's aim of 330 mVpp, and the buffer tail at 1.3 times adds the rest but takes the power past 40 mW. The shunts sit in lo_buffer, which both variants share, and a higher loaded Q raises the I/Q phase that the draw of the mixer gates and the buffer collectors gives, so the shunt is left as it is until its cost on the two-stage product's irr_mismatch (28.1 dB worst of 30 seeds with the present core) has been measured with that product's every row.

Not fixed: the variant misses swing and irr_three_stage, and its configuration stays outside CI (listed as cauquad3 in signoff/pending). The next steps are a floorplan that keeps the three-stage branches near 10 pH and the tank shunt measured on both variants.
