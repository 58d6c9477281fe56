* two-stage type-a polyphase filter, form II, with L-compensated outer branches
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 40.5 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* the poles sit at 40.5 and 84 GHz, where the drawn core's lowest IRR over the band and the corners peaks
* R1 is 0.8 and C1 1.25 times the values that set this pole before, since a lower impedance loses less
* signal to the load of the filter nodes
* 86.8 ohm at typical: 7 ohm/sq over 11.36/1.01 squares plus 8.1 ohm of heads, w = 1 um for width matching
xr1a m0 in_p gnd rsil w=1u l=11.36u
xr1b m1 in_p gnd rsil w=1u l=11.36u
xr1c m2 in_n gnd rsil w=1u l=11.36u
xr1d m3 in_n gnd rsil w=1u l=11.36u
* C1 = 45.3 fF at 1.5 fF/um2 plus 40 aF/um of edge, 3.7 um wide so that the column beside the axis
* holds both the input's tab and the stack of its filter node
* the driven input takes the bottom plate, so the filter node sees only the small top plate
xc1b m1 in_p cap_cmim w=3.7u l=7.99u
xc1d m3 in_n cap_cmim w=3.7u l=7.99u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 40.3 fF, wk = 2 pi 85 GHz (make sweep-filter), for the
* 9.65 pH of the drawn path: the bar beside the row, its bottom-plate tabs and vias, and the
* TopMetal1 joint to xc2b
xc1a m0 in_n cap_cmim w=3.7u l=7.1u
xc1c m2 in_p cap_cmim w=3.7u l=7.1u

* stage 2, pole 84 GHz: 94.7 ohm over 12.5/1.01 squares
xr2a i_p m0 gnd rsil w=1u l=12.5u
xr2b q_p m1 gnd rsil w=1u l=12.5u
xr2c i_n m2 gnd rsil w=1u l=12.5u
xr2d q_n m3 gnd rsil w=1u l=12.5u
* C2 = 19.9 fF, 1.7 um wide to keep the columns under the stage 1 bars narrow
* the filter nodes take the top plates, which the bars over the row reach by TopVia2 alone, and the
* outputs the bottom plates, alike for I and Q
xc2b m0 q_p cap_cmim w=1.7u l=7.52u
xc2d m2 q_n cap_cmim w=1.7u l=7.52u
* outer branches: Cn2 = 19.5 fF, wk = 2 pi 70 GHz, for the 5.85 pH of the bar over the row and its vias
xc2a m3 i_p cap_cmim w=1.7u l=7.355u
xc2c m1 i_n cap_cmim w=1.7u l=7.355u

* dummies at the row ends, each the size of its neighbour
xrd1 gnd gnd gnd rsil w=1u l=12.5u
xrd2 gnd gnd gnd rsil w=1u l=12.5u
xcd1 gnd gnd cap_cmim w=1.7u l=7.52u
xcd2 gnd gnd cap_cmim w=1.7u l=7.52u
.ends ppf_core
