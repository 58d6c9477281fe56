cauquad quadrature, swing and breakdown across the band
* one run at each of 57, 60.5 and 64 GHz; the settling is bounded as in quad60
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence
.param t_step=0.1p t_settle=0.4n t_stop=0.8n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xdut.xbuf_i.tail) v(xdut.xbuf_q.tail)
foreach frequency 57e9 60.5e9 64e9
  alterparam f_lo = $frequency
  reset
  tran $&t_step $&t_stop
  let i_out = v(lo_i_p) - v(lo_i_n)
  let q_out = v(lo_q_p) - v(lo_q_n)
  let vce_i_p = v(lo_i_p) - v(xdut.xbuf_i.tail)
  let vce_i_n = v(lo_i_n) - v(xdut.xbuf_i.tail)
  let vce_q_p = v(lo_q_p) - v(xdut.xbuf_q.tail)
  let vce_q_n = v(lo_q_n) - v(xdut.xbuf_q.tail)
  wrdata quad_$frequency i_out q_out vce_i_p vce_i_n vce_q_p vce_q_n
end
.endc
