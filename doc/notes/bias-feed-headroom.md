# PMOS feed headroom in lo_bias (open)

The PMOS sources that feed vb_in and vb_buf sit between VCC and the top of each VBE multiplier. The multiplier's level is a shunt VBE plus a 0.41 V offset across rppd, so it is highest where the transistors are cold and rppd is at its highest. At the slow_hotpassives_cold crossing (ss, HBT wcs, res and cap wcs, 1.43 V, -20 C) the sources keep only 0.145 V, the least over the LO period in a copy of the quad60 bench that records each sink, tail and feed voltage. 0.25 V or more would be wanted.

At 240 um (1.2 uA/um) the sources were in their knee there. A sweep of one source at ss and -20 C gives 6 % less current at 0.15 V than at 0.3 V. The sources and the diode are now four times wider (960 and 320 um, 0.3 uA/um), which brings that loss to 4 % and halves the output conductance at 0.15 V. The voltage across them does not change, because it is set by the multiplier level.

Lowering the multiplier level was not done. The offset cannot fall without taking the same voltage from the tails at the hot end. With the LO on, the buffer tails keep 0.254 V at slow_hotpassives and the input tail 0.276 V. Half of the offset current is VBE/16.2 kohm, and a fixed offset current would make the level less dependent on temperature. It would also follow the rppd corner in full, and slow_hotpassives_cold is the rppd wcs corner, so the two effects cancel there. A level that falls at the cold and resistive-high corner needs another reference (a PTAT offset or a resistor-free level shift), which is a change of the block.

With the present circuit the headroom bench gives the feed 0.285, 0.187 and 0.405 V at tt, slow_cold and fast_hot (`make headroom`) and 0.146 V at slow_hotpassives_cold (`make crossings`). It stays listed.
