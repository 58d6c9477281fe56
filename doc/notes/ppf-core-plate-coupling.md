# Coupled bottom plates in the first drawn core

The first drawing of the core placed the Metal5 bottom plates 0.3 um apart, ran the channel tracks side by side at a 0.8 um pitch, and drew 2 um wide segments (5.8 pH in stage 1, 8.9 pH in stage 2). It passed DRC and LVS, and the extraction held 88.6 fF of wiring. Most of it was harmless capacitance to ground, but the nearest plates and tracks coupled filter nodes to each other.

| Coupling | Cause | fF |
|---|---|---|
| m0 to m1, m2 to m3 | adjacent tracks and plates | 2.46 |
| i_p to m0, i_n to m2 | bottom plate of xc2a between those of xc1a and xc2b | 2.08 |
| in_n to m3, in_p to m1 | plates and straps of xc1d, xc1b | 1.86, 1.70 |

With those Cn sizes matched to their segments, the core bench gave 32.8 dB at tt, 26.6 dB at slow_cold and 28.4 dB at fast_hot (`signoff sim signoff/ppf_core.toml core --corner CORNER -j 2`). The bench's deck, run in ngspice at slow_cold on that extraction with the couplings between filter nodes deleted, gave 35.4 dB, and with every wiring capacitance deleted 37.1 dB. The couplings, not the load to ground, set the loss.

Fix: a grounded Metal5 strip in each 0.9 um gap between bottom plates, a gnd track between each pair of long tracks, and the outputs of xc2b and xc2d moved to the bottom plate. That drawing gave 34.9, 32.7 and 34.1 dB at tt, slow_cold and fast_hot. The later drawing described in Filter core layout keeps the strips only in the gaps where the plates on either side would couple filter nodes, and turns the plates so that no output takes a bottom plate.
