* lo_bias PMOS feed W=960u L=1u: weak inversion check and output conductance at 0.15 V headroom
*CORNER*
Vs s 0 {vcc}
Vg s g 0.3
Vd d 0 {vcc-0.15}
xp d g s s sg13_lv_pmos w=960u l=1u ng=48
.control
set num_threads=1
dc vg 0.2 0.6 0.005
let id=-i(vd)
let gmid=deriv(id)/id
meas dc id_at_gmid20 find id when gmid=20
meas dc id_at_gmid15 find id when gmid=15
meas dc vsg_at_gmid20 when gmid=20
echo "corner @CORNER@"
.endc
.end
