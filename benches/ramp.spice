cauquad power-up with the lo already running
* vcc and the reference rise from zero over t_power while the lo source runs from the start.
* The run ends 7.5 time constants of the slowest bias filter (vtail, 20 kohm and 10 pF)
* after the ramp, and only its last 2 ns are written.
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=20n
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vcc) v(xdut.vtail) v(xdut.vb_in) v(xdut.vb_buf)
tran 0.4p 1.52u 1.518u
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
let supply = -i(vcc)
wrdata ramp.txt i_out q_out supply v(xdut.vtail) v(xdut.vb_in) v(xdut.vb_buf)
.endc
