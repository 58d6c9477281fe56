lo_buffer alone between a 100 ohm source and a mixer quad
.param f_lo=60.5e9 lo_amp=0.125 t_ramp=100p
.include ../benches/mixer_load.spice

vcc vcc 0 dc {vdd}
vmix vmix 0 dc {vdd}
iref vcc ref dc 100u
xbias vcc 0 ref vtail vb_in vb_buf lo_bias

* 500 mVpp differential open circuit from 2 x 50 ohm, about the filter output level
blo_p drive_p 0 v = lo_amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_lo * time)
blo_n drive_n 0 v = -lo_amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_lo * time)
vac_p drive_p source_p dc 0 ac 0.5
vac_n drive_n source_n dc 0 ac -0.5
rsource_p source_p feed_p 50
rsource_n source_n feed_n 50
vsense_p feed_p in_p dc 0
vsense_n feed_n in_n dc 0

xdut vcc 0 in_p in_n vb_buf vtail out_p out_n lo_buffer
xtank_p vcc 0 out_p lo_tank
xtank_n vcc 0 out_n lo_tank
xmix out_p out_n vmix 0 mixer_load

.control
save v(in_p) v(in_n) i(vsense_p) i(vsense_n) v(drive_p) v(drive_n) v(out_p) v(out_n)
ac lin 1 60.5e9 60.5e9
let cin_p_ff = 1e15 * imag(i(vsense_p) / v(in_p)) / (2 * pi * 60.5e9)
let cin_n_ff = 1e15 * imag(i(vsense_n) / v(in_n)) / (2 * pi * 60.5e9)
print cin_p_ff cin_n_ff

tran 0.2p 2n
let source = v(drive_p) - v(drive_n)
let output = v(out_p) - v(out_n)
wrdata buffer.txt source output
.endc
