# Mismatch split by device family

`make split` runs `mismatch/split.py`. For each family it writes copies of `ip/*.spice` and `benches/*.spice` into `build/split/FAMILY/`, with `mm_ok=0` on every kit device outside the family (npn13G2, sg13_lv_nmos, sg13_lv_pmos, rsil, rppd and cap_cmim all take it), and runs `signoff sim mismatch/split.toml quad60 --corner tt --samples 30 -j 2 -D family=FAMILY` on the copies. quad60 prints the phase error, arg(Q/I) - 90 degrees, and the Q/I amplitude ratio from the same phasors as irr_db. The tables give the sigma of each over seeds 1 to 30 (the amplitude sigma relative to the mean ratio), the mean phase error and the worst IRR, all on the schematic. `make split FAMILIES="all npn_buffers"` runs some families only.

| Family | Mismatch kept on |
|---|---|
| npn_all | every npn13G2 |
| npn_buffers | the buffers' npn13G2 |
| npn_input | lo_input's npn13G2 |
| npn_bias | lo_bias's npn13G2, the two VBE-multiplier shunts |
| mos_all | every MOS |
| mos_ip | every MOS but the mixer quads' |
| mos_mixer | the mixer quads' MOS |
| rsil, rppd, cap_cmim | that device |
| all | every device |

Note that with `mm_ok=0` the kit's agauss draws no number, so each family takes another sequence from the same seed. The family rows are independent sets of 30 draws, each sigma with about 13 % statistical error, and they do not add in quadrature to the all row. They rank the families but do not split the all row seed by seed. The earlier estimate of about 1 degree from lo_input's npn13G2, taken as the difference between every npn13G2 and the buffers' alone, came from this. Run on their own, lo_input's and lo_bias's npn13G2 give 0.02 and 0.00 degrees.

## First-cut buffer

3 mA tails and about 150 ohm a side. `make split` with the first-cut `ip/lo_buffer.spice`:

| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |
|---|---|---|---|---|
| npn_all | 1.74 | 1.18 | +3.17 | 24.8 |
| npn_buffers | 1.40 | 1.02 | +3.04 | 25.5 |
| npn_input | 0.02 | 0.02 | +2.98 | 31.5 |
| npn_bias | 0.00 | 0.01 | +2.98 | 31.6 |
| mos_all | 0.92 | 0.25 | +3.09 | 27.1 |
| mos_ip | 0.02 | 0.18 | +2.98 | 31.6 |
| mos_mixer | 0.68 | 0.10 | +3.32 | 27.8 |
| rsil | 0.09 | 0.06 | +2.95 | 31.1 |
| rppd | 0.03 | 0.29 | +2.98 | 31.5 |
| cap_cmim | 0.13 | 0.24 | +3.00 | 31.0 |
| all | 2.28 | 1.65 | +2.94 | 24.1 |

The all row repeats the 30-seed run of the first cut exactly.

## Buffer at 5 mA

5 mA tails and about 85 ohm a side, as in the note on the buffer tank and current. `make split` with the present `ip/lo_buffer.spice`:

| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |
|---|---|---|---|---|
| all | 1.53 | 0.79 | +2.71 | 26.4 |
| npn_all | 1.20 | 0.76 | +2.87 | 27.0 |
| npn_buffers | 0.96 | 0.53 | +2.78 | 27.7 |
| mos_mixer | 0.39 | 0.06 | +2.94 | 29.8 |
| mos_all | 0.53 | 0.15 | +2.80 | 29.3 |
| npn_input | 0.01 | 0.02 | +2.74 | 32.3 |
| npn_bias | 0.00 | 0.00 | +2.74 | 32.4 |
| mos_ip | 0.01 | 0.11 | +2.74 | 32.3 |
| rsil | 0.09 | 0.07 | +2.72 | 31.9 |
| rppd | 0.03 | 0.31 | +2.74 | 32.2 |
| cap_cmim | 0.08 | 0.15 | +2.76 | 31.9 |

The buffers' npn13G2 fell from 1.40 to 0.96 degrees and the mixer quads' MOS from 0.68 to 0.39 degrees, as the tank resistance fell from about 150 to 85 ohm. The all row is 1.53 degrees and 0.79 %, against a budget of 1.2 degrees and 1.5 %.

## Present circuit

The drive raised in lo_input (the note on drive corner tracking), and the buffers with 4.7 mA L = 1 um tails, 1 kohm base bias, 52 fF coupling and a 113 ohm shunt (the note on supply sidebands at the corners), on the extracted core. `make split`:

| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |
|---|---|---|---|---|
| npn_all | 1.39 | 0.89 | +2.39 | 27.2 |
| npn_buffers | 1.11 | 0.63 | +2.28 | 28.0 |
| npn_input | 0.01 | 0.03 | +2.23 | 33.8 |
| npn_bias | 0.00 | 0.00 | +2.24 | 33.9 |
| mos_all | 0.58 | 0.15 | +2.31 | 30.1 |
| mos_ip | 0.01 | 0.09 | +2.24 | 33.8 |
| mos_mixer | 0.43 | 0.06 | +2.45 | 30.7 |
| rsil | 0.10 | 0.07 | +2.26 | 33.0 |
| rppd | 0.06 | 0.30 | +2.25 | 33.3 |
| cap_cmim | 0.07 | 0.12 | +2.21 | 33.5 |
| all | 1.44 | 0.75 | +2.16 | 27.3 |

The all row repeats the 30-seed run of `make mismatch`. The buffers' npn13G2 (1.11 degrees) and the mixer quads' MOS (0.43 degrees) still set the phase spread, as before; the input stage, the bias and the filter's passives add almost nothing. The phase sigma of 1.44 degrees is over the budget of 1.2 degrees and is listed; the amplitude sigma of 0.75 % is within 1.5 %.

## With both buffers drawn

`make split FAMILIES="all npn_buffers npn_input mos_mixer"` with both buffers drawn and extracted (the split's copies take the merged extraction from `make netlists`, with mm_ok=0 on every device outside the family) and the tank of 172 pH and 135 ohm:

| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |
|---|---|---|---|---|
| npn_buffers | 1.10 | 0.68 | +2.54 | 27.6 |
| npn_input | 0.02 | 0.04 | +2.49 | 32.9 |
| mos_mixer | 0.50 | 0.15 | +2.75 | 29.6 |
| all | 1.37 | 0.70 | +2.50 | 25.0 |

The drawn buffers' npn13G2 give the same phase spread as the schematic ones (1.10 against 1.11 degrees), and the mixer quads' share grew from 0.43 to 0.50 degrees with the higher loaded Q of the 135 ohm tank. The other families were not rerun. Before the configuration took the two-stage top level, the split's configuration lacked the harness's `stages` parameter; it now includes `benches/top_cauquad.spice` from the copies.

## With the tank below the band

`make split` (every family) with both buffers drawn and extracted, the tank of 225 pH and 445 ohm of rsil and the input stage's 30 pH peaking (the note on swing with slow transistors hot):

| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |
|---|---|---|---|---|
| npn_all | 0.13 | 0.89 | +2.49 | 32.2 |
| npn_buffers | 0.12 | 0.77 | +2.52 | 32.6 |
| npn_input | 0.03 | 0.04 | +2.52 | 32.8 |
| npn_bias | 0.00 | 0.01 | +2.53 | 33.0 |
| mos_all | 0.32 | 1.12 | +2.42 | 30.9 |
| mos_ip | 0.01 | 0.09 | +2.53 | 33.0 |
| mos_mixer | 0.32 | 1.11 | +2.69 | 29.4 |
| rsil | 0.11 | 0.12 | +2.54 | 32.2 |
| rppd | 0.06 | 0.06 | +2.55 | 32.4 |
| cap_cmim | 0.18 | 0.08 | +2.55 | 31.9 |
| all | 0.46 | 1.66 | +2.62 | 28.3 |

Below resonance the buffers' npn13G2 no longer set the phase spread (0.12 against 1.10 degrees); the mixer quads' MOS set both spreads, 0.32 degrees and 1.11 % of amplitude, with the buffers' npn13G2 next in amplitude (0.77 %). The mixer quads' MOS, which load the outputs, now move the amplitude more than the phase, and so the amplitude sigma of 1.66 % is over the budget of 1.5 % and is listed, and the phase sigma within its 1.2 degrees.
