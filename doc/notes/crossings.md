# Corner crossings

The three locked corners pair slow transistors with the cold, low-RC passives and fast transistors with the hot, high-RC passives. These crossings pair them otherwise, or move the supply against the temperature:

| Crossing | MOS | HBT | res, cap | VCC | Temperature |
|---|---|---|---|---|---|
| slow_hotpassives | ss | wcs | wcs | 1.43 V | 85 C |
| slow_hot | ss | wcs | bcs | 1.43 V | 85 C |
| slow_hot_high | ss | wcs | bcs | 1.58 V | 85 C |
| slow_hotpassives_cold | ss | wcs | wcs | 1.43 V | -20 C |
| fast_coldpassives | ff | bcs | bcs | 1.58 V | -20 C |
| fast_hot_low | ff | bcs | wcs | 1.43 V | 85 C |
| slow_cold_high | ss | wcs | bcs | 1.58 V | -20 C |

slow_hotpassives and slow_hot are where the swing binds, so `signoff/cauquad.toml` keeps both as corners of their own (`signoff/corners/slow_hotpassives.toml` and `signoff/corners/slow_hot.toml`, which `signoff/lo_buffer.toml` keeps too, and `signoff/ppf_core.toml` slow_hotpassives) and every row must hold there in CI. The others are in `runs/crossing_corners.toml`. slow_hot entered after the drawn buffer had landed (the note on swing with slow transistors hot). `make crossings` runs the short benches of every block at all seven, outside CI: quad, quad60, psr, kick, s11 and headroom of the whole circuit, and the core bench of the drawn core. All figures are from the whole circuit with the extracted core and its segment inductors, every other block on its schematic, with no mismatch.

## Results

| Crossing | lowest IRR, 57 to 64 GHz | IRR at 60.5 GHz | core bench | least swing | VCE peak | least follower current | psr_min_db | ring_decay_db | s11 |
|---|---|---|---|---|---|---|---|---|---|
| slow_hotpassives | 30.17 dB (64 GHz) | 34.04 dB | 34.04 dB | 302.5 mVpp | 1.23 V | 1.35 mA | 31.77 dB | 166.7 dB | -14.1 dB |
| slow_hotpassives_cold | 33.54 dB (57 GHz) | 34.04 dB | 34.04 dB | 479.8 mVpp | 1.24 V | 0.83 mA | 27.93 dB | 167.5 dB | -13.6 dB |
| fast_coldpassives | 30.49 dB (57 GHz) | 35.69 dB | 35.69 dB | 659.0 mVpp | 1.41 V | 0.19 mA | 28.56 dB | 158.6 dB | -11.4 dB |
| fast_hot_low | 30.49 dB (64 GHz) | 34.01 dB | 34.01 dB | 529.2 mVpp | 1.22 V | 0.27 mA | 29.13 dB | 157.3 dB | -13.8 dB |
| slow_cold_high | 31.57 dB (57 GHz) | 36.98 dB | 36.98 dB | 357.8 mVpp | 1.38 V | 1.73 mA | 35.37 dB | 168.9 dB | -11.6 dB |

Every block works at every crossing: IRR, swing, breakdown and stability hold the specification's limits, and the core bench agrees with quad60 to the digit, as it should, since both run the same circuit. Two things miss:

- Supply rejection falls below 30 dB at three crossings (27.9 dB at slow_hotpassives_cold, 28.6 dB at fast_coldpassives, 29.2 dB at fast_hot_low), as it does at the locked fast_hot corner (29.8 dB). The path is the follower sinks' drain conductance (see the note on supply sidebands at the corners). These are listed in `signoff/pending`.
- Headroom: see below.

The power at the crossings (quad60) runs from 34.2 mW (fast_hot_low) to 45.9 mW (slow_cold_high). The power row is stated at the typical corner only; the long-channel sinks carry more where the transistors are slow and cold, by design.

## Headroom

The least drain-source voltage with the LO on (`headroom` bench; the same figures at the locked corners come from `make headroom`, see the reference manual):

| Crossing | input tail | follower sinks | buffer tails | PMOS feed |
|---|---|---|---|---|
| slow_hotpassives | 0.281 V | 0.369 V | 0.240 V | 0.247 V |
| slow_hotpassives_cold | 0.288 V | 0.235 V | 0.282 V | 0.146 V |
| fast_coldpassives | 0.317 V | 0.470 V | 0.308 V | 0.340 V |
| fast_hot_low | 0.353 V | 0.421 V | 0.305 V | 0.256 V |
| slow_cold_high | 0.258 V | 0.414 V | 0.257 V | 0.335 V |

Three figures stay under 0.25 V: the buffer tails at slow_hotpassives (0.240 V, up from 0.215 V with the 1 kohm base resistors and the 6 ohm tail isolation), the follower sinks at slow_hotpassives_cold (0.235 V, against 0.176 V in the first cut), and the PMOS feed there (0.146 V; see the note on bias feed headroom). IRR and swing hold at both crossings, so none of them stops a block, but none has the margin that the architecture asks of the locked corners. They are listed in `signoff/pending`.

## Power-up with the LO running

`make ramp` runs `benches/ramp.spice` at the three locked corners: VCC and the reference rise from zero over 20 ns while the LO source runs from the start, and the last 2 ns of a 1.52 us run give the figures. Each run takes about 70 minutes of one thread (`minutes = 150` in `runs/extra.toml`).

| Corner | IRR at 60.5 GHz | I output | power | vtail (operating point) | sink gate (operating point) |
|---|---|---|---|---|---|
| tt | 31.7 dB | 8.9 mV | 6.9 mW | 0.312 V (0.449 V) | 0.215 V (0.449 V) |
| slow_cold | 35.0 dB | 7.4 mV | 6.3 mW | 0.375 V (0.506 V) | 0.283 V (0.506 V) |
| fast_hot | 36.2 dB | 14.5 mV | 8.6 mW | 0.253 V (0.390 V) | 0.156 V (0.390 V) |

1.5 us after the ramp the circuit is still coming up: the 100 uA reference charges vtail and the follower sinks' gates through their 20 kohm filters, against 10 pF and 40 pF and the gates of every sink, so the tails carry a small part of their current and the outputs are a few percent of their level. Nothing latches or oscillates on the way, and the two outputs keep their quadrature (31.7 dB and more) even at that level. The rest of the settling is that of the RC filters, so `make ramp-bias` (`benches/ramp_bias.spice`) runs the same ramp with the LO off to 30 us with coarse steps:

| Corner | vtail within 1 % | sink gate within 1 % | supply current at 30 us (operating point) |
|---|---|---|---|
| tt | 11.1 us | 12.6 us | 26.12 mA (26.12 mA) |
| slow_cold | 9.2 us | 10.5 us | 28.31 mA (28.31 mA) |
| fast_hot | 13.3 us | 15.1 us | 24.12 mA (24.13 mA) |
| slow_hotpassives | 13.1 us | 14.9 us | 24.29 mA (24.29 mA) |

The bias reaches the operating point that every other bench starts from, and so does the supply current. The LO generator is ready about 15 us after the supply at worst; the datasheet states this power-up time. The design review of the changed input stage found the same (finding 28).

## Commands

    make crossings       # signoff sim runs/ppf_core_crossings.toml core --corner <the five>
                         # and signoff sim runs/crossings.toml quad quad60 psr kick s11 headroom --corner <the five>
    make ramp            # signoff sim runs/extra.toml ramp --corner tt,slow_cold,fast_hot
    make ramp-bias       # signoff sim runs/extra.toml ramp_bias --corner tt,slow_cold,fast_hot,slow_hotpassives

## With both buffers drawn

`make crossings` on the product with both buffers drawn and extracted and the tank of 172 pH and 135 ohm (the note on swing with the drawn buffer):

| Crossing | lowest IRR, 57 to 64 GHz | IRR at 60.5 GHz | core bench | least swing | VCE peak | least follower current | psr_min_db | ring_decay_db | s11 |
|---|---|---|---|---|---|---|---|---|---|
| slow_hotpassives | 32.25 dB | 37.27 dB | 37.27 dB | 306.9 mVpp | 1.24 V | 1.35 mA | 32.97 dB | 148.6 dB | -14.1 dB |
| slow_hotpassives_cold | 33.02 dB | 33.20 dB | 33.20 dB | 492.5 mVpp | 1.25 V | 0.83 mA | 27.81 dB | 149.8 dB | -13.6 dB |
| fast_coldpassives | 29.81 dB | 34.91 dB | 34.91 dB | 693.9 mVpp | 1.42 V | 0.19 mA | 28.81 dB | 151.2 dB | -11.4 dB |
| fast_hot_low | 32.86 dB | 37.44 dB | 37.44 dB | 545.1 mVpp | 1.23 V | 0.27 mA | 29.17 dB | 151.0 dB | -13.8 dB |
| slow_cold_high | 31.06 dB | 36.45 dB | 36.45 dB | 370.1 mVpp | 1.39 V | 1.74 mA | 36.03 dB | 148.5 dB | -11.6 dB |

The lowest IRR at fast_coldpassives fell to 29.81 dB, below 30, where the core as drawn before with the schematic buffer gave 30.49 dB. The RC product there is at the low end of its span; how much of the 0.7 dB comes from the redrawn core, the drawn buffer and the 135 ohm tank has not been split. It is listed in `signoff/pending` (``crossing_irr``). Supply rejection stays below 30 dB at the same three crossings as before, and the headroom bench gives the buffer tails 0.240 V at slow_hotpassives, the follower sinks 0.235 V and the lo_bias PMOS feed 0.146 V at slow_hotpassives_cold. Power at the crossings runs from 34.2 to 45.9 mW (quad60).

`make ramp` with both buffers drawn: 1.5 us after the 20 ns supply ramp, with the LO running from the start, the outputs carry 9.1 and 9.3 mV at tt, 7.6 and 7.7 mV at slow_cold and 14.6 and 14.8 mV at fast_hot (I and Q), with an IRR of 31.2, 35.0 and 40.9 dB, and vtail at 0.31, 0.37 and 0.25 V on its way to 0.45, 0.51 and 0.39 V. Nothing latches or oscillates. `make ramp-bias` gives the bias within 1 % of its operating point 9.1 to 15.1 us after the ramp at the four corners.

## With the tank below the band

`make crossings` with the tank of 225 pH and 445 ohm of rsil and the input stage's 30 pH peaking (the note on swing with slow transistors hot):

| Crossing | lowest IRR, 57 to 64 GHz | IRR at 60.5 GHz | core bench | least swing | VCE peak | least follower current | psr_min_db | ring_decay_db | s11 |
|---|---|---|---|---|---|---|---|---|---|
| slow_hotpassives | 32.37 dB | 37.58 dB | 37.59 dB | 355.6 mVpp | 1.30 V | 1.13 mA | 33.49 dB | 152.4 dB | -14.0 dB |
| slow_hot | 33.11 dB | 33.85 dB | 33.85 dB | 318.1 mVpp | 1.31 V | 1.59 mA | 35.78 dB | 151.5 dB | -14.0 dB |
| slow_hot_high | 33.12 dB | 33.87 dB | 33.87 dB | 320.6 mVpp | 1.46 V | 1.71 mA | 38.97 dB | 151.5 dB | -14.1 dB |
| slow_hotpassives_cold | 32.97 dB | 33.14 dB | 33.14 dB | 548.7 mVpp | 1.34 V | 0.58 mA | 27.47 dB | 153.0 dB | -13.5 dB |
| fast_coldpassives | 29.67 dB | 35.11 dB | 35.10 dB | 867.7 mVpp | 1.57 V | -0.07 mA | 31.84 dB | 154.5 dB | -11.2 dB |
| fast_hot_low | 32.90 dB | 38.07 dB | 38.07 dB | 601.4 mVpp | 1.35 V | 0.09 mA | 32.67 dB | 154.8 dB | -13.7 dB |
| slow_cold_high | 31.06 dB | 36.53 dB | 36.53 dB | 481.0 mVpp | 1.47 V | 1.37 mA | 36.33 dB | 151.8 dB | -11.4 dB |

Supply rejection now holds at every crossing but slow_hotpassives_cold (27.47 dB), and the lowest IRR at fast_coldpassives is 29.67 dB; both are listed. The followers cut off for part of the period at fast_coldpassives, with IRR and swing held there. The headroom bench gives the buffer tails 0.214 V and the input tail 0.246 V at slow_hot (0.217 and 0.248 V at slow_hot_high); its other figures moved by 1 mV or less from those above. All are listed.

`make ramp` with the same circuit: 1.5 us after the 20 ns supply ramp, with the LO running from the start, the outputs carry 12.6 and 12.9 mV at tt, 11.0 and 11.2 mV at slow_cold and 18.9 and 19.1 mV at fast_hot (I and Q), with an IRR of 30.9, 34.4 and 42.1 dB, and vtail at 0.31, 0.37 and 0.25 V on its way to 0.45, 0.51 and 0.39 V. Nothing latches or oscillates. `make ramp-bias` gives the bias within 1 % of its operating point 10.4 to 15.1 us after the ramp at tt, slow_cold, fast_hot, slow_hotpassives and slow_hot (the later of vtail and the sink gates), with the supply current at 30 us within 0.03 % of the operating point's.

## With the tank's series resistor

fast_cold (ff, HBT bcs, res and cap wcs, 1.58 V, -20 C) is now a corner of `signoff/cauquad.toml` and `runs/cauquad3.toml` (`signoff/corners/fast_cold.toml`), where the peak VCE binds (the note on breakdown with fast transistors cold). `make crossings` with the tank of 225 pH, 10 ohm of rppd in series and 1300 ohm of rsil:

| Crossing | lowest IRR, 57 to 64 GHz | IRR at 60.5 GHz | core bench | least swing | VCE peak | least follower current | psr_min_db | ring_decay_db | s11 |
|---|---|---|---|---|---|---|---|---|---|
| slow_hotpassives | 32.37 dB | 37.58 dB | 37.58 dB | 339.6 mVpp | 1.26 V | 1.13 mA | 33.46 dB | 152.0 dB | -14.0 dB |
| slow_hot | 33.10 dB | 33.84 dB | 33.84 dB | 314.2 mVpp | 1.28 V | 1.59 mA | 35.75 dB | 151.5 dB | -14.0 dB |
| slow_hot_high | 33.11 dB | 33.86 dB | 33.86 dB | 316.6 mVpp | 1.43 V | 1.71 mA | 38.76 dB | 151.5 dB | -14.1 dB |
| slow_hotpassives_cold | 32.96 dB | 33.13 dB | 33.13 dB | 533.7 mVpp | 1.29 V | 0.58 mA | 27.56 dB | 152.8 dB | -13.5 dB |
| fast_coldpassives | 29.64 dB | 35.09 dB | 35.09 dB | 882.6 mVpp | 1.56 V | -0.07 mA | 31.10 dB | 154.8 dB | -11.2 dB |
| fast_hot_low | 32.90 dB | 38.02 dB | 38.02 dB | 574.4 mVpp | 1.29 V | 0.09 mA | 32.44 dB | 152.8 dB | -13.7 dB |
| slow_cold_high | 31.06 dB | 36.54 dB | 36.54 dB | 490.7 mVpp | 1.45 V | 1.37 mA | 36.58 dB | 152.1 dB | -11.4 dB |

Breakdown holds at every crossing, 1.56 V at most, at fast_coldpassives. Supply rejection holds at every crossing but slow_hotpassives_cold (27.56 dB), and the lowest IRR at fast_coldpassives is 29.64 dB; both stay listed. The headroom figures are those of the section above to the millivolt.

