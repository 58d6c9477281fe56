# Filter core layout

Both cores are drawn by `layout/ppf_core.py`, a klayout.db script that places the kit's rsil and cmim PCells one at a time and draws the wiring as plain boxes. Every device size and every plate's net are read from the schematic named on the command line (`ip/ppf_core.spice` or `ip/ppf3_core.spice`), so a change of R, C or plate orientation there moves the drawing with it. The script writes `build/gds/CORE.gds`, which is never committed.

## Floorplan

The capacitors stand in one row and the resistors in one row above it, with a channel of Metal3 tracks between the two. The p-side devices lie left of the axis and their n-side twins are mirrored to the right, so each I device faces an I device and each Q device a Q device across the axis. A dummy ends each row on both sides. The two-stage core is 45.1 x 37.0 um.

| Column from the axis | Capacitor (p side, n side) | Top plate, bottom plate (p side) |
|---|---|---|
| 1 | xc1b, xc1d | m1, in_p |
| 2 | xc2a, xc2c (Cn2) | m3, i_p |
| 3 | xc1a, xc1c (Cn1) | m0, in_n |
| 4 | xc2b, xc2d | m0, q_p |
| 5 | xcd1, xcd2 (dummy) | gnd, gnd |

The resistors stand above the capacitor of the same name. Stage 1 keeps the driven inputs on its bottom plates, so the filter nodes see only its small top plates. Stage 2 is turned over: the filter nodes take its top plates, which a bar over the row reaches through TopVia2 alone, and the outputs its bottom plates, alike for I and Q.

Each net meets the capacitors at one plate, its hub, where its strap to the channel lands. The inner capacitors xc1b, xc1d, xc2b and xc2d hold the hubs of both their nets, so their branches have no path. The top plates of xc1a and xc2b (m0) are joined by TopMetal1 across the gap between columns 3 and 4, and that joint is part of the path of xc1a.

A grounded Metal5 strip of 0.21 um stands in the gaps between bottom plates that would couple filter nodes or an output to a single input, 0.24 um from the driven plate. The bottom plate of i_p lies between those of in_p and in_n, whose couplings to it cancel, and that of q_p beside the grounded dummy, so neither gap next to them holds a strip. The gap between xc1a (in_n) and xc2b (q_p) holds one.

## Crossing segments

Only the outer branches cross the axis. Stage 1 carries in_n and in_p from the bottom plates of xc1d and xc1b to those of xc1a and xc1c on TopMetal2 bars 2.75 um wide, one above the row and its point-symmetric twin below. Each end is a 1 um Metal5 tab from the bottom plate to a TopMetal1 pad, with TopVia1 and TopVia2 stacked at the pad. Stage 2 carries m3 and m1 from the top plates of xc1d and xc1b to those of xc2a and xc2c on 2 um bars over the row, at 2 um above and below its centre line, through TopVia2 alone. The pads of stage 1 must clear the TopMetal1 of the top plates by 1.64 um, and their bars the bars over the row by 2 um, which sets the level of the bars beside the row.

Columns 1 and 3 are 3.7 um wide so that xc1d holds both the tab of its in_n pad at the end nearest the axis and the TopMetal1 stack of its m3 hub at the far end. The stage 2 capacitors are 1.7 um wide, to keep the columns under the stage 1 bars narrow.

| Branch | Path | L | Cn (w x l) | C of the stage |
|---|---|---|---|---|
| xc1a, xc1c | 11.2 um bar beside the row, two 2.4 to 2.7 um Metal5 tabs, TopVia1 and TopVia2 at each end, the joint to xc2b | 9.65 pH | 40.3 fF (3.7 x 7.1 um) | 45.3 fF |
| xc2a, xc2c | 9.4 um bar over the row, TopVia2 at each end | 5.85 pH | 19.5 fF (1.7 x 7.355 um) | 19.9 fF |

`make check-segments` gives these figures from the built GDS. The four TopVia2 and two TopVia1 cuts of a stage 1 branch come to 2.6 pH and its tabs to 2.0 pH, so half of its L is in the legs, and no column order of the single row brings it near 5 pH (see the note on the choice of plate orientation).

## Commands

| Command | Result |
|---|---|
| `make gds` | `build/gds/ppf_core.gds` and `build/gds/ppf3_core.gds` |
| `make netlists` | `build/extracted/CORE.spice` (`signoff extract`) and `build/netlists/CORE_lc.spice` with the branch inductors |
| `make check-segments` | each branch's L against 10 pH and each Cn against its excess L |
| `signoff run signoff/ppf_core.toml` | DRC, LVS, extraction, `core_irr` at four corners and the fault `fault_long_segment` |

## Results

The extraction of the two-stage core (`make netlists`) loads the nodes to ground as below, in fF.

| in_p, in_n | m0, m2 | m1, m3 | i_p, i_n | q_p, q_n |
|---|---|---|---|---|
| 8.4, 8.3 | 4.7 | 5.0 to 5.1 | 1.4 | 3.1 |

i_p also couples 0.7 fF to in_p and 0.6 fF to in_n, which cancel, so both outputs carry about 3 fF. The largest couplings between filter nodes are m1 to m3 (2.44 fF), where the two bars over the row run 2 um apart over xc1b and xc1d, and the inputs to m1 and m3 (in_n to m3 2.33 fF, in_p to m1 2.15 fF), across the plates of xc1b and xc1d.

## Compensation frequencies

With the legs in the L, `make sweep-filter` (`runs/filter_sweep.py`, quad at tt, slow_cold and fast_hot on the extraction, each Cn re-sized for the drawn L at each point) gave:

| C1, C2 (fF) | Compensation (GHz) | tt | slow_cold | fast_hot | tt at 60.5 GHz |
|---|---|---|---|---|---|
| 45.3, 19.91 | 75, 60 | 32.6 | 32.6 | 32.3 | 32.6 |
| 45.3, 19.91 | 60.5, 60.5 | 31.9 | 34.4 | 32.1 | 31.9 |
| 45.3, 19.91 | 65, 60 | 32.1 | 33.8 | 32.2 | 32.1 |
| 45.3, 19.91 | 85, 60 | 33.2 | 31.3 | 32.5 | 33.2 |
| 45.3, 19.91 | 75, 50 | 32.4 | 32.9 | 32.4 | 32.4 |
| 45.3, 19.91 | 75, 70 | 32.8 | 32.2 | 32.3 | 32.8 |
| 45.3, 19.91 | 80, 70 | 33.1 | 31.6 | 32.3 | 33.1 |
| 45.3, 19.91 | 85, 70 | 33.4 | 31.0 | 32.4 | 33.4 |
| 45.3, 19.91 | 95, 60 | 33.8 | 30.2 | 32.7 | 33.8 |
| 45.3, 19.91 | 95, 70 | 33.9 | 29.9 | 32.6 | 34.0 |
| 43, 19.91 | 75, 60 | 34.0 | 29.7 | 32.7 | 34.2 |
| 45.3, 19 | 75, 60 | 31.2 | 32.1 | 35.9 | 31.3 |

Each figure is the lowest IRR over 57, 60.5 and 64 GHz in dB. A higher stage 1 frequency trades slow_cold at 57 GHz for tt. At 75 and 60 GHz the 30 seeds of quad60 at tt gave 26.5 dB at worst, below the 27 dB of the specification, since the nominal IRR at tt was 32.6 dB. The filter takes 85 and 70 GHz, which lifts tt by 0.8 dB and keeps 1 dB above 30 dB at slow_cold.

## Whole circuit

The whole circuit with the extracted core and its inductors (`signoff sim signoff/cauquad.toml quad --corner tt,slow_cold,fast_hot,slow_hotpassives --samples 0 -j 2`, and quad60 at tt with `--samples 30 -j 2`) gives:

| Corner | IRR at 57, 60.5, 64 GHz | lowest IRR | least swing |
|---|---|---|---|
| tt | 34.2, 33.4, 33.4 dB | 33.4 dB | 469 mVpp |
| slow_cold | 31.0, 36.4, 46.8 dB | 31.0 dB | 355 mVpp |
| fast_hot | 39.5, 36.4, 32.4 dB | 32.4 dB | 542 mVpp |
| slow_hotpassives | 44.1, 36.8, 32.0 dB | 32.0 dB | 305 mVpp |

The worst of the 30 seeds at 60.5 GHz is 28.1 dB, with a phase error sigma of 1.32 degrees. The drawing before this one, with only its TopMetal2 bars in the netlist, gave 33.9, 31.6, 30.5 and 30.2 dB, 302.5 mVpp at slow_hotpassives and 27.3 dB over the seeds. `signoff run signoff/ppf_core.toml` gives core_irr of 33.4, 36.4, 36.4 and 36.8 dB at tt, slow_cold, fast_hot and slow_hotpassives, with 87.3 fF of wiring in the extraction.

## Three-stage core

`ip/ppf3_core.spice` is drawn by the same script in the column order xc3a, xc1b, xc2b, xc1a, xc2a, xc3b, with the plates turned stage by stage as in the two-stage core: stage 1 and stage 3 take their inputs on the bottom plates and stage 2 on the top plates, so the stage 2 bars run over the row and the stage 1 and stage 3 bars beside it, the stage 3 ones furthest out. The core is 79.9 x 47.2 um. Its branches are 21.3, 24.9 and 20.7 pH (`make check-segments`), above the 10 pH bound; see the note on the three-stage branch inductance. Each Cn is sized for its drawn L at 60.5 GHz, and `signoff run signoff/ppf3_core.toml` gives core_irr of 33.1, 33.5, 32.2 and 32.4 dB at tt, slow_cold, fast_hot and slow_hotpassives.

## Fault

`tests/faults/long_segment.patch` widens the gap at the axis from 0.6 to 6.0 um, which lengthens every crossing: stage 1 reaches 12.9 pH, above the bound, and stage 2 9.15 pH against the 5.8 pH that its Cn was sized for. DRC and LVS still pass on that layout, and `make check-segments` fails and names the branches.
