cauquad quadrature at 60.5 GHz
* the settling after the lo onset is bounded by the base bias networks behind the dc blocks.
* At tt the phasors from 0.6 ns on and from 1.2 ns on agree to 0.01 dB, so 2 ns is ample.
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vcc) @q.xdut.xinput.xfollow_p1.qnpn13g2[ie] @q.xdut.xinput.xfollow_p2.qnpn13g2[ie] @q.xdut.xinput.xfollow_p3.qnpn13g2[ie] @q.xdut.xinput.xfollow_p4.qnpn13g2[ie] @q.xdut.xinput.xfollow_p5.qnpn13g2[ie] @q.xdut.xinput.xfollow_p6.qnpn13g2[ie] @q.xdut.xinput.xfollow_n1.qnpn13g2[ie] @q.xdut.xinput.xfollow_n2.qnpn13g2[ie] @q.xdut.xinput.xfollow_n3.qnpn13g2[ie] @q.xdut.xinput.xfollow_n4.qnpn13g2[ie] @q.xdut.xinput.xfollow_n5.qnpn13g2[ie] @q.xdut.xinput.xfollow_n6.qnpn13g2[ie]
tran 0.2p 2n
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
let supply = -i(vcc)
let follower_p = -(@q.xdut.xinput.xfollow_p1.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p2.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p3.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p4.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p5.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p6.qnpn13g2[ie])
let follower_n = -(@q.xdut.xinput.xfollow_n1.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n2.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n3.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n4.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n5.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n6.qnpn13g2[ie])
wrdata quad60.txt i_out q_out supply follower_p follower_n
.endc
