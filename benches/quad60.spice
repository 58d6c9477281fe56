cauquad quadrature at 60.5 GHz
* the settling after the lo onset is bounded by the base bias networks behind the dc blocks
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence
.param t_step=0.1p t_settle=0.4n t_stop=0.8n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vcc) @q.xdut.xinput.xfollow_p1.qnpn13g2[ie] @q.xdut.xinput.xfollow_p2.qnpn13g2[ie] @q.xdut.xinput.xfollow_p3.qnpn13g2[ie] @q.xdut.xinput.xfollow_p4.qnpn13g2[ie] @q.xdut.xinput.xfollow_p5.qnpn13g2[ie] @q.xdut.xinput.xfollow_p6.qnpn13g2[ie] @q.xdut.xinput.xfollow_n1.qnpn13g2[ie] @q.xdut.xinput.xfollow_n2.qnpn13g2[ie] @q.xdut.xinput.xfollow_n3.qnpn13g2[ie] @q.xdut.xinput.xfollow_n4.qnpn13g2[ie] @q.xdut.xinput.xfollow_n5.qnpn13g2[ie] @q.xdut.xinput.xfollow_n6.qnpn13g2[ie]
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
let supply = -i(vcc)
let follower_p = -(@q.xdut.xinput.xfollow_p1.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p2.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p3.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p4.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p5.qnpn13g2[ie] + @q.xdut.xinput.xfollow_p6.qnpn13g2[ie])
let follower_n = -(@q.xdut.xinput.xfollow_n1.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n2.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n3.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n4.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n5.qnpn13g2[ie] + @q.xdut.xinput.xfollow_n6.qnpn13g2[ie])
wrdata quad60.txt i_out q_out supply follower_p follower_n
.endc
