.subckt lo_tank vcc gnd out
* the tuned load of one lo_buffer output, placed by the top level between vcc and the output pad

* coil
* resonant at 60.5 GHz with the mixer gates, the pair and the wiring, about 38 fF
xcoil vcc out coil l=182p

* shunt
* About 93 ohm with the coil and the pair, for a loaded Q near 1.3. The I/Q phase moves by
* w R dC with the draw of the mixer gates and of the pair's collectors, so R is kept low and the current high.
* 113 ohm, chosen with the buffer's coupling for 300 mVpp at slow_hotpassives: 260 ohm/sq over 0.39 squares
* plus two 5.8 ohm heads at w = 6 um
xshunt vcc out gnd rppd w=6u l=2.34u
.ends lo_tank
