cauquad model block run: lo_input and lo_bias as placed, filter inputs open
* header, cells, top and placed are the run's own files, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.include cells.spice
.include top.spice
.include placed.spice
.include window.spice
.param f_lo=60.5e9 lo_amp=0 lo_ac=0 out_p_ac=0 out_n_ac=0

* supply and reference
vcc vcc 0 dc {vdd}
iref vcc ref dc 100u

* lo source, 2 x 50 ohm at 0 V common mode, rising over 100 ps
blo_p source_p 0 v = lo_amp * (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * sin(2 * pi * f_lo * time)
blo_n source_n 0 v = -lo_amp * (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * sin(2 * pi * f_lo * time)
vac_p source_p feed_p dc 0 ac {lo_ac}
vac_n source_n feed_n dc 0 ac {-lo_ac}
rsource_p feed_p lo_p 50
rsource_n feed_n lo_n 50

* the filter inputs, open but for a test current at each
xdut vcc 0 ref lo_p lo_n out_p out_n placed_input
iout_p 0 out_p dc 0 ac {out_p_ac}
iout_n 0 out_n dc 0 ac {out_n_ac}

.control
* dc level of the filter inputs
op
print v(out_p) v(out_n) > level.txt

* output impedance, one column a driven output
alterparam out_p_ac = 1
reset
ac lin 15 57e9 64e9
wrdata impedance_p.txt v(out_p) v(out_n)
alterparam out_p_ac = 0
alterparam out_n_ac = 1
reset
ac lin 15 57e9 64e9
wrdata impedance_n.txt v(out_p) v(out_n)

* differential noise at the open outputs
alterparam out_n_ac = 0
alterparam lo_ac = 0.5
reset
noise v(out_p, out_n) vac_p lin 1 60.5e9 60.5e9
print onoise_spectrum > noise.txt

* open-circuit drive with the lo at -5 dBm
setplot const
alterparam lo_ac = 0
alterparam lo_amp = 0.2515
save v(out_p) v(out_n)
foreach frequency 57e9 60.5e9 64e9
  alterparam f_lo = $frequency
  reset
  tran $&block_step $&block_stop
  wrdata drive_$frequency v(out_p) v(out_n)
end
.endc
.end
