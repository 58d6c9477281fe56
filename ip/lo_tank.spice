.subckt lo_tank vcc gnd out
* the tuned load of one lo_buffer output, placed by the top level between vcc and the output pad

* coil
* 172 pH, centred on the drawn buffer's extracted collector capacitance by make tank-sweep, where it
* gave more swing at slow_hotpassives than 182 pH; it resonates at 60.5 GHz with 40 fF
xcoil vcc out coil l=172p

* shunt
* The I/Q phase moves by w R dC with the draw of the mixer gates and of the pair's collectors,
* so R is kept as low as the swing allows. 135 ohm, the least that keeps 300 mVpp at slow_hotpassives
* with the drawn buffer (113 ohm gave 268.5 mVpp); about 107 ohm with the coil's loss and the
* pair, for a loaded Q near 1.6 against the coil's 65 ohm at 60.5 GHz: 260 ohm/sq over
* 0.475 squares plus two 5.8 ohm heads at w = 6 um
xshunt vcc out gnd rppd w=6u l=2.85u
.ends lo_tank
