cauquad power-up of the bias with the lo off, to the end of its settling
* vcc and the reference rise from zero over t_power with no lo. The slowest bias node is the
* follower sinks' gate, behind two 20 kohm filters that the 100 uA reference charges, so the
* lo-on ramp run (ramp.spice) ends before the bias has settled. This run goes on to 30 us with
* coarse steps and prints when vtail and the sink gate come within 1 % of their operating point.
.param f_lo=60.5e9 lo_amp=0 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=20n
.include harness.spice

.control
alterparam t_power = 0
reset
op
let vtail_op_v = v(xdut.vtail)
let sink_gate_op_v = v(xdut.xinput.sink_gate)
let supply_op_ma = -1e3 * i(vcc)
print vtail_op_v sink_gate_op_v supply_op_ma
set vtail_target = $&vtail_op_v
set gate_target = $&sink_gate_op_v
alterparam t_power = 20n
reset
save v(xdut.vtail) v(xdut.xinput.sink_gate) i(vcc)
tran 1n 30u 0 10n
let vtail99 = 0.99 * $vtail_target
let gate99 = 0.99 * $gate_target
meas tran t_vtail when v(xdut.vtail)=$&vtail99 cross=last
meas tran t_gate when v(xdut.xinput.sink_gate)=$&gate99 cross=last
meas tran vtail_end_v find v(xdut.vtail) at=30u
meas tran sink_gate_end_v find v(xdut.xinput.sink_gate) at=30u
meas tran i_end find i(vcc) at=30u
let vtail_settle_us = t_vtail * 1e6
let gate_settle_us = t_gate * 1e6
let supply_end_ma = -1e3 * i_end
print vtail_settle_us gate_settle_us supply_end_ma
.endc
