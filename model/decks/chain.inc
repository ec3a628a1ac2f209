* supply, reference and range pin as in the benches
vvcc vcc 0 {vdd}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 200e-6
vlowgain lowgain_drive 0 {lowgain*vdd}
rlowgain lowgain_drive lowgain 1k

* rf from 50 ohm, emf peak from available power, and a second tone in series for intermodulation
* the source resistor is silent because the model adds its noise at 290 K
.param rf_emf={sqrt(8*50*1e-3*pwr(10, rf_dbm/10))*(rf_dbm > -200)}
vrf tone_mid 0 dc 0 ac 1 sin(0 {rf_emf} {f_rf})
vrf_two rf_emf tone_mid dc 0 sin(0 {rf_emf*two_tone} {f_two})
rrf rf_emf rf 50 noisy=0

* lo from 2 x 50 ohm
.param lo_emf={0.5*sqrt(8*100*1e-3*pwr(10, lo_dbm/10))*(lo_dbm > -200)}
vlo_p lo_emf_p 0 sin(0 {lo_emf} {f_lo})
vlo_n lo_emf_n 0 sin(0 {-lo_emf} {f_lo})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* the five blocks wired as in navband_micromixer, branch currents sensed
xbias vcc 0 iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent navband_bias
xinput 0 rf vb_cb branch_a branch_b navband_input_stage
vsense_a quad_a branch_a 0
vsense_b quad_b branch_b 0
xlo vcc_on 0 lo_p lo_n vb_lo vb_quad vcc_on lo_q_p lo_q_n navband_lo_buffer
xquad vcc_on 0 lo_q_p lo_q_n quad_a quad_b lowgain 0 if_q_p if_q_n navband_quad
xif vcc_on 0 if_q_p if_q_n if_p if_n absent navband_if_buffer

* the LO buffer and the bias block are drawn but simulated from their schematics: the wiring of
* their port nets, from their extractions, stands beside them
c_wire_vb_cb vb_cb 0 139f
c_wire_vb_quad vb_quad 0 39f
c_wire_vb_lo vb_lo 0 120f
c_wire_vcc_on vcc_on 0 649f
c_wire_standby standby 0 287f
c_wire_absent absent 0 32f
c_wire_iref iref 0 29f
c_wire_lo_q_p lo_q_p 0 6f
c_wire_lo_q_n lo_q_n 0 6f

* if load
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

* differential branch current as a voltage, 1 V per A, for .noise
hsense_a sense sense_mid vsense_a 1
hsense_b sense_mid 0 vsense_b -1
