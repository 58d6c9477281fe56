# Buffer input capacitance spread (open)

The architecture budgets the mismatch sigma of each buffer input's capacitance at 1 fF a node. lo_buffer alone over the 30 seeds (`make buffer-mismatch`: the buffer with its own lo_bias, from 100 ohm into a mixer quad) gives 0.93 fF at in_p and 1.20 fF at in_n. The 52 fF coupling capacitor passes about 0.45 of the spread of the base's capacitance, which carries the kit's 10 % draw of every npn13G2 area.

## Attempts

Each attempt is the same run, `signoff sim mismatch/buffer.toml buffer --corner tt --samples 30 -j 2`, on a copy of the project with the one change to ip/lo_buffer.spice named below. None was kept.

| Attempt | in_p | in_n | gain sigma | phase sigma |
|---|---|---|---|---|
| as drawn | 0.93 fF | 1.20 fF | 1.56 % | 1.10 deg |
| 1: coupling 47 fF (5.53 um square) | 0.87 fF | 1.12 fF | 1.51 % | 1.07 deg |
| 2: neutralization 4.0 fF (1.58 um square) | 0.93 fF | 1.20 fF | 1.53 % | 1.08 deg |
| 3: one Nx = 1 instance a side in place of two | 0.90 fF | 0.98 fF | 3.68 % | 0.86 deg |

A smaller coupling capacitor passes less of the draw, but 52 fF is already the least that keeps 300 mVpp at slow_hotpassives. The neutralization does not move the input spread. One instance a side meets the budget, because the pair's capacitance falls by half while its draw falls only by the root of two, but the gain spread more than doubles, which the I/Q amplitude cannot afford.

The lone-buffer figure carries the draw of its own lo_bias, which in the circuit moves both buffers alike. Both buffers as placed, from their Q-to-I differences over the root of two, give 0.49 and 0.76 fF at tt (`make yield`, `doc/yield.rst`), which is the part that bears on the I/Q balance. The budget stays listed on the lone-buffer figure.

## The drawn buffer

`make buffer-mismatch` on the drawn and extracted buffer (its configuration takes the cell's layout, simulated from the extraction with the tail's fingers merged) gives an input capacitance sigma of 0.65 fF at in_p and 0.97 fF at in_n, within the 1 fF a node, a gain sigma of 1.18 % and a phase sigma of 1.20 degrees over the 30 seeds at tt. The extracted cell lists its devices in another order than the schematic, which may give the same devices other draws under the same seeds (not checked), and the base nets now carry their extracted wiring (3.4 fF to ground each) in place of the 1 fF estimate. Which of the two moved the figure below the budget has not been split. The budget has left the pending list.
