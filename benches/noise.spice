cauquad buffer output noise floor, an estimate from .noise
* ngspice has no periodic noise analysis, so the floor is estimated: the output noise at 60.5 GHz
* is taken at the operating point with the lo off, and set against the carrier of a transient run
.options sparse
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0.5 dvcc=0 vcc_ac=0 ripple=0 t_power=0
.include harness.spice

.control
noise v(lo_i_p, lo_i_n) vac_p lin 1 60.5e9 60.5e9
setplot noise1
let density = onoise_spectrum

save v(lo_i_p) v(lo_i_n)
tran 0.2p 2n
let i_out = v(lo_i_p) - v(lo_i_n)
meas tran carrier_pp pp i_out from=1.5n to=2n
let floor_dbc_hz = db(noise1.density) - db(carrier_pp / 2 / sqrt(2))
print floor_dbc_hz
.endc
