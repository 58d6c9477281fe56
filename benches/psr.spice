cauquad supply rejection with the lo off and on
* lo off: the small-signal transfer from vcc to each differential output, 1 kHz to 200 MHz
* lo on, slow ripple: the output phasors at vdd and at vdd + 10 mV, each from its own operating
* point. Half the phasor change per volt is each sideband at lo +- ripple relative to the ripple.
* lo on, ripple tones: 5 mV at 100 MHz and at 200 MHz on vcc together, with 10 ns after 2 ns of
* settling, so that the lo, the tones and every sideband fill whole periods of the window.
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=1 ripple=0 t_power=0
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

tran 0.2p 2n
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_low.txt i_out q_out v(vcc)

alterparam dvcc = 0.01
reset
tran 0.2p 2n
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_high.txt i_out q_out v(vcc)

alterparam dvcc = 0
alterparam ripple = 5e-3
reset
tran 0.2p 12n
let i_out = v(lo_i_p) - v(lo_i_n)
let q_out = v(lo_q_p) - v(lo_q_n)
wrdata psr_lo_tones.txt i_out q_out v(vcc)
.endc
