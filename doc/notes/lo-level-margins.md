# LO level margins

The specification drives the input at -5 dBm (``lo_amp`` = 0.2515 V a side, open circuit). A real source varies by about 2 dB, so `make levels` runs quad and quad60 at -7 dBm (0.1998 V) and -3 dBm (0.3166 V) at the three locked corners (`signoff sim signoff/cauquad.toml quad quad60 --corner tt,slow_cold,fast_hot --samples 0 --at lo_amp=0.1998,0.3166`). The first cut gave 30.9 dB at tt and 60.5 GHz at -3 dBm and 191 mVpp at slow_cold at -7 dBm. These are margins for the datasheet, not rows. Figures from the whole circuit with the extracted core, every other block on its schematic:

| Corner | Level | lowest IRR, 57 to 64 GHz | IRR at 60.5 GHz | least swing | VCE peak | least follower current |
|---|---|---|---|---|---|---|
| tt | -7 dBm | 34.1 dB | 34.1 dB | 416.1 mVpp | 1.29 V | 1.25 mA |
| tt | -5 dBm | 33.9 dB | 33.9 dB | 465.4 mVpp | 1.30 V | 0.69 mA |
| tt | -3 dBm | 33.4 dB | 33.4 dB | 499.6 mVpp | 1.31 V | 0.25 mA |
| slow_cold | -7 dBm | 31.7 dB | 37.1 dB | 296.3 mVpp | 1.22 V | 2.26 mA |
| slow_cold | -3 dBm | 31.5 dB | 37.0 dB | 401.2 mVpp | 1.25 V | 0.87 mA |
| fast_hot | -7 dBm | 30.0 dB | 33.5 dB | 500.8 mVpp | 1.36 V | 0.72 mA |
| fast_hot | -3 dBm | 31.1 dB | 34.2 dB | 560.8 mVpp | 1.37 V | -0.01 mA |

The -5 dBm figures at tt are from `make mismatch` (its nominal run) and quad in CI.

- IRR holds 30 dB at both levels at the three locked corners; the least margin is 0.05 dB at fast_hot and 64 GHz at -7 dBm.
- At -7 dBm the swing at slow_cold is 296 mVpp, 4 mVpp short of the 300 mVpp that the row asks at -5 dBm.
- At -3 dBm the followers cut off for part of the period at fast_hot (the least emitter current of a follower's six instances is -0.01 mA, a leakage). The IRR and the swing still hold there, because the compressed buffers restore the level, but the drive has no margin left at that corner (see the design review, finding 25).

## With both buffers drawn

`make levels` on the product with both buffers drawn and the tank of 172 pH and 135 ohm: at -7 dBm the least swing is 429.9, 306.7 and 513.5 mVpp at tt, slow_cold and fast_hot, and the lowest IRR 33.3, 31.2 and 32.2 dB; at -3 dBm 517.4, 415.8 and 577.0 mVpp and 32.6, 31.0 and 33.8 dB, with a peak VCE of 1.39 V at fast_hot. Every level now holds the swing and IRR limits at the three locked corners, since the higher shunt lifted the gain. At -7 dBm the swing falls under 300 mVpp at slow_hotpassives, which `make levels` does not run: 267.7 mVpp (`signoff sim signoff/cauquad.toml quad --corner slow_hotpassives --samples 0 --at lo_amp=0.1998`). At -3 dBm the followers still cut off for part of the period at fast_hot (least follower current -0.01 mA). The datasheet's section LO level margins gives the whole table.

## With the tank below the band

`make levels` with the tank of 225 pH and 445 ohm of rsil and the input stage's 30 pH peaking coils (the note on swing with slow transistors hot): at -7 dBm the least swing is 524.1, 401.8 and 561.7 mVpp at tt, slow_cold and fast_hot, and at -3 dBm 628.4, 542.5 and 629.1 mVpp, with a peak VCE of 1.51 V at fast_hot and -3 dBm. IRR holds 31.1 dB or more at both levels at the three locked corners. At -7 dBm the swing keeps 310.2 mVpp at slow_hotpassives and falls to 272.5 mVpp at slow_hot (`signoff sim signoff/cauquad.toml quad --corner slow_hotpassives,slow_hot --samples 0 --at lo_amp=0.1998`). The followers cut off for part of the period at fast_hot and -3 dBm (-0.19 mA). The datasheet's section LO level margins gives the whole table.
