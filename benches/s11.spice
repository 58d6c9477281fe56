cauquad differential input return loss
* the source is the harness's 2 x 50 ohm, so s11 = 2 vin / vsource - 1
.param f_lo=60.5e9 lo_amp=0 t_ramp=100p lo_ac=0.5 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
save v(lo_p) v(lo_n) v(source_p) v(source_n)
ac lin 15 57e9 64e9
let s11 = 2 * (v(lo_p) - v(lo_n)) / (v(source_p) - v(source_n)) - 1
let s11_db = db(s11)
meas ac s11_max_db max s11_db
.endc
