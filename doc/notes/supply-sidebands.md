# Supply ripple sidebands with the LO on

The first psr bench took the small-signal transfer from VCC to the outputs with the LO off, which only mismatch makes finite (63 to 70 dB at tt). With the LO on, a slow change of VCC moves the output phasor enough to put each sideband at LO +- ripple 33.2 dB below the ripple at tt, and ripple tones at 100 and 200 MHz put them only 26.1 to 26.3 dB below. The supply_rejection row therefore failed with the LO on at tt, with no mismatch at all.

## Path

The collector loads of lo_input tie the collector level, and so the follower outputs and the follower sink drains, to VCC. Runs of the whole circuit at tt with 5 mV tones at 100 and 200 MHz on VCC (the tone part of the psr bench) give the path. Each figure is the worst sideband below the ripple over both tones and both outputs.

| Change, first cut | Sideband below ripple |
|---|---|
| none | 26.1 dB |
| lo_input collector loads on a clean supply | 37.9 dB |
| follower sinks made ideal 5.7 mA sources with a fixed 230 fF | 35.0 dB |
| follower sink drain junctions removed (ad = pd = 0) | 25.7 dB |
| follower self-heating off (selft = 0) | 26.1 dB |
| input pair bases 100 mV lower | 26.6 dB |
| follower sink gates fed from vtail through 20 kohm, 2 pF at the gates | 28.4 dB |

The drain junction of the sinks is not the cause: without it the sidebands are no better. An ideal sink with a fixed capacitance removes them almost in full, so the sideband comes from the sink current. A 1 % change of the sink current changes the output by 0.28 %. The sink current follows the drain in two ways. The drain-source conductance acts directly, and the gate-drain capacitance of the 480 um sinks puts the drain ripple on their gates and on vtail, which also sets the input and buffer tails. The second way acts only at the ripple frequency, since no dc current flows into a gate, and so it explains most of the 7 dB by which the tones are worse than the slow ripple. With the gates filtered, the gap at tt falls from 7 to about 5 dB. The rest of the gap has not been explained.

## Fix so far

The follower sinks now take their gate bias from vtail through 20 kohm with 10 pF at the gates, and their drains sit behind the isolation tank (see the note on follower sink isolation). The psr bench gives 27.4 dB at tt (slow ripple 32.6 dB, tones 27.4 to 28.6 dB) against 26.1 dB before, and 26.9 dB worst of 30 seeds against 25.4 dB.

The runs below come from an intermediate step with 4.3 mA sinks and a 3.5 mA tail.

| Change, with the tank | Sideband below ripple |
|---|---|
| tank, sink gates on vtail through 20 kohm, 2 pF | 25.3 dB |
| the same with 10 pF | 28.2 dB |
| the same with 20 pF | 29.1 dB |
| sink gates on an ideal source | 30.6 dB |
| 0.5 pF or 1 pF more on each sink drain | 28.0 dB, 27.0 dB |
| sinks at L = 0.35 um | 27.3 dB |
| ideal sinks | 32.6 dB |
| collector loads on a clean supply | 36.0 dB |
| bare coil with the 2 pF gate filter | 30.7 dB |

The tank's shunt capacitor costs about 5 dB against a bare coil, presumably because it carries the 2f common mode through the sink's drain capacitance, which the ripple modulates. The shunt is needed for the IRR. Taking the shunt to ground through its own capacitor gained 1.0 dB. The sinks have no headroom for a cascode at slow_hotpassives_cold (0.284 V), so the way left is to keep the collector level off VCC, which the clean-supply runs show is worth about 8 dB. The row stays open with its figure in signoff/pending.

## Afterwards

The note on drive corner tracking took the gate capacitor to 20 pF and the sinks to L = 1.5 um, and the note on supply sidebands at the corners took it to 40 pF with 1 kohm buffer base bias and L = 1 um buffer tails. psr_min_db is now 30.9 dB worst of 30 seeds at tt and 29.8 dB at fast_hot, which stays listed.
