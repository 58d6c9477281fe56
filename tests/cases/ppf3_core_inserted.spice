* a three-stage ppf3_core in the form that signoff extract and the segment insertion write, for the model's reading tests
.subckt ppf3_core in_p in_n i_p i_n q_p q_n gnd
X0 in_n m2 gnd rsil l=11u w=1u
X1 n0 i_p gnd rsil l=13u w=1u
X2 m0 segment_xc1a cap_cmim l=5.9u w=4.7u
X3 m1 n1 gnd rsil l=12u w=1u
X4 n1 m0 cap_cmim l=4.6u w=4.6u
X5 in_p m1 gnd rsil l=11u w=1u
X6 i_p segment_xc3a cap_cmim l=3.4u w=3.4u
X7 m3 in_n cap_cmim l=6u w=4.8u
X8 m2 n2 gnd rsil l=12u
+ w=1u
X9 gnd gnd gnd rsil l=13u w=1u
X10 n2 segment_xc2c cap_cmim l=4.5u w=4.5u
X11 q_p n0 cap_cmim l=3.5u w=3.5u
X12 m2 segment_xc1c cap_cmim l=5.9u w=4.7u
X13 n3 q_n gnd rsil l=13u w=1u
X14 m1 in_p cap_cmim l=6u w=4.8u
X15 in_n m3 gnd rsil l=11u w=1u
X16 n0 segment_xc2a cap_cmim l=4.5u w=4.5u
X17 m3 n3 gnd rsil l=12u w=1u
X18 i_n segment_xc3c cap_cmim l=3.4u w=3.4u
X19 n1 q_p gnd rsil l=13u w=1u
X20 q_n n2 cap_cmim l=3.5u w=3.5u
X21 in_p m0 gnd rsil l=11u w=1u
X22 n3 m2 cap_cmim l=4.6u w=4.6u
X23 m0 n0 gnd rsil l=12u w=1u
X24 n2 i_n gnd rsil l=13u w=1u
X25 gnd gnd cap_cmim l=4.8u w=4.8u
Cw0 gnd m1 5.2e-15
Cw1 gnd n2 3.1e-15
lsegment_xc1a in_n segment_xc1a 4.1e-12
lsegment_xc1c in_p segment_xc1c 4.1e-12
lsegment_xc2a m3 segment_xc2a 6.3e-12
lsegment_xc2c m1 segment_xc2c 6.3e-12
lsegment_xc3a n3 segment_xc3a 8.2e-12
lsegment_xc3c n1 segment_xc3c 8.2e-12
.ends ppf3_core
