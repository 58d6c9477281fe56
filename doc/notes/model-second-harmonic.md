# The model and the second harmonic on the filter outputs

The model bench's agreement at fast_hot is 0.0072 against the specification's 0.01, while at the filter outputs the model and the transistors agree to 0.002. The bench prints both, and at fast_hot and 57 GHz the transistors' buffers raise the combined quadrature error from 0.0230 at their inputs to 0.0283 at their outputs, where the model's buffers, linear in the fundamental, leave it as it is.

`make harmonic` drives both buffers as placed with the whole circuit's filter outputs at tt, slow_cold and fast_hot. At fast_hot, with the fundamental of each output alone, the buffers' error is 0.0220, 0.0429 and 0.0661 at 57, 60.5 and 64 GHz, near the filter outputs' 0.0230, 0.0437 and 0.0667. With the second harmonic added it is 0.0295, 0.0418 and 0.0606, near the whole circuit's 0.0283, 0.0408 and 0.0600. The common mode at 2f is 4.6 mV on the I inputs and 1.8 mV on the Q inputs at 57 GHz, and below 0.8 mV on both at slow_cold, where the gap is 0.001.

A first try gave the model the input stage's 2f drive from a run with its outputs open, carried through the filter at 2f, and a term in each buffer that mixes the 2f common mode with the fundamental. It did not reproduce the circuit's 2f levels and made the agreement worse, so it was taken out, and its code is not kept. The followers make their 2f under the filter's load, which a run with open outputs does not see. A common-mode drive also reaches the I and Q inputs almost alike through the filter, where the circuit has 4.6 against 1.8 mV, so part of the 2f must come from the buffers themselves, whose drives are 90 degrees apart. A model of it would need both, so the model leaves it out, and the row holds with 0.0028 to spare.
