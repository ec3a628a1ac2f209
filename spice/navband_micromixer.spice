.include navband_bias.spice
.include navband_input_stage.spice
.include navband_lo_buffer.spice
.include navband_quad.spice
.include navband_if_buffer.spice

.subckt navband_micromixer vcc gnd rf lo_p lo_n if_p if_n iref lowgain
xbias vcc gnd iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent navband_bias
xinput gnd rf vb_cb branch_a branch_b navband_input_stage
xlo vcc_on gnd lo_p lo_n vb_lo vb_quad vcc_on lo_q_p lo_q_n navband_lo_buffer
xquad vcc_on gnd lo_q_p lo_q_n branch_a branch_b lowgain gnd if_q_p if_q_n navband_quad
xif vcc_on gnd if_q_p if_q_n if_p if_n absent navband_if_buffer
.ends navband_micromixer
