# Mismatch, 30 seeds

The first part of this note is the first cut, on the schematic core. The last section gives the present circuit on the extracted core.

## First cut, schematic core

quad60 was run at tt with the kit's mismatch models and seeds 1 to 30 (`signoff run signoff/cauquad.toml`, which draws them for the irr_mismatch row, and `make mismatch` repeats them). The core is the schematic with its estimated wire loads, so these are not the extracted figures that the row asks for.

The IRR at 60.5 GHz spans 24.1 to 47.4 dB with a mean of 32.8 dB. The worst of 30 is 24.1 dB, short of 27 dB. The Q/I amplitude ratio has a sigma of 1.7 % (mean 1.0078), and the phase error a sigma of 2.28 degrees about a mean of +2.94 degrees. The NMOS tails have taken the amplitude spread from the 14 % that npn13G2 tails would give to 1.7 %, near the 1.5 % budget, so the phase spread now sets the worst case.

`make buffer-mismatch` runs lo_buffer alone at tt over seeds 1 to 30 (`signoff sim mismatch/buffer.toml buffer --corner tt --samples 30 -j 2`). The deck drives the buffer from 2 x 50 ohm with 500 mVpp open circuit, loads it with a mixer quad, takes the input capacitance of each node from an AC analysis at 60.5 GHz, and the gain and phase from source to output from a transient. On the first-cut buffer it gives an input capacitance sigma of 0.65 fF (in_p) and 0.83 fF (in_n), a gain sigma of 1.5 % and a phase sigma of 1.37 degrees. An earlier deck of the same kind, not kept, gave 1.9 degrees. Two buffers that differ with a sigma of 1.37 degrees each give about 1.9 degrees between I and Q, most of the 2.28 degrees of the whole circuit, so the buffers and their loads account for most of the phase spread. The split by device family in the note on the mismatch split, and the buffer change in the note on the buffer tank and current, follow from this. On the buffer at 5 mA the same run gives 0.73 fF and 0.94 fF, 1.6 % and 0.95 degrees.

| Seed | Q/I amplitude | Phase error (deg) | IRR (dB) |
|---|---|---|---|
| 1 | 0.9784 | -1.19 | 36.4 |
| 2 | 1.0182 | +7.06 | 24.1 |
| 3 | 0.9978 | +0.47 | 47.4 |
| 4 | 1.0153 | +4.63 | 27.7 |
| 5 | 0.9958 | +0.44 | 47.2 |
| 6 | 1.0231 | +4.22 | 28.3 |
| 7 | 0.9829 | -0.10 | 41.2 |
| 8 | 1.0274 | +6.52 | 24.6 |
| 9 | 1.0380 | +5.51 | 25.7 |
| 10 | 1.0342 | +4.91 | 26.7 |
| 11 | 1.0130 | +3.38 | 30.4 |
| 12 | 0.9890 | +0.47 | 43.2 |
| 13 | 1.0352 | +4.08 | 28.0 |
| 14 | 0.9973 | +1.22 | 39.4 |
| 15 | 1.0195 | +4.79 | 27.3 |
| 16 | 1.0006 | +2.38 | 33.6 |
| 17 | 1.0193 | +2.76 | 31.7 |
| 18 | 1.0161 | +2.55 | 32.5 |
| 19 | 1.0132 | +5.50 | 26.3 |
| 20 | 1.0016 | +3.35 | 30.7 |
| 21 | 0.9954 | +1.33 | 38.5 |
| 22 | 1.0252 | +5.96 | 25.4 |
| 23 | 1.0109 | +3.33 | 30.6 |
| 24 | 1.0024 | +1.67 | 36.7 |
| 25 | 0.9993 | +0.66 | 44.7 |
| 26 | 0.9973 | +2.43 | 33.4 |
| 27 | 1.0035 | +2.70 | 32.5 |
| 28 | 1.0134 | +4.76 | 27.5 |
| 29 | 0.9992 | +4.11 | 28.9 |
| 30 | 0.9700 | -1.77 | 33.3 |

## Present circuit, extracted core

`make mismatch` runs quad60 at tt over seeds 1 to 30 with the extracted core and its segment inductors (`signoff sim signoff/cauquad.toml quad60 --corner tt --samples 30`), the same runs that judge irr_mismatch in CI. With the drive of the note on drive corner tracking and the buffers of the note on supply sidebands at the corners:

| Figure | Value |
|---|---|
| worst IRR of 30 seeds | 27.3 dB (limit 27) |
| IRR with no mismatch | 33.9 dB |
| systematic phase error (no mismatch) | +2.24 deg (budget 2.5) |
| phase error sigma | 1.44 deg (budget 1.2) |
| Q/I amplitude ratio sigma | 0.75 % (budget 1.5 %) |

The row is met with 0.3 dB to spare; the phase sigma stays over its budget and is listed. The family split of the same seeds is in the note on the mismatch split.
