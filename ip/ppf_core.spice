* two-stage type-a polyphase filter, form II, with L-compensated outer branches
.subckt ppf_core in_p in_n i_p i_n q_p q_n gnd

* stage 1, pole 44 GHz: in_p feeds phases 0 and 90, in_n phases 180 and 270
* 100 ohm at typical: 7 ohm/sq over 13.26/1.01 squares plus both heads, w = 1 um for width matching
xr1a m0 in_p gnd rsil w=1u l=13.26u
xr1b m1 in_p gnd rsil w=1u l=13.26u
xr1c m2 in_n gnd rsil w=1u l=13.26u
xr1d m3 in_n gnd rsil w=1u l=13.26u
* C1 = 36.2 fF, 1/(2 pi 44 GHz 100 ohm), at 1.5 fF/um2 plus 40 aF/um of edge
xc1b m1 in_p cap_cmim w=4.86u l=4.86u
xc1d m3 in_n cap_cmim w=4.86u l=4.86u
* outer branches: Cn1 = C1/(1 + wk^2 L C1) = 34.8 fF, wk = 2 pi 75 GHz, L = 5 pH
xc1a w1a m0 cap_cmim w=4.76u l=4.76u
xc1c w1c m2 cap_cmim w=4.76u l=4.76u

* stage 2, pole 80 GHz
xr2a i_p m0 gnd rsil w=1u l=13.26u
xr2b q_p m1 gnd rsil w=1u l=13.26u
xr2c i_n m2 gnd rsil w=1u l=13.26u
xr2d q_n m3 gnd rsil w=1u l=13.26u
* C2 = 19.9 fF
xc2b q_p m0 cap_cmim w=3.59u l=3.59u
xc2d q_n m2 cap_cmim w=3.59u l=3.59u
* outer branches: Cn2 = 19.6 fF, wk = 2 pi 60 GHz, L = 5 pH
xc2a w2a i_p cap_cmim w=3.565u l=3.565u
xc2c w2c i_n cap_cmim w=3.565u l=3.565u

* dummies at the row ends
xrd1 gnd gnd gnd rsil w=1u l=13.26u
xrd2 gnd gnd gnd rsil w=1u l=13.26u
xcd1 gnd gnd cap_cmim w=4.86u l=4.86u
xcd2 gnd gnd cap_cmim w=4.86u l=4.86u

* estimated wire loads, taken out once the core is drawn
* the form-II split leaves 12 um of 2 um TopMetal2 on each outer branch, 5 pH by Grover's formula
lw1a in_n w1a 5p
lw1c in_p w1c 5p
lw2a m3 w2a 5p
lw2c m1 w2c 5p
* about 1 fF of routing on each filter node
xwm0 m0 gnd cparasitic c=1f
xwm1 m1 gnd cparasitic c=1f
xwm2 m2 gnd cparasitic c=1f
xwm3 m3 gnd cparasitic c=1f
xwip i_p gnd cparasitic c=1f
xwin i_n gnd cparasitic c=1f
xwqp q_p gnd cparasitic c=1f
xwqn q_n gnd cparasitic c=1f
.ends ppf_core
