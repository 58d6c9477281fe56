cauquad thermal noise of the kit's poly resistors in .noise
* each resistor is fed by an ac current source, so v(out)/i is its resistance, and its
* output noise density is compared with the thermal noise 4 k T R of that resistance.
* Their far ends sit on vcc, as the collector loads do.
.options sparse
vcc vcc 0 dc {vdd}
iin_sil 0 out_sil dc 0 ac 1
xr_sil out_sil vcc 0 rsil w=1u l=13.26u
iin_ppd 0 out_ppd dc 0 ac 1
xr_ppd out_ppd vcc 0 rppd w=1u l=1u

.control
ac lin 1 1e9 1e9
let rsil_ohm = mag(v(out_sil))
let rppd_ohm = mag(v(out_ppd))
let thermal = 4 * 1.380649e-23 * (273.15 + $temp)
print rsil_ohm rppd_ohm

noise v(out_sil) iin_sil lin 1 1e9 1e9
let rsil_noise_nv = 1e9 * onoise_spectrum
let rsil_ratio = onoise_spectrum / sqrt(ac1.thermal * ac1.rsil_ohm)
print rsil_noise_nv rsil_ratio

noise v(out_ppd) iin_ppd lin 1 1e9 1e9
let rppd_noise_nv = 1e9 * onoise_spectrum
let rppd_ratio = onoise_spectrum / sqrt(ac1.thermal * ac1.rppd_ohm)
print rppd_noise_nv rppd_ratio
.endc
