.subckt lo_bias vcc gnd iref vtail vb_in vb_buf

* tail reference
* one 8.2 um finger at 100 uA: 12.5 uA/um in 10 um sink fingers at 0.4 V
* Keep the reference a single finger: split into 4 um fingers (w=8u ng=2) it sets the sinks 18 % high.
xreference ref ref gnd gnd sg13_lv_nmos w=8.2u l=0.5u ng=1 ad=2.788p as=2.788p pd=17.08u ps=17.08u
* cascode gates 0.36 V above ref: 3.6 kohm at 100 uA
xcascode_resistor iref ref gnd rppd w=1u l=13.6u

* tail filter
* 20 kohm: 76.7 um at 260 ohm/sq plus heads
xtail_resistor ref vtail gnd rppd w=1u l=76.7u
* 10 pF: 81.6 um square at 1.5 fF/um2
xtail_cap vtail gnd cap_cmim w=81.6u l=81.6u

* pmos mirror feed, 95 uA
* The feed is cascoded because its drain follows vcc and both base bias sources copy its current.
xfeed feed ref gnd gnd sg13_lv_nmos w=8.2u l=0.5u ng=1 ad=2.788p as=2.788p pd=17.08u ps=17.08u
xfeed_cascode pgate iref feed gnd sg13_lv_nmos w=8.2u l=0.5u ng=1 ad=2.788p as=2.788p pd=17.08u ps=17.08u
* wide for weak inversion: the sources keep only 0.15 V at ss, -20 C and rppd at its
* highest. Against 0.3 V they lose 6 % of their current there at 1.2 uA/um, 4 % at 0.3 uA/um.
xpdiode pgate pgate vcc vcc sg13_lv_pmos w=320u l=1u ng=32 ad=54.4p as=57.8p pd=330.88u ps=351.56u

* input pair base bias
* 3x the feed, 280 uA: 90 uA offset, 185 uA shunt, base current
xin_source in_top pgate vcc vcc sg13_lv_pmos w=960u l=1u ng=96 ad=163.2p as=166.6p pd=992.64u ps=1013.32u
* 0.41 V offset at 90 uA: 4.5 kohm, so the pairs' emitters sit near 0.32 V at slow_cold,
* where the pairs run 0.75 mA per Nx = 1 unit, four times the shunt's density
xin_offset in_top in_base gnd rppd w=1u l=17.15u
* Half the offset current is fixed and half is vbe/16 kohm, so the rppd corner spread
* and the vbe spread of the offset cancel in part.
xin_sink in_sink ref gnd gnd sg13_lv_nmos w=4.1u l=0.5u ng=1 ad=1.394p as=1.394p pd=8.88u ps=8.88u
xin_sink_cascode in_base iref in_sink gnd sg13_lv_nmos w=4.1u l=0.5u ng=1 ad=1.394p as=1.394p pd=8.88u ps=8.88u
* 50 uA at 0.81 V: 16.2 kohm
xin_divider in_base gnd gnd rppd w=1u l=62u
* vbe reference: 187 uA in Nx = 1
xin_shunt in_top in_base gnd gnd npn13G2 Nx=1
* output filter, 16 MHz: 1 kohm, 10 pF
xin_resistor in_top vb_in gnd rppd w=2u l=7.4u
xin_cap vb_in gnd cap_cmim w=81.6u l=81.6u

* buffer base bias
xbuf_source buf_top pgate vcc vcc sg13_lv_pmos w=960u l=1u ng=96 ad=163.2p as=166.6p pd=992.64u ps=1013.32u
xbuf_offset buf_top buf_base gnd rppd w=1u l=17.15u
xbuf_sink buf_sink ref gnd gnd sg13_lv_nmos w=4.1u l=0.5u ng=1 ad=1.394p as=1.394p pd=8.88u ps=8.88u
xbuf_sink_cascode buf_base iref buf_sink gnd sg13_lv_nmos w=4.1u l=0.5u ng=1 ad=1.394p as=1.394p pd=8.88u ps=8.88u
xbuf_divider buf_base gnd gnd rppd w=1u l=62u
xbuf_shunt buf_top buf_base gnd gnd npn13G2 Nx=1
xbuf_resistor buf_top vb_buf gnd rppd w=2u l=7.4u
xbuf_cap vb_buf gnd cap_cmim w=81.6u l=81.6u

.ends lo_bias
