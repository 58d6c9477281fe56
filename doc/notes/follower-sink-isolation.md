# Follower sink isolation by a tank

A 6 mA follower sink (sg13_lv_nmos, w = 480 um, L = 0.5 um) has 250 to 280 fF on its drain between 0.3 and 0.4 V at 60.5 GHz, and a shorter or denser device does not get far below it at the V_DS that the sinks have. The 33 ohm rsil that first isolated it did not isolate it enough. The branch still loaded each output with about 35 ohm, so the followers lost 45 % of the collector swing into the filter. Its 0.19 V drop also left the sinks at their knee, with 0.176 V at slow_hotpassives. Ideal 5.7 mA sinks with no drain capacitance raised the slow_cold output from 272 to 398 mVpp, so the drain capacitance, not the current, set the loss.

Each sink now hangs behind a coil (`ip/coil.spice`, 182 pH) shunted by a 79 fF cap_cmim. The tank resonates at 41 GHz and is -63 ohm at 60.5 GHz, so the branch no longer loads the drive, and the coil drops only 40 mV of dc. The sink gates are fed from vtail through 20 kohm with 10 pF at the gates (see the note on supply sidebands).

| Figure (schematic) | Before | With the tank |
|---|---|---|
| least swing over the band, slow_cold | 203 mVpp | 378 mVpp |
| least swing over the band, slow_hotpassives | 254 mVpp | 339 mVpp |
| follower sink V_DS, least with the LO on, slow_hotpassives | 0.176 V | 0.360 V |
| follower sink V_DS, least with the LO on, slow_hotpassives_cold | 0.192 V | 0.284 V |
| power at tt (quad60) | 32.0 mW | 33.8 mW |

## Coil without the shunt

A coil alone in place of the resistor (with a 2 pF gate filter) gave 368 mVpp at slow_cold in quad, but the lowest IRR at slow_cold fell to 29.8 dB (57 GHz) and the Q/I amplitude ratio rose by 2 to 3.5 % at every corner. The coil is j137 ohm at 121 GHz, so the 2f common mode of the follower outputs had no low path and rose from 7 to 16 mV at tt. A series rppd of 10 or 20 ohm under the coil did not change the ratio, and neither did a lower drive. With 60 fF across the coil the common mode fell to 5.3 mV and the ratio to 1.009, with 79 fF to 3.5 mV and 1.005. The IRR at tt rose to 32.7 dB.

## Open points of that step

- The fast_coldpassives crossing (ff, bcs, 1.58 V, -20 C) gives 28.4 dB at 57 GHz, where the first cut gave 30.9 dB. Its buffers get 713 mVpp of swing, and the phase error at 57 GHz moved from -3.2 to -4.4 degrees. The drive now rises with the speed of the transistors, and the compressed buffers turn that into phase.
- At an LO level of -7 dBm the least swing is 295 mVpp at slow_hotpassives (334 mVpp at slow_cold).
- The coils are a change of the input stage's plan, and their area and coupling to the buffer coils are not estimated yet.
- A variant with the 79 fF shunt taken to ground through its own 250 fF cap_cmim, so that the 2f common mode does not pass the sink, gave 469 mVpp of drive at tt, an IRR of 33.4 dB and 1.0 dB more supply rejection at tt. It was not taken further.

The tank shunt went later from 79 to 37.5 fF, which tunes the tank into the band, and the sinks to L = 1.5 um (see the note on drive corner tracking). The fast_coldpassives crossing now gives 30.5 dB at 57 GHz (`make crossings`).
