.include navband_bias.spice
.include navband_input_stage.spice
.include navband_lo_buffer.spice
.include navband_quad.spice
.include navband_if_buffer.spice

.subckt navband_micromixer vcc gnd rf lo_p lo_n if_p if_n iref lowgain params: port_wiring=1
xbias vcc gnd iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent navband_bias
xinput gnd rf vb_cb branch_a branch_b navband_input_stage
xlo vcc_on gnd lo_p lo_n vb_lo vb_quad vcc_on lo_q_p lo_q_n navband_lo_buffer
xquad vcc_on gnd lo_q_p lo_q_n branch_a branch_b lowgain gnd if_q_p if_q_n navband_quad
xif vcc_on gnd if_q_p if_q_n if_p if_n absent navband_if_buffer

* the LO buffer and the bias block are drawn but simulated from their schematics: the wiring of
* their port nets, from their extractions, stands beside them; port_wiring=0 leaves it out where
* those two cells are simulated from their extractions, which carry it
c_wire_vb_cb vb_cb gnd {139f*port_wiring}
c_wire_vb_quad vb_quad gnd {39f*port_wiring}
c_wire_vb_lo vb_lo gnd {120f*port_wiring}
c_wire_vcc_on vcc_on gnd {649f*port_wiring}
c_wire_standby standby gnd {287f*port_wiring}
c_wire_absent absent gnd {32f*port_wiring}
c_wire_iref iref gnd {29f*port_wiring}
c_wire_lo_q_p lo_q_p gnd {6f*port_wiring}
c_wire_lo_q_n lo_q_n gnd {6f*port_wiring}
.ends navband_micromixer
