# Filter core layout

The core is drawn by `layout/ppf_core.py`, a klayout.db script that places the kit's rsil and cmim PCells one at a time and draws the wiring as plain boxes. Every device size is read from the ppf_core subcircuit in `ip/ppf_core.spice`, so a change of R or C there moves the drawing with it. The script writes `build/gds/ppf_core.gds`, which is never committed.

## Floorplan

The capacitors stand in one row and the resistors in one row above it, with a channel of Metal3 tracks between the two. The p-side devices lie left of the axis and their n-side twins are mirrored to the right, so each I device faces an I device and each Q device a Q device across the axis. A dummy ends each row on both sides. The core is 63.3 x 46.4 um.

| Column from the axis | Capacitor (p side, n side) | Resistor (p side, n side) |
|---|---|---|
| 1 | xc1b, xc1d | xr1b, xr1d |
| 2 | xc1a, xc1c (Cn1) | xr1a, xr1c |
| 3 | xc2a, xc2c (Cn2) | xr2a, xr2c |
| 4 | xc2b, xc2d | xr2b, xr2d |
| 5 | xcd1, xcd2 (dummy) | xrd1, xrd2 (dummy) |

Every track carries one net of one side, so no track crosses the axis. gnd tracks lie between the long tracks, and a grounded Metal5 strip stands in each gap between bottom plates. Both stage-2 outputs take a bottom plate (xc2a and xc2b on the p side), so that I and Q see the same plate capacitance.

## Crossing segments

Only the outer branches cross the axis. Each crossing is one straight bar of TopMetal2, 3 um wide, from a plate of column 1 on the far side to the top plate of its Cn. The stage-1 bars run just above and below the row and the stage-2 bars further out. Each mirror pair is point symmetric, because two bars that cross the axis cannot share a level. A text `segment NAME TopMetal2` on the exchange layer 190/25, which neither Magic nor the DRC deck reads, marks each bar.

`cauquad/interconnect.py` reads each bar from the GDS, takes the thickness of TopMetal2 (3.0 um) from the kit's typical layer stack, computes L by Grover's straight-bar formula, and inserts it in series at the top plate of its Cn as `lsegment_NAME`. The check `make check-segments` holds each Cn to the L of its bar within 1 pH, and each L to the 10 pH bound of the architecture.

| Segment | From | Length | L | Cn (w x l) | C of the stage |
|---|---|---|---|---|---|
| xc1a, xc1c | in_n, in_p (top plate of xc1d, xc1b) | 14.04 um | 6.14 pH | 34.50 fF (4.74 x 4.745 um) | 36.21 fF |
| xc2a, xc2c | m3, m1 (bottom plate of xc1d, xc1b) | 19.29 um | 9.51 pH | 19.39 fF (3.54 x 3.545 um) | 19.91 fF |

The stage-2 segments reach 9.5 pH against the aim of 5 pH, within the bound of 10 pH. They span three columns, which the column order sets, and a wider bar gains little because L falls only with the logarithm of the width.

## Commands

| Command | Result |
|---|---|
| `make gds` | `build/gds/ppf_core.gds` |
| `make netlists` | `build/extracted/ppf_core.spice` (`signoff extract`) and `build/netlists/ppf_core_lc.spice` with the segment inductors |
| `make check-segments` | drawn L against the Cn sizes of the schematic |
| `signoff run signoff/ppf_core.toml -j 2` | DRC, LVS, extraction, `core_irr` at three corners and the fault `fault_long_segment` |

## Results

`signoff run signoff/ppf_core.toml -j 2` passes with no DRC error and an LVS match. The extraction holds 129.2 fF of wiring capacitance (`ppf_core.wiring_fF`). The `core` bench drives the extracted core with its inserted inductors from the transistor lo_input and loads it with the two lo_buffers and mixer quads.

| Corner | core_irr (extracted core with segment L) |
|---|---|
| tt | 34.9 dB |
| slow_cold | 32.7 dB |
| fast_hot | 34.1 dB |

Node capacitance to ground in the extraction, in fF:

| in_p, in_n | m0, m2 | m1, m3 | i_p, i_n | q_p, q_n |
|---|---|---|---|---|
| 7.7 | 10.4 to 10.5 | 14.0 to 14.2 | 6.4 | 6.4 |

m1 and m3 carry the stage-2 bars and their source stacks, which accounts for their extra capacitance.

The whole circuit was run with the extracted core and its inductors (`signoff sim signoff/cauquad.toml quad60 --corner CORNER --samples 0`, after `make netlists`) and with the schematic core, which now has no inductors or wire loads (the same with `--schematic`). The amplitude is that of the fundamental at the I output.

| Corner | IRR, extracted | IRR, schematic | I amplitude, extracted | I amplitude, schematic |
|---|---|---|---|---|
| tt | 34.9 dB | 33.2 dB | 148 mV | 194 mV |
| slow_cold | 32.7 dB | 33.0 dB | 86 mV | 112 mV |
| fast_hot | 34.1 dB | 43.0 dB | 227 mV | 300 mV |

The extracted wiring costs about 2.3 dB of amplitude at every corner, which the swing row will feel, since it already misses at slow_cold on the schematic.

## Fault

`tests/faults/long_segment.patch` swaps the n-side columns of xc2c and xc2d, so the segment of xc2c runs one column further (13.5 pH against the 9.4 pH that its Cn was sized for). DRC and LVS still pass on that layout, and `make check-segments` fails and names the segment.
