* tail current and pair Vbc margin versus vb_in, LO off (DC) - window for the lo_bias output
*CORNER*
.param vamp=0 flo=60.5e9 vb=1.2
.include lo_input_core_tailprobe.inc
.control
set num_threads=1
dc vvb 1.05 1.35 0.05
let itail=i(vtp)*1000
let vtd=v(td)
print itail vtd -i(vcc)*1000
echo "corner @CORNER@"
.endc
.end
