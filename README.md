# Cauquad

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO at -5 dBm enters a limiting npn13G2 input stage, whose emitter followers drive a type-a RC polyphase filter in the form-II floorplan with L-compensation. Two damped, tuned npn13G2 buffers restore the level and drive the gates of the I and Q mixer switching quads. A bias block mirrors a 100 uA reference into every tail and base bias node.

The IP comes in two variants that share every block but the filter: `cauquad`, with the two-stage `ppf_core`, and `cauquad3`, with the three-stage `ppf3_core`, for margin over the corner span. Both are held to every row of the specification. The two-stage product is signed off in CI. The three-stage variant is drawn and extracted, but its first core misses its swing and IRR rows, and its configuration stands outside CI (see Results).

```
 lo_p/lo_n --> lo_input --> ppf_core  (cauquad)  --> lo_buffer (I) --> lo_i_p/lo_i_n --> mixer quad
 (100 ohm,     termination,  or ppf3_core (cauquad3) '-> lo_buffer (Q) --> lo_q_p/lo_q_n --> mixer quad
  -5 dBm)      dc blocks,    form II,
               pair,         Cn outer          lo_bias: iref --> vtail, vb_in, vb_buf (RC filtered)
               followers     branches
```

The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. Both cores are drawn by one script (`layout/ppf_core.py`) and extracted, and the inductance of every branch's drawn path, bar, legs and vias, is inserted at its capacitor.

## Results

The datasheet (`doc/datasheet.rst`) holds the full table, with the run and the source of every figure, the margins, the plots and the model's yield and filter sweep. The table below is a summary, with figures from the whole circuit with the extracted filter core and its inserted segment inductors, and every other block on its schematic with estimated wire loads, with the kit's models. Corners: tt (1.5 V, 27 C); slow_cold (ss, HBT wcs, passives bcs, 1.43 V, -20 C); fast_hot (ff, HBT bcs, passives wcs, 1.58 V, 85 C); and the crossing slow_hotpassives (ss, HBT wcs, passives wcs, 1.43 V, 85 C), which the project keeps as a corner of its own. The two model rows compare the model, fitted from block runs at each corner, with the same circuit. Each figure comes from the bench named in the row, as `signoff run signoff/cauquad.toml` runs it in `make test`; mismatch rows use 30 fixed seeds at tt.

| Row | Limit | tt | slow_cold | fast_hot | slow_hotpassives | Status |
|---|---|---|---|---|---|---|
| IRR at 60.5 GHz (`quad60.irr_db`) | >= 30 dB | 33.9 | 37.1 | 33.8 | 34.0 | met |
| lowest IRR at 57, 60.5, 64 GHz (`quad.irr_min_db`) | >= 30 dB | 33.9 | 31.6 | 30.5 | 30.2 | met |
| IRR, worst of 30 seeds at 60.5 GHz (`quad60.irr_extracted_db`) | >= 27 dB | 27.3 | | | | met |
| least I and Q swing, 57 to 64 GHz (`quad.swing_min_mvpp`) | >= 300 mVpp | 465.4 | 351.7 | 537.6 | 302.5 | met |
| buffer peak VCE (`quad.vce_peak_v`) | <= 1.6 V | 1.30 | 1.24 | 1.37 | 1.23 | met |
| supply rejection to 200 MHz (`psr.psr_min_db`): worst of 30 seeds at tt; no mismatch at the other corners (note 1) | >= 30 dB | 30.9 | 33.1 | 29.8 | 31.8 | row met (it judges the seeds at tt); 29.8 dB at fast_hot listed |
| ringing decay after a kick (`kick.ring_decay_db`) | >= 40 dB | 162.7 | 168.9 | 156.6 | 166.7 | met |
| total power, LO running (`quad60.power_mw`) | <= 40 mW | 39.3 | | | | met |
| model against transistors, combined quadrature error (`model.agreement_max`) | <= 0.01 | 0.0027 | 0.0012 | 0.0072 | 0.0025 | met |
| model's largest Q/I amplitude error, the project's own row (`model.amplitude_error_max`) | <= 0.03 | 0.0062 | 0.0023 | 0.0108 | 0.0112 | met |
| input return loss (stretch, `s11.s11_max_db`) | <= -10 dB | -13.8 | -11.6 | -13.8 | -14.1 | met |
| output noise floor (stretch, `noise.floor_dbc_hz`, an estimate) | <= -150 dBc/Hz | -149.6 | -149.1 | -149.1 | -146.7 | missed, listed |

Note 1: the supply rejection rows judge the 30 seeds at tt alone; the figures at the other corners are from `signoff sim signoff/cauquad.toml psr --corner slow_cold,fast_hot,slow_hotpassives --samples 0`.

The drawn core alone (`signoff run signoff/ppf_core.toml`): no DRC error, an LVS match, and `core_irr` (the extracted core between the transistor input stage and buffers) of 33.9, 37.1, 33.8 and 34.0 dB at tt, slow_cold, fast_hot and slow_hotpassives. Its segments are 4.34 pH (stage 1) and 9.57 pH (stage 2).

Under mismatch (`make mismatch`): phase error sigma 1.44 degrees (budget 1.2, listed), Q/I amplitude sigma 0.75 %, systematic phase error +2.24 degrees at tt. At LO levels of -7 and -3 dBm IRR holds 30 dB at every corner, and the swing at slow_cold is 296 mVpp at -7 dBm (`make levels`; see the note on LO level margins). At the other four crossings, IRR, swing, breakdown and stability hold, and supply rejection falls to 27.9 dB (`make crossings`; see the note on corner crossings).

After the supply is applied the bias comes within 1 % of its operating point in 10.5 to 15.1 us over the corners (`make ramp-bias`), and a ramp with the LO already running shows no latch or oscillation on the way (`make ramp`).

`signoff/pending` lists every row, fault and budget that is not met or not built, with its figure and reason, and CI prints it. The supply rejection rows judge 30 seeds at tt and are met; with no mismatch the same bench gives 29.8 dB at fast_hot, which three recorded attempts did not lift past 30 dB (see the note on supply sidebands at the fast corners), and it stays listed.

## Blocks

| Block | File | Ports |
|---|---|---|
| lo_input | `ip/lo_input.spice`, with `ip/coil.spice` | vcc gnd in_p in_n vb_in vtail out_p out_n |
| ppf_core | `ip/ppf_core.spice`, drawn by `layout/ppf_core.py` | in_p in_n i_p i_n q_p q_n gnd |
| lo_buffer | `ip/lo_buffer.spice`, with `ip/coil.spice` | vcc gnd in_p in_n vb_buf vtail out_p out_n |
| lo_bias | `ip/lo_bias.spice` | vcc gnd iref vtail vb_in vb_buf |
| cauquad | `ip/cauquad.spice` | vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n |

`cauquad` is the top level, which the benches include. It is never listed as a sign-off cell, so the leaf netlists are the ones simulated. The design is described in the reference manual, the design review in its own document, and each design failure met so far in a short note; all are in `doc/`.

## Use

Two commands do all on a fresh machine:

    make          # quad60 at the typical corner, printing its figures
    make test     # pytest, the drawn core's GDS, extraction and inserted netlist, then signoff run on every configuration in signoff/

`make gds`, `make netlists` and `make check-segments` build the core's layout, its extraction with the segment inductors, and the check of each Cn against its segment. The runs outside CI that the documents cite are make targets too: `mismatch`, `levels`, `crossings`, `headroom`, `ramp`, `ramp-bias`, `resistor-noise`, `sweep-filter`, `segment-margin`, `split`, `sensitivity`, `buffer-mismatch`, `review-input`, `layout-png`, `yield`, `sweep`, `harmonic` and `plots` (see the reference manual). `make yield` and `make sweep` write `doc/yield.rst` and `doc/sweep.rst`, and `make plots` (after `make mismatch` and `make yield`) the PNGs in `doc/plots/`. `.ci/run` installs what the project uses and runs `make test`.

## Required tools

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy, pytest and the klayout module (for the core's layout), and matplotlib for `make plots`.
