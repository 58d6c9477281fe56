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
* 2.2 mA idle, 4.3 mA peak per side: two Nx=1 units, near peak fT
xpair_p1 collector_n base_p tail gnd npn13G2 Nx=1
xpair_p2 collector_n base_p tail gnd npn13G2 Nx=1
xpair_n1 collector_p base_n tail gnd npn13G2 Nx=1
xpair_n2 collector_p base_n tail gnd npn13G2 Nx=1

* collector loads
* 86 ohm of rppd, so the collector swing no longer follows the rsil corner
* 260 ohm/sq over 0.29 squares plus two 5.8 ohm heads at w = 6 um
xload_p vcc load_p gnd rppd w=6u l=1.715u
xload_n vcc load_n gnd rppd w=6u l=1.715u

* shunt peaking
* 30 pH in series with each load lifts the pole of the collector node, which sets most of the
* drive's fall from 57 to 64 GHz, where the swing binds. 60 pH lifts the drive more but takes the
* followers into cut-off at fast_hot (-0.09 mA) and supply rejection at slow_cold to 30.4 dB, and
* lower loads with more peaking move the drive's source impedance and cost IRR at fast_hot
* (make load-sweep).
xpeak_p load_p collector_p coil l=30p
xpeak_n load_n collector_n coil l=30p

* tail sink
* 7.4 ohm keeps the sink's drain capacitance off the emitters at 2f, 38 mV at 5.1 mA (slow_cold)
xtail_isolation tail sink gnd rppd w=20u l=0.3u
* 4.3 mA at tt. At L = 2 um against the 0.5 um reference the sink carries 16 % more at
* slow_cold and 13 % less at fast_hot, which narrows the corner spread of the drive.
xtail sink vtail gnd gnd sg13_lv_nmos w=832u l=2u ng=84 ad=158.08p as=161.844p pd=863.92u ps=884.49u

* followers
* 5.8 mA idle: six Nx=1 units a side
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
* A 6 mA sink has 250 fF or more on its drain, which would load the filter drive. Each
* sink hangs behind a coil shunted by 37.5 fF, a tank that resonates at 61 GHz, so the
* branch hardly loads the drive in the band and has no dc drop to take from the sink's headroom.
* The shunt capacitor also gives the 2f common mode of the outputs a path (-47 ohm
* at 121 GHz). A bare coil leaves 16 mV of it at tt and moves the I/Q ratio by 2 to 3 %.
xisolation_p out_p sink_p coil
xisolation_n out_n sink_n coil
xshunt_p out_p sink_p cap_cmim w=4.95u l=4.95u
xshunt_n out_n sink_n cap_cmim w=4.95u l=4.95u

* follower sinks
* 5.8 mA at tt. L = 1.5 um for output resistance against the supply ripple on the drains;
* the sinks then carry 13 % more at slow_cold and 10 % less at fast_hot than at tt.
xsink_p sink_p sink_gate gnd gnd sg13_lv_nmos w=888u l=1.5u ng=88 ad=168.72p as=172.554p pd=921.44u ps=942.382u
xsink_n sink_n sink_gate gnd gnd sg13_lv_nmos w=888u l=1.5u ng=88 ad=168.72p as=172.554p pd=921.44u ps=942.382u

* sink gate filter
* The sink drains carry the supply ripple, and their gate-drain capacitance would put it
* on vtail, which sets every tail. 20 kohm holds it off vtail; 40 pF holds the gates to
* 0.9 % of the drain ripple (1.7 % with 20 pF), a third of the sinks' current ripple at fast_hot.
xgate_resistor vtail sink_gate gnd rppd w=0.5u l=38u
xgate_cap sink_gate gnd cap_cmim w=163.2u l=163.2u

* estimated wire loads, taken out once the block is drawn
xwire_base_p base_p gnd cparasitic c=2f
xwire_base_n base_n gnd cparasitic c=2f
xwire_collector_p collector_p gnd cparasitic c=2f
xwire_collector_n collector_n gnd cparasitic c=2f
xwire_out_p out_p gnd cparasitic c=3f
xwire_out_n out_n gnd cparasitic c=3f
.ends lo_input
