cauquad ringing after a kick with the lo off
* 8 fC into each filter output pair at 50 ps, then free decay to 2 ns
* the operating point gives the buffer tail sinks' headroom with the lo off
.param f_lo=60.5e9 lo_amp=0 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence
.param t_step=0.4p t_stop=2n
.csparam t_step={t_step}
.csparam t_stop={t_stop}
.include harness.spice

.control
op
let buffer_sink_i_v = v(xdut.xbuf_i.sink)
let buffer_sink_q_v = v(xdut.xbuf_q.sink)
print buffer_sink_i_v buffer_sink_q_v

save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
alterparam kick = 4m
reset
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata kick.txt i_out q_out
.endc
