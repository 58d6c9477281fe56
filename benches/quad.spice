cauquad quadrature, swing and breakdown across the band
* one run at each of 57, 60.5 and 64 GHz; the settling is bounded as in quad60
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xdut.xbuf_i.tail) v(xdut.xbuf_q.tail)
foreach frequency 57e9 60.5e9 64e9
  alterparam f_lo = $frequency
  reset
  tran 0.2p 2n
  let i_out = v(lo_i_p) - v(lo_i_n)
  let q_out = v(lo_q_p) - v(lo_q_n)
  let vce_i_p = v(lo_i_p) - v(xdut.xbuf_i.tail)
  let vce_i_n = v(lo_i_n) - v(xdut.xbuf_i.tail)
  let vce_q_p = v(lo_q_p) - v(xdut.xbuf_q.tail)
  let vce_q_n = v(lo_q_n) - v(xdut.xbuf_q.tail)
  wrdata quad_$frequency i_out q_out vce_i_p vce_i_n vce_q_p vce_q_n
end
.endc
