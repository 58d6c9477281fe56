# Time step and windows of the whole-circuit benches

Each whole-circuit bench sets its transient step and its measuring windows with parameters of its own deck: `t_step`, `t_settle` (start of the window) and `t_stop` (end of the run), and for psr also `t_slow` and `t_tone`. `cauquad.post` reads the window of a run from the deck that signoff wrote (run.sp), so a run can move it with `--at`. The decks that benches/core.py and benches/model.py read keep `t_settle` at the 1.2 ns from which those scripts take their phasors.

`make convergence` (runs/convergence.py, with runs/convergence.toml for the core and model decks run as plain decks) runs each bench at tt, slow_cold, fast_hot and slow_hotpassives with no mismatch, once at its setting and once as a finer run with half the step, each window starting 1.5 times as late and lasting twice as long. A setting holds where every printed figure is within 0.05 dB (figures in dB) or 1 % (other figures) of the finer run. psr is also run with its tone window from 12 to 24 ns. All figures here come from the schematic blocks with the extracted core and its inserted inductors (the models configuration), and the full tables are in build/convergence/report.md.

## Settings

CPU is user seconds of one `signoff sim signoff/cauquad.toml BENCH --corner tt --samples 0` (`signoff/ppf_core.toml` for core), on the parent commit and on this one, run one after the other on the same machine. For model it is the whole bench, block runs included, whose own transients are not set here.

| Bench | Before: step, window | After: step, window | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| quad60 | 0.2 ps, 1.2 to 2 ns | 0.1 ps, 0.4 to 0.8 ns | 24.5 | 18.7 |
| quad | 0.2 ps, 1.2 to 2 ns, three runs | 0.1 ps, 0.4 to 0.8 ns, three runs | 69.3 | 54.9 |
| psr | 0.2 ps; 2 + 2 ns (slow ripple, 1.2 to 2 ns), 12 ns (tones, 2 to 12 ns) | 0.2 ps; 0.5 ns (slow ripple, 0.3 to 0.5 ns), 2 x 3.5 ns (tones, 1 to 3.5 ns) | 172.3 | 75.9 |
| kick | 0.2 ps, to 2 ns | 0.4 ps, to 2 ns | 13.1 | 9.7 |
| noise | 0.2 ps, carrier 1.5 to 2 ns | 0.25 ps, carrier 0.4 to 0.8 ns | 21.2 | 8.0 |
| core | 0.2 ps, 1.2 to 2 ns | 0.1 ps, 1.2 to 1.4 ns | 22.4 | 31.1 |
| model (whole-circuit deck) | 0.2 ps, 1.2 to 2 ns, three runs | 0.1 ps, 1.2 to 1.4 ns, three runs | 158.5 | 174.4 |
| s11 | AC | unchanged | 1.8 | 1.8 |

core and model cost more than before, because benches/core.py and benches/model.py start their phasors at 1.2 ns, so their decks run 1.4 ns at 0.1 ps. With those scripts starting at 0.4 ns, the decks could run 0.8 ns like quad60, at about the cost of quad60. All eight benches together take 375 s at tt against 483 s before, and psr takes 44 % of its former CPU.

The window start moved no figure by more than 0.01 dB from 0.4 ns on: `signoff sim signoff/cauquad.toml quad60 --corner slow_cold --samples 0 --at t_step=2.5e-13` with `--at t_settle=... --at t_stop=...` gives an IRR of 37.23 dB within 0.01 dB for windows of 0.4 to 0.8, 1.2 to 2 and 2 to 4 ns. The step carries the cost. The I/Q phase error at slow_cold follows the square of the step (-1.570 degrees at 0.25 ps and -1.619 degrees at 0.125 ps from the same command, -1.594 degrees at 0.2 ps from the parent's quad60), which is why the phasor benches went to 0.1 ps and still came out cheaper with the shorter window. A larger step costs more Newton iterations a step, so at tt 0.3 ps was no cheaper than 0.25 ps.

## Convergence

Each row is the figure's largest difference from the finer run over the four corners.

| Bench | Figure | Corner | Setting | Finer run | Difference | Holds |
|---|---|---|---|---|---|---|
| quad60 | irr_db | slow_cold | 36.932 | 36.873 | 0.059 dB | no |
| quad60 | phase_error_deg | slow_cold | -1.6252 | -1.636 | 0.66 % | yes |
| quad60 | amplitude_i_mv, amplitude_q_mv | tt | 254.79 | 254.9 | 0.04 % | yes |
| quad60 | power_mw, amplitude_ratio | every corner | | | below 0.03 % | yes |
| quad60 | follower_min_ma | fast_hot | 0.31309 | 0.31405 | 0.31 % | yes |
| quad | irr_57_db | fast_hot | 37.073 | 37.034 | 0.039 dB | yes |
| quad | irr_60p5_db | slow_cold | 36.932 | 36.873 | 0.059 dB | no |
| quad | irr_64_db | slow_cold | 47.267 | 47.069 | 0.198 dB | no |
| quad | irr_min_db | slow_cold | 31.556 | 31.523 | 0.033 dB | yes |
| quad | swing_min_mvpp | fast_hot | 539.18 | 539.5 | 0.06 % | yes |
| quad | vce_peak_v | fast_hot | 1.3682 | 1.368 | 0.02 % | yes |
| core (deck) | irr_db | slow_cold | 36.932 | 36.872 | 0.060 dB | no |
| model (deck) | error_transistors_64 | slow_cold | 0.0086658 | 0.0088657 | 2.3 % | no |
| model (deck) | error_transistors_filter_64 | slow_cold | 0.0091118 | 0.0092652 | 1.7 % | no |
| model (deck) | the other ten errors | slow_cold | | | 0.68 % or less | yes |
| kick | kick_i_mvpp, kick_q_mvpp | slow_hotpassives | 287.86 | 287.34 | 0.18 % | yes |
| kick | ring_decay_db | tt | 150.45 | 150.44 | 0.01 dB | yes |
| noise | floor_dbc_hz | tt | -149.62 | -149.65 | 0.03 dB | yes |
| noise | carrier_pp | slow_hotpassives | 0.3325 | 0.33372 | 0.37 % | yes |
| psr | psr_slow_i_db | fast_hot | 35.916 | 35.873 | 0.043 dB | yes |
| psr | psr_slow_q_db | fast_hot | 35.086 | 35.034 | 0.052 dB | no |
| psr | psr_tone_100mhz_i_db | fast_hot | 31.988 | 31.925 | 0.063 dB | no |
| psr | psr_tone_100mhz_q_db | slow_hotpassives | 33.567 | 33.503 | 0.064 dB | no |
| psr | psr_tone_200mhz_i_db | fast_hot | 30.707 | 30.677 | 0.030 dB | yes |
| psr | psr_tone_200mhz_q_db, psr_lo_db, psr_min_db | fast_hot | 29.952 | 29.915 | 0.037 dB | yes |
| psr, 12 ns tone window | psr_tone_200mhz_i_db | slow_hotpassives | 33.125 | 33.185 | 0.060 dB | no |
| psr, 12 ns tone window | the other tone figures | fast_hot | 31.988 | 31.946 | 0.042 dB or less | yes |

Fifteen figure and corner pairs miss the rule, all but one by 0.015 dB or less beyond it, and none at the corner where its row is tightest:

- IRR at slow_cold, where the filter leaves 37 dB at 60.5 GHz and 47 dB at 64 GHz. There 0.01 degree of I/Q phase moves the IRR by about 0.05 dB, and the step moves the phase by about 1 degree per square picosecond. The rule would ask about 0.08 ps at 60.5 GHz and 0.05 ps at 64 GHz, which cost more than the benches did before. The parent's 0.2 ps misses the same rule by more (37.10 dB against 36.87 dB at 0.05 ps). A run at 0.09 ps still gave 0.053 dB, so the benches stay at 0.1 ps. The lowest IRR of quad, which the irr row judges, holds (0.033 dB).
- The model deck's 64 GHz quadrature error at slow_cold, which is the same 0.01 degree against an error of 0.009.
- psr, where the step moves every figure by 0.03 to 0.05 dB between 0.2 and 0.1 ps, and the 100 MHz tones lose another 0.03 dB to the window at three corners. psr_lo_db and psr_min_db hold.

## Supply rejection bench

The parent's psr took the tones over 2 to 12 ns of one run. The carrier still drifts there, because the lo onset shifts the bias behind the 1 kohm and 10 pF filters of vb_in and vb_buf and behind the dc blocks, and the drift leaks into the sideband bins. Against the same bench with its tone window from 12 to 24 ns the parent's tone figures were off by up to 1.9 dB (table below). It is a fault of the bench, not of the circuit.

The bench now runs three lo-on transients after the lo-off AC sweep:

| Run | Supply | Length | Gives |
|---|---|---|---|
| psr_lo_high | vdd + 10 mV, no tones | t_slow, 0.5 ns | the slow ripple, against the mean of the two tone runs from 0.3 to 0.5 ns |
| psr_lo_plus | vdd + 5 mV (cos 100 MHz - cos 200 MHz) | t_stop, 3.5 ns | the tones, with the next run |
| psr_lo_minus | vdd - 5 mV (cos 100 MHz - cos 200 MHz) | t_stop, 3.5 ns | the tones, with the last run |

Half the difference of the two tone runs is the response to the tones: the drift after the lo onset and the even-order products are alike in both runs and drop out. `cauquad.irr.sidebands` takes each lo period's phasor of both runs from t_tone (1 ns) to the end and fits the carrier and the sidebands at 100 and 200 MHz on either side by least squares, so the window needs no whole period of the tones. The tones start as cosines (`ripple_phase` of the harness), whose slope and integral are zero at the start, which leaves the slow bias nodes no offset, and which keep the ripple below 1 mV until 0.6 ns, so the mean of the two tone runs serves as the vdd run of the slow ripple. A single run per seed was not possible: the slow ripple needs a second operating point, and the tones need a second run at vdd to remove the drift. Shorter tone runs lose more to the window: at slow_hotpassives the settling bias still modulates the tone response for several ns.

The figures keep their names and meaning, except that the 100 and 200 MHz sidebands are now the first-order response to each tone. Both tones on at once add a product of the other at +- 100 MHz, which moved the parent's 100 MHz figures by about 0.04 dB at tt. Figures of `signoff sim signoff/cauquad.toml psr --corner C --samples 0` on the parent commit (before), of this bench (after) and of this bench with its tone window from 12 to 24 ns (`make convergence`, psr_long):

| Figure (dB) | tt before / after / 12 ns | slow_cold | fast_hot | slow_hotpassives |
|---|---|---|---|---|
| psr_slow_i_db | 36.568 / 36.561 / 36.561 | 37.077 / 37.068 / 37.068 | 35.911 / 35.916 / 35.916 | 37.009 / 36.983 / 36.983 |
| psr_slow_q_db | 35.947 / 35.940 / 35.940 | 36.925 / 36.916 / 36.916 | 35.082 / 35.086 / 35.086 | 36.636 / 36.609 / 36.609 |
| psr_tone_100mhz_i_db | 31.802 / 32.730 / 32.723 | 33.223 / 33.771 / 33.765 | 31.033 / 31.988 / 31.946 | 32.011 / 33.891 / 33.926 |
| psr_tone_100mhz_q_db | 31.384 / 32.213 / 32.233 | 33.124 / 33.648 / 33.635 | 30.249 / 31.161 / 31.141 | 31.773 / 33.567 / 33.580 |
| psr_tone_200mhz_i_db | 32.137 / 32.364 / 32.403 | 33.537 / 33.405 / 33.436 | 30.584 / 30.707 / 30.694 | 34.788 / 33.125 / 33.185 |
| psr_tone_200mhz_q_db | 31.628 / 31.902 / 31.886 | 33.408 / 33.292 / 33.305 | 29.758 / 29.952 / 29.965 | 34.367 / 32.818 / 32.836 |
| psr_lo_db, psr_min_db | 31.384 / 31.902 / 31.886 | 33.124 / 33.292 / 33.305 | 29.758 / 29.952 / 29.965 | 31.773 / 32.818 / 32.836 |

The slow ripple moves by 0.03 dB or less. The tone figures move by up to 1.9 dB against the parent's and stay within 0.06 dB of the 12 ns window. fast_hot stays below 30 dB (29.95 dB).

Under mismatch, `signoff sim signoff/cauquad.toml psr --corner tt --samples 4` on both commits (seeds 1 to 4 of the row's 30) took 624.9 s and 268.8 s of CPU:

| Seed | psr_slow_i_db | psr_slow_q_db | psr_tone_100mhz_q_db | psr_tone_200mhz_q_db | psr_min_db |
|---|---|---|---|---|---|
| 1 | 36.321 / 36.315 | 35.714 / 35.707 | 31.152 / 31.992 | 31.364 / 31.672 | 31.152 / 31.672 |
| 2 | 36.596 / 36.589 | 36.052 / 36.045 | 31.423 / 32.305 | 31.666 / 31.963 | 31.423 / 31.963 |
| 3 | 36.270 / 36.263 | 35.756 / 35.749 | 31.184 / 32.035 | 31.419 / 31.746 | 31.184 / 31.746 |
| 4 | 36.673 / 36.666 | 36.006 / 36.000 | 31.412 / 32.281 | 31.663 / 32.001 | 31.412 / 32.001 |

Each cell is before / after. The lo-off transfer (psr_direct, 63.3 to 78.7 dB) is the same AC sweep and does not move. The worst of the four moves from the 100 MHz tone to the 200 MHz tone.

## Kick

With the former floor of 1 nV, the kick's late peak-to-peak after 2 ns sat at 2 to 3 nV and followed the step (ring_decay_db of 163.1, 162.7 and 162.1 dB at 0.1, 0.2 and 0.4 ps at tt, from `signoff sim signoff/cauquad.toml kick --corner tt --samples 0 --at t_step=...`), so no setting converged on it. `cauquad.post` now takes 10 nV as the simulator's floor, and ring_decay_db is 148.9 to 151.4 dB at the four corners in place of 156.6 to 168.9 dB, against the row's 40 dB. A shorter run does not reach the floor (135 dB at 1 ns and 91 dB at 0.6 ns at tt with `--at t_stop=...`), so the run stays at 2 ns.

## At slow_hot

slow_hot entered the sign-off after the runs above (the note on swing with slow transistors hot), with both buffers drawn and extracted, the tank of 225 pH and 445 ohm of rsil and the input stage's 30 pH peaking. `make convergence CONVERGENCE_CORNERS=slow_hot` checks every bench's setting there; the full table is in build/convergence/report.md. The settings hold for every figure of quad60, quad, kick, the core deck, the model's whole-circuit deck and psr against the 12 ns tone window. The swing, which binds at this corner, is 318.15 mVpp at the setting and 318.67 mVpp in the finer run (0.16 %). Five pairs miss the rule:

| Bench | Figure | Setting | Finer run | Difference |
|---|---|---|---|---|
| psr | psr_slow_q_db | 43.018 | 42.960 | 0.058 dB |
| psr | psr_tone_100mhz_i_db | 36.988 | 36.902 | 0.086 dB |
| psr | psr_tone_100mhz_q_db | 36.687 | 36.597 | 0.090 dB |
| noise | carrier_pp | 0.40704 | 0.41162 | 1.1 % |
| noise | floor_dbc_hz | -145.68 | -145.78 | 0.10 dB |

The psr figures that miss stand 6 dB or more above the row's 30 dB, and its least figure (psr_min_db, 35.78 dB) holds the rule. The noise floor is a missed stretch row at this corner either way, and the finer run puts it 0.10 dB further from the limit; the setting was kept.
