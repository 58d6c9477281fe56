* a shortened ppf_core as signoff extract writes it, for the segment insertion tests
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd
X0 m3 in_n cap_cmim l=6.09u w=4.86u
X3 m2 in_p cap_cmim l=5.935u w=4.775u
X5 i_p m3 cap_cmim l=3.545u w=3.54u
X6 in_p m0 gnd rsil l=11.36u w=1u
X14 i_n m1 cap_cmim l=3.545u w=3.54u
X15 m0 in_n cap_cmim l=5.935u
+ w=4.775u
Cw0 gnd i_n 1.4e-15
Cw1 in_n m0 5.5e-16
.ends ppf_core
