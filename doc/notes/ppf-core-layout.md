# Filter core layout

The core is drawn by `layout/ppf_core.py`, a klayout.db script that places the kit's rsil and cmim PCells one at a time and draws the wiring as plain boxes. Every device size and every plate's net are read from the ppf_core subcircuit in `ip/ppf_core.spice`, so a change of R, C or plate orientation there moves the drawing with it. The script writes `build/gds/ppf_core.gds`, which is never committed.

## Floorplan

The capacitors stand in one row and the resistors in one row above it, with a channel of Metal3 tracks between the two. The p-side devices lie left of the axis and their n-side twins are mirrored to the right, so each I device faces an I device and each Q device a Q device across the axis. A dummy ends each row on both sides. The core is 63.4 x 41.4 um.

| Column from the axis | Capacitor (p side, n side) | Resistor (p side, n side) |
|---|---|---|
| 1 | xc1b, xc1d | xr1b, xr1d |
| 2 | xc1a, xc1c (Cn1) | xr1a, xr1c |
| 3 | xc2a, xc2c (Cn2) | xr2a, xr2c |
| 4 | xc2b, xc2d | xr2b, xr2d |
| 5 | xcd1, xcd2 (dummy) | xrd1, xrd2 (dummy) |

The plates are turned to keep the Metal5 bottom plate, which carries most of a capacitor's load to ground, off the nodes that lose signal through it. The driven inputs take the bottom plates of stage 1, and the filter nodes take the bottom plates of stage 2, so m0 to m3 see only the small top plates of stage 1 and the outputs only top plates. Every output has the same top plate and stack, so I and Q are loaded alike.

The channel runs under the segment levels, right above the stacks of the top plates, and each vertical strap ends at its own track. The resistor head next to the channel takes the output, else the filter node, since the strap of the far head runs the length of the body. gnd tracks lie between the long tracks at a 1.2 um pitch.

A grounded Metal5 strip of 0.21 um stands in the gaps of columns 2 and 3 and of columns 3 and 4 on each side, where the bottom plates of in_n and m3, and of m3 and m0 (in_p and m1, m1 and m2 on the n side), would otherwise couple. The other gaps hold in_p against in_n or a plate against the grounded dummy, and have no strip.

## Crossing segments

Only the outer branches cross the axis. Each crossing is one straight bar of TopMetal2, 3 um wide, from a plate of column 1 on the far side to the plate of its Cn that takes the crossing net. The stage-1 bars carry the inputs from bottom plate to bottom plate and run just above and below the row. The stage-2 bars carry m3 and m1 from the top plate of xc1d and xc1b to the bottom plate of xc2a and xc2c, further out. Each mirror pair is point symmetric, because two bars that cross the axis cannot share a level. A text `segment NAME TopMetal2` on the exchange layer 190/25, which neither Magic nor the DRC deck reads, marks each bar.

`cauquad/interconnect.py` reads each bar from the GDS, takes the thickness of TopMetal2 (3.0 um) from the kit's typical layer stack, computes L by Grover's straight-bar formula, and inserts it in series at the plate of its Cn on the crossing net as `lsegment_NAME`. The check `make check-segments` holds each Cn to the L of its bar within 1 pH, and each L to the 10 pH bound of the architecture.

| Segment | From | Length | L | Cn (w x l) | C of the stage |
|---|---|---|---|---|---|
| xc1a, xc1c | in_n, in_p (bottom plate of xc1d, xc1b) | 10.96 um | 4.34 pH | 43.37 fF (4.775 x 5.935 um) | 45.27 fF |
| xc2a, xc2c | m3, m1 (top plate of xc1d, xc1b) | 19.38 um | 9.57 pH | 19.39 fF (3.54 x 3.545 um) | 19.91 fF |

The stage-2 segments reach 9.6 pH against the aim of 5 pH, within the bound of 10 pH. They span three columns, which the column order sets, and a wider bar gains little because L falls only with the logarithm of the width. The TopMetal1 tabs between each bar and its plates are not part of the bar and add no L in the model.

## Commands

| Command | Result |
|---|---|
| `make gds` | `build/gds/ppf_core.gds` |
| `make netlists` | `build/extracted/ppf_core.spice` (`signoff extract`) and `build/netlists/ppf_core_lc.spice` with the segment inductors |
| `make check-segments` | drawn L against the Cn sizes of the schematic |
| `signoff run signoff/ppf_core.toml -j 2` | DRC, LVS, extraction, `core_irr` at three corners and the fault `fault_long_segment` |

## Results

`signoff run signoff/ppf_core.toml -j 2` passes with no DRC error and an LVS match. The extraction holds 92.6 fF of wiring capacitance (`ppf_core.wiring_fF`), against 129.2 fF in the drawing before the plates were turned. The `core` bench drives the extracted core with its inserted inductors from the transistor lo_input and loads it with the two lo_buffers and mixer quads.

| Corner | core_irr (extracted core with segment L) |
|---|---|
| tt | 32.4 dB |
| slow_cold | 37.6 dB |
| fast_hot | 37.7 dB |

Node capacitance to ground in the extraction, in fF:

| Drawing | in_p, in_n | m0, m2 | m1, m3 | i_p, i_n | q_p, q_n |
|---|---|---|---|---|---|
| this one | 7.8 to 7.9 | 6.3 | 9.9 to 10.0 | 1.4 to 1.5 | 1.6 |
| before the plates were turned | 7.6 to 7.7 | 10.4 to 10.5 | 14.0 to 14.2 | 6.4 | 6.4 |

m1 and m3 carry the stage-2 bars, their TopMetal1 tabs and the bottom plates behind them, which accounts for their extra capacitance. The largest couplings between filter nodes are those of the inputs to m1 and m3 (in_p to m1 1.34 fF, in_n to m3 1.27 fF, in_p to m3 1.17 fF, in_n to m1 0.98 fF), m0 to m1 and m2 to m3 (0.59 fF), the plate fringe of xc2b and xc2d (m0 to q_p, m2 to q_n, 0.59 fF) and m0 to i_p and m2 to i_n (0.52 fF).

The whole circuit was run with the extracted core and its inductors (`signoff sim signoff/cauquad.toml quad60 --corner CORNER --samples 0 -j 2` and the same for `quad`, after `make netlists`). The amplitude is that of the fundamental at the I output, and the IRR of quad is the lowest of 57, 60.5 and 64 GHz.

| Corner | I amplitude | IRR at 60.5 GHz | lowest IRR (quad) | least swing (quad) |
|---|---|---|---|---|
| tt | 170 mV | 32.4 dB | 32.4 dB | 311 mVpp |
| slow_cold | 99 mV | 37.6 dB | 32.0 dB | 183 mVpp |
| fast_hot | 261 mV | 37.7 dB | 31.9 dB | 469 mVpp |

Against the drawing before the plates were turned (148, 86 and 227 mV), the amplitude is 1.2 dB higher at every corner. The smaller load moved the poles up, so R2 went from 100 to 94.7 ohm and stage 1 from 100 ohm and 36.2 fF to 86.8 ohm and 45.3 fF, which puts the poles at 40.5 and 84 GHz (see Untuned poles in the lighter core).

## Fault

`tests/faults/long_segment.patch` swaps the n-side columns of xc2c and xc2d, so the segment of xc2c runs one column further (13.6 pH against the 9.4 pH that its Cn was sized for, and above the 10 pH bound). DRC and LVS still pass on that layout, and `make check-segments` fails and names the segment.
