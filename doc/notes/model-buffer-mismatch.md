# Buffer mismatch in the model

The model's yield first drew each buffer's gain, phase and input capacitance as independent normals, with sigmas taken from each buffer's own spread over 30 seeds of the buffer deck (both lo_buffers and lo_bias as placed, the kit's mismatch libraries). At tt and 60.5 GHz the model's Q/I amplitude spread then came out far above that of the 30 seeds of the whole circuit (`make mismatch`), while its phase spread was below theirs.

Two things were missing. In a seed the bias moves both buffers alike, and the I/Q ratio does not see it, yet each buffer's own spread carries it. And a larger npn13G2 draw brings more gain and more input capacitance together, which the over-neutralization of lo_buffer sets against each other on purpose: on the filter's output impedance the heavier load takes back part of the higher gain.

Fix: `cauquad/blocks.py` now takes each buffer's spread from the Q-to-I differences of the 30 seeds over the root of two, and the model draws the four terms (input capacitance at in_p and in_n, log gain and phase) from their covariance. They are drawn as correlated unit normals and scaled after, because farads and radians differ by some 14 orders and an eigen-decomposition of the raw covariance loses the capacitance terms.

`make yield` now gives at tt and 60.5 GHz a phase sigma of 1.37 degrees against 1.44 for the seeds, a mean phase error of 2.19 against 2.17 degrees, and an amplitude sigma of 1.12 % against 0.75 % (`doc/yield.rst`). The amplitude spread is still high, because the gain spread comes from buffers driven by ideal sources, where the circuit feeds them from the filter's output impedance. The model's yield therefore reads low.

With the tank below the band (the note on swing with slow transistors hot), `make yield` gives at tt and 60.5 GHz a phase sigma of 0.37 degrees against 0.46 for the seeds, a mean phase error of 2.46 against 2.62 degrees, and an amplitude sigma of 1.13 % against 1.67 % (`doc/yield.rst`). Both spreads are now narrower than the seeds', so the model's yield reads high; the cause has not been traced.
