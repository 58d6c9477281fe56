# Output swing at slow_cold

quad gave 203 mVpp at slow_cold against the 300 mVpp of the swing row, with 348 mVpp at tt and 527 mVpp at fast_hot, and 254 mVpp at the slow_hotpassives crossing. The input stage delivered only 198 mVpp to the filter at slow_cold from 360 mVpp across its collectors. Two causes stacked up there. The rsil loads and termination fall to 0.73 of nominal at slow_cold, which lowers the collector swing and the level at the pins. The larger loss was in the followers: each follower sink has 250 to 280 fF on its drain, and the 33 ohm rsil that isolated it (24 ohm at slow_cold) still drew so much of the follower current that the followers ran near cut-off.

Fix: the collector loads are rppd, the tail carries 4 mA, and each follower sink hangs behind a tank of a coil and a 79 fF shunt in place of the series resistor (see the note on follower sink isolation). The runs below also had an rppd termination; the termination went back to rsil, which the specification names, since the loads and the tank carry the gain. quad then gave 378 mVpp at slow_cold and 339 mVpp at slow_hotpassives. The 5 mA buffers later took that margin back, and the note on drive corner tracking gives the present stage and its figures.

Attempts, each a transient run of the whole circuit at slow_cold and 60.5 GHz with a copy of the quad60 bench (I output, before the change 218 mVpp). From the fourth row on, every run also has the rppd loads, series resistors and termination.

| Change | I output (mVpp) |
|---|---|
| rppd collector loads | 242 |
| rppd loads and series resistors | 260 |
| rppd loads, series resistors and termination | 272 |
| the same with a 4.5 mA tail | 310, but the sinks fell to 0.178 V and the tt sidebands to 24.0 dB |
| 4.3 mA sinks behind 33 or 20 ohm | 255, 228 |
| 3 mA sinks behind 16 or 8 ohm | 199, 193 |
| eight or four followers a side | 269, 262 |
| ideal 5.7 mA sinks with no drain capacitance | 398 |
| ideal sinks with 60 fF behind 10 ohm | 342 |
| a coil in place of each series resistor | 392 |
| the final tank with a 4 mA tail (quad, least over the band) | 378 |
