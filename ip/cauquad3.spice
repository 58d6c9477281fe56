* cauquad3 top level, the three-stage variant
.subckt cauquad3 vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n
xbias vcc gnd iref vtail vb_in vb_buf lo_bias
xinput vcc gnd lo_p lo_n vb_in vtail drive_p drive_n lo_input
xppf drive_p drive_n ppf_i_p ppf_i_n ppf_q_p ppf_q_n gnd ppf3_core
xbuf_i vcc gnd ppf_i_p ppf_i_n vb_buf vtail lo_i_p lo_i_n lo_buffer
xbuf_q vcc gnd ppf_q_p ppf_q_n vb_buf vtail lo_q_p lo_q_n lo_buffer

* tanks
xtank_i_p vcc gnd lo_i_p lo_tank
xtank_i_n vcc gnd lo_i_n lo_tank
xtank_q_p vcc gnd lo_q_p lo_tank
xtank_q_n vcc gnd lo_q_n lo_tank

* estimated wire loads of the routes between cells
* About 12 um of 2 um TopMetal1 a route, 0.086 fF/um by the kit's extraction rules. The I and Q
* routes are drawn as mirror images, so they carry equal loads.
xwire_drive_p drive_p gnd cparasitic c=1f
xwire_drive_n drive_n gnd cparasitic c=1f
xwire_ppf_i_p ppf_i_p gnd cparasitic c=1f
xwire_ppf_i_n ppf_i_n gnd cparasitic c=1f
xwire_ppf_q_p ppf_q_p gnd cparasitic c=1f
xwire_ppf_q_n ppf_q_n gnd cparasitic c=1f
* the outputs' routes to the mixer quads; the coils' leads are in their l
xwire_lo_i_p lo_i_p gnd cparasitic c=1f
xwire_lo_i_n lo_i_n gnd cparasitic c=1f
xwire_lo_q_p lo_q_p gnd cparasitic c=1f
xwire_lo_q_n lo_q_n gnd cparasitic c=1f
.ends cauquad3
