cauquad model block run: 200 copies of one rsil of a filter size, each with its own mismatch draw
* header is the run's seeded one, which cauquad/blocks.py fills in
.include header.spice
.options sparse
.param device_w=1u device_l=10u

* one copy; the held end's current is the series current, the rest goes to the body
.subckt copy
vdrive a 0 dc 0.1 ac 1
vheld b 0 dc 0
xdevice a b 0 rsil w={device_w} l={device_l}
.ends copy

.subckt ten
x0 copy
x1 copy
x2 copy
x3 copy
x4 copy
x5 copy
x6 copy
x7 copy
x8 copy
x9 copy
.ends ten

x0 ten
x1 ten
x2 ten
x3 ten
x4 ten
x5 ten
x6 ten
x7 ten
x8 ten
x9 ten
x10 ten
x11 ten
x12 ten
x13 ten
x14 ten
x15 ten
x16 ten
x17 ten
x18 ten
x19 ten

.control
* one row a copy
set appendwrite
op
foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  foreach copy 0 1 2 3 4 5 6 7 8 9
    wrdata dc.txt i(v.x{$group}.x{$copy}.vdrive) i(v.x{$group}.x{$copy}.vheld)
  end
end
ac lin 1 60.5e9 60.5e9
foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  foreach copy 0 1 2 3 4 5 6 7 8 9
    wrdata ac.txt i(v.x{$group}.x{$copy}.vdrive) i(v.x{$group}.x{$copy}.vheld)
  end
end
.endc
.end
