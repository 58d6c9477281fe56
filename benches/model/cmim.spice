cauquad model block run: one cap_cmim of a filter size, 60.5 GHz admittances
* header is the run's own, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.param device_w=5u device_l=5u

* the held end's current is the series current; the rest goes to the substrate
vdrive a 0 dc 0.1 ac 1
vheld b 0 dc 0
xdevice a b cap_cmim w={device_w} l={device_l}

.control
op
wrdata dc.txt i(vdrive) i(vheld)
ac lin 1 60.5e9 60.5e9
wrdata ac.txt i(vdrive) i(vheld)
.endc
.end
