* two-stage type-a polyphase filter, form II, with L-compensated outer branches
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 40.5 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* the poles sit at 40.5 and 84 GHz, where the drawn core's lowest IRR over the band and the three corners peaks
* R1 is 0.8 and C1 1.25 times the values that set this pole before, since a lower impedance loses less
* signal to the load of the filter nodes
* 86.8 ohm at typical: 7 ohm/sq over 11.36/1.01 squares plus 8.1 ohm of heads, w = 1 um for width matching
xr1a m0 in_p gnd rsil w=1u l=11.36u
xr1b m1 in_p gnd rsil w=1u l=11.36u
xr1c m2 in_n gnd rsil w=1u l=11.36u
xr1d m3 in_n gnd rsil w=1u l=11.36u
* C1 = 45.3 fF at 1.5 fF/um2 plus 40 aF/um of edge; the extra area goes into l, which leaves the
* column widths and so the segment lengths as they were
* the driven input takes the bottom plate, so the filter node sees only the small top plate
xc1b m1 in_p cap_cmim w=4.86u l=6.09u
xc1d m3 in_n cap_cmim w=4.86u l=6.09u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 43.4 fF, wk = 2 pi 75 GHz
* for 4.3 pH, the drawn 10.9 um of 3 um TopMetal2 that crosses from the other input
xc1a m0 in_n cap_cmim w=4.775u l=5.935u
xc1c m2 in_p cap_cmim w=4.775u l=5.935u

* stage 2, pole 84 GHz: 94.7 ohm over 12.5/1.01 squares
xr2a i_p m0 gnd rsil w=1u l=12.5u
xr2b q_p m1 gnd rsil w=1u l=12.5u
xr2c i_n m2 gnd rsil w=1u l=12.5u
xr2d q_n m3 gnd rsil w=1u l=12.5u
* C2 = 19.9 fF; the output takes the top plate, as in the outer branches, to load I and Q alike
xc2b q_p m0 cap_cmim w=3.59u l=3.59u
xc2d q_n m2 cap_cmim w=3.59u l=3.59u
* outer branches: Cn2 = 19.4 fF, wk = 2 pi 60 GHz, for 9.6 pH (19.4 um of 3 um TopMetal2)
xc2a i_p m3 cap_cmim w=3.54u l=3.545u
xc2c i_n m1 cap_cmim w=3.54u l=3.545u

* dummies at the row ends, each the size of its neighbour
xrd1 gnd gnd gnd rsil w=1u l=12.5u
xrd2 gnd gnd gnd rsil w=1u l=12.5u
xcd1 gnd gnd cap_cmim w=4.86u l=4.86u
xcd2 gnd gnd cap_cmim w=4.86u l=4.86u
.ends ppf_core
