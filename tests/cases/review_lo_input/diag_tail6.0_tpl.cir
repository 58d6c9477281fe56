* lo_input transient at 60.5 GHz, -5 dBm, follower current and swing
*CORNER*
.param vamp=0.2515 flo=60.5e9 vb={vcc-0.15}
.include diag_tail6.0.inc
.control
set num_threads=1
tran 0.2p 200p 0 0.2p
let ifol=i(vpp)
meas tran ibr_min min i(vbp) from=117p to=200p
meas tran ibr_max max i(vbp) from=117p to=200p
meas tran ifol_min min i(vpp) from=117p to=200p
meas tran ifol_max max i(vpp) from=117p to=200p
meas tran ifol_avg avg i(vpp) from=117p to=200p
let vout=v(op)-v(on)
meas tran vout_max max vout from=117p to=200p
meas tran vout_min min vout from=117p to=200p
let vi=v(o1)-v(o3)
let vq=v(o2)-v(o4)
meas tran vi_max max vi from=117p to=200p
meas tran vq_max max vq from=117p to=200p
let vbc=v(bp)-v(cn)
meas tran vbc_max max vbc from=117p to=200p
meas tran vtd_min min v(td) from=117p to=200p
meas tran vsd_min min v(sdp) from=117p to=200p
meas tran vop_min min v(op) from=117p to=200p
echo "corner @CORNER@"
.endc
.end
