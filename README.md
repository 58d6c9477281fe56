# Cauquad

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO at -5 dBm enters a limiting npn13G2 input stage, whose emitter followers drive a type-a RC polyphase filter in the form-II floorplan with L-compensation. Two tuned npn13G2 buffers restore the level and drive the gates of the I and Q mixer switching quads, each output loaded by a damped tank (a coil with a resistor in series and a shunt) that the top level places beside the buffer. A bias block mirrors a 100 uA reference into every tail and base bias node.

The IP comes in two variants that share every block but the filter: `cauquad`, with the two-stage `ppf_core`, and `cauquad3`, with the three-stage `ppf3_core`, for margin over the corner span. Both are held to every row of the specification. The output buffer is drawn once, without its tanks, for both variants; each top level places the tanks, so that a variant can set its own loaded Q. The two-stage product is signed off in CI with both buffers and the filter core drawn and extracted. The three-stage variant's first core misses its swing and IRR rows, and its configuration stands outside CI (see Results).

```
 lo_p/lo_n --> lo_input --> ppf_core  (cauquad)  --> lo_buffer (I) --> lo_i_p/lo_i_n --> mixer quad
 (100 ohm,     termination,  or ppf3_core (cauquad3) '-> lo_buffer (Q) --> lo_q_p/lo_q_n --> mixer quad
  -5 dBm)      dc blocks,    form II,                   drawn, no load     lo_tank from vcc on each output
               pair,         Cn outer          lo_bias: iref --> vtail, vb_in, vb_buf (RC filtered)
               followers     branches
```

The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. Both cores are drawn by one script (`layout/ppf_core.py`) and extracted, and the inductance of every branch's drawn path, bar, legs and vias, is inserted at its capacitor. The output buffer is drawn by `layout/lo_buffer.py` and extracted.

## Results

The table gives the two-stage product from `signoff run signoff/cauquad.toml` as `make test` runs it. Its source is the whole circuit with both buffers drawn and extracted, the filter core drawn and extracted with the inductance of every branch's path inserted, lo_input, lo_bias and the tanks on their schematics, estimated wire loads on the routes between cells, and the kit's models. Corners: tt (1.5 V, 27 C); slow_cold (ss, HBT wcs, passives bcs, 1.43 V, -20 C); fast_hot (ff, HBT bcs, passives wcs, 1.58 V, 85 C); and the crossings slow_hotpassives (ss, HBT wcs, passives wcs, 1.43 V, 85 C), slow_hot (ss, HBT wcs, passives bcs, 1.43 V, 85 C) and fast_cold (ff, HBT bcs, passives wcs, 1.58 V, -20 C), which the project keeps as corners of their own. Mismatch rows use 30 fixed seeds at tt, and the project's row supply_rejection_fast_hot the same seeds at fast_hot. The model rows compare the model, fitted from block runs at each corner, with the same circuit. The last column is the three-stage variant's worst corner from `make variant3`, with its first drawn core and the drawn buffers, outside CI.

| Row | Limit | tt | slow_cold | fast_hot | slow_hotpassives | slow_hot | fast_cold | Status | cauquad3, worst corner |
|---|---|---|---|---|---|---|---|---|---|
| IRR at 60.5 GHz (`quad60.irr_db`) | >= 30 dB | 33.0 | 36.7 | 37.8 | 37.6 | 33.8 | 33.0 | met | 32.3 |
| lowest IRR at 57, 60.5, 64 GHz (`quad.irr_min_db`) | >= 30 dB | 33.0 | 31.2 | 32.9 | 32.4 | 33.1 | 33.0 | met | 31.8 |
| least I and Q swing, 57 to 64 GHz (`quad.swing_min_mvpp`) | >= 300 mVpp | 573.5 | 486.7 | 577.2 | 339.6 | 314.2 | 921.0 | met | 185.4 |
| buffer peak VCE (`quad.vce_peak_v`) | <= 1.6 V | 1.38 | 1.30 | 1.44 | 1.26 | 1.28 | 1.55 | met | 1.42 |
| ringing decay after a kick (`kick.ring_decay_db`) | >= 40 dB | 153.5 | 152.1 | 152.1 | 152.0 | 151.5 | 151.4 | met | 149.0 |
| model against transistors, combined quadrature error (`model.agreement_max`) | <= 0.01 | 0.0026 | 0.0011 | 0.0085 | 0.0036 | 0.0018 | 0.0036 | met | 0.0025 |
| model's largest Q/I amplitude error, the project's own row (`model.amplitude_error_max`) | <= 0.03 | 0.0042 | 0.0019 | 0.0049 | 0.0059 | 0.0055 | 0.0023 | met | 0.046 |
| input return loss (stretch, `s11.s11_max_db`) | <= -10 dB | -13.6 | -11.4 | -13.7 | -14.0 | -14.0 | -13.0 | met |  |
| output noise floor (stretch, `noise.floor_dbc_hz`, an estimate) | <= -150 dBc/Hz | -149.7 | -149.2 | -149.2 | -146.6 | -145.7 | -152.2 | missed, listed |  |
| IRR, worst of 30 seeds at 60.5 GHz (`quad60.irr_extracted_db`) | >= 27 dB | 29.96 | | | | | | met | not run |
| supply rejection to 200 MHz, worst of 30 seeds at tt and at fast_hot (`psr.psr_min_db`) | >= 30 dB | 33.01 | | 32.61 | | | | met | not run |
| total power, LO running (`quad60.power_mw`) | <= 40 mW | 39.4 | | | | | | met | 39.3 |

The drawn cells alone: `signoff run signoff/lo_buffer.toml` finds no DRC error and an LVS match, and `buffer_swing` gives 573.5, 486.7, 577.2, 339.6 and 314.2 mVpp at tt, slow_cold, fast_hot, slow_hotpassives and slow_hot (the extracted buffer as both buffers, source: extracted buffer and core). `signoff run signoff/ppf_core.toml` and `signoff/ppf3_core.toml`: no DRC error, an LVS match, and `core_irr` of 33.0, 36.7, 37.8 and 37.6 dB for the two-stage core and 33.1, 33.5, 32.4 and 32.6 dB for the three-stage core at tt, slow_cold, fast_hot and slow_hotpassives. The two-stage core's outer branches carry 9.65 and 5.85 pH, bar, legs and vias; the three-stage core's 21.3, 24.9 and 20.7 pH, over the 10 pH bound (`make check-segments`).

Each buffer output carries a tank of a 225 pH coil with 10 ohm of rppd in series and a 1300 ohm rsil shunt, tuned below the band near 53 GHz, and the input stage's 86 ohm loads each have a 30 pH peaking coil in series. The tank below the band keeps the I/Q phase against the capacitance draw of the mixer gates and collectors (phase sigma 0.40 degrees over the 30 seeds), and rsil's +3100 ppm/K holds the gain with slow transistors hot. The series resistor's parallel equivalent rises with frequency, so with the peaking it lifts the 64 GHz end, where the swing binds, against the 57 GHz end, where the peak VCE binds with fast transistors cold, and its DC drop lowers the collectors (the notes on swing with slow transistors hot and on breakdown with fast transistors cold, `make load-sweep`, `make series-sweep`).

The three-stage variant misses swing (185.4 mVpp at slow_hot, 200.6 at slow_hotpassives) and its own 40 dB IRR row (31.8 dB), because its first core's long branches leave I and Q 4 % apart; its configuration, `runs/cauquad3.toml`, stays outside CI until its core is redrawn.

Under mismatch (`make mismatch`): phase error sigma 0.40 degrees, Q/I amplitude sigma 1.26 % (budget 1.5 %), systematic phase error +2.53 degrees at tt (budget 2.5, listed). The supply rejection rows judge 30 seeds at tt and at fast_hot and are met; with no mismatch the psr bench holds 30 dB at five of the six corners, 32.14 dB at slow_cold the least, and misses at fast_cold (28.09 dB, `signoff sim signoff/cauquad.toml psr --samples 0`) and at the crossing slow_hotpassives_cold (27.56 dB, `make crossings`), both listed. The datasheet (`doc/datasheet.rst`) gives the LO level, crossing, headroom, power-up and yield records from `make levels`, `make crossings`, `make headroom`, `make ramp-bias` and `make yield` on the product as it now stands. The power-up run with the LO on (`make ramp`) and the mismatch split (`make split`) are those recorded with the tanks' shunt alone, before their series resistor, and the filter sweep (`make sweep`) the one recorded on the core drawn before and the schematic buffer.

CI on a clean clone with an empty HOME (`time .ci/run`, an 8-core machine, four configurations run at once, six corners): 22.5 min and 167.8 CPU-min (user) with nothing else running, over the 165 CPU-min budget (listed as bench_cost); an earlier run of the same jobs took 24.1 min and 179.8 CPU-min. The 30 psr seeds at fast_hot cost about 46 CPU-min of it. The drawn buffer is simulated from its extraction with the tail's 56 fingers merged into one device, which gives the same swing to 0.02 mVpp at 28 s of CPU for quad at tt, where every finger a device takes 63 s (`make fingers`).

`signoff/pending` lists every row, fault and budget that is not met or not built, with its figure and reason, and CI prints it.

## Blocks

| Block | File | Ports |
|---|---|---|
| lo_input | `ip/lo_input.spice`, with `ip/coil.spice` | vcc gnd in_p in_n vb_in vtail out_p out_n |
| ppf_core | `ip/ppf_core.spice`, drawn by `layout/ppf_core.py` | in_p in_n i_p i_n q_p q_n gnd |
| lo_buffer | `ip/lo_buffer.spice`, drawn by `layout/lo_buffer.py` | vcc gnd in_p in_n vb_buf vtail out_p out_n |
| lo_tank | `ip/lo_tank.spice`, with `ip/coil.spice` | vcc gnd out |
| lo_bias | `ip/lo_bias.spice` | vcc gnd iref vtail vb_in vb_buf |
| ppf3_core | `ip/ppf3_core.spice`, drawn by `layout/ppf_core.py` | in_p in_n i_p i_n q_p q_n gnd |
| cauquad | `ip/cauquad.spice` | vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n |
| cauquad3 | `ip/cauquad3.spice` | vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n |

`cauquad` is the top level, which the benches include; it places the blocks, the four tanks and the estimated wire loads of the routes between cells. It is never listed as a sign-off cell, so the leaf netlists are the ones simulated. The design is described in the reference manual, the design review in its own document, and each design failure met so far in a short note; all are in `doc/`.

## Use

Two commands do all on a fresh machine:

    make          # quad60 at the typical corner, printing its figures
    make test     # both drawn cores' and the buffer's GDS and extraction, pytest, then signoff run on every configuration in signoff/

`make gds`, `make netlists` and `make check-segments` build the cores' and the buffer's layouts, the cores' extractions with the branch inductors and the buffer's extraction with its MOS fingers merged, and the check of each Cn against its branches (which fails on the three-stage core, listed). The runs outside CI that the documents cite are make targets too: `mismatch`, `levels`, `crossings`, `headroom`, `ramp`, `ramp-bias`, `resistor-noise`, `sweep-filter`, `segment-margin`, `split`, `sensitivity`, `buffer-mismatch`, `review-input`, `layout-png`, `yield`, `sweep`, `harmonic`, `plots`, `convergence`, `variant3`, `size3`, `tank-sweep`, `load-sweep`, `series-sweep`, `fingers`, `buffer-capacitance` and `q-copy-full-width` (see the reference manual). `make yield` and `make sweep` write `doc/yield.rst` and `doc/sweep.rst`, and `make plots` (after `make mismatch` and `make yield`) the PNGs in `doc/plots/`. `.ci/run` installs what the project uses and runs `make test`.

## Required tools

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy, pytest and the klayout module (for the layouts), and matplotlib for `make plots`; GNU time (`/usr/bin/time`) for `make fingers`.
