cauquad model block run: both lo_buffers and lo_bias as placed, each into a mixer quad, driven at each input in turn
* header, cells, top and placed are the run's own files, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.include cells.spice
.include top.spice
.include placed.spice
.include ../mixer_load.spice
* level is the dc level of the filter outputs, that of the input stage's outputs
.param level=0.45 drive_p=0 drive_n=0

* supplies and reference
vcc vcc 0 dc {vdd}
vmix vmix 0 dc {vdd}
iref vcc ref dc 100u

* both buffers driven alike, at in_p or at in_n
vi_p fi_p 0 dc {level} ac {drive_p}
vi_n fi_n 0 dc {level} ac {drive_n}
vq_p fq_p 0 dc {level} ac {drive_p}
vq_n fq_n 0 dc {level} ac {drive_n}
xdut vcc 0 ref fi_p fi_n fq_p fq_n out_i_p out_i_n out_q_p out_q_n placed_buffers
xmix_i out_i_p out_i_n vmix 0 mixer_load
xmix_q out_q_p out_q_n vmix 0 mixer_load

.control
* input admittance and gain row, one column a driven input
alterparam drive_p = 1
reset
ac lin 15 57e9 64e9
wrdata driven_p.txt i(vi_p) i(vi_n) i(vq_p) i(vq_n) v(out_i_p, out_i_n) v(out_q_p, out_q_n)
alterparam drive_p = 0
alterparam drive_n = 1
reset
ac lin 15 57e9 64e9
wrdata driven_n.txt i(vi_p) i(vi_n) i(vq_p) i(vq_n) v(out_i_p, out_i_n) v(out_q_p, out_q_n)

* each buffer's own output noise with its inputs held
noise v(out_i_p, out_i_n) vi_n lin 1 60.5e9 60.5e9
print onoise_spectrum > noise_i.txt
noise v(out_q_p, out_q_n) vq_n lin 1 60.5e9 60.5e9
print onoise_spectrum > noise_q.txt
.endc
.end
