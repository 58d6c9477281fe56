.subckt lo_input vcc gnd in_p in_n vb_in vtail out_p out_n

* termination
* 50 ohm: 7 ohm/sq over 6.5 squares plus two 2.25 ohm heads
xterm_p in_p tap gnd rsil w=2u l=13.13u
xterm_n tap in_n gnd rsil w=2u l=13.13u
* the tap has no dc path, so the pins take any source common mode
* 1 pF: 2.6 ohm common-mode ground at 60 GHz
xtap tap gnd cap_cmim w=25.8u l=25.8u

* dc blocks
* 0.6 pF: 4.4 ohm in series at 60.5 GHz
xblock_p in_p base_p cap_cmim w=20u l=20u
xblock_n in_n base_n cap_cmim w=20u l=20u

* base bias
* 3 kohm: 260 ohm/sq over 11 squares plus two 70 ohm heads, 1.7 % of the termination
xbias_p vb_in base_p gnd rppd w=0.5u l=5.63u
xbias_n vb_in base_n gnd rppd w=0.5u l=5.63u

* limiting pair
* 1.75 mA idle, 4.5 mA peak per side: two Nx=1 units, near peak fT
xpair_p1 collector_n base_p tail gnd npn13G2 Nx=1
xpair_p2 collector_n base_p tail gnd npn13G2 Nx=1
xpair_n1 collector_p base_n tail gnd npn13G2 Nx=1
xpair_n2 collector_p base_n tail gnd npn13G2 Nx=1

* collector loads
* 86 ohm: 7 ohm/sq over 11.7 squares plus heads; more would cost sink headroom at slow_cold
xload_p vcc collector_p gnd rsil w=2u l=23.52u
xload_n vcc collector_n gnd rsil w=2u l=23.52u

* tail sink
* The tail takes 3.5 mA rather than 3 mA. The follower sinks settle at 5.7 mA behind
* their series resistors, so the block stays within 15 mA, and the extra collector swing
* is what lifts the outputs to 300 mVpp at 60.5 GHz.
* 15 ohm keeps the sink's drain capacitance off the emitters, which holds down the 2f
* common mode of the collectors: 7 ohm/sq over 1.93 squares plus heads, 52 mV at 3.5 mA
xtail_isolation tail sink gnd rsil w=6u l=11.6u
* 3.5 mA at 12.5 uA/um: w = 280 um
xtail sink vtail gnd gnd sg13_lv_nmos w=280u l=0.5u ng=28 ad=53.2p as=57p pd=290.6u ps=311.4u

* followers
* 5.7 mA idle, 10 mA peak: six Nx=1 units a side
xfollow_p1 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_p2 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_p3 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_p4 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_p5 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_p6 vcc collector_p out_p gnd npn13G2 Nx=1
xfollow_n1 vcc collector_n out_n gnd npn13G2 Nx=1
xfollow_n2 vcc collector_n out_n gnd npn13G2 Nx=1
xfollow_n3 vcc collector_n out_n gnd npn13G2 Nx=1
xfollow_n4 vcc collector_n out_n gnd npn13G2 Nx=1
xfollow_n5 vcc collector_n out_n gnd npn13G2 Nx=1
xfollow_n6 vcc collector_n out_n gnd npn13G2 Nx=1

* follower sinks
* A 6 mA sink has about 230 fF on its drain, 11 ohm at 60.5 GHz, which would take
* most of the follower current. The series resistor isolates it; its drop sets the
* sink headroom at slow_cold, so it stays at 33 ohm.
* 33 ohm: 7 ohm/sq over 4.5 squares plus heads, 1 mA/um
xseries_p out_p sink_p gnd rsil w=6u l=27.04u
xseries_n out_n sink_n gnd rsil w=6u l=27.04u
* 6 mA at 12.5 uA/um: w = 480 um
xsink_p sink_p vtail gnd gnd sg13_lv_nmos w=480u l=0.5u ng=48 ad=91.2p as=95p pd=498.2u ps=519u
xsink_n sink_n vtail gnd gnd sg13_lv_nmos w=480u l=0.5u ng=48 ad=91.2p as=95p pd=498.2u ps=519u

* estimated wire loads, taken out once the block is drawn
xwire_base_p base_p gnd cparasitic c=2f
xwire_base_n base_n gnd cparasitic c=2f
xwire_collector_p collector_p gnd cparasitic c=2f
xwire_collector_n collector_n gnd cparasitic c=2f
xwire_out_p out_p gnd cparasitic c=3f
xwire_out_n out_n gnd cparasitic c=3f
.ends lo_input
