* a whole ppf_core in the form that signoff extract and the segment insertion write, for the model's reading tests
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd
X0 in_n m2 gnd rsil l=11.36u w=1u
X1 gnd gnd cap_cmim l=4.86u w=4.86u
X2 m0 segment_xc1a cap_cmim l=5.935u w=4.775u
X3 i_n segment_xc2c cap_cmim l=3.545u w=3.54u
X4 i_p segment_xc2a cap_cmim l=3.545u w=3.54u
X5 in_p m1 gnd rsil l=11.36u w=1u
X6 m2 segment_xc1c cap_cmim l=5.935u w=4.775u
X7 m3 in_n cap_cmim l=6.09u w=4.86u
X8 m1 in_p cap_cmim l=6.09u
+ w=4.86u
X9 m1 q_p gnd rsil l=12.5u w=1u
X10 m0 i_p gnd rsil l=12.5u w=1u
X11 q_p m0 cap_cmim l=3.59u w=3.59u
X12 in_n m3 gnd rsil l=11.36u w=1u
X13 q_n m2 cap_cmim l=3.59u w=3.59u
X14 gnd gnd gnd rsil l=12.5u w=1u
X16 m2 i_n gnd rsil l=12.5u w=1u
X17 m3 q_n gnd rsil l=12.5u w=1u
X18 in_p m0 gnd rsil l=11.36u w=1u
Cw0 gnd i_n 1.4561e-15
Cw1 gnd m1 9.88833e-15
Cw2 in_n net_16_155_15_215 2.475e-17
Cw3 gnd gnd 1e-15
Rfloat0 net_16_155_15_215 0 1e15
lsegment_xc1a in_n segment_xc1a 4.3371e-12
lsegment_xc1c in_p segment_xc1c 4.3371e-12
lsegment_xc2a m3 segment_xc2a 9.5677e-12
lsegment_xc2c m1 segment_xc2c 9.5677e-12
.ends ppf_core
