cauquad model block run: both lo_buffers as placed, each into a mixer quad, driven at their working inputs
* header, cells, top and placed are the run's own files, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.include cells.spice
.include top.spice
.include placed.spice
.include ../mixer_load.spice
.include window.spice

* each input: a dc level, the fundamental at f_lo and a second harmonic, amplitudes in volts
* and phases in radians
.param f_lo=60.5e9
.param level_i_p=0.45 amplitude_i_p=0 phase_i_p=0 second_i_p=0 second_phase_i_p=0
.param level_i_n=0.45 amplitude_i_n=0 phase_i_n=0 second_i_n=0 second_phase_i_n=0
.param level_q_p=0.45 amplitude_q_p=0 phase_q_p=0 second_q_p=0 second_phase_q_p=0
.param level_q_n=0.45 amplitude_q_n=0 phase_q_n=0 second_q_n=0 second_phase_q_n=0

* supplies and reference
vcc vcc 0 dc {vdd}
vmix vmix 0 dc {vdd}
iref vcc ref dc 100u

* the inputs rise over 100 ps
bvi_p fi_p 0 v = level_i_p + (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * (amplitude_i_p * cos(2 * pi * f_lo * time + phase_i_p) + second_i_p * cos(4 * pi * f_lo * time + second_phase_i_p))
bvi_n fi_n 0 v = level_i_n + (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * (amplitude_i_n * cos(2 * pi * f_lo * time + phase_i_n) + second_i_n * cos(4 * pi * f_lo * time + second_phase_i_n))
bvq_p fq_p 0 v = level_q_p + (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * (amplitude_q_p * cos(2 * pi * f_lo * time + phase_q_p) + second_q_p * cos(4 * pi * f_lo * time + second_phase_q_p))
bvq_n fq_n 0 v = level_q_n + (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * (amplitude_q_n * cos(2 * pi * f_lo * time + phase_q_n) + second_q_n * cos(4 * pi * f_lo * time + second_phase_q_n))
xdut vcc 0 ref fi_p fi_n fq_p fq_n out_i_p out_i_n out_q_p out_q_n placed_buffers
xmix_i out_i_p out_i_n vmix 0 mixer_load
xmix_q out_q_p out_q_n vmix 0 mixer_load

.control
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
tran $&block_step $&block_stop
wrdata outputs v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.endc
.end
