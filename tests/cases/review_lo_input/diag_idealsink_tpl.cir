* 10 mV 200 MHz VCC ripple with the LO on (60.4 GHz); kfeed = share of the ripple that the PMOS feed passes to vb_in
* writes the differential follower output for ripple_fft.py (sidebands at 60.2/60.6 GHz)
*CORNER*
.param vamp=0.2515 flo=60.4e9 vb={vcc-0.15} kfeed=0 kvcc=1
.include diag_idealsink.inc
.control
set num_threads=1
tran 0.1p 11n 6n 0.2p
linearize v(op) v(on)
let vout=v(op)-v(on)
wrdata ripple_@CORNER@_diag_idealsink.txt vout
echo "corner @CORNER@ kfeed 0"
.endc
.end
