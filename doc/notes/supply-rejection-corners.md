# Supply sidebands at the fast corners (open)

Before this change, psr_min_db with no mismatch was 30.7 dB at tt (build/psr_tt0; 31.2 dB had been quoted) and 28.3 dB at fast_hot (build/psr_fh0), both from `signoff sim signoff/cauquad.toml psr --corner C --samples 0`. At the crossings it was 27.4 dB at slow_hotpassives_cold and 27.9 dB at fast_hot_low (`signoff sim runs/crossings.toml psr --corner ... --samples 0 --out build/psr_x0`). The figures quoted before for slow_cold (32.9 dB), fast_coldpassives (28.0), slow_hotpassives (31.3) and slow_cold_high (35.1) were not rerun. The ripple tones at 100 and 200 MHz bind at every corner. The slow ripple is 4 to 6 dB better, and the lo-off transfer is far better.

## Diagnosis

Each diagnostic deck is a copy of benches/psr.spice as signoff writes it for fast_hot (build/psr_fh0), cut down to the tone run (5 mV at 100 and 200 MHz on VCC). The copy also records the ripple on the bias nodes, and the amplitude and phase modulation of the carrier at the collectors, at the follower outputs (drive), at the filter outputs and at the I output. The figure is the worst sideband below the ripple, as in psr_lo_db. It agrees with signoff's 28.33 dB for the unchanged netlist. Each row changes one thing in the copy's cells, for diagnosis only. The scripts that make and read them are kept in runs/psr_diagnosis, whose README says how to repeat them on the netlists of that time; each row below is a key of its variant.py.

| Change in the copy (fast_hot) | psr |
|---|---|
| none | 28.3 dB |
| vb_in held by an ideal source at its mean | 28.2 dB |
| vb_buf held by an ideal source at its mean | 28.4 dB |
| vtail held by an ideal source | 28.4 dB |
| input tail: a copy of the sink at its mean drain voltage sets the current (CCCS), fixed 200 fF | 27.8 dB |
| follower sink gates held by an ideal source | 28.8 dB |
| follower sinks: their drain capacitance fixed at 230 fF, current still following the drain | 28.5 dB |
| follower sinks: the current change that the drain ripple makes, cancelled (copies at the low-passed and at the mean drain voltage, difference fed back by CCCS) | 31.0 dB |
| the same, gates also ideal | 30.3 dB |
| follower sinks: current from copies at the mean drain voltage, 230 fF fixed | 30.2 dB |
| buffer tails: current from a copy at the mean drain voltage | 29.9 dB |
| both of the last two | 32.4 dB |
| lo_input collector loads on a clean supply | 33.1 dB |
| buffer loads on a clean supply | 28.4 dB |

The path is the one the note on supply sidebands found at tt. The collector loads tie the collector level to VCC, and the followers carry it to the follower sink drains (0.96 V/V at fast_hot). The sinks' drain conductance turns that ripple into ripple on the follower current, and so does their gate-drain capacitance, which puts 1.7 % of the drain ripple on the gates. At fast_hot the followers swing down to 0.32 mA of their 5.4 mA (quad60 follower_min_ma), so the drive amplitude follows their current: 5 % more sink current gives 2 % more drive. The drive then carries 0.16 of amplitude modulation per volt of ripple, against 0.06 at the collectors. The drain conductance is about 60 % of the sink current's ripple and the gate about 40 %. The buffers pass the modulation with little compression and add their own. The filter's common mode (0.98 V/V) reaches the buffer bases through the 50 fF couplings and the 2 kohm bias (0.15 V/V at 200 MHz). That moves the drain of the L = 0.5 um buffer tail sinks, which sit at 0.28 V, near their knee. The buffer loads on VCC add phase modulation of about 0.1 rad/V, which partly cancels the phase modulation that comes from the input.

What the design review suggested, tested one at a time:
- The vb_in feed passes ripple (0.05 V/V at 100 MHz), but a clean vb_in does not change the sidebands at fast_hot.
- A clean vb_buf gains 0.03 dB, so ripple on vb_buf is not what moves the buffer tails. The common mode of the filter through the coupling capacitors is.
- The follower sinks' low output resistance is the cause, but a longer channel does not raise it enough (L = 3 um in the attempts below gave 27.9 dB), since at the same current the output resistance follows the overdrive. The same sinks with the cancellation above give 31.0 dB, and 32.2 dB with the same key on the netlists of step 1 below, so the drain conductance of the follower sinks remains the largest path.

The same path sets the crossings. At slow_hotpassives_cold the follower sinks sit at 0.236 V (0.41 V at tt, 0.57 V at fast_hot), so their output resistance is lower and the drive carries 0.25 of modulation per volt.

## Attempts

Fast_hot figures come from the tone copies of runs/psr_diagnosis unless signoff is named. Tt-calibrated widths come from a standalone sweep that keeps the tt current.

| Attempt (fast_hot, tone copy) | psr |
|---|---|
| follower sinks L = 3 um, w = 1776 um | 27.9 dB |
| follower sinks 5 % wider / narrower | 28.4 / 28.3 dB |
| four, five, eight follower units a side | 28.1, 28.1, 28.8 dB |
| input tail 10 % narrower | 29.2 dB |
| sink gate capacitor 40 pF | 28.5 dB |
| buffer base bias 1 kohm / 700 ohm | 29.0 / 29.4 dB |
| buffer tail 10 % narrower / wider | 29.2 / 27.6 dB |
| follower tank shunt 30 fF | 28.4 dB |
| buffer base bias offset 12 % higher (tails +50 mV) | 28.4 dB |
| 40 pF and 1 kohm together | 29.3 dB |
| the same with the input tail 10 % narrower | 30.2 dB |

Each of the steps below was then run by signoff at every corner. Step 1 is `signoff sim signoff/cauquad.toml psr --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/psr_a1`, with the crossings in build/psr_a1x. Steps 2 and 3 are the same runs into psr_a2/psr_a2x and psr_a3/psr_a3x.

| Step | tt | slow_cold | fast_hot | shp_cold | fast_coldp | fast_hot_low | shp | slow_cold_high |
|---|---|---|---|---|---|---|---|---|
| before | 30.7 | 32.9 (quoted) | 28.3 | 27.4 | 28.0 (quoted) | 27.9 | 31.3 (quoted) | 35.1 (quoted) |
| 1: sink gate capacitor 40 pF, buffer base bias 1 kohm | 31.3 | 33.4 | 29.3 | 28.3 | 28.9 | 28.6 | 31.5 | 35.6 |
| 2: 1 and buffer tail L = 1 um, w = 564 um | 31.5 | 33.2 | 29.9 | 28.0 | 28.7 | 29.2 | 31.8 | 35.4 |
| 3: 2 and buffer coupling 52 fF | 31.4 | 33.1 | 29.8 | 27.9 | 28.6 | 29.2 | 31.8 | 35.4 |

(shp is slow_hotpassives.) Step 2 left 299.5 mVpp at slow_hotpassives in quad (build/quad_a2x), because the L = 1 um tail carries less when hot. Step 3 wins it back with 52 fF of coupling and keeps 301.6 mVpp there.

## Change

- lo_input: the follower sink gate capacitor is 40 pF (163.2 um square), up from 20 pF, which halves the ripple that the sinks' gate-drain capacitance puts on their gates.
- lo_buffer: the base bias resistors are 1 kohm, down from 2 kohm, which halves the filter common mode that reaches the bases.
- lo_buffer: the tail sink is L = 1 um, w = 563.8 um, which keeps the tt current (4.72 mA). At the same drain voltage a longer channel has the higher output resistance. It carries 9 % less at fast_hot, and the psr bench counts the sideband against the ripple, so the lower swing there counts as well.
- lo_buffer: the coupling capacitors are 52 fF, up from 50 fF, to keep 300 mVpp at slow_hotpassives.

## Figures of step 3

All runs use `--samples 0` unless a seed count is given. Commands: `signoff sim signoff/cauquad.toml BENCH --corner tt,slow_cold,fast_hot` and `signoff sim runs/crossings.toml BENCH --corner ...`, with output in build/psr_a3, psr_a3x, quad_a3, quad_a3x, q60_a3, kick_a3, kick_a3x, mm and psr_mm.

| Corner | psr_min_db | swing_min_mvpp | irr_min_db | ring_decay_db |
|---|---|---|---|---|
| tt | 31.40 (30.89 worst of 30 seeds) | 464.7 | 33.92 | 162.5 |
| slow_cold | 33.13 | 351.4 | 31.65 | 168.9 |
| fast_hot | 29.78 | 536.2 | 30.41 | 156.3 |
| slow_hotpassives_cold | 27.94 | | | 167.3 |
| fast_coldpassives | 28.61 | 657.8 | 30.56 | 158.4 |
| fast_hot_low | 29.18 | | | 157.1 |
| slow_hotpassives | 31.76 | 301.6 | 30.14 | 166.5 |
| slow_cold_high | 35.37 | | | 168.9 |

Power at tt (quad60): 39.30 mW, against 39.29 before. irr_mismatch (quad60 at tt, 30 seeds): 27.33 dB worst (sample 6), against 27.45. The psr worst of 30 seeds at tt is 30.89 dB (sample 24), against 30.2 dB quoted before this change (not rerun). Quad, swing and IRR were not run at the three crossings left blank.

## Open

The drain conductance of the follower sinks is still the main path: it is worth about 2.4 dB at fast_hot. A longer channel does not help. A cascode, or a higher overdrive, needs headroom that slow_hotpassives_cold (0.236 V) and slow_cold (0.27 V) do not have. A clean collector supply gains 5 dB, but an RC filter with a 10 ohm drop would need hundreds of pF. Fast_hot stays short of 30 dB, and so do three crossings. The locked rows supply_rejection and supply_sideband judge the 30 seeds at tt only, and are met there (30.9 dB worst); the fast_hot figure and the crossings stay in signoff/pending as a list item of their own.
