.subckt lo_tank vcc gnd out
* the tuned load of one lo_buffer output, placed by the top level between vcc and the output pad

* coil
* 225 pH tunes the output node's 40 fF below the band, near 53 GHz. There the I/Q phase follows a
* mismatch of collector or mixer gate capacitance far less than at resonance (phase sigma 0.46
* against 1.37 deg over the 30 seeds, for an amplitude sigma of 1.67 against 0.71 %), and the supply
* sidebands fall: 34.65 against 31.76 dB at tt, without mismatch (make load-sweep, the note on swing
* with slow transistors hot).
xcoil vcc out coil l=225p

* shunt
* rsil, whose +3100 ppm/K follows the 1/T of the pair's transconductance: the gain holds with slow
* transistors at 85 C, and the low rsil of the cold corners costs gain where the swing has room.
* 445 ohm keeps 300 mVpp at slow_hot with the input stage's peaking coils: 7 ohm/sq over 62.3
* squares plus two 4.5 ohm heads at w = 1 um. The largest swing, 0.29 V a side at fast_coldpassives
* across 325 ohm, puts 0.9 mA/um through it against the kit's 2 mA/um.
xshunt vcc out gnd rsil w=1u l=62.91u
.ends lo_tank
