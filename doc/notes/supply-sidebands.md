# Supply ripple sidebands with the LO on

The first psr bench took the small-signal transfer from VCC to the outputs with the LO off, which only mismatch makes finite (63 to 70 dB at tt). With the LO on, a slow change of VCC moves the output phasor enough to put each sideband at LO +- ripple 33.2 dB below the ripple at tt, and ripple tones at 100 and 200 MHz put them only 26.1 to 26.3 dB below. The supply_rejection row therefore fails with the LO on at tt, with no mismatch at all.

Runs of the whole circuit at tt with a 5 mV tone at 100 MHz on VCC, with one block at a time moved to a clean supply, give the path:

| Change | Sideband below ripple |
|---|---|
| none | 26.2 dB |
| lo_bias on a clean supply | 26.3 dB |
| both buffers on a clean supply | 27.2 dB |
| lo_input on a clean supply | 37.3 dB |
| lo_input collector loads on a clean supply | 37.9 dB |
| lo_input follower sinks made ideal current sources | 34.1 dB |
| lo_input tail made an ideal current source | 28.9 dB |
| follower sinks at 1.3 times the current | 25.8 dB |
| follower sinks at L = 0.75 um | 24.4 dB |

The collector loads tie the collector level, and so the follower outputs, to VCC. The ripple then appears across the follower sinks, whose current moves with their drain voltage, and the LO level at the filter follows the follower current. More sink current does not help, because the relative modulation stays the same. Why slow ripple gives 7 dB less has not been found. Holding vtail, vb_in and vb_buf at fixed levels in the slow-ripple runs left it at 33.8 dB. The self-heating time constant of npn13G2 (about 5 ns) is a candidate that has not been checked. These runs were made by hand outside the project, and the psr bench repeats the first line.

Not fixed yet. The sinks have no headroom for a cascode at slow_cold, so the candidates are collector loads on a filtered rail or a follower sink current that tracks the collector level. The row stands in signoff/pending with its figure.
