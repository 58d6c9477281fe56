cauquad buffer output noise floor, an estimate from .noise
* ngspice has no periodic noise analysis, so the floor is estimated: the output noise at 60.5 GHz
* is taken at the operating point with the lo off, and set against the carrier of a transient run
.options sparse
.param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0.5 dvcc=0 vcc_ac=0 ripple=0 t_power=0
* step and window set by make convergence
.param t_step=0.25p t_settle=0.4n t_stop=0.8n
.csparam t_step={t_step}
.csparam t_settle={t_settle}
.csparam t_stop={t_stop}
.include harness.spice

.control
noise v(lo_i_p, lo_i_n) vac_p lin 1 60.5e9 60.5e9
setplot noise1
let density = onoise_spectrum

save v(lo_i_p) v(lo_i_n)
tran $&t_step $&t_stop
let i_out = v(lo_i_p) - v(lo_i_n)
meas tran carrier_pp pp i_out from=$&t_settle to=$&t_stop
let floor_dbc_hz = db(noise1.density) - db(carrier_pp / 2 / sqrt(2))
print floor_dbc_hz
.endc
