.subckt lo_buffer vcc gnd in_p in_n vb_buf vtail out_p out_n
* the tanks are not in the cell: vcc only runs past the output pads, where each top's tank lands

* input coupling
* 52 fF at 1.5 fF/um2 plus 40 aF/um of edge: 5.835 um square, chosen on the schematic buffer as the
* least that kept 300 mVpp at slow_hotpassives; drawn, the tank's shunt sets that margin
* in series with about 25 fF of base, it passes 0.45 of the base spread to the filter
xcp in_p base_p cap_cmim w=5.835u l=5.835u
xcn in_n base_n cap_cmim w=5.835u l=5.835u

* base bias
* 1 kohm: the supply ripple on the filter's common mode reaches the bases through the coupling
* capacitors in proportion to this resistor, and moves the tail sink's drain and current.
* 1 kohm: 260 ohm/sq over 3.31 squares plus two 70 ohm heads at w = 0.5 um
xrbp vb_buf base_p gnd rppd w=0.5u l=1.65u
xrbn vb_buf base_n gnd rppd w=0.5u l=1.65u

* differential pair
* two nx=1 instances a side at 1.2 mA each, near the peak of ft, since the kit draws every area on its own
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
* 6 ohm keeps the sink's drain capacitance off the emitters, so the pair sees a high
* common-mode impedance at 2f, where the common mode from the filter would otherwise move the I/Q phase.
* 6 ohm: 7 ohm/sq over 0.77 squares plus heads at w = 15 um, 28 mV at 4.7 mA, which leaves the sink
* 0.254 V at slow_cold with the lo on (8 ohm left 0.247 V)
xtail_isolation tail sink gnd rsil w=15u l=11.6u
* 4.7 mA at tt. L = 1 um gives the sink more output resistance at its 0.28 V than L = 0.5 um,
* against the ripple that the bases' common mode puts on its drain (0.6 dB of psr at fast_hot,
* the note on supply sidebands at the fast corners), and it carries 9 % less at fast_hot,
* where the swing has room: 564 um in 56 fingers of 10 um, W x L = 564 um2
xtail sink vtail gnd gnd sg13_lv_nmos w=563.8u l=1u ng=56 ad=95.85p as=98.47p pd=583.1u ps=598.1u
.ends lo_buffer
