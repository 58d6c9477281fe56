# Buffer stability after a kick

The buffers are over-neutralized (4.5 fF cross-coupled against about 3.5 fF of collector-base capacitance a side), which is positive feedback. The kick bench shows that the ringing it leaves dies out. The whole circuit runs through the harness with the LO off, and the harness's kick source puts a 4 ps raised-cosine current pulse of 4 mA peak (8 fC) into each filter output pair at 50 ps (into ppf_i_p and out of ppf_i_n, and likewise for Q). The source is a behavioural one that stays at zero unless a bench alters `kick`, so it adds no breakpoints to the other benches.

`cauquad.post kick` takes the peak-to-peak of each differential output over the 100 ps after the kick and over the last 100 ps of the 2 ns run, and prints the lower of the two decays in dB as `ring_decay_db`. A late peak-to-peak below 1 nV is taken as the simulator's floor, so a decay that reaches it prints a finite figure. A kick that moves an output by less than 1 mVpp, or a missing or garbled waveform, fails the run.

Figures on the schematic with the buffer at 5 mA of the note on the buffer tank and current (`signoff sim signoff/cauquad.toml kick --corner tt,slow_cold,fast_hot -j 2` and `signoff sim runs/crossings.toml kick --corner slow_hotpassives,slow_hotpassives_cold,fast_coldpassives,fast_hot_low,slow_cold_high -j 2`):

| Corner | I output after the kick (mVpp) | ring_decay_db |
|---|---|---|
| tt | 302.5 | 159.9 |
| slow_cold | 248.5 | 166.5 |
| fast_hot | 357.6 | 151.8 |
| slow_hotpassives | 270.6 | 163.0 |
| slow_hotpassives_cold | 286.1 | 161.0 |
| fast_coldpassives | 334.2 | 155.4 |
| fast_hot_low | 356.8 | 152.1 |
| slow_cold_high | 249.2 | 165.7 |

The row asks for 40 dB. The lowest figure is at the fast transistors, where the neutralization excess weighs most. With the earlier 5 kohm base resistors the same buffer gave 121.8, 133.8 and 111.1 dB at tt, slow_cold and fast_hot, because the bias network behind the coupling capacitors recovered more slowly from the kick.
