* a shortened ppf_core as signoff extract writes it, for the branch insertion tests
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd
X1 m0 q_p cap_cmim l=7.52u w=1.7u
X4 m2 in_p cap_cmim l=7.285u w=3.7u
X7 m0 in_n cap_cmim l=7.285u
+ w=3.7u
X11 m1 i_n cap_cmim l=7.395u w=1.7u
X16 in_p m0 gnd rsil l=11.36u w=1u
X17 m3 i_p cap_cmim l=7.395u w=1.7u
X18 m3 in_n cap_cmim l=7.99u w=3.7u
Cw0 gnd i_n 1.36e-15
Cw33 in_n m0 6.2e-16
.ends ppf_core
