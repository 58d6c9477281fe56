cauquad drawn filter core at 60.5 GHz, between the transistor input stage and buffers
* the core is the extracted netlist with its branch inductors, which benches/core.py includes, in the
* top level that the configuration places
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 0.2p 2n
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata core.txt i_out q_out
.endc
