# Choice of plate orientation

With the legs and vias in the L, a bar over the row that drops onto two top plates through TopVia2 costs the bar and about 2.1 pH of cuts, while a bar beside the row that reaches two bottom plates costs the bar and about 4.4 pH of tabs and cuts, since each end needs a Metal5 tab, TopVia1, a TopMetal1 pad 1.64 um clear of the top plate, and TopVia2. A top plate that is the hub of its net also needs a TopMetal1 stack down to its strap, which must stay 1.64 um from any pad beside it. The plates of one capacitor carry its input and its output, so in a row where each stage's output plates are the next stage's input plates, the stages alternate: at most every other stage's crossings can run over the row.

The drawn core was tried both ways, each with its Cn sized for its drawn L (`make check-segments`), extracted, and run in the whole circuit (`signoff sim signoff/cauquad.toml quad --corner tt,slow_cold,fast_hot,slow_hotpassives --samples 0 -j 2`).

| Drawing | Stage 1 branch | Stage 2 branch | lowest IRR, tt, slow_cold, fast_hot, slow_hotpassives | least swing, slow_hotpassives |
|---|---|---|---|---|
| stage 1 turned over: inputs on top plates, crossing over the row; outputs on top plates | 9.95 pH | 8.29 pH | 35.7, 30.6, 29.4, 29.1 dB | 301.5 mVpp |
| stage 2 turned over: stage 2 crossing over the row; outputs on bottom plates | 9.60 pH | 5.85 pH | 32.6, 32.5, 32.4, 31.8 dB | 303.9 mVpp |

Turning stage 1 over left the stage 1 bar 15.3 um long over the row and the stage 2 pads beside two stacks, so both branches came near 10 pH, and the band edges of the outer corners fell below 30 dB. Turning stage 2 over keeps stage 1 as before, and its strips follow the note on output plates.

Fix: stage 2 turned over, in the column order xc1b, xc2a, xc1a, xc2b from the axis, so that the stage 2 crossing spans one column and the joint from xc1a to xc2b stays between neighbours. The stage 1 branch stays at 9.6 pH, half of it legs and cuts, which no order of the single row brings near the 5 pH aim.
