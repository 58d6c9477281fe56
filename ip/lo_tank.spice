.subckt lo_tank vcc gnd out
* the tuned load of one lo_buffer output, placed by the top level between vcc and the output pad

* coil
* 225 pH tunes the output node below the band, near 53 GHz. There the I/Q phase follows a mismatch
* of collector or mixer gate capacitance far less than at resonance (make load-sweep, the note on
* swing with slow transistors hot).
xcoil feed out coil l=225p

* series loss
* 10 ohm in the coil's branch carries about 40 % of the tank's loss at 60.5 GHz. Its parallel
* equivalent, (w L)^2 / r, rises with frequency and lifts 64 GHz, where the swing binds, against
* 57 GHz, where the peak VCE binds, and the collector current drops about 23 mV across it at tt.
* rppd, whose wcs corner takes gain from the fast corners: 3.5 ohm of heads at w = 20 um and
* 0.025 squares of body (make series-sweep, the note on breakdown with fast transistors cold).
xseries vcc feed gnd rppd w=20u l=0.5u

* shunt
* rsil, whose +3100 ppm/K follows the 1/T of the pair's transconductance: the gain holds with slow
* transistors at 85 C, and the low rsil of the cold corners costs gain where the swing has room.
* 1300 ohm: 7 ohm/sq over 183 squares plus two 9 ohm heads at w = 0.5 um. A 1 um wide strip pulls
* the tank further down with its capacitance to the substrate (a fifth of the swing at slow_hot
* with 870 ohm). The largest swing puts under 0.7 mA/um through it, against the kit's 2 mA/um.
xshunt vcc out gnd rsil w=0.5u l=93.405u
.ends lo_tank
