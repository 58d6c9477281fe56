cauquad whole circuit for the model bench, outputs and each filter output at 57, 60.5 and 64 GHz
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence; t_settle is where benches/model.py starts its phasors
.param t_step=0.1p t_settle=1.2n t_stop=1.4n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xdut.ppf_i_p) v(xdut.ppf_i_n) v(xdut.ppf_q_p) v(xdut.ppf_q_n)
foreach frequency 57e9 60.5e9 64e9
  alterparam f_lo = $frequency
  reset
  tran $&t_step $&t_stop
  let i_out = v(lo_i_p) - v(lo_i_n)
  let q_out = v(lo_q_p) - v(lo_q_n)
  wrdata circuit_$frequency i_out q_out v(xdut.ppf_i_p) v(xdut.ppf_i_n) v(xdut.ppf_q_p) v(xdut.ppf_q_n)
end
.endc
