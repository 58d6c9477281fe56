.subckt lo_buffer vcc gnd in_p in_n vb_buf vtail out_p out_n

* input coupling
* 30 fF at 1.5 fF/um2 plus 40 aF/um of edge: 4.42 um square
* in series with about 20 fF of base, it passes 0.4 of the base spread to the filter
xcp in_p base_p cap_cmim w=4.42u l=4.42u
xcn in_n base_n cap_cmim w=4.42u l=4.42u

* base bias
* 5 kohm: 260 ohm/sq over 18.7 squares plus two 70 ohm heads at w = 0.5 um
xrbp vb_buf base_p gnd rppd w=0.5u l=9.35u
xrbn vb_buf base_n gnd rppd w=0.5u l=9.35u

* differential pair
* two nx=1 instances a side at 0.75 mA each, since the kit draws every area on its own
* in_p drives the out_n collector, so out_p follows in_p
xqpa out_n base_p tail gnd npn13G2 Nx=1
xqpb out_n base_p tail gnd npn13G2 Nx=1
xqna out_p base_n tail gnd npn13G2 Nx=1
xqnb out_p base_n tail gnd npn13G2 Nx=1

* neutralization
* over-neutralized on purpose: 4.5 fF against 3.5 fF of collector-base capacitance a side.
* the excess makes the gain rise with device area, which offsets the heavier input load of a larger device.
xnp out_p base_p cap_cmim w=1.68u l=1.68u
xnn out_n base_n cap_cmim w=1.68u l=1.68u

* tail
* 15 ohm keeps the sink's 115 fF of drain off the emitters, so the pair sees a high
* common-mode impedance at 2f, where the common mode from the filter would otherwise move the I/Q phase.
* 15 ohm: 7 ohm/sq over 1.93 squares plus heads at w = 6 um, 45 mV at 3 mA
xtail_isolation tail sink gnd rsil w=6u l=11.6u
* 3 mA at 12.5 uA/um: w = 240 um in 24 fingers of 10 um, w x l = 120 um2
xtail sink vtail gnd gnd sg13_lv_nmos w=240u l=0.5u ng=24 ad=40.8p as=44.2p pd=248.16u ps=268.84u

* tank loads
* resonant at 60.5 GHz with the mixer gates, the pair and the wiring, about 38 fF a side
xlp vcc out_p coil
xln vcc out_n coil
* loaded q of 2.1: the shunt and the pair bring the coil's 690 ohm down to 150 ohm a side
* 201 ohm: 260 ohm/sq over 0.71 squares plus two 8.75 ohm heads at w = 4 um
xrp vcc out_p gnd rppd w=4u l=2.82u
xrn vcc out_n gnd rppd w=4u l=2.82u

* estimated wire loads
xwbp base_p gnd cparasitic c=1f
xwbn base_n gnd cparasitic c=1f
xwop out_p gnd cparasitic c=2f
xwon out_n gnd cparasitic c=2f
xwt tail gnd cparasitic c=1f
.ends lo_buffer
