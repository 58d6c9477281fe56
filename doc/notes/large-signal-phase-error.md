# Large-signal I/Q phase error

The first integration of the whole circuit gave 29.0 dB at 60.5 GHz at tt (quad60), where an AC analysis of the same circuit at its operating point gave 31.8 dB. The transient phase error was 4.0 degrees against 3.0 degrees in AC, and the amplitude ratio 1.015 against 1.000. Runs of the same filter and buffers driven by an ideal sine through 10 ohm matched the AC figures exactly, so the error comes from what the input stage puts on the filter input besides the fundamental.

The follower outputs carry a 2f common mode of 10 mV and a 3f differential term of 2.3 %. A 2f common mode added to the ideal drive moved the phase by about 0.5 degrees per 10 mV, because the compressed buffers mix it with the fundamental, and the filter gives the I and Q paths different phases relative to it. A capacitor across the input pair collectors or across the follower outputs cut the harmonics but lowered the swing and made the phase worse. More follower current and a series resistor at the filter input did not change it.

Fix: a 15 ohm rsil between the emitters and the tail sink, in the input pair and in each buffer, so that the sinks' drain capacitance no longer loads the common emitter node at 2f. Together with the filter retuned to poles of 44 and 80 GHz and compensation at 75 and 60 GHz, quad60 gives 31.6 dB at tt. The remaining difference from AC is about 0.5 degrees at tt (2.4 degrees in AC, 3.0 in the transient).
