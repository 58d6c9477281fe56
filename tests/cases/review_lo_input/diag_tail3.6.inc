* lo_input per the changed plan (review model; unknown parts marked as assumptions)
* supply and bench reference
Vcc vcc 0 {vcc}
Iref vcc vtref 100u
xref vtref vtref 0 0 sg13_lv_nmos w=9.8u l=0.5u ng=2
* old-plan vtail filter 20k/10p, kept
xrvt vtref vtail 0 rppd w=1u l=77.6u
xcvt vtail 0 cap_cmim w=81.6u l=81.6u
* sink gate filter 20k rppd / 20p cmim (plan item 7)
xrsg vtail vsg 0 rppd w=1u l=77.6u
xcsg vsg 0 cap_cmim w=115u l=115u

* LO source, 100 ohm differential, -5 dBm available (0.2515 V peak per side open circuit)
Vsp sp 0 dc 0 sin(0 {vamp} {flo})
Vsn sn 0 dc 0 sin(0 {-vamp} {flo})
Rsp sp pinp 50
Rsn sn pinn 50
* pad/ESD estimate (assumption)
Cpp pinp 0 20f
Cpn pinn 0 20f
* rsil termination 2 x 50 ohm, tap to 1 pF
xtp pinp tap 0 rsil w=2u l=13.15u
xtn pinn tap 0 rsil w=2u l=13.15u
xctap tap 0 cap_cmim w=25.8u l=25.8u
* DC blocks 0.5 pF
xcbp pinp bp cap_cmim w=18.2u l=18.2u
xcbn pinn bn cap_cmim w=18.2u l=18.2u
* base bias from vb_in through rppd 2k (vb_in source is an assumption)
Vvb vbin 0 {vb}
xrbp vbin bp 0 rppd w=1u l=7.5u
xrbn vbin bn 0 rppd w=1u l=7.5u

* limiting pair, two Nx=1 a side, rppd 86 ohm loads
xrcp vcc cp 0 rppd w=10u l=3.04u
xrcn vcc cn 0 rppd w=10u l=3.04u
xq1a cn bp et 0 npn13G2 Nx=1
xq1b cn bp et 0 npn13G2 Nx=1
xq2a cp bn et 0 npn13G2 Nx=1
xq2b cp bn et 0 npn13G2 Nx=1
* tail: 7.4 ohm rppd then NMOS W=832u L=2u on vtail
xrt et td 0 rppd w=40u l=0.87u
It td 0 3.6m

* followers, six Nx=1 a side
xf1 vcc cp ope 0 npn13G2 Nx=1
xf2 vcc cp ope 0 npn13G2 Nx=1
xf3 vcc cp ope 0 npn13G2 Nx=1
xf4 vcc cp ope 0 npn13G2 Nx=1
xf5 vcc cp ope 0 npn13G2 Nx=1
xf6 vcc cp ope 0 npn13G2 Nx=1
xg1 vcc cn one 0 npn13G2 Nx=1
xg2 vcc cn one 0 npn13G2 Nx=1
xg3 vcc cn one 0 npn13G2 Nx=1
xg4 vcc cn one 0 npn13G2 Nx=1
xg5 vcc cn one 0 npn13G2 Nx=1
xg6 vcc cn one 0 npn13G2 Nx=1
* follower current probes (emitter side)
* sink branch: tank 182 pH + 6.92 ohm || 37.5 fF cmim, then sink W=888u L=1.5u
Vpp ope op 0
Vpn one on 0
Vbp op opx 0
Vbn on onx 0
Ltp opx tpm 182p
Rtp tpm sdp 6.92
xctp opx sdp cap_cmim w=4.95u l=4.95u
Ltn onx tnm 182p
Rtn tnm sdn 6.92
xctn onx sdn cap_cmim w=4.95u l=4.95u
xmsp sdp vsg 0 0 sg13_lv_nmos w=888u l=1.5u ng=74
xmsn sdn vsg 0 0 sg13_lv_nmos w=888u l=1.5u ng=74

* filter load: two-stage type-a RC PPF, rsil 60 ohm, poles 58 and 63 GHz (assumption)
* stage 1, differential input to both I and Q inputs
xa1 op  a1 0 rsil w=2u l=15.9u
xa2 op  a2 0 rsil w=2u l=15.9u
xa3 on  a3 0 rsil w=2u l=15.9u
xa4 on  a4 0 rsil w=2u l=15.9u
xca1 op a2 cap_cmim w=5.45u l=5.45u
xca2 op a3 cap_cmim w=5.45u l=5.45u
xca3 on a4 cap_cmim w=5.45u l=5.45u
xca4 on a1 cap_cmim w=5.45u l=5.45u
* stage 2
xb1 a1 o1 0 rsil w=2u l=15.9u
xb2 a2 o2 0 rsil w=2u l=15.9u
xb3 a3 o3 0 rsil w=2u l=15.9u
xb4 a4 o4 0 rsil w=2u l=15.9u
xcb1 a1 o2 cap_cmim w=5.22u l=5.22u
xcb2 a2 o3 cap_cmim w=5.22u l=5.22u
xcb3 a3 o4 cap_cmim w=5.22u l=5.22u
xcb4 a4 o1 cap_cmim w=5.22u l=5.22u
* output buffer input estimate 30 fF per node (assumption)
Co1 o1 0 30f
Co2 o2 0 30f
Co3 o3 0 30f
Co4 o4 0 30f
