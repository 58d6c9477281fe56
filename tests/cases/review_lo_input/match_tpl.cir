* differential input return loss of lo_input (rsil termination, pair, 20 fF pad estimate)
*CORNER*
.param vamp=0 flo=60.5e9 vb={vcc-0.15}
.include lo_input_core.inc
.control
set num_threads=1
alter vsp ac = 0.5
alter vsn ac = -0.5
op
ac lin 8 57e9 64e9
let vd=v(pinp)-v(pinn)
let id=(v(sp)-v(pinp))/50
let zin=vd/id
let s11=db((zin-100)/(zin+100))
meas ac s11_57 find s11 at=57e9
meas ac s11_64 find s11 at=64e9
meas ac s11_max max s11
meas ac rin60 find real(zin) at=60e9
meas ac xin60 find imag(zin) at=60e9
echo "corner @CORNER@"
.endc
.end
