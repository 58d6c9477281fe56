* three-stage type-a polyphase filter, form II, with L-compensated outer branches
* a first sizing: about 100 ohm a stage with poles near 41, 59.5 and 88 GHz at nominal RC
.subckt ppf3_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 41 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* 100 ohm at typical: 7 ohm/sq over 13.26/1.01 squares plus 8.1 ohm of heads, w = 1 um for width matching
xr1a m0 in_p gnd rsil w=1u l=13.26u
xr1b m1 in_p gnd rsil w=1u l=13.26u
xr1c m2 in_n gnd rsil w=1u l=13.26u
xr1d m3 in_n gnd rsil w=1u l=13.26u
* C1 = 38.8 fF at 1.5 fF/um2 plus 40 aF/um of edge, 3.7 um wide so that the column beside the axis
* holds both the input's tab and the stack of its filter node
* the driven input takes the bottom plate, so the filter node sees only the small top plate
xc1b m1 in_p cap_cmim w=3.7u l=6.845u
xc1d m3 in_n cap_cmim w=3.7u l=6.845u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 34.7 fF, wk = 2 pi 60.5 GHz, for the 21.3 pH of the drawn
* path, over the 10 pH bound (listed)
xc1a m0 in_n cap_cmim w=3.0u l=7.52u
xc1c m2 in_p cap_cmim w=3.0u l=7.52u

* stage 2, pole 59.5 GHz
xr2a n0 m0 gnd rsil w=1u l=13.26u
xr2b n1 m1 gnd rsil w=1u l=13.26u
xr2c n2 m2 gnd rsil w=1u l=13.26u
xr2d n3 m3 gnd rsil w=1u l=13.26u
* C2 = 26.8 fF; the filter nodes m take the top plates, which the bars over the row reach
xc2b m0 n1 cap_cmim w=3.7u l=4.7u
xc2d m2 n3 cap_cmim w=3.7u l=4.7u
* outer branches: Cn2 = 24.4 fF for the 24.9 pH of the drawn path at 60.5 GHz
xc2a m3 n0 cap_cmim w=2.0u l=7.87u
xc2c m1 n2 cap_cmim w=2.0u l=7.87u

* stage 3, pole 88 GHz
xr3a i_p n0 gnd rsil w=1u l=13.26u
xr3b q_p n1 gnd rsil w=1u l=13.26u
xr3c i_n n2 gnd rsil w=1u l=13.26u
xr3d q_n n3 gnd rsil w=1u l=13.26u
* C3 = 18.1 fF; the outputs take the top plates, alike for I and Q
xc3b q_p n0 cap_cmim w=3.7u l=3.16u
xc3d q_n n2 cap_cmim w=3.7u l=3.16u
* outer branches: Cn3 = 17.2 fF for the 20.7 pH of the drawn path at 60.5 GHz
xc3a i_p n3 cap_cmim w=3.7u l=2.995u
xc3c i_n n1 cap_cmim w=3.7u l=2.995u

* dummies at the row ends, each the size of its neighbour
xrd1 gnd gnd gnd rsil w=1u l=13.26u
xrd2 gnd gnd gnd rsil w=1u l=13.26u
xcd1 gnd gnd cap_cmim w=3.7u l=3.16u
xcd2 gnd gnd cap_cmim w=3.7u l=3.16u
.ends ppf3_core
