* mixer switching quad as the load of one LO output
.subckt mixer_load lo_p lo_n vmix gnd
* switching quad
xm1 if_p lo_p tail_a gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xm2 if_n lo_n tail_a gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xm3 if_p lo_n tail_b gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xm4 if_n lo_p tail_b gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* rf transconductor, 1.3 mA a side at tt: 0.14 mA in the diode, mirrored 8 to 1
xm5 tail_a rf_bias gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
xm6 tail_b rf_bias gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
xrb vmix rf_bias gnd rppd w=1u l=20u
xmb rf_bias rf_bias gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* if loads, about 230 ohm, which leaves 0.55 V across the quad at tt
xr1 vmix if_p gnd rppd w=2u l=1.5u
xr2 vmix if_n gnd rppd w=2u l=1.5u
.ends mixer_load
