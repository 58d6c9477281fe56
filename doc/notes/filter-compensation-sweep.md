# Filter poles and compensation frequencies

With poles of 43 and 82 GHz and each stage compensated near its pole region (55 and 60 GHz), an AC analysis of the whole circuit gave a phase error of +3.0 degrees across the band at tt against -1.0 to -2.8 degrees at the RC extremes, so tt was the worst corner at 31.7 dB. The compensation frequency moves the phase of the I branches against the Q branches at every corner, and the pole spacing sets the ripple at nominal RC against the band edges at the extremes.

A sweep of transients at 57, 60.5 and 64 GHz at the three corners, with the tail isolation of the large-signal note in place, gave these lowest IRRs (schematic):

| Poles (GHz) | Compensation (GHz) | Lowest IRR |
|---|---|---|
| 43, 82 | 75, 60 | 30.5 dB (tt) |
| 44, 80 | 75, 60 | 31.6 dB (tt, slow_cold 57 GHz) |
| 45, 78 | 55, 60 | 31.4 dB (slow_cold 57 GHz) |
| 44, 80 | 55, 60 | 31.3 dB (tt) |

The filter uses 44 and 80 GHz with compensation at 75 and 60 GHz. The sweep was run by hand outside the project, so the table is a record of it and no bench repeats it. The model's sweep comes with the model.
