* lo_bias PMOS feed W=960u L=1u mirrored 1:1 from a PMOS diode at 100 uA, output into rppd to ground (vb_in)
* reports feed current, vb_in, headroom and the 100 MHz transfer from VCC ripple to vb_in
*CORNER*
Vcc vcc 0 dc {vcc} ac 1
Iref pg 0 100u
xpd pg pg vcc vcc sg13_lv_pmos w=960u l=1u ng=48
xpf vb pg vcc vcc sg13_lv_pmos w=960u l=1u ng=48
* load sized so vb_in sits 0.15 V below a 1.43 V supply at tt (assumption): 12.8k rppd
xrl vb 0 0 rppd w=1u l=49.3u
Cl vb 0 2p
.control
set num_threads=1
op
print @CORNER@
print v(vb) vcc-v(vb) i(vcc)
ac lin 1 100e6 100e6
print vdb(vb)
dc vcc 1.43 1.58 0.01
let dvb=deriv(v(vb))
print dvb[0] dvb[7] dvb[15]
.endc
.end
