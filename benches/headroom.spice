cauquad headroom of every sink, tail and bias feed with the lo running
* least drain-source voltage over the last 0.8 ns of a 60.5 GHz run, and the least
* source-drain voltage of the lo_bias pmos sources that feed the base bias shunts
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
save v(vcc) v(xdut.xinput.sink) v(xdut.xinput.sink_p) v(xdut.xinput.sink_n) v(xdut.xbuf_i.sink) v(xdut.xbuf_q.sink) v(xdut.xbias.in_top) v(xdut.xbias.buf_top) v(xdut.xbias.pgate)
tran 0.2p 2n
let input_tail = v(xdut.xinput.sink)
let follower_sinks = min(v(xdut.xinput.sink_p), v(xdut.xinput.sink_n))
let buffer_tails = min(v(xdut.xbuf_i.sink), v(xdut.xbuf_q.sink))
let feed_in = v(vcc) - v(xdut.xbias.in_top)
let feed_buf = v(vcc) - v(xdut.xbias.buf_top)
let feed_diode = v(vcc) - v(xdut.xbias.pgate)
meas tran input_tail_v min input_tail from=1.2n to=2n
meas tran follower_sinks_v min follower_sinks from=1.2n to=2n
meas tran buffer_tails_v min buffer_tails from=1.2n to=2n
meas tran bias_feed_in_v min feed_in from=1.2n to=2n
meas tran bias_feed_buf_v min feed_buf from=1.2n to=2n
meas tran bias_diode_v max feed_diode from=1.2n to=2n
.endc
