# Cauquad

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO at -5 dBm enters a limiting npn13G2 input stage, whose emitter followers drive a two-stage type-a RC polyphase filter in the form-II floorplan with L-compensation. Two damped, tuned npn13G2 buffers restore the level and drive the gates of the I and Q mixer switching quads. A bias block mirrors a 100 uA reference into every tail and base bias node.

```
 lo_p/lo_n --> lo_input --> ppf_core --> lo_buffer (I) --> lo_i_p/lo_i_n --> mixer quad
 (100 ohm,     termination,  two stages,  '-> lo_buffer (Q) --> lo_q_p/lo_q_n --> mixer quad
  -5 dBm)      dc blocks,    form II,
               pair,         Cn outer          lo_bias: iref --> vtail, vb_in, vb_buf (RC filtered)
               followers     branches
```

The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. The core is not drawn yet, so every figure below is from the schematic, with estimated wire loads and interconnect inductance in `ip/ppf_core.spice`.

## Results

Figures from `signoff run signoff/cauquad.toml` on the schematic of every block, with the kit's models, at the three locked corners (tt: 1.5 V, 27 C; slow_cold: ss, HBT wcs, passives bcs, 1.43 V, -20 C; fast_hot: ff, HBT bcs, passives wcs, 1.58 V, 85 C). Mismatch rows use 30 fixed seeds at tt.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| IRR at 60.5 GHz (`quad60.irr_db`) | >= 30 dB | 31.6 | 37.3 | 43.9 | met, schematic |
| lowest IRR at 57, 60.5, 64 GHz (`quad`, schematic figure) | >= 30 dB | 31.6 | 31.6 | 34.8 | extracted core not built |
| IRR, worst of 30 seeds at 60.5 GHz | >= 27 dB | 24.1 | | | missed on the schematic, extracted core not built |
| least I and Q swing, 57 to 64 GHz (`quad.swing_min_mvpp`) | >= 300 mVpp | 348 | 203 | 527 | missed at slow_cold |
| buffer peak VCE (`quad.vce_peak_v`) | <= 1.6 V | 1.25 | 1.16 | 1.35 | met, schematic |
| supply rejection to 200 MHz, worst of 30 seeds (`psr.psr_min_db`) | >= 30 dB | 25.4 | | | missed, LO-on sidebands |
| total power, LO running (`quad60.power_mw`) | <= 40 mW | 32.0 | | | met, schematic |
| model against transistors | <= 0.01 | | | | model not built |
| input return loss (stretch, `s11`) | <= -10 dB | -14.3 | -12.0 | -14.1 | met, schematic |
| output noise floor (stretch, estimate from .noise) | <= -150 dBc/Hz | -145.9 | -143.2 | -147.4 | missed |

`signoff/pending` lists every row that is not met or not built, with its figure and reason, and CI prints it. The supply rejection figure is the worst of the small-signal transfer from VCC with the LO off and the sidebands at LO +- ripple with the LO on, for slow ripple and for tones at 100 and 200 MHz (see the reference manual in `doc/`). The tones bind.

## Blocks

| Block | File | Ports |
|---|---|---|
| lo_input | `ip/lo_input.spice` | vcc gnd in_p in_n vb_in vtail out_p out_n |
| ppf_core | `ip/ppf_core.spice` | in_p in_n i_p i_n q_p q_n gnd |
| lo_buffer | `ip/lo_buffer.spice`, with `ip/coil.spice` | vcc gnd in_p in_n vb_buf vtail out_p out_n |
| lo_bias | `ip/lo_bias.spice` | vcc gnd iref vtail vb_in vb_buf |
| cauquad | `ip/cauquad.spice` | vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n |

`cauquad` is the top level, which the benches include. It is never listed as a sign-off cell, so the leaf netlists are the ones simulated. The design is described in `doc/reference.rst`, the design review in `doc/design_review.rst`, and each design failure met so far in `doc/notes/`.

## Use

Two commands do all on a fresh machine:

    make          # quad60 at the typical corner, printing its figures
    make test     # pytest, then signoff run on every configuration in signoff/

`make mismatch` repeats the 30-seed run of quad60 on the schematic. `.ci/run` installs what the project uses and runs `make test`.

## Required tools

- `signoff`, the sign-off command of this machine. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with numpy and pytest.
