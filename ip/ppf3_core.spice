* three-stage type-a polyphase filter, form II, with L-compensated outer branches
.subckt ppf3_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 41 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* 100 ohm at typical: 7 ohm/sq over 13.26/1.01 squares plus 8.1 ohm of heads
xr1a m0 in_p gnd rsil w=1u l=13.26u
xr1b m1 in_p gnd rsil w=1u l=13.26u
xr1c m2 in_n gnd rsil w=1u l=13.26u
xr1d m3 in_n gnd rsil w=1u l=13.26u
* C1 = 38.8 fF at 1.5 fF/um2 plus 40 aF/um of edge; the driven input takes the bottom plate
xc1b m1 in_p cap_cmim w=5.035u l=5.035u
xc1d m3 in_n cap_cmim w=5.035u l=5.035u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 37.8 fF for an estimated 5 pH at wk = 2 pi 60 GHz
xc1a m0 in_n cap_cmim w=4.965u l=4.965u
xc1c m2 in_p cap_cmim w=4.965u l=4.965u

* stage 2, pole 59.5 GHz: 100 ohm, C2 = 26.8 fF
xr2a n0 m0 gnd rsil w=1u l=13.26u
xr2b n1 m1 gnd rsil w=1u l=13.26u
xr2c n2 m2 gnd rsil w=1u l=13.26u
xr2d n3 m3 gnd rsil w=1u l=13.26u
* the output takes the top plate from here on, as in the outer branches
xc2b n1 m0 cap_cmim w=4.17u l=4.17u
xc2d n3 m2 cap_cmim w=4.17u l=4.17u
* outer branches: Cn2 = 26.3 fF for 5 pH at 60 GHz
xc2a n0 m3 cap_cmim w=4.135u l=4.135u
xc2c n2 m1 cap_cmim w=4.135u l=4.135u

* stage 3, pole 88 GHz: 100 ohm, C3 = 18.1 fF
xr3a i_p n0 gnd rsil w=1u l=13.26u
xr3b q_p n1 gnd rsil w=1u l=13.26u
xr3c i_n n2 gnd rsil w=1u l=13.26u
xr3d q_n n3 gnd rsil w=1u l=13.26u
xc3b q_p n0 cap_cmim w=3.42u l=3.42u
xc3d q_n n2 cap_cmim w=3.42u l=3.42u
* outer branches: Cn3 = 17.8 fF for 5 pH at 60 GHz
xc3a i_p n3 cap_cmim w=3.395u l=3.395u
xc3c i_n n1 cap_cmim w=3.395u l=3.395u

* dummies at the row ends, each the size of its neighbour
xrd1 gnd gnd gnd rsil w=1u l=13.26u
xrd2 gnd gnd gnd rsil w=1u l=13.26u
xcd1 gnd gnd cap_cmim w=3.42u l=3.42u
xcd2 gnd gnd cap_cmim w=3.42u l=3.42u
.ends ppf3_core
