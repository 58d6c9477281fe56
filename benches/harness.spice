* cauquad between its lo source and two mixer quads
.include ../ip/cauquad.spice
.include ../ip/cauquad3.spice
* ngspice expands both branches of the .if below before it drops one, so both filters must be
* defined. Sign-off replaces the schematic of the filter that the configuration lists with its
* extracted netlist, and the other stays unused.
.include ../ip/ppf_core.spice
.include ../ip/ppf3_core.spice
.include mixer_load.spice

* supplies and reference
vcc supply 0 dc {vdd + dvcc} ac {vcc_ac}
* t_power > 0 starts vcc and the reference at zero and ramps both up linearly over t_power
* ripple_phase = pi/2 gives cos(100 MHz) - cos(200 MHz), which leaves the slow bias nodes no offset
.param ripple_phase=0
bripple vcc supply v = ripple * (sin(2 * pi * 100e6 * time + ripple_phase) + sin(2 * pi * 200e6 * time - ripple_phase)) - (time < t_power ? (vdd + dvcc) * (1 - time / t_power) : 0)
vmix vmix 0 dc {vdd}
biref vcc ref i = 100u * (time < t_power ? time / t_power : 1)

* lo source, 2 x 50 ohm at 0 V common mode
* the amplitude rises over t_ramp with a raised cosine to avoid a start-up step
blo_p drive_p 0 v = lo_amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_lo * time)
blo_n drive_n 0 v = -lo_amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_lo * time)
vac_p drive_p source_p dc 0 ac {lo_ac}
vac_n drive_n source_n dc 0 ac {-lo_ac}
rsource_p source_p lo_p 50
rsource_n source_n lo_n 50

* the variant, from stages in the configuration's [spice] include
.if (stages == 2)
xdut vcc 0 ref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n cauquad
.elseif (stages == 3)
xdut vcc 0 ref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n cauquad3
.endif
xmix_i lo_i_p lo_i_n vmix 0 mixer_load
xmix_q lo_q_p lo_q_n vmix 0 mixer_load

* kick into the filter outputs, zero unless a bench alters kick
* a behavioural source adds no breakpoints, so the other benches keep their time steps
.param kick=0
bkick_i xdut.ppf_i_n xdut.ppf_i_p i = kick * (time > 50p && time < 54p ? 0.5 - 0.5 * cos(2 * pi * (time - 50p) / 4p) : 0)
bkick_q xdut.ppf_q_n xdut.ppf_q_p i = kick * (time > 50p && time < 54p ? 0.5 - 0.5 * cos(2 * pi * (time - 50p) / 4p) : 0)
