* power-up: supply, reference current and vb_in ramped in 10 ns, settling of the follower sink current
*CORNER*
.param vamp=0 flo=60.5e9 vb={vcc-0.15}
.include lo_input_core_pwl.inc
.control
set num_threads=1
tran 5n 40u 0 20n
let isnk=i(vbp)
let ifin=isnk[length(isnk)-1]
print ifin
meas tran t90 when isnk=0.9*ifin rise=1
meas tran t99 when isnk=0.99*ifin rise=1
meas tran t999 when isnk=0.999*ifin rise=1
let itail=i(vcc)
echo "corner @CORNER@"
.endc
.end
