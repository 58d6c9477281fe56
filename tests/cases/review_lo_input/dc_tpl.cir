* lo_input DC headroom versus vb_in, LO off
*CORNER*
.param vamp=0 flo=60.5e9 vb=1.05
.include lo_input_core.inc
.control
set num_threads=1
op
let itail=-i(vpp)*0
print @CORNER@
print v(vtail) v(vsg) v(cp) v(et) v(td) v(op) v(sdp)
print i(vpp) i(vcc)
dc vvb 0.95 1.25 0.05
print v(td) v(cp) v(op) v(sdp) i(vpp) i(vcc)
.endc
.end
