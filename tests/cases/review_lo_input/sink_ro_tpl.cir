* follower sink output conductance: new L=1.5u W=888u versus old L=0.5u (W set for the same current)
*CORNER*
Vdd vdd 0 {vcc}
Iref vdd vtail 100u
xref vtail vtail 0 0 sg13_lv_nmos w=9.8u l=0.5u ng=2
Vd1 d1 0 0.45
xsink d1 vtail 0 0 sg13_lv_nmos w=888u l=1.5u ng=74
Vd2 d2 0 0.45
xold d2 vtail 0 0 sg13_lv_nmos w=560u l=0.5u ng=74
.control
set num_threads=1
dc vd1 0.40 0.50 0.01
let gds1=deriv(-i(vd1))
print -i(vd1)[5] gds1[5] 1/gds1[5]
dc vd2 0.40 0.50 0.01
let gds2=deriv(-i(vd2))
print -i(vd2)[5] gds2[5] 1/gds2[5]
.endc
.end
