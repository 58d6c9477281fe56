cauquad supply rejection with the lo off and on
* lo off: the small-signal transfer from vcc to each differential output, 1 kHz to 200 MHz
* lo on, slow ripple: the output phasors at vdd and at vdd + 10 mV, each from its own operating
* point. Half the phasor change per volt is each sideband at lo +- ripple relative to the ripple.
* lo on, tones: 5 mV at 100 and 200 MHz on vcc together, once with each sign. Half the difference
* of the two runs drops the drift after the lo onset and the even-order products. The tones start
* as cosines and stay below 1 mV until 0.6 ns, so the mean of the two runs is also the vdd run of
* the slow ripple.
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=1 ripple=0 t_power=0
* step and windows set by make convergence
.param t_step=0.2p t_settle=0.3n t_slow=0.5n t_tone=1n t_stop=3.5n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_slow={t_slow}
.csparam t_tone={t_tone}
.csparam t_stop={t_stop}
.include harness.spice

.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(vcc)
ac dec 20 1k 200meg
let gain_i = db(v(lo_i_p) - v(lo_i_n))
let gain_q = db(v(lo_q_p) - v(lo_q_n))
meas ac worst_i max gain_i
meas ac worst_q max gain_q
let psr_direct_i_db = -worst_i
let psr_direct_q_db = -worst_q
print psr_direct_i_db psr_direct_q_db

alterparam dvcc = 0.01
reset
tran $&t_step $&t_slow
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_high.txt i_out q_out v(vcc)

alterparam dvcc = 0
alterparam ripple_phase = 1.5707963267948966
alterparam ripple = 5e-3
reset
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_plus.txt i_out q_out v(vcc)

alterparam ripple = -5e-3
reset
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_minus.txt i_out q_out v(vcc)
.endc
