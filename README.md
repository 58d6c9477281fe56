# Cauquad

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO at -5 dBm enters a limiting npn13G2 input stage, whose emitter followers drive a type-a RC polyphase filter in the form-II floorplan with L-compensation. Two tuned npn13G2 buffers restore the level and drive the gates of the I and Q mixer switching quads, each output loaded by a damped tank (a coil and its shunt) that the top level places beside the buffer. A bias block mirrors a 100 uA reference into every tail and base bias node.

The IP comes in two variants that share every block but the filter: `cauquad`, with the two-stage `ppf_core`, and `cauquad3`, with the three-stage `ppf3_core`, for margin over the corner span. Both are held to every row of the specification. The output buffer is drawn once, without its tanks, for both variants; each top level places the tanks, so that a variant can set its own loaded Q. The two-stage product is signed off in CI with both buffers and the filter core drawn and extracted; its 30-seed IRR row misses and is listed. The three-stage variant's first core misses its swing and IRR rows, and its configuration stands outside CI (see Results).

```
 lo_p/lo_n --> lo_input --> ppf_core  (cauquad)  --> lo_buffer (I) --> lo_i_p/lo_i_n --> mixer quad
 (100 ohm,     termination,  or ppf3_core (cauquad3) '-> lo_buffer (Q) --> lo_q_p/lo_q_n --> mixer quad
  -5 dBm)      dc blocks,    form II,                   drawn, no load     lo_tank from vcc on each output
               pair,         Cn outer          lo_bias: iref --> vtail, vb_in, vb_buf (RC filtered)
               followers     branches
```

The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. Both cores are drawn by one script (`layout/ppf_core.py`) and extracted, and the inductance of every branch's drawn path, bar, legs and vias, is inserted at its capacitor. The output buffer is drawn by `layout/lo_buffer.py` and extracted.

## Results

The table gives the two-stage product from `signoff run signoff/cauquad.toml` as `make test` runs it. Its source is the whole circuit with both buffers drawn and extracted, the filter core drawn and extracted with the inductance of every branch's path inserted, lo_input, lo_bias and the tanks on their schematics, estimated wire loads on the routes between cells, and the kit's models. Corners: tt (1.5 V, 27 C); slow_cold (ss, HBT wcs, passives bcs, 1.43 V, -20 C); fast_hot (ff, HBT bcs, passives wcs, 1.58 V, 85 C); and the crossing slow_hotpassives (ss, HBT wcs, passives wcs, 1.43 V, 85 C), which the project keeps as a corner of its own. Mismatch rows use 30 fixed seeds at tt. The model rows compare the model, fitted from block runs at each corner, with the same circuit. The last column is the three-stage variant's worst corner from `make variant3`, with its first drawn core and the drawn buffers, outside CI.

| Row | Limit | tt | slow_cold | fast_hot | slow_hotpassives | Status | cauquad3, worst corner |
|---|---|---|---|---|---|---|---|
| IRR at 60.5 GHz (`quad60.irr_db`) | >= 30 dB | 33.1 | 36.6 | 37.2 | 37.3 | met | 32.5 |
| lowest IRR at 57, 60.5, 64 GHz (`quad.irr_min_db`) | >= 30 dB | 33.1 | 31.1 | 32.9 | 32.3 | met | 31.7 |
| least I and Q swing, 57 to 64 GHz (`quad.swing_min_mvpp`) | >= 300 mVpp | 481.4 | 364.3 | 552.2 | 306.9 | met | 182.0 |
| buffer peak VCE (`quad.vce_peak_v`) | <= 1.6 V | 1.31 | 1.24 | 1.38 | 1.24 | met | 1.33 |
| ringing decay after a kick (`kick.ring_decay_db`) | >= 40 dB | 150.1 | 148.5 | 151.0 | 148.6 | met | 149.0 |
| model against transistors, combined quadrature error (`model.agreement_max`) | <= 0.01 | 0.0029 | 0.0007 | 0.0090 | 0.0035 | met | 0.0030 |
| model's largest Q/I amplitude error, the project's own row (`model.amplitude_error_max`) | <= 0.03 | 0.0047 | 0.0022 | 0.0048 | 0.0060 | met | 0.042 |
| input return loss (stretch, `s11.s11_max_db`) | <= -10 dB | -13.8 | -11.5 | -13.8 | -14.1 | met |  |
| output noise floor (stretch, `noise.floor_dbc_hz`, an estimate) | <= -150 dBc/Hz | -149.0 | -148.4 | -148.5 | -145.8 | missed, listed |  |
| IRR, worst of 30 seeds at 60.5 GHz (`quad60.irr_extracted_db`) | >= 27 dB | 24.95 | | | | missed, listed | not run |
| supply rejection to 200 MHz, worst of 30 seeds at tt (`psr.psr_min_db`) | >= 30 dB | 31.07 | | | | met | not run |
| total power, LO running (`quad60.power_mw`) | <= 40 mW | 39.4 | | | | met | 39.3 |

The drawn cells alone: `signoff run signoff/lo_buffer.toml` finds no DRC error and an LVS match, and `buffer_swing` gives 481.4, 364.3, 552.3 and 306.9 mVpp at tt, slow_cold, fast_hot and slow_hotpassives (the extracted buffer as both buffers, source: extracted buffer and core). `signoff run signoff/ppf_core.toml` and `signoff/ppf3_core.toml`: no DRC error, an LVS match, and `core_irr` of 33.1, 36.6, 37.2 and 37.3 dB for the two-stage core and 33.3, 33.6, 32.5 and 32.6 dB for the three-stage core. The two-stage core's outer branches carry 9.65 and 5.85 pH, bar, legs and vias; the three-stage core's 21.3, 24.9 and 20.7 pH, over the 10 pH bound (`make check-segments`).

With the buffer drawn, the schematic buffer's tank (182 pH, 113 ohm) left 263.9 mVpp at slow_hotpassives; the extraction puts about 3.4 fF to ground on each base, where the schematic estimated 1 fF, and 1 to 1.3 fF from each base and collector to the tail (`make buffer-capacitance`). The tank, now in the top level, was centred on the extracted capacitance at 172 pH and its shunt raised to 135 ohm, which gives 306.9 mVpp (`make tank-sweep`, the note on swing with the drawn buffer). The 30-seed IRR row misses at every tank of the sweep: one seed gives 24.95 dB, where the schematic buffer's worst was 28.1 dB, with the phase spread (1.37 degrees) and systematic error (+2.49 degrees) nearly as before (`make mismatch`, the note on mismatch with the drawn buffer). It is listed with its attempts.

The three-stage variant misses swing (182.0 mVpp at slow_hotpassives) and its own 40 dB IRR row (31.7 dB), because its first core's long branches leave I and Q 4 % apart; its configuration, `runs/cauquad3.toml`, stays outside CI until its core is redrawn.

Under mismatch (`make mismatch`): phase error sigma 1.37 degrees (budget 1.2, listed), Q/I amplitude sigma 0.71 %, systematic phase error +2.49 degrees at tt. The supply rejection rows judge 30 seeds at tt and are met; with no mismatch the psr bench gives 29.34 dB at fast_hot (`signoff sim signoff/cauquad.toml psr --corner fast_hot --samples 0`), which stays listed. The datasheet (`doc/datasheet.rst`) gives the LO level, crossing, headroom, power-up and yield records from `make levels`, `make crossings`, `make headroom`, `make ramp`, `make ramp-bias` and `make yield` on the product as it now stands, with both buffers drawn; only the filter sweep (`make sweep`) is the one recorded on the core drawn before and the schematic buffer.

CI on a clean clone with an empty HOME (`time .ci/run`, this 8-core machine, four configurations): 10.9 min and 54.3 CPU-min (user) with nothing else running, and 13.4 min and 57.5 CPU-min while three other simulations ran, against 19.0 min and 84 CPU-min for the landing before under load. The drawn buffer is simulated from its extraction with the tail's 56 fingers merged into one device, which gives the same swing to 0.02 mVpp at 28 s of CPU for quad at tt, where every finger a device takes 63 s (`make fingers`).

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

`make gds`, `make netlists` and `make check-segments` build the cores' and the buffer's layouts, the cores' extractions with the branch inductors and the buffer's extraction with its MOS fingers merged, and the check of each Cn against its branches (which fails on the three-stage core, listed). The runs outside CI that the documents cite are make targets too: `mismatch`, `levels`, `crossings`, `headroom`, `ramp`, `ramp-bias`, `resistor-noise`, `sweep-filter`, `segment-margin`, `split`, `sensitivity`, `buffer-mismatch`, `review-input`, `layout-png`, `yield`, `sweep`, `harmonic`, `plots`, `convergence`, `variant3`, `size3`, `tank-sweep`, `fingers`, `buffer-capacitance` and `q-copy-full-width` (see the reference manual). `make yield` and `make sweep` write `doc/yield.rst` and `doc/sweep.rst`, and `make plots` (after `make mismatch` and `make yield`) the PNGs in `doc/plots/`. `.ci/run` installs what the project uses and runs `make test`.

## Required tools

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy, pytest and the klayout module (for the layouts), and matplotlib for `make plots`; GNU time (`/usr/bin/time`) for `make fingers`.
