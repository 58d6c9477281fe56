* sink branch impedance (tank + sink drain) and node impedances, LO off
*CORNER*
.param vamp=0 flo=60.5e9 vb={vcc-0.15}
.include lo_input_core.inc
* common-mode AC test current into both follower outputs, then into both pair collectors
Iop 0 op dc 0 ac 1
Ion 0 on dc 0 ac 1
Icp 0 cp dc 0 ac 0
Icn 0 cn dc 0 ac 0
.control
set num_threads=1
op
ac lin 2991 1e9 300e9
let zbr=v(op)/i(vbp)
let zt=v(op)
let mz=mag(zbr)
meas ac f0_branch when vp(zbr)=0 fall=1 from=30e9
meas ac fz_branch when vp(zbr)=0 rise=1 from=5e9 to=40e9
meas ac zbr_at57 find mz at=57e9
meas ac zbr_at605 find mz at=60.5e9
meas ac zbr_at64 find mz at=64e9
meas ac zbr_at121 find mz at=121e9
meas ac zbrmax max mz from=40e9 to=90e9
meas ac zbrmin_lo min mz from=5e9 to=40e9
let ph=180/pi*vp(zbr)
meas ac ph57 find ph at=57e9
meas ac ph64 find ph at=64e9
echo "corner @CORNER@"
.endc
.end
