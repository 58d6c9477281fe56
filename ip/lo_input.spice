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
* 2 mA idle, 4 mA peak per side: two Nx=1 units, near peak fT
xpair_p1 collector_n base_p tail gnd npn13G2 Nx=1
xpair_p2 collector_n base_p tail gnd npn13G2 Nx=1
xpair_n1 collector_p base_n tail gnd npn13G2 Nx=1
xpair_n2 collector_p base_n tail gnd npn13G2 Nx=1

* collector loads
* 86 ohm of rppd, so the collector swing no longer follows the rsil corner
* 260 ohm/sq over 0.29 squares plus two 5.8 ohm heads at w = 6 um
xload_p vcc collector_p gnd rppd w=6u l=1.715u
xload_n vcc collector_n gnd rppd w=6u l=1.715u

* tail sink
* 10 ohm keeps the sink's drain capacitance off the emitters at 2f, 40 mV at 4 mA
xtail_isolation tail sink gnd rppd w=20u l=0.5u
* 4 mA at 12.5 uA/um: w = 320 um
xtail sink vtail gnd gnd sg13_lv_nmos w=320u l=0.5u ng=32 ad=60.8p as=64.6p pd=332.16u ps=352.92u

* followers
* 5.7 mA idle: six Nx=1 units a side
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

* follower sink isolation
* A 6 mA sink has 250 to 280 fF on its drain, which would load the filter drive. Each
* sink hangs behind a coil shunted by 79 fF, a tank that resonates at 41 GHz, so it is
* -63 ohm at 60.5 GHz and has no dc drop to take from the sink's headroom.
* The shunt capacitor also gives the 2f common mode of the outputs a low path (-19 ohm
* at 121 GHz). A bare coil leaves 16 mV of it at tt and moves the I/Q ratio by 2 to 3 %.
xisolation_p out_p sink_p coil
xisolation_n out_n sink_n coil
xshunt_p out_p sink_p cap_cmim w=7.2u l=7.2u
xshunt_n out_n sink_n cap_cmim w=7.2u l=7.2u

* follower sinks
* 5.7 mA at 12.5 uA/um: w = 480 um
xsink_p sink_p sink_gate gnd gnd sg13_lv_nmos w=480u l=0.5u ng=48 ad=91.2p as=95p pd=498.24u ps=519u
xsink_n sink_n sink_gate gnd gnd sg13_lv_nmos w=480u l=0.5u ng=48 ad=91.2p as=95p pd=498.24u ps=519u

* sink gate filter
* The sink drains carry the supply ripple, and their gate-drain capacitance would put it
* on vtail, which sets every tail. 20 kohm and 10 pF hold it off vtail and cut it at the
* sink gates to the share that 10 pF allows.
xgate_resistor vtail sink_gate gnd rppd w=0.5u l=38u
xgate_cap sink_gate gnd cap_cmim w=81.6u l=81.6u

* estimated wire loads, taken out once the block is drawn
xwire_base_p base_p gnd cparasitic c=2f
xwire_base_n base_n gnd cparasitic c=2f
xwire_collector_p collector_p gnd cparasitic c=2f
xwire_collector_n collector_n gnd cparasitic c=2f
xwire_out_p out_p gnd cparasitic c=3f
xwire_out_n out_n gnd cparasitic c=3f
.ends lo_input
