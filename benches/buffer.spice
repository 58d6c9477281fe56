cauquad drawn output buffer, swing at the band edges between the transistor input stage with the drawn core and the mixer quads
* benches/buffer.py includes the extracted buffer, placed as both of the top level's buffers, and
* the extracted core with its branch inductors; the tanks stay in the top level
.param f_lo=57e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* the step and window of quad, which make convergence set
.param t_step=0.1p t_settle=0.4n t_stop=0.8n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
foreach frequency 57e9 64e9
  alterparam f_lo = $frequency
  reset
  tran $&t_step $&t_stop
  let i_out = v(lo_i_p) - v(lo_i_n)
  let q_out = v(lo_q_p) - v(lo_q_n)
  wrdata buffer_$frequency i_out q_out
end
.endc
