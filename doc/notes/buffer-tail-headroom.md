# Buffer tail headroom (open)

When the buffer tails went from 3 to 5 mA (see the note on the buffer tank and current), the sink's drain kept only 0.240 V at slow_cold with the LO off, against the 0.25 V that every sink must keep there. The pair's VBE rose by about 13 mV with the current density, and the larger base current dropped 36 mV across the 5 kohm base resistors. That figure came from an operating point of the kick bench's run deck, which the project does not keep. Fix: 2 kohm base resistors and an 8 ohm tail isolation resistor (40 mV at 5 mA at typical). The kick bench now prints the sink's V_DS from its operating point with the LO off (`buffer_sink_i_v`, `buffer_sink_q_v`):

| Corner | Sink V_DS, first cut | Sink V_DS, 5 mA |
|---|---|---|
| tt | | 0.268 V |
| slow_cold | | 0.254 V |
| fast_hot | | 0.279 V |
| slow_hotpassives | 0.252 V | 0.214 V |
| slow_hotpassives_cold | | 0.280 V |
| fast_coldpassives | | 0.298 V |
| fast_hot_low | | 0.276 V |
| slow_cold_high | | 0.258 V |

The figures are from `signoff sim signoff/cauquad.toml kick --corner tt,slow_cold,fast_hot -j 2` and `signoff sim runs/crossings.toml kick --corner slow_hotpassives,slow_hotpassives_cold,fast_coldpassives,fast_hot_low,slow_cold_high -j 2`, on the schematic. The first-cut figure at slow_hotpassives is from the same crossing run with the first-cut buffer.

The margin at slow_cold is 4 mV. At slow_hotpassives (slow transistors with rsil at its highest, 85 C, 1.43 V) the sink keeps only 0.214 V, where the first cut kept 0.252 V, so that crossing is still open. There the hot rsil raises the isolation drop and the hot, slow pair needs more VBE headroom at 1.25 mA a device. quad at that crossing gives 198.6 mVpp and 31.9 dB (`signoff sim runs/crossings.toml quad --corner slow_hotpassives -j 2`). The lower base resistance also lets the bias network behind the coupling capacitors recover faster, which raised the kick decay by about 40 dB (see the note on buffer stability).

## With the L = 1 um tail

The tail sink became L = 1 um at 4.7 mA (see the note on supply sidebands at the corners). The kick bench gives 0.273, 0.247, 0.294 and 0.230 V at tt, slow_cold, fast_hot and slow_hotpassives (`signoff sim signoff/cauquad.toml kick --corner tt,slow_cold,fast_hot,slow_hotpassives`), and the headroom bench, with the LO on, 0.247 V at slow_cold (`make headroom`) and 0.231 V at slow_hotpassives (`make crossings`). Both stay under 0.25 V and are listed in signoff/pending.

## With 6 ohm isolation

The tail isolation resistor went from 8 to 6 ohm (w = 15 um in place of 11.5 um), which takes 10 mV less from the sink at 4.7 mA. The headroom bench now gives the buffer tails 0.283, 0.254 and 0.308 V at tt, slow_cold and fast_hot (`make headroom`), and 0.240 V at slow_hotpassives (`make crossings`). Slow_cold now meets the architecture's 0.25 V; slow_hotpassives, a crossing where the architecture sets no bound, stays listed. The change moved the lowest IRR by +0.1 dB at fast_hot and slow_hotpassives and left irr_mismatch (27.3 dB) and supply rejection (30.9 dB worst of 30 seeds) as they were and the ringing decay within 0.3 dB (`signoff run signoff/cauquad.toml`).
