# Filter poles and compensation frequencies

With poles of 43 and 82 GHz and each stage compensated near its pole region (55 and 60 GHz), an AC analysis of the whole circuit gave a phase error of +3.0 degrees across the band at tt against -1.0 to -2.8 degrees at the RC extremes, so tt was the worst corner at 31.7 dB. The compensation frequency moves the phase of the I branches against the Q branches at every corner, and the pole spacing sets the ripple at nominal RC against the band edges at the extremes.

A sweep of transients at 57, 60.5 and 64 GHz at the three corners, with the tail isolation of the large-signal note in place, gave these lowest IRRs (schematic):

| Poles (GHz) | Compensation (GHz) | Lowest IRR |
|---|---|---|
| 43, 82 | 75, 60 | 30.5 dB (tt) |
| 44, 80 | 75, 60 | 31.6 dB (tt, slow_cold 57 GHz) |
| 45, 78 | 55, 60 | 31.4 dB (slow_cold 57 GHz) |
| 44, 80 | 55, 60 | 31.3 dB (tt) |

The filter took 44 and 80 GHz with compensation at 75 and 60 GHz. This sweep ran on the schematic core of the first cut with copies of ip/ppf_core.spice that the project does not keep, so the table is a record of it and no target repeats it as it was. `make sweep-filter` (`runs/filter_sweep.py`) runs the same kind of sweep on the drawn core's extraction, and the present values come from it (see the note on the untuned poles). The model's sweep comes with the model.
