* stability: current kick into the follower bases with LO off, ring-down of the follower outputs
*CORNER*
.param vamp=0 flo=60.5e9 vb={vcc-0.15} lbase=50p
.include diag_lbase.inc
* 1 mA 2 ps kick, differential at cp/cn and common mode at op/on
Ik1 0 cp pulse(0 1m 20p 0.5p 0.5p 2p 1)
Ik2 cn 0 pulse(0 1m 20p 0.5p 0.5p 2p 1)
Ik3 0 op pulse(0 1m 20p 0.5p 0.5p 2p 1)
Ik4 0 on pulse(0 1m 20p 0.5p 0.5p 2p 1)
.control
set num_threads=1
op
let vop0=v(op)
let von0=v(on)
tran 0.2p 1000p 0 0.2p
let dd=v(op)-v(on)
let cm=(v(op)+v(on))/2
meas tran dd_early pp dd from=20p to=120p
meas tran dd_late pp dd from=600p to=1000p
meas tran cm_early pp cm from=20p to=120p
meas tran cm_late pp cm from=600p to=1000p
echo "corner @CORNER@"
.endc
.end
