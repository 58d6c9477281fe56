cauquad power-up with the lo already running
* vcc and the reference rise from zero over t_power while the lo source runs from the start.
* The run ends 1.5 us after the ramp, before the bias has settled: the reference charges vtail
* and the follower sinks' gates through their 20 kohm filters, which takes 10 to 15 us
* (ramp_bias.spice). The bias levels are printed at the operating point too, to show how far
* they have come. Only the last 2 ns of the run are written.
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=20n
.include harness.spice

.control
alterparam t_power = 0
reset
op
let vtail_op_v = v(xdut.vtail)
let sink_gate_op_v = v(xdut.xinput.sink_gate)
print vtail_op_v sink_gate_op_v
alterparam t_power = 20n
reset
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vcc) v(xdut.vtail) v(xdut.vb_in) v(xdut.vb_buf) v(xdut.xinput.sink_gate)
tran 0.4p 1.52u 1.518u
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
let supply = -i(vcc)
wrdata ramp.txt i_out q_out supply v(xdut.vtail) v(xdut.vb_in) v(xdut.vb_buf) v(xdut.xinput.sink_gate)
.endc
