* cauquad3 top level, the three-stage variant
.subckt cauquad3 vcc gnd iref lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n
xbias vcc gnd iref vtail vb_in vb_buf lo_bias
xinput vcc gnd lo_p lo_n vb_in vtail drive_p drive_n lo_input
xppf drive_p drive_n ppf_i_p ppf_i_n ppf_q_p ppf_q_n gnd ppf3_core
xbuf_i vcc gnd ppf_i_p ppf_i_n vb_buf vtail lo_i_p lo_i_n lo_buffer
xbuf_q vcc gnd ppf_q_p ppf_q_n vb_buf vtail lo_q_p lo_q_n lo_buffer
.ends cauquad3
