* stability: node admittance at the follower base and at the follower output, LO off
*CORNER*
.param vamp=0 flo=60.5e9 vb={vcc-0.15}
.include lo_input_core.inc
Icp 0 cp dc 0 ac 1
Icn 0 cn dc 0 ac 1
.control
set num_threads=1
op
ac dec 400 1e8 500e9
* common-mode injection at both follower bases
let y=1/v(cp)
let gy=real(y)
let by=imag(y)
meas ac gmin min gy
meas ac f_gmin when gy=gmin
meas ac f_gneg_lo when gy=0 fall=1
meas ac f_gneg_hi when gy=0 rise=1
let zin=v(cp)
meas ac zpeak max mag(zin)
let gf=gy-1/86
meas ac gfol_min min gf
echo "corner @CORNER@"
wrdata stab_@CORNER@_ac.txt gy by mag(zin)
.endc
.end
