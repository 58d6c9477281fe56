* two-stage type-a polyphase filter, form II, with L-compensated outer branches
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 44 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* 100 ohm at typical: 7 ohm/sq over 13.26/1.01 squares plus both heads, w = 1 um for width matching
xr1a m0 in_p gnd rsil w=1u l=13.26u
xr1b m1 in_p gnd rsil w=1u l=13.26u
xr1c m2 in_n gnd rsil w=1u l=13.26u
xr1d m3 in_n gnd rsil w=1u l=13.26u
* C1 = 36.2 fF, 1/(2 pi 44 GHz 100 ohm), at 1.5 fF/um2 plus 40 aF/um of edge
* the input takes the top plate, which feeds the crossing segment of the other side
xc1b in_p m1 cap_cmim w=4.86u l=4.86u
xc1d in_n m3 cap_cmim w=4.86u l=4.86u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 34.5 fF, wk = 2 pi 75 GHz
* for 6.1 pH, the drawn 14.0 um of 3 um TopMetal2 that crosses from the other input
* w and l differ by one 5 nm step, the nearest the grid comes to that value
xc1a in_n m0 cap_cmim w=4.74u l=4.745u
xc1c in_p m2 cap_cmim w=4.74u l=4.745u

* stage 2, pole 80 GHz
xr2a i_p m0 gnd rsil w=1u l=13.26u
xr2b q_p m1 gnd rsil w=1u l=13.26u
xr2c i_n m2 gnd rsil w=1u l=13.26u
xr2d q_n m3 gnd rsil w=1u l=13.26u
* C2 = 19.9 fF; the output takes the bottom plate, as in the outer branches, to load I and Q alike
xc2b m0 q_p cap_cmim w=3.59u l=3.59u
xc2d m2 q_n cap_cmim w=3.59u l=3.59u
* outer branches: Cn2 = 19.4 fF, wk = 2 pi 60 GHz, for 9.5 pH (19.3 um of 3 um TopMetal2)
xc2a m3 i_p cap_cmim w=3.54u l=3.545u
xc2c m1 i_n cap_cmim w=3.54u l=3.545u

* dummies at the row ends
xrd1 gnd gnd gnd rsil w=1u l=13.26u
xrd2 gnd gnd gnd rsil w=1u l=13.26u
xcd1 gnd gnd cap_cmim w=4.86u l=4.86u
xcd2 gnd gnd cap_cmim w=4.86u l=4.86u
.ends ppf_core
