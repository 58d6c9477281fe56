# PMOS feed headroom in lo_bias (open)

The PMOS sources that feed vb_in and vb_buf sit between VCC and the top of each VBE multiplier. The multiplier's level is a shunt VBE plus a 0.41 V offset across rppd, so it is highest where the transistors are cold and rppd is at its highest. At the slow_hotpassives_cold crossing (ss, HBT wcs, res and cap wcs, 1.43 V, -20 C) the sources keep only 0.145 V, the least over the LO period in a copy of the quad60 bench that records each sink, tail and feed voltage. 0.25 V or more would be wanted.

At 240 um (1.2 uA/um) the sources were in their knee there. A sweep of one source at ss and -20 C gives 6 % less current at 0.15 V than at 0.3 V. The sources and the diode are now four times wider (960 and 320 um, 0.3 uA/um), which brings that loss to 4 % and halves the output conductance at 0.15 V. The voltage across them does not change, because it is set by the multiplier level.

Lowering the multiplier level was not done. The offset cannot fall without taking the same voltage from the tails at the hot end. With the LO on, the buffer tails keep 0.254 V at slow_hotpassives and the input tail 0.276 V. Half of the offset current is VBE/16.2 kohm, and a fixed offset current would make the level less dependent on temperature. It would also follow the rppd corner in full, and slow_hotpassives_cold is the rppd wcs corner, so the two effects cancel there. A level that falls at the cold and resistive-high corner needs another reference (a PTAT offset or a resistor-free level shift), which is a change of the block.

With the present circuit the headroom bench gives the feed 0.285, 0.187 and 0.405 V at tt, slow_cold and fast_hot (`make headroom`) and 0.146 V at slow_hotpassives_cold (`make crossings`). It stays listed.

## Attempts

| Attempt | Feed at slow_cold | Buffer tails at slow_cold |
|---|---|---|
| 1: sources and diode four times wider (kept) | 0.187 V, 4 % current loss against 6 % | 0.247 V |
| 2: buffer tail isolation 6 ohm in place of 8 ohm (kept) | 0.190 V | 0.254 V |
| 3: 2 and the buffer multiplier's offset resistor 9 % shorter (l = 15.6 um) | 0.224 V | 0.222 V |

Attempts 1 and 2 are `make headroom` on the circuit as it stood then and now. Attempt 3 is `signoff sim runs/extra.toml headroom --corner slow_cold` on a copy of the project with that one change to ip/lo_bias.spice, and it was not kept.

The three show why the feed cannot be lifted inside this block. The feed and the buffer tails sit in one stack under VCC: the feed, the shunt's level, the pair's VBE, the base resistor's drop and the isolation drop. At slow_cold, at 1.43 V and -20 C, the two keep about 0.44 V between them (0.187 + 0.254 V, and 0.224 + 0.222 V with the lower offset), where 0.25 V each would need 0.50 V. The input stage's feed and tail share the same 0.44 V (0.187 and 0.255 V). A feed that keeps 0.25 V there must come from a bias source that is not stacked above the shunt, which is a change of lo_bias and of the architecture's bias plan.
