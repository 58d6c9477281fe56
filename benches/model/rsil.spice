cauquad model block run: one rsil of a filter size, dc resistance and 60.5 GHz admittances
* header is the run's own, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.param device_w=1u device_l=10u

* the held end's current is the series current; the rest goes to the body
vdrive a 0 dc 0.1 ac 1
vheld b 0 dc 0
xdevice a b 0 rsil w={device_w} l={device_l}

.control
op
wrdata dc.txt i(vdrive) i(vheld)
ac lin 1 60.5e9 60.5e9
wrdata ac.txt i(vdrive) i(vheld)
.endc
.end
