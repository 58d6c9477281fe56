# The planted fault fault_q_tail_half

`fault_q_tail_half` (`tests/faults/q_tail_half.patch`, in `signoff/cauquad.toml`) places the Q buffer from a copy of the drawn buffer whose tail device has half the width, and `model_amplitude_error` must catch it. Its copy used to be an inline schematic of the old lo_buffer with its tank, which no longer matched the product: the tanks are now lo_tank instances in the top level, so a copy with its own tank would put two tanks on each Q output and be caught for another slip, and a schematic copy beside the extracted I buffer is asymmetric even at full width (design review, finding 34).

## How the copy is made

The patch adds a Makefile rule for `build/netlists/lo_buffer_q.spice`, which `tests/faults/q_copy.py` makes from `build/netlists/lo_buffer.spice`, the buffer's extraction with each MOS's fingers merged that the I buffer is simulated from. The copy is that netlist renamed lo_buffer_q, with the tail (the one MOS gated by vtail) scaled by `Q_TAIL`: 0.5 for the fault, which gives 28 fingers in place of 56 with w, ad, as, pd and ps halved. It has no tank; the top level's four lo_tank instances load both buffers. The fault's `build` runs `make netlists build/netlists/lo_buffer_q.spice`, and the patch points xbuf_q of `ip/cauquad.spice` at lo_buffer_q with an `.include ../build/netlists/lo_buffer_q.spice` below the top level.

That include is enough for both kinds of run, so the patched configuration needs no [[cell]] of its own. signoff writes the include into its decks, resolved from `ip/` (quad60's deck in a patched copy holds lo_buffer_q). The model's block runs include the top level by its absolute path, and ngspice resolves the nested include from the top level's folder too.

## Figures

The model bench at each corner, with the drawn buffer built by `make netlists`, the tank of 225 pH and 445 ohm of rsil and the input stage's 30 pH peaking. The full-width copy gives the same figures as the unpatched product to every printed digit, since its netlist differs only in the name.

| Corner | Product: agreement | Product: amplitude error | Full-width copy: amplitude error | Half-width copy (the fault): amplitude error |
|---|---|---|---|---|
| tt | 0.0025 | 0.0042 | 0.0042 | 0.320 |
| slow_cold | 0.0011 | 0.0020 | 0.0020 | 0.235 |
| fast_hot | 0.0091 | 0.0048 | 0.0048 | 0.380 |
| slow_hotpassives | 0.0036 | 0.0059 | 0.0059 | 0.272 |
| slow_hot | 0.0018 | 0.0055 | 0.0055 | 0.257 |

`model_amplitude_error` is at most 0.03 and `model_agreement` at most 0.01. The product's figures come from `signoff sim signoff/cauquad.toml model --corner CORNER --samples 0`, one corner at a time. The full-width figures come from `make q-copy-full-width`, which applies the patch to a copy of the project in build/q_copy, makes the copy with `Q_TAIL=1`, and runs the model bench at the five corners into build/q_copy_full_width. The half-width figures come from the fault entry of `signoff run signoff/cauquad.toml --only faults`, which catches the fault at every corner. With the half-width tail the model's agreement also misses at tt (0.0122) and fast_hot (0.0181), since the starved buffer compresses.

With the tank's series resistor (the note on breakdown with fast transistors cold), `make q-copy-full-width` gives 0.0042, 0.0019, 0.0049, 0.0059 and 0.0055 at tt, slow_cold, fast_hot, slow_hotpassives and slow_hot, the product's figures from `signoff run signoff/cauquad.toml` to every printed digit, and the fault is caught with 0.23 to 0.44 at the six corners of that run.
