* a shortened ppf_core as signoff extract writes it, for the segment insertion tests
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd
X0 in_n m3 cap_cmim l=4.86u w=4.86u
X3 in_p m2 cap_cmim l=4.745u w=4.74u
X5 m3 i_p cap_cmim l=3.545u w=3.54u
X6 in_p m0 gnd rsil l=13.26u w=1u
X14 m1 i_n cap_cmim l=3.545u w=3.54u
X15 in_n m0 cap_cmim l=4.745u
+ w=4.74u
Cw0 gnd i_n 5e-15
Cw1 in_n m0 1e-16
.ends ppf_core
