cauquad drawn filter core at 60.5 GHz, between the transistor input stage and buffers
* the core is the extracted netlist with its branch inductors, which benches/core.py includes, in the
* top level that the configuration places
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence; t_settle is where benches/core.py starts its phasors
.param t_step=0.1p t_settle=1.2n t_stop=1.4n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata core.txt i_out q_out
.endc
