* mirror sizing check: tail L=2u and follower sink L=1.5u from an L=0.5u reference diode
*CORNER*
.param wref=9.8u
Vdd vdd 0 {vcc}
Iref vdd vtail 100u
xref vtail vtail 0 0 sg13_lv_nmos w={wref} l=0.5u ng=2
* tail (drain node vd1 swept) and one follower sink
Vd1 d1 0 0.3
xtail d1 vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64
Vd2 d2 0 0.3
xsink d2 vtail 0 0 sg13_lv_nmos w=888u l=1.5u ng=74
.control
set num_threads=1
op
let it=-i(vd1)
let is=-i(vd2)
print v(vtail) it is
dc vd1 0.02 0.6 0.01
let itail=-i(vd1)
let rel=itail/itail[58]
print itail[8] itail[13] itail[18] itail[28] itail[58] rel[8] rel[13] rel[18] rel[28]
meas dc vk95 when rel=0.95
meas dc vk90 when rel=0.90
.endc
.end
